#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit with the kit's pin order, optionally with
the wire capacitance of each net from a SPEF file."""
import argparse
import json
import re
import sys


def kit_pin_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def bit_names(module):
    # Ports name their bits first, so a net that is also a port keeps the port's name.
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            names.setdefault(bit, port if len(info["bits"]) == 1 else f"{port}{index}")
    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\$"))
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, clean if len(info["bits"]) == 1 else f"{clean}_{index}")
    return names


def verilog_names(module):
    """Map each net name as Verilog and SPEF write it (bus bits as NAME[i]) to its Yosys bit."""
    nets = {}
    for net, info in list(module["ports"].items()) + list(module["netnames"].items()):
        bits = info["bits"]
        if len(bits) == 1:
            nets.setdefault(net, bits[0])
            continue
        offset = info.get("offset", 0)
        for index, bit in enumerate(bits):
            number = offset + (len(bits) - 1 - index if info.get("upto") else index)
            nets.setdefault(f"{net}[{number}]", bit)
    return nets


def spef_caps(path):
    """Total capacitance of each net of a SPEF file, in fF, by its unescaped name."""
    scale = None
    name_map = {}
    caps = {}
    units = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
    with open(path) as handle:
        section = None
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                if len(fields) != 3 or fields[2].upper() not in units:
                    raise SystemExit(f"{path}:{number}: unknown capacitance unit: {line.strip()}")
                scale = float(fields[1]) * units[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                section = "map"
            elif fields[0] == "*D_NET":
                section = None
                if scale is None:
                    raise SystemExit(f"{path}:{number}: *D_NET before *C_UNIT")
                if len(fields) != 3:
                    raise SystemExit(f"{path}:{number}: cannot read {line.strip()}")
                name = name_map.get(fields[1], fields[1]).replace("\\", "")
                try:
                    caps[name] = float(fields[2]) * scale
                except ValueError:
                    raise SystemExit(f"{path}:{number}: not a capacitance: {fields[2]}")
            elif section == "map" and fields[0].startswith("*") and len(fields) == 2:
                name_map[fields[0]] = fields[1]
            elif fields[0].startswith("*") and fields[0] not in ("*CONN", "*CAP", "*RES", "*END", "*I", "*P"):
                section = None
    if scale is None:
        raise SystemExit(f"{path}: no *C_UNIT")
    if not caps:
        raise SystemExit(f"{path}: no *D_NET")
    return caps


def port_list(module):
    ports = []
    for port, info in module["ports"].items():
        if len(info["bits"]) == 1:
            ports.append(port)
        else:
            ports += [f"{port}{index}" for index in range(len(info["bits"]))]
    return ports


def pin_direction(netlist, kind, pin):
    cell = netlist["modules"].get(kind)
    if cell is None or pin not in cell.get("ports", {}):
        return None
    return cell["ports"][pin]["direction"]


def write(netlist, top, orders, supplies, out, order=None, caps=None, source="the Yosys netlist"):
    module = netlist["modules"][top]
    names = bit_names(module)
    ports = port_list(module)
    if order:
        if sorted(order) != sorted(ports):
            raise SystemExit(f"--ports {order} does not list the ports {ports}")
        ports = order

    # a port bit driven by another port bit would need a wire element, which SPICE lacks
    seen = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            name = port if len(info["bits"]) == 1 else f"{port}{index}"
            if bit in seen:
                raise SystemExit(f"ports {seen[bit]} and {name} are one net")
            if not isinstance(bit, int):
                raise SystemExit(f"port {name} is tied to a constant")
            seen[bit] = name

    cleaned = {}
    for bit, name in names.items():
        if cleaned.setdefault(name, bit) != bit:
            raise SystemExit(f"two nets are both named {name} in SPICE")
    if set(cleaned) & set(supplies):
        raise SystemExit(f"a net is named like a supply: {sorted(set(cleaned) & set(supplies))}")

    lines = [f"* {top}: generated by scripts/netlist_spice.py from {source}; do not edit",
             f".subckt {top} {' '.join(ports + list(supplies))}"]
    for count, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {cell_name} is {kind}, which the kit's SPICE does not define")
        pins = []
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                pins.append(supplies[0] if pin == "VDD" else supplies[1])
                continue
            if pin not in cell["connections"]:
                # an output left open gets a node of its own
                if pin_direction(netlist, kind, pin) != "output":
                    raise SystemExit(f"{kind} pin {pin} is not connected in {cell_name}")
                pins.append(f"open{count}_{pin}")
                continue
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"{kind} pin {pin} of {cell_name} is not one net: {bits}")
            pins.append(names[bits[0]])
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            raise SystemExit(f"{kind} has pins {sorted(extra)} that the kit's SPICE lacks")
        lines.append(f"X{count} {' '.join(pins)} {kind}")

    if caps is not None:
        lines.append("* extracted wire capacitance of each net, lumped to ground")
        nets = verilog_names(module)
        loads = {}
        for net, value in caps.items():
            if net not in nets:
                raise SystemExit(f"SPEF net {net} is not in the netlist")
            bit = nets[net]
            if not isinstance(bit, int):
                raise SystemExit(f"SPEF net {net} is tied to a constant")
            loads[names[bit]] = loads.get(names[bit], 0.0) + value
        for node, value in sorted(loads.items()):
            lines.append(f"Xw_{node} {node} {supplies[1]} cparasitic C={value:.4g}f")
    lines.append(f".ends {top}")
    out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--supplies", nargs=2, default=["VDD", "VSS"])
    parser.add_argument("--ports", help="port order of the subcircuit, space separated")
    parser.add_argument("--spef", help="SPEF of the routed netlist, for the wire capacitance of each net")
    parser.add_argument("-o", "--output")
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    orders = kit_pin_orders(args.kit_spice)
    order = args.ports.split() if args.ports else None
    caps = spef_caps(args.spef) if args.spef else None
    source = "the routed netlist and its SPEF" if args.spef else "the Yosys netlist"
    if args.output:
        with open(args.output, "w") as out:
            write(netlist, args.top, orders, args.supplies, out, order, caps, source)
    else:
        write(netlist, args.top, orders, args.supplies, sys.stdout, order, caps, source)


if __name__ == "__main__":
    main()
