"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys

SUPPLIES = ["VDD", "VSS"]


def cell_ports(spice_path):
    ports = {}
    with open(spice_path) as library:
        for line in library:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def convert(netlist, top, subckt, library, order=None):
    module = netlist["modules"][top]
    ports = list(module["ports"])
    if order:
        if sorted(order) != sorted(ports):
            raise ValueError(f"ports {' '.join(order)} do not match the netlist's {' '.join(ports)}")
        ports = order

    # net names: ports first, then other named wires
    names = {}
    for port, data in module["ports"].items():
        for position, bit in enumerate(data["bits"]):
            if isinstance(bit, str):
                raise ValueError(f"port {port} is tied to a constant")
            if bit in names:
                raise ValueError(f"port {port} shares a net with {names[bit]}, which needs a buffer")
            names[bit] = port if len(data["bits"]) == 1 else f"{port}_{position}"
    for wire, data in sorted(module["netnames"].items()):
        if data.get("hide_name"):
            continue
        for position, bit in enumerate(data["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(wire if len(data["bits"]) == 1 else f"{wire}_{position}")

    def net(bit):
        if isinstance(bit, str):
            raise ValueError("constant left in the netlist; map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = [f".subckt {subckt} {' '.join(SUPPLIES + ports)}"]
    for index, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if kind not in library:
            raise ValueError(f"cell {name} of type {kind} is not in the kit's SPICE library")
        nodes = []
        for pin in library[kind]:
            connection = cell["connections"].get(pin)
            if pin in SUPPLIES:
                nodes.append(pin)
            elif connection:
                nodes.append(net(connection[0]))
            elif cell["port_directions"].get(pin) == "input":
                raise ValueError(f"input {pin} of cell {name} is unconnected")
            else:
                nodes.append(f"open_{index}_{pin}")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {subckt}")
    return lines, len(module["cells"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="cuatick_test")
    parser.add_argument("--subckt", default="cuatick_test_gates")
    parser.add_argument("--ports", help="the subcircuit's port order, comma-separated (default: the netlist's)")
    parser.add_argument("--library", default=os.path.join(
        os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    arguments = parser.parse_args()

    with open(arguments.netlist) as source:
        netlist = json.load(source)
    try:
        lines, cells = convert(netlist, arguments.top, arguments.subckt, cell_ports(arguments.library),
                               arguments.ports.split(",") if arguments.ports else None)
    except (KeyError, ValueError) as error:
        sys.exit(f"gates_spice: {error}")

    with open(arguments.output, "w") as target:
        target.write(f"* {arguments.top} as sg13g2 standard cells, {cells} cells\n")
        target.write("\n".join(lines) + "\n")
    print(f"gates_spice: {cells} cells written to {arguments.output}")


if __name__ == "__main__":
    main()
