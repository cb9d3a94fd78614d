"""Reads the reports of the flow that make ran under build/flow and prints its figures."""

import os
import re
import sys
from pathlib import Path

DESIGN = "lonca_sar"
RUN = f"ihp-sg13g2/{DESIGN}/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COMPARATOR_INPUTS = ("comp_p", "comp_n")


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """Worst slack of each corner and check, from the flow's per-corner report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        header = re.fullmatch(r"== corner (\S+) (\S+)", line.strip())
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowError(f"corner {section[0]} {section[1]} is reported twice")
            slacks[section] = None
            continue
        if "slack (" not in line:
            continue
        found = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found or section is None:
            raise FlowError(f"unparsed slack line: {line.strip()}")
        value = float(found.group(1))
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowError(f"slack sign against its verdict: {line.strip()}")
        if slacks[section] is None or value < slacks[section]:
            slacks[section] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} section for the {corner} corner")
            if slacks[(corner, check)] is None:
                raise FlowError(f"no path in the {check} section for the {corner} corner")
    return slacks


def route_violations(text):
    """Violations left after the router's last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if "Took" not in text and "Elapsed time" not in text:
        raise FlowError("the router's log stops before the router finished")
    return int(counts[-1])


def liberty_cells(text):
    """Pin directions of each cell, and the data pins of its sequential cells."""
    cells = {}
    groups = []
    cell = None
    pin = None
    for raw in text.splitlines():
        line = raw.split("/*")[0].strip()
        opened = re.fullmatch(r"(\w+)\s*\((.*)\)\s*\{", line)
        if opened:
            kind, name = opened.group(1), opened.group(2).strip().strip('"')
            groups.append(kind)
            if groups == ["library", "cell"]:
                cell = {"pins": {}, "sequential": False, "data": set()}
                cells[name] = cell
            elif groups == ["library", "cell", "pin"]:
                pin = name
            elif groups[:2] == ["library", "cell"] and len(groups) == 3 and kind in ("ff", "latch"):
                cell["sequential"] = True
        elif cell is not None:
            inside = groups[2] if len(groups) == 3 else None
            direction = re.match(r"direction\s*:\s*\"?(\w+)\"?\s*;", line)
            if direction and inside == "pin":
                cell["pins"][pin] = direction.group(1)
            if inside == "pin" and re.match(r"clock_gate_enable_pin\s*:\s*true", line):
                cell["sequential"] = True
                cell["data"].add(pin)
            state = re.match(r"(next_state|data_in)\s*:\s*\"([^\"]*)\"", line)
            if state and inside in ("ff", "latch"):
                cell["data"].update(re.findall(r"[A-Za-z_]\w*", state.group(2)))
        closes = line.count("}") - (line.count("{") - (1 if opened else 0))
        for _ in range(closes):
            if not groups:
                raise FlowError("the Liberty's braces do not balance")
            groups.pop()
            if len(groups) < 2:
                cell = None
    if groups:
        raise FlowError("the Liberty's braces do not balance")
    if not cells:
        raise FlowError("the Liberty holds no cells")
    return cells


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        return text[1:].strip()
    return text


def netlist(text, module):
    """Instances of a flat structural module as (name, cell, {pin: net}), and its assigns."""
    body = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise FlowError(f"no module {module} in the netlist")
    instances = []
    assigns = []
    for statement in body.group(1).split(";")[1:]:
        statement = statement.strip()
        if not statement or re.match(r"(input|output|inout|wire|reg|supply0|supply1)\b", statement):
            continue
        assign = re.fullmatch(r"assign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]']+)\s*", statement + " ", re.S)
        if assign:
            assigns.append((net_name(assign.group(1)), net_name(assign.group(2))))
            continue
        instance = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not instance:
            raise FlowError(f"unparsed netlist statement: {statement[:80]}")
        cell, name, ports = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", ports):
            if net:
                pins[pin] = net_name(net)
        if not pins:
            raise FlowError(f"instance {net_name(name)} has no connections")
        instances.append((net_name(name), cell, pins))
    if not instances:
        raise FlowError(f"module {module} has no instances")
    return instances, assigns


def capture_flops(instances, assigns, cells, start_nets):
    """Sequential cells whose data pin lies in the combinational fanout of the start nets."""
    loads = {}
    for name, cell, pins in instances:
        if cell not in cells:
            raise FlowError(f"cell {cell} of {name} is not in the Liberty")
        for pin, net in pins.items():
            direction = cells[cell]["pins"].get(pin)
            if direction is None:
                raise FlowError(f"{name}: pin {pin} is not a pin of {cell}")
            if direction == "input":
                loads.setdefault(net, []).append((name, cell, pin, pins))
    aliases = {}
    for left, right in assigns:
        aliases.setdefault(right, []).append(left)

    captured = set()
    seen = set()
    pending = list(start_nets)
    while pending:
        net = pending.pop()
        if net in seen:
            continue
        seen.add(net)
        pending.extend(aliases.get(net, []))
        for name, cell, pin, pins in loads.get(net, []):
            if cells[cell]["sequential"]:
                if pin not in cells[cell]["data"]:
                    raise FlowError(f"{net} reaches {name} on its {pin} pin, which is not a data pin")
                captured.add(name)
                continue
            for out, out_net in pins.items():
                if cells[cell]["pins"].get(out) == "output":
                    pending.append(out_net)
    return sorted(captured)


def power_report(text):
    fields = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        fields[key] = value.strip()
    for key in ("liberty", "vcd", "window_ns", "annotated_nets", "signal_nets", "clock_gates",
                "gated_flops", "free_running_flops", "total_mw"):
        if not fields.get(key):
            raise FlowError(f"the power report has no {key}")
    try:
        window = [float(x) for x in fields["window_ns"].split()]
        numbers = {key: float(fields[key]) for key in ("annotated_nets", "signal_nets", "clock_gates",
                                                       "gated_flops", "free_running_flops", "total_mw")}
    except ValueError as error:
        raise FlowError(f"unparsed power report ({error})") from None
    if len(window) != 2 or window[1] <= window[0]:
        raise FlowError(f"unparsed window: {fields['window_ns']}")
    if numbers["signal_nets"] <= 0 or not 0 <= numbers["annotated_nets"] <= numbers["signal_nets"]:
        raise FlowError("the power report's net counts do not fit")
    return {"liberty": fields["liberty"], "vcd": fields["vcd"], "window_ns": window, **numbers}


def main():
    root = Path(os.environ.get("ROOT", Path(__file__).resolve().parent.parent))
    work = root / "build/flow"
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    results = work / "results" / RUN

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(logs / "5_2_route.log"))
    read(reports / "5_route_drc.rpt")

    power = power_report(read(work / "power.rpt"))
    logic_mw = float(read(work / "logic_power_mw").split()[0])
    if abs(logic_mw - power["total_mw"]) > 1e-4:
        raise FlowError("logic_power_mw and the power report disagree")

    cells = liberty_cells(read(power["liberty"]))
    instances, assigns = netlist(read(results / "6_final.v"), DESIGN)
    flops = capture_flops(instances, assigns, cells, COMPARATOR_INPUTS)

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {min(slacks[(c, 'setup')] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[(c, 'hold')] for c in CORNERS):.4f}")
    print(f"drc_violations = {violations}")
    print(f"comparator_capture_flops = {len(flops)}")
    print("capture flops: " + " ".join(flops))
    print(f"logic_power_mw = {logic_mw:.5f}")
    print(f"power liberty: {power['liberty']}")
    print(f"power vcd: {power['vcd']}, window {power['window_ns'][0]:.3f} ns to {power['window_ns'][1]:.3f} ns")
    print(f"annotated_nets = {power['annotated_nets']:.0f}")
    print(f"annotated_share = {power['annotated_nets'] / power['signal_nets']:.3f}")
    print(f"gated_flops = {power['gated_flops']:.0f}")
    print(f"free_running_flops = {power['free_running_flops']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
