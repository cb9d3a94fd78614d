import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sndr.py"

spec = importlib.util.spec_from_file_location("sndr", SCRIPT)
sndr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sndr)

LENGTH = 4096
SIGNAL_BIN = 2007


def tone(cycles, amplitude=1.0, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)


def quantize(values):
    return np.clip(np.round(values), 0, 1023)


def run(tmp_path, text, *arguments):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments], capture_output=True, text=True)


def test_ideal_quantizer():
    result = sndr.score(quantize(511.5 + tone(SIGNAL_BIN, 511.5)))
    assert result.signal_bin == SIGNAL_BIN
    assert result.sndr_db == pytest.approx(61.96, abs=0.15)
    assert result.enob == pytest.approx(10.0, abs=0.03)
    assert result.harmonic_bins == [82, 1925, 164, 1843]


@pytest.mark.parametrize("sigma", [1.0, 2.0, 4.0])
def test_known_white_noise(sigma):
    noise = np.random.default_rng(7).normal(0.0, sigma, LENGTH)
    result = sndr.score(quantize(511.5 + tone(SIGNAL_BIN, 480) + noise))
    expected = 10 * math.log10(480**2 / 2 / (1 / 12 + sigma**2))
    assert result.sndr_db == pytest.approx(expected, abs=0.25)


def test_offset_does_not_count():
    codes = quantize(511.5 + tone(SIGNAL_BIN, 400))
    assert sndr.score(codes + 100).sndr_db == pytest.approx(sndr.score(codes).sndr_db, abs=1e-9)


@pytest.mark.parametrize("second, third", [(-60, -50), (-50, -60)])
def test_harmonics_count_as_distortion(second, third):
    noise = np.random.default_rng(3).normal(0.0, 1e-5, LENGTH)
    record = (tone(SIGNAL_BIN) + 10 ** (second / 20) * tone(2 * SIGNAL_BIN, phase=1.0)
              + 10 ** (third / 20) * tone(3 * SIGNAL_BIN, phase=2.0) + noise)
    result = sndr.score(record)
    thd = 10 * math.log10(10 ** (second / 10) + 10 ** (third / 10))
    assert result.thd_db == pytest.approx(thd, abs=0.01)
    assert result.sfdr_db == pytest.approx(50.0, abs=0.01)
    assert result.sndr_db == pytest.approx(-thd, abs=0.05)


def test_aliased_harmonic():
    length = 1024
    record = tone(401, length=length) + 0.01 * tone(3 * 401, length=length, phase=0.7)
    record += np.random.default_rng(5).normal(0.0, 1e-5, length)
    result = sndr.score(record)
    assert result.harmonic_bins[1] == 179
    assert result.thd_db == pytest.approx(-40.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("spur", [-45, -55])
def test_spur_off_harmonics(spur):
    noise = np.random.default_rng(4).normal(0.0, 1e-5, LENGTH)
    record = tone(SIGNAL_BIN) + 10 ** (-50 / 20) * tone(3 * SIGNAL_BIN) + 10 ** (spur / 20) * tone(1000) + noise
    result = sndr.score(record)
    assert result.thd_db == pytest.approx(-50.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(min(50.0, -spur), abs=0.01)


def test_given_bin():
    codes = quantize(511.5 + tone(SIGNAL_BIN, 500))
    assert sndr.score(codes, SIGNAL_BIN).sndr_db == pytest.approx(sndr.score(codes).sndr_db, abs=1e-12)
    with pytest.raises(sndr.ScoreError):
        sndr.score(codes, SIGNAL_BIN + 1)
    with pytest.raises(sndr.ScoreError):
        sndr.score(codes, 0)


@pytest.mark.parametrize("cycles", [100.5, 100.05, 2007.25])
def test_not_whole_cycles_fails(cycles):
    with pytest.raises(sndr.ScoreError, match="spread"):
        sndr.score(quantize(511.5 + tone(cycles, 500)))


@pytest.mark.parametrize("cycles, message", [(16, "harmonic 3 folds onto bin 16"), (32, "harmonic 2 folds onto bin 0")])
def test_harmonic_on_signal_or_dc_fails(cycles, message):
    with pytest.raises(sndr.ScoreError, match=message):
        sndr.score(tone(cycles, length=64, phase=0.6) + np.random.default_rng(1).normal(0.0, 1e-3, 64))


@pytest.mark.parametrize("record", [
    [],
    [512] * 32 + [511] * 31,
    np.full(LENGTH, 512.0),
    np.concatenate([tone(SIGNAL_BIN)[:-1], [np.nan]]),
    np.ones((64, 64)),
    ["512"] * 63 + ["x"],
])
def test_bad_records_fail(record):
    with pytest.raises(sndr.ScoreError):
        sndr.score(record)


def test_command_line(tmp_path):
    codes = quantize(511.5 + tone(SIGNAL_BIN, 511.5)).astype(int)
    result = run(tmp_path, "# codes\n" + "".join(f"{code}\n" for code in codes), "--bin", str(SIGNAL_BIN))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(values) == {"signal_bin", "sndr_db", "sfdr_db", "thd_db", "enob"}
    assert int(values["signal_bin"]) == SIGNAL_BIN
    assert float(values["sndr_db"]) == pytest.approx(61.96, abs=0.15)


@pytest.mark.parametrize("text", [
    "",
    "# nothing\n\n",
    "512\n" * 100 + "5x2\n",
    "512\n" * 100 + "512.5\n",
    "512\n" * 100 + "nan\n",
    "512 513\n" * 100,
])
def test_command_line_bad_input_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
    assert result.stderr.startswith("sndr:")


def test_command_line_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
