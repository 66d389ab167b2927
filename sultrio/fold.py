"""Fold the fingers of a Magic extraction back into one device each, with nf.

Magic extracts every gate finger as its own transistor. Fingers that share gate,
bulk, model and length and sit between the same two nets (source and drain in
either order) become one device whose w, ad, as, pd and ps are the sums and whose
nf is the count. Capacitors and every other line are kept as they are.
"""
import argparse
import sys
from pathlib import Path

from .netlist import logical_lines

SUMMED = ("w", "ad", "as", "pd", "ps")
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")


def _parameters(number, words):
    values = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"line {number}: expected name=value, got {word!r}")
        name, text = word.split("=", 1)
        try:
            values[name.lower()] = float(text)
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number ({text!r})") from None
    return values


def _format(value):
    return f"{value:.6g}"


def fold(text):
    """Return the folded netlist for the text of a flat extracted netlist."""
    lines = logical_lines(text)
    out = []
    groups = {}
    order = []
    devices = 0
    folded = 0
    in_subckt = False
    for number, line in lines:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            in_subckt = True
        elif first == ".ends":
            # devices go out just before the end of their subcircuit
            for key in order:
                folded += 1
                out.append(_device_line(folded, key, groups[key]))
            order.clear()
            groups.clear()
            in_subckt = False
        if first[:1] == "x" and len(words) >= 6 and words[5] in MOS_MODELS:
            if not in_subckt:
                raise ValueError(f"line {number}: transistor outside a subcircuit")
            drain, gate, source, bulk, model = words[1:6]
            values = _parameters(number, words[6:])
            for name in SUMMED + ("l",):
                if name not in values:
                    raise ValueError(f"line {number}: {words[0]} has no {name}")
            if values.get("nf", 1) != 1 or values.get("m", 1) != 1:
                raise ValueError(f"line {number}: {words[0]} is already folded or multiplied")
            ends = tuple(sorted((drain, source)))
            key = (model, gate, bulk, values["l"], values["w"]) + ends
            if key not in groups:
                groups[key] = {name: 0.0 for name in SUMMED} | {"nf": 0, "first": (drain, source)}
                order.append(key)
            group = groups[key]
            for name in SUMMED:
                group[name] += values[name]
            group["nf"] += 1
            devices += 1
            continue
        # a transistor of another model or form would pass through unfolded
        if first[:1] in ("x", "m") and any("fet" in word for word in words[1:]):
            raise ValueError(f"line {number}: transistor {words[0]} in an unexpected form")
        out.append(line)
    if in_subckt:
        raise ValueError("the subcircuit has no .ends")
    if devices == 0:
        raise ValueError("no transistors found")
    return "\n".join(out) + "\n"


def _device_line(index, key, group):
    model, gate, bulk, length = key[0], key[1], key[2], key[3]
    drain, source = group["first"]
    sizes = " ".join(f"{name}={_format(group[name])}" for name in SUMMED)
    return (f"XF{index} {drain} {gate} {source} {bulk} {model} l={_format(length)} "
            f"nf={group['nf']} {sizes}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        folded = fold(args.netlist.read_text())
    except (OSError, ValueError) as error:
        print(f"fold: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(folded)
    return 0


if __name__ == "__main__":
    sys.exit(main())
