import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_blocks as blocks  # noqa: E402


def held_samples(polynomial, delay=0.0, amplitude=0.7, count=10):
    times = np.array([blocks.edge(blocks.WARMUP_CLOCKS + 19 * i + 6) + blocks.LINE_DELAY for i in range(count)])
    x = amplitude * np.sin(2 * np.pi * blocks.SINE_HZ * (times - delay))
    return times, polynomial(x)


def tracking_log(values):
    return "\n".join("held%d = %.12e" % (index, value) for index, value in enumerate(values))


def test_harmonics_of_a_known_sum():
    times = np.linspace(0, 1e-6, 23)
    omega = 2 * np.pi * blocks.SINE_HZ
    values = 0.1 + 0.5 * np.sin(omega * times + 0.3) + 0.02 * np.sin(3 * omega * times - 1.0)
    dc, terms = blocks.harmonics(times, values, blocks.SINE_HZ)
    assert dc == pytest.approx(0.1, abs=1e-9)
    assert terms[0][0] == pytest.approx(0.5, rel=1e-9)
    assert terms[0][1] == pytest.approx(0.3, abs=1e-9)
    assert terms[1][0] == pytest.approx(0.0, abs=1e-9)
    assert terms[2][0] == pytest.approx(0.02, rel=1e-9)
    assert terms[2][1] == pytest.approx(-1.0, abs=1e-9)


def test_too_few_samples_fail():
    with pytest.raises(blocks.BlockError):
        blocks.harmonics([0, 1e-8, 2e-8], [0, 1, 0], blocks.SINE_HZ)


@pytest.mark.parametrize("a2, a3", [(0.01, -0.004), (-0.01, 0.004), (0.003, 0.02)])
def test_static_polynomial_is_recovered_with_its_signs(a2, a3):
    gain, amplitude = 0.98, 0.7
    times, held = held_samples(lambda x: gain * (x + a2 * x ** 2 + a3 * x ** 3), amplitude=amplitude)
    holds = list(times)
    figures = blocks.tracking_figures(tracking_log(held), holds, amplitude, gain)
    assert figures["a2"] == pytest.approx(a2, rel=1e-3)
    assert figures["a3"] == pytest.approx(a3, rel=1e-3)
    assert figures["track_delay_s"] == pytest.approx(0.0, abs=1e-13)
    assert figures["track_gain"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("track_gain, a3", [(0.9971, 0.0), (0.9971, -0.012), (1.0023, 0.02)])
def test_tracking_gain_is_taken_over_the_dc_gain(track_gain, a3):
    gain, amplitude = 0.98, 0.7
    times, held = held_samples(lambda x: gain * (track_gain * x + a3 * (track_gain * x) ** 3), delay=60e-12,
                               amplitude=amplitude)
    figures = blocks.tracking_figures(tracking_log(held), list(times), amplitude, gain)
    assert figures["track_gain"] == pytest.approx(track_gain, abs=1e-6)
    assert figures["a3"] == pytest.approx(a3, abs=1e-6)
    assert figures["track_delay_s"] == pytest.approx(60e-12, rel=1e-6)
    assert figures["held_gain"] == pytest.approx(gain * track_gain * (1 + 0.75 * a3 * (track_gain * amplitude) ** 2))


def test_tracking_delay_has_its_sign():
    times, held = held_samples(lambda x: x, delay=80e-12)
    figures = blocks.tracking_figures(tracking_log(held), list(times), 0.7, 1.0)
    assert figures["track_delay_s"] == pytest.approx(80e-12, rel=1e-6)
    assert figures["track_gain"] == pytest.approx(1.0, rel=1e-9)


def test_missing_held_value_fails():
    times, held = held_samples(lambda x: x)
    log = tracking_log(held[:-1])
    with pytest.raises(blocks.BlockError):
        blocks.tracking_figures(log, list(times), 0.7, 1.0)


def test_garbled_measure_fails():
    with pytest.raises(blocks.BlockError):
        blocks.measured("zero = nan\n", "zero")
    with pytest.raises(blocks.BlockError):
        blocks.measured("zero = 1\nzero = 2\n", "zero")
    with pytest.raises(blocks.BlockError):
        blocks.measured("zero = 1x\n", "zero")


def threshold_log(thresholds, delays, vdd=1.2, drop=None):
    """a log of exact bisections about known thresholds"""
    lines = []
    for name, code, cal, _, width, steps in blocks.threshold_plan():
        if name == drop:
            continue
        centre = thresholds(code, cal)
        low, high = centre - width * 0.9, centre + width * 1.1
        lines.append("decision %s skip %.9e 0 0" % (name, (low + high) / 2))
        for _ in range(steps):
            middle = (low + high) / 2
            above = middle > centre
            lines.append("decision %s use %.9e %g %g" % (name, middle, vdd if above else 0, 0 if above else vdd))
            if above:
                high = middle
            else:
                low = middle
    for index, offset in enumerate(blocks.DELAY_INPUTS):
        lines.append("delay %d %g %.6e" % (index, offset, delays[offset]))
    return "\n".join(lines)


DELAYS = {1e-3: 1.4e-9, -1e-3: 1.45e-9, 0.1e-3: 1.9e-9, -0.1e-3: 1.92e-9}


def test_thresholds_and_tables_follow_the_codes():
    def threshold(code, cal):
        return 0.9e-3 * (code - 32) + 0.2e-3 - 0.45e-3 * cal

    points, tables, delays = blocks.thresholds_from_log(threshold_log(threshold, DELAYS), 1.2)
    resolution = {(cal, code): 2 * width / 2 ** steps for _, code, cal, _, width, steps in blocks.threshold_plan()}
    for cal in (0, 1):
        for code, value in points[cal].items():
            assert value == pytest.approx(threshold(code, cal), abs=resolution[cal, code])
        assert tables[cal][33] == pytest.approx(threshold(33, cal), abs=0.05e-3)
        assert tables[cal][40] == pytest.approx(threshold(40, cal), abs=1.5e-3)
        assert len(tables[cal]) == 64
    assert tables[1][32] < tables[0][32]
    assert delays[1e-3] == pytest.approx(1.4e-9)


def test_missing_bisection_fails():
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_log(threshold_log(lambda c, cal: 0, DELAYS, drop="c1_31"), 1.2)


def test_missing_delay_fails():
    log = threshold_log(lambda c, cal: 0, DELAYS)
    log = "\n".join(line for line in log.splitlines() if not line.startswith("delay 3"))
    with pytest.raises(blocks.BlockError):
        blocks.thresholds_from_log(log, 1.2)


def test_undecided_band_from_regeneration():
    tau = 0.2e-9
    fast = 1.5e-9
    slow = fast + tau * math.log(10)
    delays = {1e-3: fast, -1e-3: fast - 0.05e-9, 0.1e-3: slow, -0.1e-3: 1.6e-9}
    band, regeneration, taken = blocks.undecided_band(delays)
    assert regeneration == pytest.approx(tau, rel=1e-9)
    assert taken == fast
    available = blocks.PERIOD / 2 - blocks.SETUP_MARGIN
    assert band == pytest.approx(0.1e-3 * math.exp(-(available - slow) / tau), rel=1e-9)
    assert band == pytest.approx(1e-3 * math.exp(-(available - fast) / tau), rel=1e-9)
    swapped = {1e-3: fast - 0.05e-9, -1e-3: fast, 0.1e-3: 1.6e-9, -0.1e-3: slow}
    assert blocks.undecided_band(swapped)[1] == pytest.approx(tau, rel=1e-9)


def test_unordered_decision_times_fail():
    with pytest.raises(blocks.BlockError):
        blocks.undecided_band({1e-3: 1.2e-9, -1e-3: 1.1e-9, 0.1e-3: 1e-9, -0.1e-3: 1e-9})


def hold_log(weights, held, zero=1e-4):
    lines = ["%s = %.9e" % (blocks.measure_name("dc+0.00"), zero)]
    for value in blocks.DC_INPUTS:
        lines.append("%s = %.9e" % (blocks.measure_name("dc%+.2f" % value), held(value)))
    for name in blocks.LINES:
        lines.append("%s_before = %.9e" % (name, zero))
        lines.append("%s_after = %.9e" % (name, zero + weights[name]))
    return "\n".join(lines)


def ideal_weights(alpha=0.97):
    weights = {}
    for k in range(9):
        step = 0.8 * alpha / 2 ** (9 - k) if k else 0.8 * alpha / 512
        weights["hi%d" % k], weights["lo%d" % k] = -step, step
    return weights


def settling_wave(weights, tau, zero=1e-4):
    start = blocks.edge(blocks.WARMUP_CLOCKS + blocks.FRAME_CLOCKS * len(blocks.DC_INPUTS) + blocks.TRACK_CLOCKS + 1) + blocks.LINE_DELAY
    time = np.linspace(start - 1e-9, start + blocks.PERIOD, 4001)
    wave = zero + weights["hi8"] * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0)
    return {"time": time, "vd": wave}


def test_hold_gain_offset_weights_and_settling():
    weights = ideal_weights()
    log = hold_log(weights, lambda x: 0.995 * x + 1e-4)
    figures = blocks.hold_figures(log, settling_wave(weights, 120e-12))
    assert figures["gain"] == pytest.approx(0.995, rel=1e-6)
    assert figures["offset_v"] == pytest.approx(1e-4, abs=1e-8)
    assert figures["weights"]["hi8"] == pytest.approx(-0.388, rel=1e-6)
    assert figures["weights"]["lo0"] == pytest.approx(0.8 * 0.97 / 512, rel=1e-6)
    assert figures["dac_tau_s"] == pytest.approx(120e-12, rel=0.02)


def test_hold_settling_twice_as_slow_is_seen():
    weights = ideal_weights()
    log = hold_log(weights, lambda x: x)
    fast = blocks.hold_figures(log, settling_wave(weights, 100e-12))["dac_settle_quarter_s"]
    slow = blocks.hold_figures(log, settling_wave(weights, 200e-12))["dac_settle_quarter_s"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_hold_line_moving_the_wrong_way_fails():
    weights = ideal_weights()
    weights["lo3"] = -weights["lo3"]
    with pytest.raises(blocks.BlockError):
        blocks.hold_figures(hold_log(weights, lambda x: x), settling_wave(weights, 1e-10))


def test_hold_missing_measure_fails():
    weights = ideal_weights()
    log = "\n".join(line for line in hold_log(weights, lambda x: x).splitlines() if not line.startswith("hi4_after"))
    with pytest.raises(blocks.BlockError):
        blocks.hold_figures(log, settling_wave(weights, 1e-10))


def test_table_reader_fails_on_garbled_rows(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text("time vd\n0 0\n1e-9 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(path)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.dat")


def test_line_wave_starts_at_its_level_and_moves_at_the_edges():
    points = blocks.line_wave([3], [1, 5], 1.2, level=1)
    assert points[0] == (0, 1.2)
    fall = blocks.edge(1) + blocks.LINE_DELAY
    assert points[1] == (fall, 1.2)
    assert points[2] == (pytest.approx(fall + blocks.LINE_EDGE), 0)
    rise = blocks.edge(3) + blocks.LINE_DELAY
    assert points[3] == (rise, 0)
    assert points[4][1] == 1.2
    assert [t for t, _ in points] == sorted(t for t, _ in points)


def test_hold_plan_reads_each_sample_after_a_whole_frame():
    rises, falls, lines, frames, reads, stop = blocks.hold_plan()
    assert [clock for clock, _ in frames] == [blocks.WARMUP_CLOCKS + blocks.FRAME_CLOCKS * i for i in range(len(blocks.DC_INPUTS) + 1)]
    assert frames[-1][1] == 0.0
    assert all(fall - rise == blocks.TRACK_CLOCKS for rise, fall in zip(rises, falls))
    assert rises[0] == blocks.WARMUP_CLOCKS
    assert len(lines) == 18 and stop > reads[-1][1]
