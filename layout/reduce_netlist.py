"""Reduces a netlist that Magic extracted to the size that whole-circuit transients can afford.

Two steps, neither of which drops capacitance that another net can feel:
- the fingers of each MOS, which Magic writes as devices of their own, are joined into one device
  with ng fingers, where they share gate, bulk, model, length and finger width and connect the
  same two nets in either order. Widths, junction areas and perimeters add.
- the floating nets that Magic gives each resistor body (tied to ground through Rfloat) are
  removed by eliminating them from the capacitance matrix, which leaves the exact capacitance that
  they put between the nets around them.
"""

import sys
from pathlib import Path

import numpy as np

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SMALLEST_F = 1e-19


def number(text):
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * SCALE[suffix]
    return float(text)


def is_mos(words):
    return bool(words) and words[0][0] in "Xx" and len(words) > 6 and words[5] in MODELS


def join_fingers(lines):
    groups = {}
    order = []
    for line in lines:
        words = line.split()
        if not is_mos(words):
            order.append(line)
            continue

        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "ng" in values or "m" in values:
            raise SystemExit(f"error: {name} already has ng or m; this netlist is not finger by finger")
        if drain > source:
            drain, source = source, drain
            values["as"], values["ad"] = values.get("ad", "0"), values.get("as", "0")
            values["ps"], values["pd"] = values.get("pd", "0"), values.get("ps", "0")
        key = (drain, gate, source, bulk, model, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "sums": dict.fromkeys(("w", "as", "ad", "ps", "pd"), 0.0),
                           "rest": {k: v for k, v in values.items() if k not in ("w", "l", "as", "ad", "ps", "pd")}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for field in group["sums"]:
            group["sums"][field] += number(values.get(field, "0"))

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        drain, gate, source, bulk, model, length, _ = item
        group = groups[item]
        sums = group["sums"]
        fields = [f"w={sums['w']:.6g}", f"l={length}", f"ng={group['fingers']}"]
        fields += [f"{field}={sums[field]:.6g}" for field in ("as", "ad", "ps", "pd")]
        fields += [f"{k}={v}" for k, v in group["rest"].items()]
        out.append(" ".join([group["name"], drain, gate, source, bulk, model, *fields]))
    return out


def fold_floating(lines):
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    used = {net for line in lines if not line.startswith(("C", "Rfloat")) for net in line.split()[1:]}
    if floating & used:
        raise SystemExit(f"error: floating nets {sorted(floating & used)[:3]} reach a device")

    def touches(words):
        return words[0].startswith("C") and (words[1] in floating or words[2] in floating)

    touching = [words for words in map(str.split, lines) if words and touches(words)]
    if not touching:
        return [line for line in lines if not line.startswith("Rfloat")]

    # nodal capacitance matrix over the floating nets and their neighbours
    nets = sorted({net for words in touching for net in words[1:3]})
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for _, a, b, value in (words[:4] for words in touching):
        i, j, c = index[a], index[b], number(value)
        matrix[i, i] += c
        matrix[j, j] += c
        matrix[i, j] -= c
        matrix[j, i] -= c

    # eliminate each group of floating nets that touches a kept net; a group that touches none
    # couples to nothing and goes
    inner = [index[net] for net in nets if net in floating]
    outer = [index[net] for net in nets if net not in floating]
    reduced = matrix[np.ix_(outer, outer)].copy()
    if outer:
        coupled = [k for k in inner if np.any(matrix[k, outer] != 0)]
        group = closure(matrix, inner, coupled)
        if group:
            ff = matrix[np.ix_(group, group)]
            fo = matrix[np.ix_(group, outer)]
            reduced -= fo.T @ np.linalg.solve(ff, fo)

    names = [nets[k] for k in outer]
    added = []
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            value = -reduced[i, j]
            if value > SMALLEST_F:
                added.append(f"Cf{len(added)} {names[i]} {names[j]} {value:.6g}")

    out = []
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat") or (words and touches(words)):
            continue
        if line.startswith(".ends"):
            out.extend(added)
        out.append(line)
    return out


def closure(matrix, inner, seeds):
    """The floating nets reachable from seeds through other floating nets."""
    found, stack = set(seeds), list(seeds)
    while stack:
        k = stack.pop()
        for other in inner:
            if other not in found and matrix[k, other] != 0:
                found.add(other)
                stack.append(other)
    return sorted(found)


def capacitance(lines):
    return sum(number(line.split()[3]) for line in lines if line.startswith("C"))


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    reduced = fold_floating(join_fingers(lines))
    header = f"* reduced by layout/reduce_netlist.py from {Path(source).name}\n"
    Path(target).write_text(header + "\n".join(reduced) + "\n")
    before = sum(1 for line in lines if is_mos(line.split()))
    after = sum(1 for line in reduced if is_mos(line.split()))
    print(f"{target}: {before} MOS fingers joined into {after} devices, "
          f"{capacitance(lines) * 1e15:.0f} fF of wiring folded into {capacitance(reduced) * 1e15:.0f} fF")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: reduce_netlist.py SOURCE.spice TARGET.spice")
    main(sys.argv[1], sys.argv[2])
