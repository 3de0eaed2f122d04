"""The encoder on the kit's standard cells as a SPICE subcircuit: synthesized (Yosys JSON) or routed."""

import argparse
import json
import re
from pathlib import Path


def cell_ports(spice):
    """Port order of every .subckt in the kit's standard-cell netlist."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", Path(spice).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def port_bits(module):
    """SPICE name of every port bit, most significant first, and the Yosys bit of each."""
    names, order = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}, []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            net = name if len(bits) == 1 else f"{name}_{len(bits) - 1 - index if port.get('upto') else index}"
            names[bit] = net
        order += [names[bit] for bit in reversed(bits)]
    return names, order


def convert(netlist, spice, top):
    design = json.loads(Path(netlist).read_text())
    module = design["modules"][top]
    ports = cell_ports(spice)
    names, order = port_bits(module)
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, re.sub(r"\W", "_", name).strip("_") + (f"_{index}" if len(net["bits"]) > 1 else ""))

    lines = [f".subckt {top}_gates {' '.join(order)} vdd vss"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"gates: {kind} is not a cell of {spice}")
        nodes = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin.lower())
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                raise SystemExit(f"gates: pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_gates")
    return "\n".join(lines) + "\n"


# ROUTED DESIGN
# Fillers hold no devices that belong in a simulation; taps are placed by the kit's rows.
PHYSICAL = re.compile(r"sg13g2_(fill|tap)\w*$")
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def spice_name(net):
    """A routed net's name as a SPICE node: main[9] becomes main_9, and _04_ n04 (not node 4)."""
    name = re.sub(r"\W+", "_", net.replace("\\", "")).strip("_")
    return name if name[:1].isalpha() else f"n{name}"


def spef_capacitance(spef):
    """Total capacitance of every net of a SPEF file in farads, by the net's name."""
    text = Path(spef).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.M | re.I)
    if not unit:
        raise SystemExit(f"gates: {spef} gives no capacitance unit")
    scale = float(unit[1]) * {"PF": 1e-12, "FF": 1e-15}[unit[2].upper()]
    mapped = {}
    if "*NAME_MAP" in text:
        block = text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0].split("*D_NET", 1)[0]
        mapped = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", block, re.M))
    totals = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not totals:
        raise SystemExit(f"gates: {spef} holds no net")
    return {mapped.get(key, key): float(total) * scale for key, total in totals}


def routed(dump, spef, spice, netlist, top):
    """The routed encoder from the instance dump of flow/netlist.tcl, with each net's wire capacitance.

    The ports keep the order of the synthesized subcircuit.
    """
    _, order = port_bits(json.loads(Path(netlist).read_text())["modules"][top])
    ports = cell_ports(spice)
    nodes, cells, dropped = dict(SUPPLIES), [], {}
    for line in Path(dump).read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["port"] and len(fields) == 3:
            if fields[2] not in SUPPLIES:
                nodes[fields[2]] = spice_name(fields[1])
        elif fields[:1] == ["cell"] and len(fields) >= 3:
            cells.append((fields[1], fields[2], dict(pin.split("=", 1) for pin in fields[3:])))
        else:
            raise SystemExit(f"gates: {dump}: unreadable line {line!r}")
    if sorted(nodes[net] for net in nodes if net not in SUPPLIES) != sorted(order):
        raise SystemExit(f"gates: the routed ports differ from the synthesized ones in {netlist}")

    lines, used = [], set()
    for instance, kind, pins in sorted(cells):
        if PHYSICAL.match(kind) or kind not in ports:
            dropped[kind] = dropped.get(kind, 0) + 1
            continue
        names = []
        for pin in ports[kind]:
            net = pins.get(pin)
            if net is None or net == "?":
                raise SystemExit(f"gates: input {pin} of {instance} ({kind}) is not connected")
            if net == "-":
                names.append(spice_name(f"{instance}_{pin}"))
                continue
            names.append(nodes.setdefault(net, spice_name(net)))
            used.add(net)
        label = re.sub(r"\W+", "_", instance).strip("_")
        lines.append(f"x{label} {' '.join(names)} {kind}")

    signals = {node: net for net, node in nodes.items() if net not in SUPPLIES}
    if len(signals) != len(nodes) - len(SUPPLIES):
        raise SystemExit("gates: two routed nets map onto one SPICE node")
    capacitance = spef_capacitance(spef)
    missing = sorted(net for net in used - set(SUPPLIES) if net not in capacitance)
    if missing:
        raise SystemExit(f"gates: no capacitance in {spef} for {', '.join(missing[:5])}")
    lines += [f"c{node} {node} vss {capacitance[net] * 1e15:.4f}f" for node, net in sorted(signals.items()) if net in used]

    header = [f"* Left out (no devices to simulate or no model in {Path(spice).name}):"]
    header += [f"*   {kind} x{count}" for kind, count in sorted(dropped.items())] or ["*   none"]
    return "\n".join(header + [f".subckt {top}_routed {' '.join(order)} vdd vss"] + lines + [f".ends {top}_routed"]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON of the synthesized encoder")
    parser.add_argument("spice", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--top", default="encoder")
    parser.add_argument("--routed", help="instance dump of the routed design (flow/netlist.tcl)")
    parser.add_argument("--spef", help="parasitics of the routed design")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args()
    if arguments.routed:
        if not arguments.spef:
            parser.error("--routed needs --spef")
        text = "* Written by clomod/gates.py from the routed encoder and its extraction; do not edit.\n" + routed(
            arguments.routed, arguments.spef, arguments.spice, arguments.netlist, arguments.top)
    else:
        text = "* Written by clomod/gates.py from the Yosys netlist; do not edit.\n" + convert(
            arguments.netlist, arguments.spice, arguments.top)
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    main()
