"""Reduces a netlist that Magic extracted to the size that whole-circuit transients can afford.

Two steps, neither of which drops capacitance that another net can feel:
- the fingers of each MOS, which Magic writes as devices of their own, are joined into one device
  for each drawn generator cell, with that cell's finger count, where they share gate, bulk,
  model, length and finger width and connect the same two nets in either order. The kit divides
  the outer-fringe capacitance by ng, so each device in a netlist carries one finger's outer fringe
  whatever its finger count: joining the 12 four-finger cells of a pair device into one ng = 48
  device took 22 fF off its gate. Which cell each finger came from is read from Magic's
  hierarchical netlist of the drawn cell (layout/cells.tcl). Identical cells in parallel are
  written as one line with the kit's multiplier m, which the kit's MOS model passes on to its
  device as mult, the same as that many devices. Widths, junction areas and perimeters add over
  the fingers of a cell.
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


def finger_key(words):
    """(drain, gate, source, bulk, model, l, w) of a finger, drain and source in name order, and its values."""
    _, drain, gate, source, bulk, model = words[:6]
    values = dict(word.split("=", 1) for word in words[6:])
    if drain > source:
        drain, source = source, drain
        values["as"], values["ad"] = values.get("ad", "0"), values.get("as", "0")
        values["ps"], values["pd"] = values.get("pd", "0"), values.get("ps", "0")
    return (drain, gate, source, bulk, model, values["l"], values["w"]), values


def drawn_cells(text):
    """{finger key: [finger count of each drawn cell]} from Magic's hierarchical netlist of one cell.

    The last .subckt is the drawn cell; each instance in it of a generator cell that holds MOS
    fingers is one drawn device, its fingers keyed by the drawn cell's nets.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckts, name, order = {}, None, []
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            subckts[name] = {"ports": words[2:], "lines": []}
            order.append(name)
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            subckts[name]["lines"].append(words)
    if not order:
        raise SystemExit("error: the drawn cells' netlist holds no subcircuit")
    top = subckts[order[-1]]
    cells = {}
    for words in top["lines"]:
        if not words[0][0] in "Xx" or words[-1] not in subckts:
            continue
        inner = subckts[words[-1]]
        if len(words) - 2 != len(inner["ports"]):
            raise SystemExit(f"error: {words[0]} has {len(words) - 2} nets for the {len(inner['ports'])} ports of {words[-1]}")
        nets = dict(zip(inner["ports"], words[1:-1]))
        counts = {}
        for finger in inner["lines"]:
            if not is_mos(finger):
                continue
            mapped = [finger[0]] + [nets.get(net, f"{words[0]}/{net}") for net in finger[1:5]] + finger[5:]
            key, _ = finger_key(mapped)
            counts[key] = counts.get(key, 0) + 1
        for key, count in counts.items():
            cells.setdefault(key, []).append(count)
    return cells, set(top["ports"])


def signature(key, ports):
    """A finger key with each net that is not a port of the cell written as *, and the ends unordered."""
    drain, gate, source, bulk, model, length, width = key
    named = [net if net in ports else "*" for net in (drain, gate, source, bulk)]
    return (frozenset((named[0], named[2])), named[1], named[3], model, length, width)


def partition(fingers, cells, ports):
    """{finger key of the flat netlist: [finger count of each drawn cell]}, matched on their port nets.

    Nets inside the cell are named differently by the flat and the hierarchical extraction, so keys
    are matched on the nets that are ports, and within a signature on their total finger count.
    A key that matches no drawn cells or more than one different partition fails.
    """
    flat, drawn = {}, {}
    for key, count in fingers.items():
        flat.setdefault(signature(key, ports), []).append((count, key))
    for key, counts in cells.items():
        drawn.setdefault(signature(key, ports), []).append((sum(counts), sorted(counts)))
    found = {}
    for sig, groups in flat.items():
        candidates = drawn.get(sig, [])
        for count, key in groups:
            matching = {tuple(counts) for total, counts in candidates if total == count}
            if len(matching) != 1:
                raise SystemExit(f"error: the {count} fingers of {key} match {len(matching)} sets of drawn cells")
            found[key] = list(next(iter(matching)))
    return found


def join_fingers(lines, cells=None):
    """Fingers joined by their nets; with cells (drawn_cells), one device line for each size of drawn cell."""
    groups = {}
    order = []
    for line in lines:
        words = line.split()
        if not is_mos(words):
            order.append(line)
            continue

        name = words[0]
        key, values = finger_key(words)
        if "ng" in values or "m" in values:
            raise SystemExit(f"error: {name} already has ng or m; this netlist is not finger by finger")
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "sums": dict.fromkeys(("w", "as", "ad", "ps", "pd"), 0.0),
                           "rest": {k: v for k, v in values.items() if k not in ("w", "l", "as", "ad", "ps", "pd")}}
            order.append(key)
        group = groups[key]
        group["fingers"] += 1
        for field in group["sums"]:
            group["sums"][field] += number(values.get(field, "0"))

    sizes = {key: [group["fingers"]] for key, group in groups.items()}
    if cells is not None:
        sizes = partition({key: group["fingers"] for key, group in groups.items()}, *cells)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        drain, gate, source, bulk, model, length, _ = item
        group = groups[item]
        sums = group["sums"]
        counts = sorted(set(sizes[item]))
        for size in counts:
            # each drawn cell of this size carries its share of the fingers' widths and areas
            share = size / group["fingers"]
            fields = [f"w={sums['w'] * share:.6g}", f"l={length}", f"ng={size}"]
            fields += [f"{field}={sums[field] * share:.6g}" for field in ("as", "ad", "ps", "pd")]
            if sizes[item].count(size) > 1:
                fields.append(f"m={sizes[item].count(size)}")
            fields += [f"{k}={v}" for k, v in group["rest"].items()]
            name = group["name"] if len(counts) == 1 else f"{group['name']}_{size}"
            out.append(" ".join([name, drain, gate, source, bulk, model, *fields]))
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


def main(source, drawn, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"error: {source} holds no subcircuit")
    reduced = fold_floating(join_fingers(lines, drawn_cells(Path(drawn).read_text())))
    header = f"* reduced by layout/reduce_netlist.py from {Path(source).name}\n"
    Path(target).write_text(header + "\n".join(reduced) + "\n")
    before = sum(1 for line in lines if is_mos(line.split()))
    after = sum(1 for line in reduced if is_mos(line.split()))
    print(f"{target}: {before} MOS fingers joined into {after} device lines, "
          f"{capacitance(lines) * 1e15:.0f} fF of wiring folded into {capacitance(reduced) * 1e15:.0f} fF")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: reduce_netlist.py SOURCE.spice DRAWN_CELLS.spice TARGET.spice")
    main(*sys.argv[1:])
