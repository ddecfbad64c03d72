#!/usr/bin/env python3
import argparse
import json
import re
import sys

KIT_SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def net_names(module):
    names = {}

    # Port names first, then visible internal names
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}_{index}")
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}_{index}")
    return names


def convert(module, top, ports, kit_pins):
    supplies = dict(zip(KIT_SUPPLY_PINS, ports[:2]))
    signals = ports[2:]
    if sorted(module["ports"]) != sorted(signals):
        raise NetlistError(f"module ports {list(module['ports'])} differ from {signals}")

    names = net_names(module)

    def node(bit, where):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on {where}")
        return names.get(bit, f"n{bit}")

    lines = []
    drivers = {}
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            raise NetlistError(f"cell type {cell_type} is not in the kit library")

        missing = [pin for pin in KIT_SUPPLY_PINS if pin not in kit_pins[cell_type]]
        if missing:
            raise NetlistError(f"kit cell {cell_type} has no pin {missing[0]}")

        # Kit pin order, supplies tied to the subcircuit rails
        nodes = []
        for pin in kit_pins[cell_type]:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{cell_name} ({cell_type}) pin {pin} is not connected")
            nodes.append(node(bits[0], f"{cell_name}.{pin}"))
            if cell["port_directions"].get(pin) == "output":
                if bits[0] in drivers:
                    raise NetlistError(f"net {nodes[-1]} has more than one driver")
                drivers[bits[0]] = cell_name

        extra = set(cell["connections"]) - set(kit_pins[cell_type])
        if extra:
            raise NetlistError(f"{cell_name} ({cell_type}) has pins {sorted(extra)} unknown to the kit")

        instance = f"Xu{index}" if cell.get("hide_name") else "X" + re.sub(r"\W", "_", cell_name)
        lines.append(" ".join([instance, *nodes, cell_type]))

    # Every output needs a cell driver of its own
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for bit in port["bits"]:
            if bit not in drivers:
                raise NetlistError(f"output {name} is not driven by a cell")
    output_bits = [bit for port in module["ports"].values() if port["direction"] == "output" for bit in port["bits"]]
    if len(set(output_bits)) != len(output_bits):
        raise NetlistError("two outputs share one net")

    text = [f"* {top} standard-cell netlist", f".subckt {top} {' '.join(ports)}", *lines, f".ends {top}", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="SPICE library of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, nargs="+", help="subcircuit port order, positive and negative supply first")
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            design = json.load(handle)
        if args.top not in design.get("modules", {}):
            raise NetlistError(f"module {args.top} not in {args.netlist}")
        if len(args.ports) < 3:
            raise NetlistError("port list needs two supplies and at least one signal")
        text = convert(design["modules"][args.top], args.top, args.ports, read_kit_pins(args.kit_spice))
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
