import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/flow"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
import vcd_activity  # noqa: E402


# corner slack
def test_corner_slacks_worst_of_each_section():
    slacks = flow.corner_slacks((CASES / "corner_slack.rpt").read_text())
    assert slacks[("slow", "setup")] == pytest.approx(-0.5362)
    assert slacks[("slow", "hold")] == pytest.approx(0.2904)
    assert slacks[("fast", "setup")] == pytest.approx(0.0960)
    assert slacks[("fast", "hold")] == pytest.approx(0.1231)


def test_corner_slacks_missing_section_fails():
    text = (CASES / "corner_slack.rpt").read_text()
    with pytest.raises(flow.FlowError, match="fast"):
        flow.corner_slacks(text.split("== corner fast hold")[0])


def test_corner_slacks_empty_section_fails():
    text = (CASES / "corner_slack.rpt").read_text() + "== corner typ setup\nNo paths found.\n"
    text = text.replace("             0.1231   slack (MET)\n             0.2452   slack (MET)\n", "No paths found.\n")
    with pytest.raises(flow.FlowError, match="no path"):
        flow.corner_slacks(text)


def test_corner_slacks_garbled_line_fails():
    text = (CASES / "corner_slack.rpt").read_text().replace("0.2904   slack (MET)", "0.29x4   slack (MET)")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.corner_slacks(text)


def test_corner_slacks_sign_against_verdict_fails():
    text = (CASES / "corner_slack.rpt").read_text().replace("-0.5362   slack (VIOLATED)", "0.5362   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="verdict"):
        flow.corner_slacks(text)


# router
def test_route_violations_takes_the_last_count():
    assert flow.route_violations((CASES / "route.log").read_text()) == 3


def test_route_violations_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("Took 39 seconds: detailed_route\n")


def test_route_violations_cut_short_fails():
    text = (CASES / "route.log").read_text().replace("Took 39 seconds: detailed_route\n", "")
    with pytest.raises(flow.FlowError, match="finished"):
        flow.route_violations(text)


# liberty and fanout
def cells():
    return flow.liberty_cells((CASES / "cells.lib").read_text())


def test_liberty_cells_directions_and_data_pins():
    library = cells()
    assert set(library) == {"buf", "nand", "flop", "gate"}
    assert library["nand"]["pins"] == {"A": "input", "B": "input", "Y": "output"}
    assert not library["nand"]["sequential"]
    assert library["flop"]["sequential"] and library["flop"]["data"] == {"D"}
    assert library["gate"]["sequential"] and library["gate"]["data"] == {"GATE"}


def test_liberty_unbalanced_fails():
    with pytest.raises(flow.FlowError, match="braces"):
        flow.liberty_cells((CASES / "cells.lib").read_text() + "}\n")


def test_capture_flops_through_gates_and_assigns():
    instances, assigns = flow.netlist((CASES / "netlist.v").read_text(), "top")
    found = flow.capture_flops(instances, assigns, cells(), ("comp_p", "comp_n"))
    assert found == ["taken[0]$_DFF_", "vote$_DFF_"]


def test_capture_flops_from_one_input():
    instances, assigns = flow.netlist((CASES / "netlist.v").read_text(), "top")
    assert flow.capture_flops(instances, assigns, cells(), ("comp_n",)) == ["taken[0]$_DFF_"]


def test_capture_flops_counts_a_clock_gate_enable():
    instances, assigns = flow.netlist((CASES / "netlist.v").read_text(), "top")
    assert flow.capture_flops(instances, assigns, cells(), ("n2",)) == ["far"]
    assert flow.capture_flops(instances, assigns, cells(), ("n3",)) == ["cg"]


def test_capture_flops_on_a_reset_pin_fails():
    text = (CASES / "netlist.v").read_text().replace(".RESET_B(other),\n    .Q(n3)", ".RESET_B(n1),\n    .Q(n3)")
    instances, assigns = flow.netlist(text, "top")
    with pytest.raises(flow.FlowError, match="RESET_B"):
        flow.capture_flops(instances, assigns, cells(), ("comp_p",))


def test_netlist_unknown_cell_fails():
    text = (CASES / "netlist.v").read_text().replace("buf input1", "buf_9 input1")
    instances, assigns = flow.netlist(text, "top")
    with pytest.raises(flow.FlowError, match="buf_9"):
        flow.capture_flops(instances, assigns, cells(), ("comp_p",))


def test_netlist_garbled_statement_fails():
    text = (CASES / "netlist.v").read_text().replace(" buf input1 (.A(comp_p),", " buf input1 .A(comp_p),")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.netlist(text, "top")


def test_netlist_missing_module_fails():
    with pytest.raises(flow.FlowError, match="module"):
        flow.netlist((CASES / "netlist.v").read_text(), "lonca_sar")


# power report
def test_power_report_fields():
    power = flow.power_report((CASES / "power.rpt").read_text())
    assert power["total_mw"] == pytest.approx(0.45195)
    assert power["annotated_nets"] == 81 and power["signal_nets"] == 380
    assert power["window_ns"] == [384.375, 3584.375]
    assert power["liberty"] == "/opt/kit/typ.lib"


def test_power_report_missing_field_fails():
    text = re.sub(r"^vcd .*\n", "", (CASES / "power.rpt").read_text(), flags=re.M)
    with pytest.raises(flow.FlowError, match="vcd"):
        flow.power_report(text)


def test_power_report_garbled_number_fails():
    text = (CASES / "power.rpt").read_text().replace("total_mw 0.45195", "total_mw 0.45.195")
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.power_report(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "6_corner_slack.rpt")


# activity from the VCD
def test_vcd_activity_known_answer():
    window, result = vcd_activity.activities((CASES / "frames.vcd").read_text(), "bench.dut")
    assert window == (1.0, 21.0)
    assert set(result) == {"clk", "count[0]", "count[1]", "held"}
    assert result["clk"] == pytest.approx((4, 0.2, 0.5))
    assert result["count[0]"] == pytest.approx((2, 0.1, 0.5))
    assert result["count[1]"] == pytest.approx((1, 0.05, 0.25))
    assert result["held"] == pytest.approx((1, 0.05, 1.0))


def test_vcd_activity_missing_scope_fails():
    with pytest.raises(vcd_activity.VcdError, match="scope"):
        vcd_activity.activities((CASES / "frames.vcd").read_text(), "bench.other")


def test_vcd_activity_garbled_value_fails():
    text = (CASES / "frames.vcd").read_text().replace("b10 #", "b1q #")
    with pytest.raises(vcd_activity.VcdError, match="unparsed"):
        vcd_activity.activities(text, "bench.dut")


def test_vcd_activity_cut_header_fails():
    text = (CASES / "frames.vcd").read_text().replace("$enddefinitions $end", "")
    with pytest.raises(vcd_activity.VcdError):
        vcd_activity.activities(text, "bench.dut")


# the SDC's comparator input delays against the comparator rows
def sdc_value(name):
    found = re.search(rf"^set {name} ([-0-9.]+)$", (ROOT / "flow/lonca_sar.sdc").read_text(), re.M)
    assert found, f"no set {name} in the SDC"
    return float(found.group(1))


def row_limit(name, key, config="lonca"):
    text = (ROOT / f"signoff/{config}.toml").read_text()
    block = re.search(rf'name = "{name}"\n(.*?)(?:\n\n|\Z)', text, re.S)
    assert block, f"no row {name}"
    return float(re.search(rf"^{key} = ([-0-9.]+)$", block.group(1), re.M).group(1))


def test_sdc_comparator_delays_match_rows():
    half_period = sdc_value("clk_period") / 2
    assert sdc_value("comparator_arrival_max") == pytest.approx(row_limit("comparator_arrival", "max") + half_period)
    assert sdc_value("comparator_arrival_min") == pytest.approx(row_limit("comparator_output_hold", "min"))


# the lines' output delay leaves the arrays their settling before amplification starts
def test_sdc_line_delay_matches_rows():
    period = sdc_value("clk_period")
    arrival = period / 2 + row_limit("comparator_amplify_start", "min") - row_limit("cdac_settling", "max", "cdac") \
        - row_limit("line_to_plate", "max")
    assert sdc_value("analog_output_max") == pytest.approx(period - arrival)


def test_sdc_controls_arrive_before_amplification():
    period = sdc_value("clk_period")
    latest = period / 2 + row_limit("comparator_amplify_start", "min") - row_limit("line_to_plate", "max")
    assert period - sdc_value("control_output_max") <= latest
