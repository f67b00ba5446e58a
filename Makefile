CONFIG := signoff/blandtail.toml
CORNER ?= tt
BENCHES := startup loopsign settle power tuning mismatch
BLOCKS := core_tb tail_tb detector_tb ota_tb buffer_tb

.PHONY: test ci signoff $(BENCHES) $(BLOCKS)

test:
	python3 -m pytest -q tests

$(BENCHES) $(BLOCKS):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run
