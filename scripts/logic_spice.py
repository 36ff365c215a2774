#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

Every instance lists its pins in the order of the kit's own .subckt line, so
the result matches the transistor netlists of the cells pin for pin.
"""

import argparse
import json
import re
import sys


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise ValueError(f"no subcircuits in {path}")
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            names[bit] = label if not net.get("hide_name") else f"n{bit}"
    return {bit: re.sub(r"[^A-Za-z0-9_]", "_", label) for bit, label in names.items()}


def convert(design, kit, top, power, ground):
    module = design["modules"][top]
    names = net_names(module)
    errors = []
    port_list = []
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            port_list.append(names[bit])

    loads = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(pin) == "input":
                for bit in bits:
                    loads[bit] = loads.get(bit, 0) + 1
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for bit in port["bits"]:
                loads[bit] = loads.get(bit, 0) + 1

    lines = [f".subckt {top} {' '.join(port_list)} {power} {ground}"]
    unused = 0
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in kit:
            errors.append(f"{instance}: {kind} is not a kit cell")
            continue
        directions = cell.get("port_directions", {})
        extra = set(cell["connections"]) - set(kit[kind])
        if extra:
            errors.append(f"{instance}: pins {sorted(extra)} not in {kind}")
        nodes = []
        for pin in kit[kind]:
            if pin == "VDD":
                nodes.append(power)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if isinstance(bit, str):
                    errors.append(f"{instance}: {kind}.{pin} tied to constant {bit!r}, expected a tie cell")
                    continue
                if kind in ("sg13g2_tiehi", "sg13g2_tielo") and not loads.get(bit):
                    errors.append(f"{instance}: tie cell output {names[bit]} drives nothing")
                nodes.append(names[bit])
            elif directions.get(pin) == "output":
                unused += 1
                nodes.append(f"unused{unused}")
            else:
                errors.append(f"{instance}: {kind}.{pin} is not connected")
        lines.append(f"xcell{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return lines, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vdd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    lines, errors = convert(design, kit_ports(args.kit_spice), args.top, args.power, args.ground)
    if errors:
        for error in errors:
            print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
