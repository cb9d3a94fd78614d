import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import adc_dc_post  # noqa: E402
import sine_agreement  # noqa: E402

VDD = 1.2
CLOCK = sine_agreement.CLOCK


def converter_edge(number):
    return sine_agreement.CONVERTER_FIRST_EDGE + number * CLOCK


def converter_waves(codes, late=0.25e-9, frames=None):
    """cal_done, sample, valid and data as the converter drives them, with these codes a frame"""
    frames = len(codes) if frames is None else frames
    last = sine_agreement.CONVERTER_FIRST_FRAME + 16 * frames + 2
    time = np.arange(0, converter_edge(last), 0.05e-9)
    number = np.floor((time - sine_agreement.CONVERTER_FIRST_EDGE - late) / CLOCK).astype(int)
    first = sine_agreement.CONVERTER_FIRST_FRAME
    cycle = (number - first) % 16
    waves = {"time": time, "vd": np.zeros_like(time)}
    waves["cal_done"] = VDD * (number >= first)
    waves["sample"] = VDD * ((number >= first) & (cycle < 6))
    waves["valid"] = VDD * ((number >= first + 16) & (cycle == 0))
    word = np.zeros_like(time, dtype=int)
    for index, code in enumerate(codes):
        word[number >= first + 16 * (index + 1)] = code
    for bit in range(10):
        waves["data%d" % bit] = VDD * ((word >> bit) & 1)
    for bit in range(6):
        waves["trim%d" % bit] = VDD * np.full_like(time, bit == 5, dtype=float)
    return waves


def test_frequency_is_coherent():
    assert sine_agreement.frequency() == pytest.approx(4.84375e6)
    with pytest.raises(sine_agreement.SineError):
        sine_agreement.frequency(64, 32)


def test_phases_agree_at_the_first_hold():
    hz = sine_agreement.frequency()
    converter = sine_agreement.converter_phase(hz)
    planned = converter_edge(sine_agreement.CONVERTER_FIRST_FRAME + 6) + 0.2e-9
    assert math.sin(2 * math.pi * hz * planned + converter) == pytest.approx(math.sin(0.3))

    # the model's sine at its hold edge has the converter's phase where the sample line starts to fall
    line_start = planned + 0.15e-9
    modelled = sine_agreement.model_phase(hz, converter, line_start)
    model_edge = 3.125e-9 + (16 + 42 + 6) * CLOCK
    assert model_edge == pytest.approx(403.125e-9)
    for shift in (0.0, 1e-9, 1.23e-7):
        assert math.sin(2 * math.pi * hz * (model_edge + shift) + modelled) == pytest.approx(
            math.sin(2 * math.pi * hz * (line_start + shift) + converter))
    assert math.sin(2 * math.pi * hz * model_edge + modelled) != pytest.approx(math.sin(0.3), abs=1e-3)


def falls_log(falls):
    return "".join("sample_fall %d %.12e\n" % (index, value) for index, value in enumerate(falls))


def test_sample_falls_known_answer():
    falls = [320.2e-9 + 100e-9 * k + 2e-12 * (k == 2) - 12e-12 * (k == 0) for k in range(5)]
    first, spread = sine_agreement.sample_falls("noise\n" + falls_log(falls), 5)
    assert first == pytest.approx(320.2e-9, abs=1e-15)
    assert spread == pytest.approx(14e-12, abs=1e-15)


@pytest.mark.parametrize("change", ["missing", "extra", "failed", "garbled", "off_grid", "twice"])
def test_bad_sample_falls_fail(change):
    falls = [320.2e-9 + 100e-9 * k for k in range(4)]
    log = falls_log(falls)
    if change == "missing":
        log = falls_log(falls[:3])
    elif change == "extra":
        log = falls_log(falls + [720.2e-9])
    elif change == "failed":
        log = falls_log(falls[:3] + [-1])
    elif change == "garbled":
        log = log.replace("sample_fall 2", "sample_fall x")
    elif change == "off_grid":
        log = falls_log(falls[:3] + [falls[3] + 25e-12])
    else:
        log += falls_log(falls[:1])
    with pytest.raises(sine_agreement.SineError):
        sine_agreement.sample_falls(log, 4)


def test_compare_known_answer():
    assert sine_agreement.compare([500, 510, 700, 3], [501, 507, 700, 1]) == (3, 2)
    assert sine_agreement.compare([501, 507, 700, 1], [500, 510, 700, 3]) == (3, 2)
    assert sine_agreement.compare([10, 20], [11, 19]) == (1, 0)
    with pytest.raises(sine_agreement.SineError):
        sine_agreement.compare([1, 2, 3], [1, 2])


def test_transistor_codes_known_answer():
    codes = [650, 415, 561, 509]
    assert sine_agreement.transistor_codes(converter_waves(codes), VDD, 4) == codes
    assert sine_agreement.transistor_codes(converter_waves(codes + [3]), VDD, 4) == codes


@pytest.mark.parametrize("late", [0.05e-9, 1.1e-9])
def test_sample_off_its_edge_fails(late):
    with pytest.raises(sine_agreement.SineError, match="planned edge"):
        sine_agreement.transistor_codes(converter_waves([650, 415, 561, 509], late=late), VDD, 4)


def test_too_few_words_fail():
    with pytest.raises(sine_agreement.SineError, match="3 valid words"):
        sine_agreement.transistor_codes(converter_waves([650, 415, 561]), VDD, 4)


def test_model_holds_are_checked():
    hz = sine_agreement.frequency()
    modelled = sine_agreement.model_phase(hz, sine_agreement.converter_phase(hz), 320.1e-9)
    edges = np.array(sine_agreement.hold_edges(sine_agreement.MODEL_FIRST_EDGE, sine_agreement.MODEL_FIRST_FRAME, 8))
    inputs = 0.73 * np.sin(2 * np.pi * hz * edges + modelled)
    sine_agreement.check_model_holds(inputs, 0.73, hz, modelled)
    with pytest.raises(sine_agreement.SineError):
        sine_agreement.check_model_holds(inputs, 0.73, hz, modelled + 2 * np.pi * hz * 0.2e-9)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(adc_dc_post.PostError):
        adc_dc_post.read_waves(tmp_path / "adc_sine.dat")
    path = tmp_path / "adc_sine.dat"
    path.write_text("time vd v(sample)\n0 0 0\n1e-10 0.1\n")
    with pytest.raises(adc_dc_post.PostError):
        adc_dc_post.read_waves(path)
    path.write_text("time vd v(sample)\n0 0 0\n1e-10 0.1 x\n")
    with pytest.raises(adc_dc_post.PostError):
        adc_dc_post.read_waves(path)


def test_converter_deck_is_adc_sine_with_its_paths_written_in(tmp_path):
    deck = sine_agreement.converter_deck(tmp_path, "/run/header.spice", "/run/cells.spice")
    text = "\n".join(deck)
    assert "$ROOT" not in text
    assert ".include %s" % (tmp_path / "sine_stimulus.spice") in deck
    assert ".include %s" % (tmp_path / "lonca_logic.spice") in deck
    stimulus = sine_agreement.stimulus_text(0.7333, 4.84375e6, -math.pi / 2, 4)
    assert stimulus == ".param sine_amplitude=0.7333 sine_hz=4843750 sine_phase_deg=-90 frames=4\n"


@pytest.mark.parametrize("text", ["3", "65", "x", ""])
def test_bad_frame_count_fails(monkeypatch, text):
    monkeypatch.setenv("LONCA_SINE_FRAMES", text)
    with pytest.raises(sine_agreement.SineError):
        sine_agreement.frames_asked()


def test_reread_takes_the_earlier_log_of_the_same_deck(tmp_path):
    (tmp_path / "hold.sp").write_text("title\n.end\n")
    (tmp_path / "hold.log").write_text("dc = 1\n")
    assert sine_agreement.reread(["title", ".end"], tmp_path, "hold") == "dc = 1\n"
    with pytest.raises(sine_agreement.SineError, match="differs"):
        sine_agreement.reread(["title", "r1 a b 1", ".end"], tmp_path, "hold")
    with pytest.raises(sine_agreement.SineError, match="no earlier"):
        sine_agreement.reread(["title", ".end"], tmp_path, "track")
    (tmp_path / "hold.log").write_text("Error: no such vector\n")
    with pytest.raises(sine_agreement.SineError, match="reported"):
        sine_agreement.reread(["title", ".end"], tmp_path, "hold")
