import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_run = load("model_run")
sndr = load("sndr")

ALPHA = 0.97
LSB = 0.4 * ALPHA / 256
SAMPLE_RATE = 10e6
SINE_BIN = 2007
RECORD = 4096


def parameters(**changes):
    values = model_run.ideal_parameters(alpha=ALPHA, threshold_v=0.0031, trim_step_v=0.0009)
    values.update(changes)
    return values


def found_trim(values, band=0.0):
    # five equal votes a bit without noise; an undecided vote is no vote and a tie drops the bit
    code = 0
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        if values["threshold_cal1_v"][trial] >= max(band, 0.0):
            code = trial
    return code


def reference_code(x, values, trim):
    threshold = values["threshold_cal0_v"][trim]
    held = values["gain"] * (x + values["a2"] * x**2 + values["a3"] * x**3) + values["offset_v"]
    residue = math.exp(-values["dac_settle_s"] / values["dac_tau_s"])
    band = values["undecided_band_v"]
    settled = 0.0
    last = 0.0
    code = 0
    for line in range(9, -1, -1):
        difference = held + settled + (1 - residue) * last - threshold
        decision = difference > 0 and abs(difference) >= band
        code |= int(decision) << line
        if line:
            settled += last
            last = values["weight_hi_v" if decision else "weight_lo_v"][line - 1]
    return code


def sine(amplitude_v, words=RECORD, phase_rad=0.0):
    return model_run.Sine(amplitude_v, SINE_BIN / RECORD * SAMPLE_RATE, words, phase_rad)


DC_INPUTS = [0.0, 0.1, -0.1, 0.3, -0.3, 0.72, -0.72, 0.5e-3, -0.5e-3, 0.8, -0.8]


def test_dc_inputs_match_arithmetic(tmp_path):
    values = parameters()
    result = model_run.run_model(values, model_run.DcInputs(DC_INPUTS), tmp_path)
    assert result.trim == found_trim(values) == 35
    threshold = values["threshold_cal0_v"][result.trim]
    assert threshold == pytest.approx(0.4e-3)

    # code c covers threshold + (c - 512) LSB to threshold + (c - 511) LSB
    predicted = [min(1023, max(0, math.ceil((x - threshold) / LSB) + 511)) for x in DC_INPUTS]
    assert predicted[:9] == [511, 577, 445, 709, 313, 986, 36, 512, 511]
    assert predicted[-2:] == [1023, 0]
    assert list(result.codes) == predicted
    assert list(result.inputs) == pytest.approx(DC_INPUTS, abs=1e-15)
    assert result.cal_clocks == 43


@pytest.mark.parametrize("changes", [
    dict(gain=0.93, offset_v=2.3e-3),
    dict(gain=1.04, offset_v=-1.7e-3, a2=0.02, a3=-0.05),
    dict(dac_tau_s=1.4e-9),
    dict(undecided_band_v=0.8e-3),
])
def test_dc_inputs_match_reference(tmp_path, changes):
    values = parameters(**changes)
    inputs = list(np.linspace(-0.74, 0.74, 41)) + [0.0, 1e-4, -1e-4, 0.7e-3, -0.7e-3]
    result = model_run.run_model(values, model_run.DcInputs(inputs), tmp_path)
    expected = [reference_code(x, values, result.trim) for x in inputs]
    differences = np.abs(result.codes - np.array(expected))
    assert differences.max() == 0, list(zip(inputs, result.codes, expected))


@pytest.mark.parametrize("threshold_v", [-0.04, -0.0103, 0.0, 0.0031, 0.0211, 0.04])
def test_trim_search_ends_below_the_zero_crossing(tmp_path, threshold_v):
    values = parameters(threshold_cal0_v=[threshold_v - 0.0009 * (code - 32) for code in range(64)])
    values["threshold_cal1_v"] = [value + 0.00045 for value in values["threshold_cal0_v"]]
    result = model_run.run_model(values, model_run.DcInputs([0.0]), tmp_path)
    cal_high = values["threshold_cal1_v"]
    above = [code for code in range(64) if cal_high[code] > 0]
    expected = max(above) if above else 0
    assert result.trim == expected == found_trim(values)
    if 0 < expected < 63:
        assert cal_high[expected] > 0 > cal_high[expected + 1]
        assert abs(values["threshold_cal0_v"][expected]) <= 0.00045 + 1e-12
    assert result.cal_clocks == 43


def test_undecided_votes_drop_the_bit(tmp_path):
    # the crossing code's threshold with cal high (0.18 mV) lies inside the band, so its votes are lost
    values = parameters(undecided_band_v=0.3e-3)
    values["threshold_cal1_v"] = [0.0009 * (35.2 - code) for code in range(64)]
    result = model_run.run_model(values, model_run.DcInputs([0.0]), tmp_path)
    assert result.trim == found_trim(values, band=0.3e-3) == 34


@pytest.mark.xfail(strict=True, reason="an undecided vote is no vote and a tie drops the bit, so when the crossing "
                   "code's threshold lies inside the undecided band the search ends one code below it")
def test_trim_nearest_zero_with_undecided_band(tmp_path):
    values = parameters(undecided_band_v=0.3e-3)
    values["threshold_cal1_v"] = [0.0009 * (35.2 - code) for code in range(64)]
    result = model_run.run_model(values, model_run.DcInputs([0.0]), tmp_path)
    assert result.trim == 35


def test_undecided_comparison_converts_as_zero(tmp_path):
    values = parameters(undecided_band_v=3e-3)
    trim = found_trim(values, band=3e-3)
    assert trim == 32
    threshold = values["threshold_cal0_v"][trim]
    inputs = [threshold + 1e-3, threshold + 2.9e-3, threshold - 1e-3, threshold + 3.1e-3]
    result = model_run.run_model(values, model_run.DcInputs(inputs), tmp_path)
    assert result.trim == trim
    expected = [reference_code(x, values, trim) for x in inputs]
    assert list(result.codes) == expected
    assert [code >> 9 for code in expected] == [0, 0, 0, 1]
    assert expected != [reference_code(x, parameters(), trim) for x in inputs]


@pytest.mark.parametrize("delay_s, decided", [(3.0e-9, True), (4.0e-9, False), (5.0e-9, False)])
def test_late_decisions_are_lost(tmp_path, delay_s, decided):
    values = parameters(decision_delay_s=delay_s)
    result = model_run.run_model(values, model_run.DcInputs([0.3, -0.3]), tmp_path)
    if decided:
        assert result.trim == 35
        assert list(result.codes) == [709, 313]
    else:
        assert result.trim == 0
        assert list(result.codes) == [0, 0]


def test_track_delay_takes_the_earlier_input(tmp_path):
    delay_s = 2e-9
    frequency_hz = SINE_BIN / RECORD * SAMPLE_RATE
    delayed = model_run.run_model(parameters(track_delay_s=delay_s), sine(0.7, words=64, phase_rad=0.4),
                                  tmp_path / "delayed")
    shifted = model_run.run_model(parameters(), sine(0.7, words=64, phase_rad=0.4 - 2 * math.pi * frequency_hz * delay_s),
                                  tmp_path / "shifted")
    plain = model_run.run_model(parameters(), sine(0.7, words=64, phase_rad=0.4), tmp_path / "plain")
    assert list(delayed.codes) == list(shifted.codes)
    assert np.abs(delayed.codes - plain.codes).max() > 10


def test_noise_switch_and_seed(tmp_path):
    values = parameters(comp_noise_v_rms=0.5e-3, ktc_v_rms=0.2e-3)
    stimulus = model_run.DcInputs(list(np.linspace(-0.5, 0.5, 32)))
    quiet = [model_run.run_model(values, stimulus, tmp_path, seed=seed).codes for seed in (1, 1, 2)]
    assert list(quiet[0]) == list(quiet[1]) == list(quiet[2])
    noisy = [model_run.run_model(values, stimulus, tmp_path, noise=True, seed=seed).codes for seed in (1, 1, 2)]
    assert list(noisy[0]) == list(noisy[1])
    assert list(noisy[0]) != list(noisy[2])
    assert np.abs(noisy[0] - quiet[0]).max() <= 3


def test_mismatch_switch_and_seed(tmp_path):
    values = parameters(unit_sigma=0.02)
    stimulus = model_run.DcInputs(list(np.linspace(-0.7, 0.7, 64)))
    ideal = model_run.run_model(values, stimulus, tmp_path).codes
    drawn = [model_run.run_model(values, stimulus, tmp_path, mismatch=True, seed=seed).codes for seed in (3, 3, 4)]
    assert list(drawn[0]) == list(drawn[1])
    assert list(drawn[0]) != list(drawn[2])
    assert list(drawn[0]) != list(ideal)


def test_ideal_sine_scores_near_quantization_limit(tmp_path):
    values = parameters()
    amplitude_v = model_run.full_scale_v(values) / 2 * 10 ** (-0.5 / 20)
    result = model_run.run_model(values, sine(amplitude_v), tmp_path)
    score = sndr.score(result.codes)
    assert score.signal_bin == SINE_BIN
    assert score.sndr_db == pytest.approx(61.96 - 0.5, abs=0.3)
    assert model_run.error_terms(values, amplitude_v)["sndr_db"] == pytest.approx(score.sndr_db, abs=0.3)
    assert np.all(np.abs(result.inputs) <= amplitude_v)


def test_error_terms_known_values():
    values = parameters(gain=2.0, comp_noise_v_rms=0.6e-3, ktc_v_rms=0.1e-3, a2=0.01, a3=-0.04)
    values["weight_hi_v"] = [2 * value for value in values["weight_hi_v"]]
    values["weight_lo_v"] = [2 * value for value in values["weight_lo_v"]]
    terms = model_run.error_terms(values, 0.5)
    assert model_run.full_scale_v(values) == pytest.approx(1.6 * ALPHA)
    assert terms["quantization"] == pytest.approx(LSB / math.sqrt(12) * 1e3)
    assert terms["comparator_noise"] == pytest.approx(0.3)
    assert terms["ktc"] == pytest.approx(0.05)
    second = 0.01 * 0.25 / 2
    third = 0.04 * 0.125 / 4
    assert terms["sampler_distortion"] == pytest.approx(math.hypot(second, third) / math.sqrt(2) * 1e3)
    assert terms["dac_mismatch"] == 0
    assert terms["dac_settling"] < 1e-6
    assert terms["total"] == pytest.approx(math.sqrt(sum(terms[name] ** 2 for name in list(terms)[:6])))


@pytest.mark.parametrize("changes, term, switches, seeds", [
    (dict(unit_sigma=0.02), "dac_mismatch", dict(mismatch=True), range(1, 9)),
    (dict(dac_tau_s=0.5e-9), "dac_settling", {}, [1]),
    (dict(comp_noise_v_rms=0.8e-3), "comparator_noise", dict(noise=True), [1, 2]),
    (dict(ktc_v_rms=0.8e-3), "ktc", dict(noise=True), [1, 2]),
])
def test_error_terms_against_the_model(tmp_path, changes, term, switches, seeds):
    values = parameters(**changes)
    amplitude_v = model_run.full_scale_v(values) / 2 * 10 ** (-0.5 / 20)
    stimulus = model_run.Sine(amplitude_v, 501 / 1024 * SAMPLE_RATE, 1024)
    quantization = model_run.error_terms(values, amplitude_v)["quantization"]
    squares = []
    for seed in seeds:
        result = model_run.run_model(values, stimulus, tmp_path, seed=seed, **switches)
        error = amplitude_v / math.sqrt(2) * 1e3 * 10 ** (-sndr.score(result.codes).sndr_db / 20)
        squares.append(error**2 - quantization**2)
    measured = math.sqrt(np.mean(squares))
    assert model_run.error_terms(values, amplitude_v)[term] == pytest.approx(measured, rel=0.25)


def test_budget_set_against_error_terms(tmp_path):
    values = model_run.ideal_parameters(alpha=0.92)
    amplitude_v = model_run.full_scale_v(values) / 2 * 10 ** (-0.5 / 20)
    values.update(comp_noise_v_rms=0.45e-3, ktc_v_rms=0.07e-3, a3=-4 * 10 ** (-57 / 20) / amplitude_v**2,
                  unit_sigma=0.0067, dac_tau_s=0.133e-9, dac_settle_s=2e-9)
    terms = model_run.error_terms(values, amplitude_v)
    assert terms["sampler_distortion"] == pytest.approx(amplitude_v * 10 ** (-57 / 20) / math.sqrt(2) * 1e3)
    result = model_run.run_model(values, sine(amplitude_v), tmp_path, noise=True, mismatch=True, seed=1)
    score = sndr.score(result.codes)
    assert score.thd_db == pytest.approx(-57, abs=0.5)
    assert score.sndr_db == pytest.approx(terms["sndr_db"], abs=0.5)


@pytest.mark.parametrize("text, message", [
    ("", "parameter gain missing"),
    ("volume 3.0\n", "unknown parameter volume"),
    ("weight_hi_v[9] 0.1\n", "index"),
    ("gain\n", "expected"),
    ("gain 1.0 2.0\n", "expected"),
    ("weight_hi_v[x] 0.1\n", "garbled"),
    ("gain 2.0\ngain 1.0\n", "twice"),
])
def test_model_stops_on_bad_parameter_file(tmp_path, text, message):
    good = model_run.format_parameters(parameters())
    kept = "".join(line + "\n" for line in good.splitlines() if not line.startswith("gain "))
    path = tmp_path / "bad.parameters"
    path.write_text(kept + text)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.run_parameter_file(path, model_run.DcInputs([0.0]), tmp_path)


def test_parameter_file_round_trip(tmp_path):
    values = parameters(a3=-0.0123456789012345)
    path = tmp_path / "model.parameters"
    model_run.write_parameters(values, path)
    assert model_run.read_parameters(path) == values


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "nan"])
def test_runner_rejects_bad_parameters(tmp_path, change):
    values = parameters()
    if change == "missing":
        del values["unit_sigma"]
    elif change == "unknown":
        values["volume"] = 1.0
    elif change == "short":
        values["threshold_cal0_v"] = values["threshold_cal0_v"][:63]
    else:
        values["gain"] = float("nan")
    with pytest.raises(model_run.ModelError):
        model_run.run_model(values, model_run.DcInputs([0.0]), tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lonca_model_tb; initial begin $display(\"x\") end endmodule\n")
    monkeypatch.setattr(model_run, "SOURCES", [broken])
    with pytest.raises(model_run.ModelError, match="iverilog"):
        model_run.run_model(parameters(), model_run.DcInputs([0.0]), tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_run.ModelError, match="iverilog cannot run"):
        model_run.run_model(parameters(), model_run.DcInputs([0.0]), tmp_path)


GOOD_OUTPUT = "trim 35\ncal_clocks 42\nword 512 0.0\nword 709 3.0e-01\nend 2\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("end 2\n", ""),
    GOOD_OUTPUT.replace("end 2", "end 3"),
    GOOD_OUTPUT.replace("trim 35\n", ""),
    GOOD_OUTPUT.replace("trim 35", "trim 64"),
    GOOD_OUTPUT.replace("word 709", "word 1024"),
    GOOD_OUTPUT.replace("word 709 3.0e-01", "word 709"),
    GOOD_OUTPUT.replace("3.0e-01", "nan"),
    GOOD_OUTPUT.replace("word 512", "word x12"),
    GOOD_OUTPUT + "word 1 0.0\n",
    GOOD_OUTPUT.replace("word 512 0.0\n", "\n"),
])
def test_garbled_output_fails(text):
    assert model_run.parse_output(GOOD_OUTPUT, 2).codes.tolist() == [512, 709]
    with pytest.raises(model_run.ModelError):
        model_run.parse_output(text, 2)


def test_word_count_must_match():
    with pytest.raises(model_run.ModelError, match="2 words, 3 expected"):
        model_run.parse_output(GOOD_OUTPUT, 3)


def test_numpy_scalars_are_written_as_numbers(tmp_path):
    values = parameters(gain=np.float64(0.98), a3=np.float32(-0.0125))
    values["weight_lo_v"] = [np.float64(value) for value in values["weight_lo_v"]]
    text = model_run.format_parameters(values)
    assert "np." not in text and "float" not in text
    assert "gain 0.98\n" in text
    assert "weight_lo_v[8] 0.388\n" in text
    (tmp_path / "model.parameters").write_text(text)
    assert model_run.read_parameters(tmp_path / "model.parameters")["a3"] == pytest.approx(-0.0125)

    stimulus = model_run.Sine(np.float64(0.7), np.float64(4.8e6), np.int64(64), np.float64(0.4))
    words, arguments = model_run.write_stimulus(stimulus, tmp_path)
    assert words == 64
    assert arguments == ["+amplitude_v=0.7", "+frequency_hz=4800000.0", "+phase_rad=0.4", "+words=64"]
    words, arguments = model_run.write_stimulus(model_run.DcInputs(np.array([0.25, -0.5])), tmp_path)
    assert words == 2 and arguments == ["+dc_inputs=%s" % (tmp_path / "model.inputs")]
    assert (tmp_path / "model.inputs").read_text() == "0.25\n-0.5\n"


def test_numpy_sine_converts_as_a_float_sine(tmp_path):
    plain = model_run.run_model(parameters(), sine(0.7, words=16, phase_rad=0.4), tmp_path / "plain")
    numpy = model_run.run_model(parameters(), sine(np.float64(0.7), words=16, phase_rad=np.float64(0.4)),
                                tmp_path / "numpy")
    assert list(numpy.codes) == list(plain.codes)
    assert np.abs(numpy.inputs).max() > 0.4 and np.ptp(numpy.codes) > 300


@pytest.mark.parametrize("stimulus", [
    model_run.Sine("0.7", 4.8e6, 16),
    model_run.Sine(0.7, complex(4.8e6, 1.0), 16),
    model_run.Sine(0.7, 4.8e6, 16, phase_rad=object()),
    model_run.Sine(0.7, 4.8e6, 16.0),
    model_run.Sine(np.array([0.7, 0.6]), 4.8e6, 16),
    model_run.DcInputs([0.1, None]),
    model_run.DcInputs([0.1, float("inf")]),
    model_run.DcInputs([]),
])
def test_unformattable_stimulus_is_refused(tmp_path, stimulus):
    with pytest.raises(model_run.ModelError):
        model_run.run_model(parameters(), stimulus, tmp_path)
    assert not (tmp_path / "model.out").exists()


def test_unformattable_parameter_is_refused():
    with pytest.raises(model_run.ModelError):
        model_run.format_parameters(parameters(gain=np.array([0.98, 0.97])))
    with pytest.raises(model_run.ModelError):
        model_run.written("0.98", "gain")
