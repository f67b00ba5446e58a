CONFIG := signoff/blandtail.toml
CORNER ?= tt
BENCHES := startup loopsign settle offstart ampsum power tuning mismatch model
BLOCKS := core_tb tail_tb detector_tb ota_tb buffer_tb fingers_tb

.PHONY: test ci signoff layout extract $(BENCHES) $(BLOCKS) crossings crossings_tuning closed_loop reference enable no_fs fs_fall kick ibias

# recorded runs and crossings (design review R2, R3, R11, R20, R21, R24, R26, R31, R32, R34):
# run while designing, never in CI; each prints its figures into build/records/
RECORDS := benches/records.toml
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_pbcs ss_hot_pbcs ff_hot_pwcs
comma := ,
LOG = tee build/records/$@_$(subst $(comma),-,$(CORNER)).log
# keep each run's log, since the next run of a bench empties its folder
KEEP = (cd build/signoff/records.sim.$(1)/spec && find $(1) -name '*.log' -exec cp --parents {} $(CURDIR)/build/records/ \;)
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

test:
	python3 -m pytest -q tests

# drawn blocks: Magic runs each script in its own folder, then the resistor layers are added
DRAWN := core mirror
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/cells.tcl layout/finish_gds.py
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { tail -20 build/layout/$*/magic.log; echo "no GDS from layout/$*.tcl"; exit 1; }
	cd build/layout/$* && DRAWN_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/cells.tcl </dev/null >cells.log 2>&1 || { tail -20 cells.log; exit 1; }
	test -s build/layout/$*/$*.cells.spice || { tail -20 build/layout/$*/cells.log; echo "no drawn cells' netlist of $*"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py build/layout/$*/$*.gds $@

# Magic's netlists, then reduced for simulation with the drawn cells' netlist
extract: layout
	signoff extract $(CONFIG) $(foreach cell,$(DRAWN),-D $(cell)_netlist=) $(DRAWN)
	for cell in $(DRAWN); do python3 layout/reduce_netlist.py build/extracted/$$cell.spice build/layout/$$cell/$$cell.cells.spice build/extracted/$$cell.reduced.spice || exit 1; done

# every bench simulates the drawn blocks' netlists, so each target extracts them first
$(BENCHES) $(BLOCKS): extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

signoff: extract
	signoff run $(CONFIG)

ci:
	bash .ci/run

# each block's shortest bench and the start-up deck, at one crossing after the other
# (a bench that fails at one crossing does not stop the others; the target fails at the end)
crossings: extract
	mkdir -p build/records
	failed=0; for corner in $(CROSSINGS); do for bench in $(BLOCKS) startup; do \
	  signoff sim $(RECORDS) $$bench --corner $$corner | tee build/records/crossing_$${bench}_$$corner.log || failed=1; \
	  $(call KEEP,$$bench); \
	done; done; exit $$failed

# the tuning bench on the extracted core at each crossing
crossings_tuning: extract
	mkdir -p build/records
	failed=0; for corner in $(CROSSINGS); do \
	  signoff sim $(RECORDS) tuning --corner $$corner | tee build/records/crossing_tuning_$$corner.log || failed=1; \
	  $(call KEEP,tuning); \
	done; exit $$failed

# 25 us from enable at codes 0 and 7 (recorded with CORNER=ss_cold,ff_hot)
closed_loop: extract
	mkdir -p build/records
	signoff sim $(RECORDS) $@ --corner $(CORNER) --at code=0,7 | $(LOG); status=$$?; $(call KEEP,$@); exit $$status

# the closed-loop run with VAREF at 0 V and at 1.0 V for its first 10 us
reference: extract
	mkdir -p build/records
	signoff sim $(RECORDS) $@ --corner $(CORNER) --at varef_alt=0,1.0 | $(LOG); status=$$?; $(call KEEP,$@); exit $$status

# EN low for 50 ns during the overshoot, and EN high with FS never raised
enable no_fs: extract
	mkdir -p build/records
	signoff sim $(RECORDS) $@ --corner $(CORNER) | $(LOG); status=$$?; $(call KEEP,$@); exit $$status

# the start-up deck with FS falling 20 ns early and late, and with the kick's amplitude halved and doubled
fs_fall: extract
	mkdir -p build/records
	signoff sim $(RECORDS) startup --corner $(CORNER) --at fs_width=81n,121n | $(LOG); status=$$?; $(call KEEP,startup); exit $$status
kick: extract
	mkdir -p build/records
	signoff sim $(RECORDS) startup --corner $(CORNER) --at kick=5m,20m | $(LOG); status=$$?; $(call KEEP,startup); exit $$status

# the settle bench with IBIAS at 40 and 60 uA
ibias: extract
	mkdir -p build/records
	signoff sim $(RECORDS) settle --corner $(CORNER) --at ibias=40u,60u | $(LOG); status=$$?; $(call KEEP,settle); exit $$status
