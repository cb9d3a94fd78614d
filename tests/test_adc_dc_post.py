import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_dc_post as post  # noqa: E402

VDD = 1.2
CLOCK = 6.25e-9
STEP = 0.05e-9


def level(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def synthetic_run(code=0b1011001110, held=0.29, gap_clocks=10, cal_done=50e-9):
    time = np.arange(0, 400e-9, STEP)
    sample_fall = 150e-9
    valid_rise = sample_fall + gap_clocks * CLOCK
    waves = {
        "time": time,
        "cal_done": level(time, cal_done, 1),
        "sample": level(time, 0, sample_fall) + level(time, sample_fall + 10 * CLOCK, 1),
        "valid": level(time, valid_rise, valid_rise + CLOCK),
        "vd": np.where(time < sample_fall + 1e-9, held, -0.72),
        "qdd": 1e-4 * time,
        "qref": 2e-5 * time,
    }
    for bit in range(10):
        waves[f"data{bit}"] = level(time, valid_rise, 1) * ((code >> bit) & 1)
    for bit in range(6):
        waves[f"trim{bit}"] = np.full_like(time, VDD * ((37 >> bit) & 1))
    return waves


def test_word_and_held_input_are_read_at_the_right_edges():
    cal_done, words = post.converted_words(synthetic_run(), VDD)
    assert cal_done == pytest.approx(50e-9, abs=STEP)
    assert len(words) == 1
    _, held, code = words[0]
    assert code == 0b1011001110
    assert held == pytest.approx(0.29, abs=1e-6)


def test_bit_order_is_msb_first():
    _, words = post.converted_words(synthetic_run(code=0b0000000001), VDD)
    assert words[0][2] == 1
    _, words = post.converted_words(synthetic_run(code=0b1000000000), VDD)
    assert words[0][2] == 512


def test_word_before_calibration_done_is_dropped():
    _, words = post.converted_words(synthetic_run(cal_done=300e-9), VDD)
    assert words == []


def test_valid_at_the_wrong_distance_from_sampling_fails():
    with pytest.raises(post.PostError):
        post.converted_words(synthetic_run(gap_clocks=9), VDD)


def test_no_calibration_done_fails():
    waves = synthetic_run()
    waves["cal_done"] = np.zeros_like(waves["time"])
    with pytest.raises(post.PostError):
        post.converted_words(waves, VDD)


def test_inputs_are_matched_in_case_order():
    words = [(1e-9, 0.30, 700), (2e-9, -0.20, 300)]
    assert [word[2] for word in post.match_inputs(words, [-0.20, 0.30])] == [300, 700]
    assert [word[2] for word in post.match_inputs(words, [0.30, -0.20])] == [700, 300]


def test_missing_or_doubled_input_fails():
    with pytest.raises(post.PostError):
        post.match_inputs([(1e-9, 0.30, 700)], [0.30, -0.20])
    with pytest.raises(post.PostError):
        post.match_inputs([(1e-9, 0.30, 700), (2e-9, 0.3005, 701)], [0.30])


def test_power_from_charge_slopes():
    waves = synthetic_run(held=0.0)
    waves["time"] = np.arange(0, 1200e-9, STEP)
    waves["qdd"] = 1e-4 * waves["time"]
    waves["qref"] = 2e-5 * waves["time"]
    total, reference = post.average_power_mw(waves, 100e-9, VDD, 0.8)
    assert total == pytest.approx(1e3 * (VDD * 1e-4 + 0.8 * 2e-5), rel=1e-6)
    assert reference == pytest.approx(1e3 * 0.8 * 2e-5, rel=1e-6)


def test_power_window_past_the_run_fails():
    waves = synthetic_run()
    with pytest.raises(post.PostError):
        post.average_power_mw(waves, 100e-9, VDD, 0.8)


def test_trim_code_from_final_levels():
    assert post.trim_code(synthetic_run(), VDD) == 37


def test_missing_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(post.PostError):
        post.read_waves(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(vd)\n0 0.1\n1e-9 abc\n2e-9 0.3\n")
    with pytest.raises(post.PostError):
        post.read_waves(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(vd) v(valid)\n0 0.1\n1e-9 0.2\n")
    with pytest.raises(post.PostError):
        post.read_waves(short)


def test_wave_names_lose_their_probe(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(vd) qdd\n0 0.1 0\n1e-9 0.2 1e-12\n2e-9 0.3 2e-12\n")
    waves = post.read_waves(path)
    assert sorted(waves) == ["qdd", "time", "vd"]
    assert waves["vd"][2] == pytest.approx(0.3)


def test_case_file_needs_eight_inputs(tmp_path):
    case = tmp_path / "case.spice"
    case.write_text(".param dc_in0=0.1 dc_in1=0.2\n")
    with pytest.raises(post.PostError):
        post.read_case_inputs(case)
    inputs = post.read_case_inputs(Path(__file__).resolve().parent / "cases/dc_inputs.spice")
    assert len(inputs) == 8 and all(abs(value) <= 0.72 for value in inputs)
