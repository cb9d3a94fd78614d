import importlib.util
import shutil
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic", BENCHES / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def bench_log(clocks=(43, 43), failures=0, summary=None, fail_lines=0):
    lines = [f"calibration case {index}: cal_clocks = {value}, trim 23, expected 23" for index, value in enumerate(clocks)]
    lines += [f"FAIL codes: input {index} V: data 1, valid 1, expected 2" for index in range(fail_lines)]
    lines += ["check codes: 11 passed, 0 failed", f"failures = {failures}",
              f"cal_clocks = {max(clocks) if summary is None else summary}"]
    return "\n".join(lines) + "\n"


def test_known_logs():
    figures = logic.parse_bench((CASES / "logic_bench_known.txt").read_text())
    assert figures == {"failures": 0, "cal_clocks": 43}
    assert logic.parse_reset((CASES / "logic_reset_known.txt").read_text()) == {"unknown_outputs": 0}


def test_failures_counted():
    assert logic.parse_bench(bench_log(failures=3, fail_lines=3))["failures"] == 3


@pytest.mark.parametrize("clocks", [(43, 45, 44), (45, 43, 44), (44, 43, 45)])
def test_worst_calibration_in_any_order(clocks):
    assert logic.parse_bench(bench_log(clocks))["cal_clocks"] == 45


def test_summary_below_the_worst_calibration_fails():
    with pytest.raises(logic.LogicError, match="worst calibration took 45"):
        logic.parse_bench(bench_log((43, 45), summary=43))


@pytest.mark.parametrize("name", ["failures", "cal_clocks"])
def test_missing_summary_fails(name):
    text = "".join(line + "\n" for line in bench_log().splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(logic.LogicError, match=f"0 lines '{name} = N'"):
        logic.parse_bench(text)


def test_repeated_summary_fails():
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.parse_bench(bench_log() + "failures = 0\n")


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "", "3 4"])
def test_garbled_number_fails(value):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_bench(bench_log().replace("failures = 0", f"failures = {value}"))
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_reset(f"unknown_outputs = {value}\n")


def test_garbled_calibration_fails():
    with pytest.raises(logic.LogicError, match="garbled cal_clocks"):
        logic.parse_bench(bench_log().replace("cal_clocks = 43, trim", "cal_clocks = none, trim", 1))


def test_no_calibration_fails():
    text = "".join(line + "\n" for line in bench_log().splitlines() if not line.startswith("calibration "))
    with pytest.raises(logic.LogicError, match="no calibration"):
        logic.parse_bench(text)


def test_fail_lines_disagree_with_the_count():
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.parse_bench(bench_log(failures=0, fail_lines=2))
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.parse_bench(bench_log(failures=2, fail_lines=0))


def test_missing_reset_summary_fails():
    with pytest.raises(logic.LogicError, match="unknown_outputs"):
        logic.parse_reset("copy clock low at power-up: 0 unknown output bits over 10 sampled instants\n")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog cannot run"):
        logic.simulate("logic_bench", tmp_path)


def test_broken_source_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_bench;\n    initial $display(\n")
    monkeypatch.setitem(logic.BENCHES, "logic_bench", [broken])
    with pytest.raises(logic.LogicError, match="could not build"):
        logic.simulate("logic_bench", tmp_path)


def test_fatal_in_simulation_fails(tmp_path, monkeypatch):
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module logic_bench;\n    initial $fatal(1, \"time-out: no end within 4000 clocks\");\nendmodule\n")
    monkeypatch.setitem(logic.BENCHES, "logic_bench", [fatal])
    with pytest.raises(logic.LogicError, match="time-out"):
        logic.simulate("logic_bench", tmp_path)
