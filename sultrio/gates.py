"""SPICE subcircuit of a Yosys gate netlist in the kit's standard cells."""

import argparse
import json
import re
import sys
from pathlib import Path

from .netlist import logical_lines

# cell pins that are supplies, and the subcircuit port each goes to
SUPPLIES = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}


def read_subckts(text):
    """Map each .subckt name in a SPICE library to (ports, text of the whole definition)."""
    subckts = {}
    current = None
    for _, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise ValueError(f"subcircuit with no name: {line!r}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [line])
        elif current is not None:
            current[2].append(line)
            if keyword == ".ends":
                name, ports, body = current
                if name in subckts:
                    raise ValueError(f"subcircuit {name} is defined twice")
                subckts[name] = (ports, "\n".join(body))
                current = None
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subckts


def node_name(text):
    """A SPICE node name for a Verilog net name: force[2] becomes force2."""
    name = re.sub(r"\[(\d+)\]$", r"\1", text.lstrip("\\"))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def port_nodes(module):
    """Node names of the module's ports, bit by bit, keyed by Yosys bit number."""
    nodes = {}
    for port, record in module["ports"].items():
        bits = record["bits"]
        offset = record.get("offset", 0)
        upto = record.get("upto", 0)
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise ValueError(f"port {port} is tied to the constant {bit!r}")
            number = offset + (len(bits) - 1 - index if upto else index)
            name = node_name(port if len(bits) == 1 else f"{port}[{number}]")
            if bit in nodes:
                raise ValueError(f"ports {nodes[bit]} and {name} are one net, "
                                 "so they need a buffer between them")
            nodes[bit] = name
    return nodes


def net_nodes(module, taken):
    """Node names of the module's other nets, preferring names from the source."""
    nodes = dict(taken)
    used = set(taken.values()) | set(SUPPLIES.values())
    named = sorted(module.get("netnames", {}).items(),
                   key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, record in named:
        bits = record["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in nodes:
                continue
            candidate = node_name(name if len(bits) == 1 else f"{name}[{index}]")
            if record.get("hide_name", 0) or candidate in used:
                candidate = f"net{bit}"
            nodes[bit] = candidate
            used.add(candidate)
    return nodes


def convert(netlist, top, library, ports):
    """Write the gate netlist of module top as a subcircuit with the given port order.

    netlist is Yosys's JSON, library the text of the kit's cell netlists. Returns the
    subcircuit followed by every cell definition that it uses, copied from the kit.
    """
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise ValueError(f"no module {top} in the netlist") from None
    cells = read_subckts(library)

    nodes = port_nodes(module)
    missing = [port for port in ports if port not in set(nodes.values()) | set(SUPPLIES.values())]
    extra = [name for name in nodes.values() if name not in ports]
    if missing or extra:
        raise ValueError(f"ports differ from the netlist: missing {missing}, not listed {extra}")
    nodes = net_nodes(module, nodes)

    instances = []
    used = []
    names = set()
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cells:
            raise ValueError(f"cell {name} is a {kind}, which the kit's netlist does not define")
        cell_ports, _ = cells[kind]
        connections = cell["connections"]
        unknown = sorted(set(connections) - set(cell_ports))
        if unknown:
            raise ValueError(f"cell {name} ({kind}) has pins {unknown} that the kit's subcircuit lacks")
        words = []
        for pin in cell_ports:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                raise ValueError(f"cell {name} ({kind}) leaves pin {pin} open")
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"cell {name} ({kind}) pin {pin} is tied to {bits!r}")
            words.append(nodes[bits[0]])
        instance = "x" + node_name(name)
        while instance in names:
            instance += "_"
        names.add(instance)
        instances.append(f"{instance} {' '.join(words)} {kind}")
        if kind not in used:
            used.append(kind)

    if not instances:
        raise ValueError(f"module {top} has no cells")
    lines = [f".subckt {top} {' '.join(ports)}", *instances, ".ends", ""]
    for kind in sorted(used):
        lines += [cells[kind][1], ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="the kit's SPICE netlist of the standard cells")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, with vccd and vss")
    args = parser.parse_args(argv)

    try:
        netlist = json.loads(Path(args.netlist).read_text())
        library = Path(args.library).read_text()
        text = convert(netlist, args.top, library, args.ports.split())
    except (OSError, ValueError, KeyError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by python3 -m sultrio.gates from {args.netlist} "
              f"and {Path(args.library).name}\n")
    Path(args.output).write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
