import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic_power  # noqa: E402

VDD = logic_power.VDD


def planned_waves(last_edge, shift=None):
    """comp_en, cal_done and valid as the logic should drive them, 0.3 ns after each rising edge"""
    times = np.arange(0, logic_power.edge(last_edge) + 1e-9, 0.05e-9)
    waves = {"time": times}
    comparisons = set(logic_power.comparison_edges())
    valid = {logic_power.CAL_DONE_EDGE + 16, logic_power.CAL_DONE_EDGE + 32}
    number = np.floor((times - logic_power.FIRST_EDGE - 0.3e-9) / logic_power.PERIOD).astype(int)
    waves["comp_en"] = VDD * np.isin(number, list(comparisons))
    waves["cal_done"] = VDD * (number >= logic_power.CAL_DONE_EDGE)
    waves["valid"] = VDD * np.isin(number, list(valid))
    if shift:
        name, edge = shift
        waves[name] = np.where(number == edge, VDD - waves[name], waves[name])
    return waves


def test_comparisons_follow_calibration_and_two_frames():
    edges = logic_power.comparison_edges()
    assert len(edges) == 37 + 2 * 10
    assert edges[0] == 8 and edges[36] == 44
    assert edges[37:47] == list(range(51, 61))
    assert edges[47:] == list(range(67, 77))
    assert logic_power.stop_edge() == 77


def test_decisions_are_seeded():
    first, again, other = logic_power.decisions(1), logic_power.decisions(1), logic_power.decisions(2)
    assert first == again and first != other
    assert 20 < sum(first.values()) < 37


def test_comparator_pulses_have_the_cores_timing():
    comp_p, comp_n = logic_power.comparator_waves({8: True, 9: False}, 77)
    fall = logic_power.edge(8) + logic_power.PERIOD / 2
    assert comp_p[1][0] == pytest.approx(fall + 1.53e-9)
    assert comp_p[3] == (pytest.approx(logic_power.edge(9) + 1.80e-9), VDD)
    assert comp_n[1][0] == pytest.approx(fall + logic_power.PERIOD + 1.53e-9)
    assert len(comp_p) == len(comp_n) == 5


def test_power_known_answer():
    # 1 pC drawn from 1.2 V over 10 ns is 0.12 mW; the source's current is negative while it delivers
    assert logic_power.power_mw(-1e-12, 0.0, 10e-9) == pytest.approx(0.12)
    assert logic_power.power_mw(-1e-12, 5e-9, 25e-9) == pytest.approx(0.06)


def test_figures_from_a_planned_run():
    last = logic_power.stop_edge()
    calibration = logic_power.edge(logic_power.CAL_DONE_EDGE) - logic_power.edge(3)
    frames = logic_power.edge(77) - logic_power.edge(45)
    log = "charge_calibration = %.12g\ncharge_frames = %.12g\n" % (-0.25e-3 * calibration / VDD, -0.125e-3 * frames / VDD)
    values, misses = logic_power.figures(log, planned_waves(last), last)
    assert misses == []
    assert values["calibration_power_mw"] == pytest.approx(0.25)
    assert values["logic_power_mw"] == pytest.approx(0.125)


@pytest.mark.parametrize("shift", [("comp_en", 20), ("comp_en", 61), ("cal_done", 44), ("valid", 62)])
def test_schedule_miss_is_found(shift):
    last = logic_power.stop_edge()
    misses = logic_power.schedule_misses(planned_waves(last, shift), last)
    assert misses == ["%s after edge %d" % shift]


@pytest.mark.parametrize("log", ["", "charge_calibration = -1e-13\n", "charge_calibration = -1e-13\ncharge_frames = x\n",
                                 "charge_calibration = -1e-13\ncharge_frames = 1e-13\n"])
def test_missing_or_garbled_measure_fails(log):
    last = logic_power.stop_edge()
    with pytest.raises(logic_power.PowerError):
        logic_power.figures(log, planned_waves(last), last)


def test_short_run_fails(tmp_path):
    last = logic_power.stop_edge()
    waves = planned_waves(40)
    with pytest.raises(logic_power.PowerError, match="ends before"):
        logic_power.schedule_misses(waves, last)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "logic_power.dat"
    path.write_text("time v(comp_en)\n0 0\n1e-9 x\n")
    with pytest.raises(logic_power.PowerError):
        logic_power.read_waves(path)
    with pytest.raises(logic_power.PowerError):
        logic_power.read_waves(tmp_path / "none.dat")
