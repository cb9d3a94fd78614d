import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"

spec = importlib.util.spec_from_file_location("linearity", SCRIPTS / "linearity.py")
linearity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linearity)
model_run = linearity.model_run


def ramp_codes(transitions, per_lsb=16):
    # ideal transitions at 1..1023 LSB, codes of a ramp from -2 to 1026 LSB
    inputs = (np.arange(1028 * per_lsb) + 0.5) / per_lsb - 2
    return np.searchsorted(np.asarray(transitions), inputs, side="right")


IDEAL = np.arange(1, 1024, dtype=float)


def test_ideal_ramp():
    result = linearity.code_density(ramp_codes(IDEAL))
    assert result.per_code == 16
    assert np.all(result.dnl == 0)
    assert np.all(result.inl == 0)
    assert result.missing == []


@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_moved_transition(shift):
    # the transition into code 301 moved by shift: code 300 widens by shift and code 301 narrows by it
    transitions = IDEAL.copy()
    transitions[300] += shift
    result = linearity.code_density(ramp_codes(transitions))
    assert result.dnl[300] == pytest.approx(shift, abs=1e-9)
    assert result.dnl[301] == pytest.approx(-shift, abs=1e-9)
    assert result.inl[301] == pytest.approx(shift, abs=1e-9)
    assert result.inl[300] == pytest.approx(0, abs=1e-9)
    assert result.inl[302] == pytest.approx(0, abs=1e-9)
    assert result.inl_worst == pytest.approx(0.5, abs=1e-9)
    assert (result.dnl_max, result.dnl_min) == pytest.approx((abs(shift), -abs(shift)), abs=1e-9)


def test_missing_code():
    transitions = IDEAL.copy()
    transitions[700] = transitions[699]
    result = linearity.code_density(ramp_codes(transitions))
    assert result.missing == [700]
    assert result.dnl[700] == pytest.approx(-1, abs=1e-9)
    assert result.dnl[701] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("codes", [
    [],
    ramp_codes(IDEAL)[ramp_codes(IDEAL) > 0],
    ramp_codes(IDEAL)[ramp_codes(IDEAL) < 1023],
    ramp_codes(IDEAL, per_lsb=2),
    np.append(ramp_codes(IDEAL), 1024),
    np.append(ramp_codes(IDEAL), -1),
    np.append(ramp_codes(IDEAL).astype(float), np.nan),
    np.append(ramp_codes(IDEAL).astype(float), 3.5),
])
def test_bad_records_fail(codes):
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes)


def test_model_ramp(tmp_path):
    ideal = linearity.measure(model_run.ideal_parameters(), tmp_path, per_code=8, mismatch=False)
    assert ideal.per_code == pytest.approx(8, abs=0.01)
    assert ideal.inl_worst <= 0.15
    assert ideal.missing == []

    values = model_run.ideal_parameters()
    values["unit_sigma"] = 0.03
    drawn = linearity.measure(values, tmp_path, per_code=8, mismatch=True, seed=2)
    assert drawn.inl_worst > 2 * max(ideal.inl_worst, 0.125)


def test_command_line_fails_on_bad_parameter_file(tmp_path):
    path = tmp_path / "bad.parameters"
    path.write_text("gain 1.0\n")
    result = subprocess.run([sys.executable, str(SCRIPTS / "linearity.py"), "--parameters", str(path),
                             "--folder", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "dnl_max_lsb" not in result.stdout
    assert result.stderr.startswith("linearity:")
