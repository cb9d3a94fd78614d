#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.I)
MIM_MODEL = re.compile(r"^cap_cmim$", re.I)
AREAS = ("ad", "as", "pd", "ps")
ELEMENT_LETTERS = set("cdlmqrvxie")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.I)
MARK = "* parallel MOS fingers and MIM units as copies of one instance (m), by scripts/merge_devices.py"


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError("%s: %r is not a number" % (where, text))
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice_number(number):
    if number == 0:
        return "0"
    for suffix, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= scale * 0.9999995:
            return "%.6g%s" % (number / scale, suffix)
    return "%.6g" % number


def statements(text, source):
    """joined statements, each as (first line number, raw lines, text)"""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined or joined[-1][2].startswith("*"):
                raise MergeError("%s:%d: continuation with nothing to continue" % (source, number))
            first, raw, body = joined[-1]
            joined[-1] = (first, raw + [line], body + " " + stripped[1:].strip())
        else:
            joined.append((number, [line], stripped))
    return joined


class Device:
    def __init__(self, name, nodes, model, parameters, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters
        self.where = where
        self.copies = self.number("m", 1)
        if self.copies != int(self.copies) or self.copies < 1:
            raise MergeError("%s: m of %s is %g" % (where, name, self.copies))
        self.copies = int(self.copies)

    def number(self, key, default=None):
        if key not in self.parameters:
            if default is None:
                raise MergeError("%s: %s has no %s" % (self.where, self.name, key))
            return default
        return value(self.parameters[key], "%s: %s of %s" % (self.where, key, self.name))

    def key(self):
        drain, gate, source, bulk = self.nodes
        fixed = tuple(sorted((k, v.lower()) for k, v in self.parameters.items() if k not in AREAS + ("w", "l", "m")))
        width = round(self.number("w") * 1e12)
        length = round(self.number("l") * 1e12)
        return (self.model.lower(), length, width, gate, bulk, frozenset((drain, source)), fixed)


class Capacitor(Device):
    def key(self):
        fixed = tuple(sorted((k, v.lower()) for k, v in self.parameters.items() if k not in ("w", "l", "m")))
        width = round(self.number("w") * 1e12)
        length = round(self.number("l") * 1e12)
        # the top plate comes first, so the order of the nodes is kept
        return (self.model.lower(), length, width, tuple(self.nodes), fixed)


def device_of(body, where):
    tokens = body.split()
    positional = [token for token in tokens if "=" not in token]
    assignments = tokens[len(positional):]
    if any("=" not in token for token in assignments):
        raise MergeError("%s: a node after the parameters" % where)
    if len(positional) < 2:
        raise MergeError("%s: no model name" % where)
    model = positional[-1]
    if MOS_MODEL.match(model):
        kind, nodes = Device, 4
    elif MIM_MODEL.match(model):
        kind, nodes = Capacitor, 2
    else:
        return None
    if len(positional) != nodes + 2:
        raise MergeError("%s: %s has %d nodes, not %d" % (where, positional[0], len(positional) - 2, nodes))
    parameters = {}
    for assignment in assignments:
        key, _, text = assignment.partition("=")
        if not key or not text:
            raise MergeError("%s: garbled parameter %r" % (where, assignment))
        parameters[key.lower()] = text
    device = kind(positional[0], positional[1:-1], model, parameters, where)
    device.number("w")
    device.number("l")
    for key in AREAS:
        device.number(key, 0.0)
    return device


# copies (m) of one finger rather than ng fingers, because the kit's lv model divides its fringe capacitance by
# ng, which moved the trim step by 5% against the netlist of one instance a finger
def merged_line(group):
    """one instance with m the number of copies, each with the mean junction areas, so that the totals stay"""
    first = group[0]
    copies = sum(device.copies for device in group)
    parameters = dict(first.parameters)
    for key in AREAS:
        if any(key in device.parameters for device in group):
            parameters[key] = spice_number(sum(device.copies * device.number(key, 0.0) for device in group) / copies)
    parameters["m"] = str(copies)
    text = " ".join([first.name] + first.nodes + [first.model])
    return text + " " + " ".join("%s=%s" % item for item in parameters.items())


def merge(text, source="netlist"):
    """the netlist with the parallel fingers of each MOS device and the parallel units of each MIM group in one
    instance, and the counts before and after"""
    output = []
    groups = {}
    devices = 0
    cell = None
    for number, raw, body in statements(text, source):
        where = "%s:%d" % (source, number)
        if body.lower().startswith(".subckt"):
            cell = body.split()[1] if len(body.split()) > 1 else None
            if cell is None:
                raise MergeError("%s: .subckt with no name" % where)
        elif body.lower().startswith(".ends"):
            cell = None
        if not body or body.startswith(("*", ".")):
            output.append(raw)
            continue
        if body[0].lower() not in ELEMENT_LETTERS:
            raise MergeError("%s: unknown line %r" % (where, body[:40]))
        device = device_of(body, where) if body[0].lower() == "x" else None
        if device is None:
            output.append(raw)
            continue
        devices += 1
        device.raw = raw
        key = (cell,) + device.key()
        # gate capacitors (drain on source) stay finger by finger, because the kit draws l and w once an
        # instance and a merged bank would carry one draw for all its fingers
        if not isinstance(device, Capacitor) and device.nodes[0] == device.nodes[2]:
            key += (device.name,)
        if key not in groups:
            groups[key] = []
            output.append(key)
        groups[key].append(device)

    lines = [MARK]
    for entry in output:
        if isinstance(entry, tuple):
            group = groups[entry]
            lines += [merged_line(group)] if len(group) > 1 else group[0].raw
        else:
            lines += entry
    return "\n".join(lines) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers and MIM units of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist)
    try:
        if not path.is_file():
            raise MergeError("no netlist %s" % path)
        text, before, after = merge(path.read_text(), str(path))
        if before == 0:
            raise MergeError("%s holds no MOS or MIM device" % path)
    except MergeError as error:
        print(error, file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    print("%s: %d MOS and MIM instances merged into %d" % (arguments.output, before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main())
