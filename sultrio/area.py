"""Estimate of the macro's area from the drawn core and the device footprints of the rest.

Only the output stage is drawn. The other blocks are sized from their devices: a
transistor takes nf fingers of (l + GATE_PITCH_ADD) by (w/nf + WIDTH_ADD), a MIM
capacitor its plate plus MIM_EDGE on each side, and a poly resistor its body plus MIM_EDGE on
each side and RES_HEAD of contact head at each end. MIM capacitors and resistors are the
passives, taken at their own footprint. The transistor footprints of the
undrawn blocks are scaled by the ratio of the drawn core's area to its own
transistor footprint, so the estimate carries the core's density, which small
analog blocks with their guard rings seldom reach.
"""
import argparse
import re
import sys
from pathlib import Path

from .netlist import logical_lines

GATE_PITCH_ADD = 0.5
WIDTH_ADD = 0.6
MIM_EDGE = 1.0
RES_HEAD = 1.5
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the width is in the model's name: res_high_po_0p35 is 0.35 um wide
RES = re.compile(r"sky130_fd_pr__res_x?high_po_(\d+)p(\d+)")


def _value(words, name, where):
    for word in words:
        if word.lower().startswith(name + "="):
            try:
                return float(word.split("=", 1)[1])
            except ValueError:
                raise ValueError(f"{where}: {word!r} is not a number") from None
    raise ValueError(f"{where}: no {name}=")


def parse(text):
    """Subcircuits as {name: {"mos": um2, "passive": um2, "children": [name, ...]}}."""
    cells, current = {}, None
    for number, line in logical_lines(text):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = cells.setdefault(words[1], {"mos": 0.0, "passive": 0.0, "children": []})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            where = f"line {number}"
            positional = [w for w in words[1:] if "=" not in w]
            if not positional:
                raise ValueError(f"{where}: instance without a model or subcircuit")
            model = positional[-1]
            if MOS.fullmatch(model):
                w, l = _value(words, "w", where), _value(words, "l", where)
                nf = _value(words, "nf", where) if any(x.lower().startswith("nf=") for x in words) else 1.0
                current["mos"] += nf * (l + GATE_PITCH_ADD) * (w / nf + WIDTH_ADD)
            elif model == MIM:
                w, l = _value(words, "w", where), _value(words, "l", where)
                current["passive"] += (w + 2 * MIM_EDGE) * (l + 2 * MIM_EDGE)
            elif RES.fullmatch(model):
                whole, fraction = RES.fullmatch(model).groups()
                w, l = float(f"{whole}.{fraction}"), _value(words, "l", where)
                current["passive"] += (w + 2 * MIM_EDGE) * (l + 2 * RES_HEAD)
            else:
                current["children"].append(model)
    if current is not None:
        raise ValueError("subcircuit without .ends")
    return cells


def totals(cells, name, seen=()):
    """Transistor and passive footprint of a subcircuit with everything below it."""
    if name not in cells:
        raise KeyError(f"subcircuit {name} not found")
    if name in seen:
        raise ValueError(f"subcircuit {name} contains itself")
    mos, passive = cells[name]["mos"], cells[name]["passive"]
    for child in cells[name]["children"]:
        child_mos, child_passive = totals(cells, child, seen + (name,))
        mos, passive = mos + child_mos, passive + child_passive
    return mos, passive


def estimate(cells, top, drawn, drawn_area_um2):
    """Macro area: the drawn cell as drawn, the rest at the drawn cell's density."""
    if drawn_area_um2 <= 0:
        raise ValueError("the drawn area must be positive")
    top_mos, top_passive = totals(cells, top)
    drawn_mos, drawn_passive = totals(cells, drawn)
    if drawn_mos <= 0:
        raise ValueError(f"{drawn} has no transistors to take a density from")
    count = _instances(cells, top, drawn)
    density = drawn_area_um2 / (drawn_mos + drawn_passive)
    rest_mos = top_mos - count * drawn_mos
    rest_passive = top_passive - count * drawn_passive
    return {
        "density": density,
        "drawn_um2": count * drawn_area_um2,
        "transistors_um2": rest_mos * density,
        "passives_um2": rest_passive,
        "total_um2": count * drawn_area_um2 + rest_mos * density + rest_passive,
    }


def _instances(cells, name, target):
    if name == target:
        return 1
    return sum(_instances(cells, child, target) for child in cells[name]["children"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", type=Path, default=Path("cells"))
    parser.add_argument("--top", default="sultrio_tx")
    parser.add_argument("--drawn", default="sultrio_core")
    parser.add_argument("--drawn-area-um2", type=float, required=True)
    parser.add_argument("--logic-area-um2", type=float, default=0.0,
                        help="placed area of the sequencer from its flow")
    args = parser.parse_args(argv)

    text = "\n".join(path.read_text() for path in sorted(args.cells.glob("*.spice")))
    result = estimate(parse(text), args.top, args.drawn, args.drawn_area_um2)
    print(f"density = {result['density']:.3f}")
    print(f"drawn_um2 = {result['drawn_um2']:.0f}")
    print(f"undrawn_transistors_um2 = {result['transistors_um2']:.0f}")
    print(f"undrawn_passives_um2 = {result['passives_um2']:.0f}")
    print(f"logic_um2 = {args.logic_area_um2:.0f}")
    print(f"macro_um2 = {result['total_um2'] + args.logic_area_um2:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
