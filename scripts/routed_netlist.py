#!/usr/bin/env python3

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MARK = "* the routed logic on the kit's transistor cells with each net's SPEF capacitance, by scripts/routed_netlist.py"
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
REFERENCE = re.compile(r"^(%s)\s*(?:\[\s*(\d+)\s*\])?$" % IDENTIFIER)
INSTANCE = re.compile(r"^(%s)\s+(%s)\s*\((.*)\)$" % (IDENTIFIER, IDENTIFIER), re.S)
PIN = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)\s*(?:,|$)")
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", re.S)


class NetlistError(Exception):
    pass


@dataclass
class Design:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


def plain(name):
    """a net's name as Verilog and SPEF both mean it: escapes dropped"""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:]
    return name.replace("\\", "")


def reference(text, where):
    match = REFERENCE.match(text.strip())
    if not match:
        raise NetlistError("%s: %r is not a net" % (where, text))
    base = plain(match.group(1))
    return base if match.group(2) is None else "%s[%s]" % (base, match.group(2))


def statements(text):
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    module = re.search(r"\bmodule\s+(%s)\s*\((.*?)\)\s*;(.*?)\bendmodule\b" % IDENTIFIER, text, re.S)
    if not module:
        raise NetlistError("no module in the gate-level netlist")
    if re.search(r"\bmodule\b", text[module.end():]):
        raise NetlistError("more than one module in the gate-level netlist")
    body = [part.strip() for part in module.group(3).split(";")]
    return plain(module.group(1)), [plain(p) for p in module.group(2).split(",")], [part for part in body if part]


def read_verilog(path):
    name, order, body = statements(Path(path).read_text())
    design = Design(name)
    widths = {}
    for number, statement in enumerate(body, start=1):
        where = "%s: statement %d" % (path, number)
        declared = DECLARATION.match(statement)
        if declared:
            kind, high, low, names = declared.groups()
            for net in names.split(","):
                net = plain(net)
                if high is None:
                    bits = [net]
                else:
                    step = -1 if int(high) >= int(low) else 1
                    bits = ["%s[%d]" % (net, k) for k in range(int(high), int(low) + step, step)]
                design.nets.update(bits)
                if kind != "wire":
                    widths[net] = bits
                    for bit in bits:
                        design.directions[bit] = kind
            continue
        if statement.startswith("assign"):
            left, _, right = statement[len("assign"):].partition("=")
            if not right:
                raise NetlistError("%s: garbled assign %r" % (where, statement))
            design.assigns.append((reference(left, where), reference(right, where)))
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise NetlistError("%s: unparsed statement %r" % (where, statement[:80]))
        cell, instance, connections = found.groups()
        pins = {}
        rest = connections.strip()
        for pin in PIN.finditer(rest):
            if pin.group(1) in pins:
                raise NetlistError("%s: pin %s connected twice" % (where, pin.group(1)))
            if pin.group(2):
                pins[pin.group(1)] = reference(pin.group(2), where)
        if PIN.sub("", rest).strip():
            raise NetlistError("%s: garbled connections of %s" % (where, plain(instance)))
        design.instances.append((plain(cell), plain(instance), pins))
    for port in order:
        if port not in widths:
            raise NetlistError("%s: port %s has no direction" % (path, port))
        design.ports += widths[port]
    for cell, instance, pins in design.instances:
        for net in pins.values():
            if net not in design.nets:
                raise NetlistError("%s: %s connects the undeclared net %s" % (path, instance, net))
    if not design.instances:
        raise NetlistError("%s holds no cell" % path)
    return design


def read_spef(path):
    """each net's total capacitance in farads"""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|F)\s*$", text, re.M)
    if not unit:
        raise NetlistError("%s has no *C_UNIT" % path)
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}[unit.group(2)]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 or not re.match(r"^\*\d+$", fields[0]):
                raise NetlistError("%s: garbled name map line %r" % (path, line))
            names[fields[0]] = plain(fields[1])

    capacitance = {}
    blocks = re.split(r"^\*D_NET\s+", text, flags=re.M)[1:]
    if not blocks:
        raise NetlistError("%s holds no net" % path)
    for block in blocks:
        head, _, rest = block.partition("\n")
        fields = head.split()
        if len(fields) != 2 or not rest.rstrip().endswith("*END"):
            raise NetlistError("%s: garbled net %r" % (path, head))
        net = names.get(fields[0], plain(fields[0]))
        if fields[0].startswith("*") and fields[0] not in names:
            raise NetlistError("%s: %s is not in the name map" % (path, fields[0]))
        try:
            total = float(fields[1])
            parts = re.search(r"^\*CAP\s*$(.*?)^\*(?:RES|END)", rest, re.M | re.S)
            summed = sum(float(line.split()[-1]) for line in parts.group(1).splitlines() if line.strip()) \
                if parts else 0.0
        except (ValueError, IndexError):
            raise NetlistError("%s: garbled capacitance of %s" % (path, net)) from None
        if total < 0 or abs(summed - total) > 0.01 * total + 1e-9:
            raise NetlistError("%s: %s totals %g but its parts sum to %g" % (path, net, total, summed))
        if net in capacitance:
            raise NetlistError("%s: %s given twice" % (path, net))
        capacitance[net] = total * scale
    return capacitance


def read_kit_cells(path):
    """port order of every subcircuit in the kit's netlist"""
    cells = {}
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            ports = line.split()[1:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            cells[ports[0]] = [port for port in ports[1:] if "=" not in port]
    if not cells:
        raise NetlistError("%s holds no subcircuit" % path)
    return cells


def node_names(nets):
    """a SPICE node for each net, unique after the characters SPICE cannot take are replaced"""
    nodes = {}
    taken = set()
    for net in sorted(nets):
        node = re.sub(r"[^A-Za-z0-9_]", "_", net)
        if node.lower() in ("0", "gnd", "vdd", "vss"):
            node = "net_" + node
        base, count = node, 1
        while node.lower() in taken:
            count += 1
            node = "%s_%d" % (base, count)
        taken.add(node.lower())
        nodes[net] = node
    return nodes


def write_netlist(design, capacitance, kit_cells, source=""):
    nodes = node_names(design.nets)
    used = set()
    names = set()
    lines = [MARK]
    if source:
        lines.append("* from %s" % source)
    lines.append(".subckt %s %s vdd vss" % (design.name, " ".join(nodes[port] for port in design.ports)))

    # cells
    for cell, instance, pins in design.instances:
        if cell not in kit_cells:
            raise NetlistError("%s (%s) is not a cell of the kit's netlist" % (cell, instance))
        ports = kit_cells[cell]
        unknown = sorted(set(pins) - set(ports))
        if unknown:
            raise NetlistError("%s (%s) has no pin %s in the kit's netlist" % (cell, instance, unknown[0]))
        connected = []
        for port in ports:
            if port in SUPPLIES:
                connected.append(port.lower())
            elif port in pins:
                connected.append(nodes[pins[port]])
                used.add(pins[port])
            else:
                connected.append("open_%s_%s" % (re.sub(r"[^A-Za-z0-9_]", "_", instance), port.lower()))
        name = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if name.lower() in names:
            raise NetlistError("two instances are both written as %s" % name)
        names.add(name.lower())
        lines.append("%s %s %s" % (name, " ".join(connected), cell))

    # port aliases
    for index, (left, right) in enumerate(design.assigns):
        for net in (left, right):
            if net not in nodes:
                raise NetlistError("assign of the undeclared net %s" % net)
        lines.append("vassign%d %s %s 0" % (index, nodes[left], nodes[right]))

    # wire capacitance
    unknown = sorted(set(capacitance) - design.nets)
    if unknown:
        raise NetlistError("the SPEF holds %d nets that the netlist does not, such as %s" % (len(unknown), unknown[0]))
    missing = sorted(net for net in used if net not in capacitance)
    if missing:
        raise NetlistError("%d connected nets have no SPEF capacitance, such as %s" % (len(missing), missing[0]))
    for index, net in enumerate(sorted(capacitance)):
        lines.append("cwire%d %s vss %.6g" % (index, nodes[net], capacitance[net]))
    lines.append(".ends")
    return "\n".join(lines) + "\n", [nodes[port] for port in design.ports]


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice netlist of the routed logic on the kit's cells")
    parser.add_argument("verilog")
    parser.add_argument("spef")
    parser.add_argument("--cells", required=True, help="the kit's SPICE netlist of its standard cells")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        design = read_verilog(arguments.verilog)
        text, _ = write_netlist(design, read_spef(arguments.spef), read_kit_cells(arguments.cells),
                                "%s and %s" % (Path(arguments.verilog).name, Path(arguments.spef).name))
    except (NetlistError, OSError) as error:
        print("routed_netlist: %s" % error, file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    total = sum(read_spef(arguments.spef).values())
    print("cells %d, nets with capacitance %d, wire capacitance %.4g pF"
          % (len(design.instances), text.count("\ncwire"), total * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main())
