import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "linefit.py"

spec = importlib.util.spec_from_file_location("linefit", SCRIPT)
linefit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(linefit)

# eight inputs within 90% of full scale, 640 codes per volt around mid-scale
INPUTS = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]
SPREAD = 2 * (0.7**2 + 0.5**2 + 0.3**2 + 0.1**2)


def line(gain, offset):
    return [gain * x + offset for x in INPUTS]


def residuals(displacements):
    # (I - H) d for the centred inputs above, H = 1/n + x_i x_j / spread
    count = len(INPUTS)
    return [
        sum(((i == j) - 1 / count - INPUTS[i] * INPUTS[j] / SPREAD) * displacements[j]
            for j in range(count))
        for i in range(count)
    ]


def run(tmp_path, text):
    points = tmp_path / "points.txt"
    points.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(points)],
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for row in stdout.splitlines():
        name, value = row.split(" = ")
        values[name] = float(value)
    return values


def test_perfect_line():
    fit = linefit.fit(INPUTS, line(640, 512))
    assert fit.gain == pytest.approx(640, abs=1e-9)
    assert fit.offset == pytest.approx(512, abs=1e-9)
    assert fit.error_lsb == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain", [640, -640])
@pytest.mark.parametrize("displacement", [2.5, -2.5])
def test_one_displaced_code(gain, displacement):
    codes = line(gain, 512)
    codes[7] += displacement
    fit = linefit.fit(INPUTS, codes)

    leverage = 1 / 8 + 0.7**2 / SPREAD
    assert leverage == pytest.approx(0.416667, abs=1e-6)
    assert fit.worst_index == 7
    assert fit.worst_error == pytest.approx(displacement * (1 - leverage), abs=1e-9)
    assert fit.error_lsb == pytest.approx(1.458333, abs=1e-6)
    assert fit.gain == pytest.approx(gain + displacement * 0.7 / SPREAD, abs=1e-9)
    assert fit.offset == pytest.approx(512 + displacement / 8, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_errors(reverse):
    displacements = [0, 1.0, 0, 0, 0, -3.0, 0, 0]
    if reverse:
        displacements = [0, -3.0, 0, 0, 0, 1.0, 0, 0]
    codes = [code + shift for code, shift in zip(line(640, 512), displacements)]
    expected = residuals(displacements)
    worst = max(range(8), key=lambda index: abs(expected[index]))
    assert worst == (1 if reverse else 5)

    fit = linefit.fit(INPUTS, codes)
    assert fit.errors == pytest.approx(expected, abs=1e-9)
    assert fit.worst_index == worst
    assert fit.worst_error == pytest.approx(expected[worst], abs=1e-9)
    assert fit.worst_error < 0


def test_order_of_points_does_not_matter():
    codes = line(640, 512)
    codes[2] += 2.0
    forward = linefit.fit(INPUTS, codes)
    backward = linefit.fit(INPUTS[::-1], codes[::-1])
    assert backward.error_lsb == pytest.approx(forward.error_lsb, abs=1e-12)
    assert backward.worst_index == 7 - forward.worst_index


def test_command_line(tmp_path):
    codes = [round(640 * x + 512) for x in INPUTS]
    codes[7] += 3
    text = "# input_volts code\n\n" + "".join(
        f"{x:+.3f} {code}  # point {index}\n" for index, (x, code) in enumerate(zip(INPUTS, codes)))
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"fit_error_lsb", "gain_codes_per_v", "offset_codes"}
    assert values["fit_error_lsb"] == pytest.approx(3 * (1 - 0.416667), abs=1e-4)
    assert values["gain_codes_per_v"] == pytest.approx(640 + 3 * 0.7 / SPREAD, abs=1e-3)
    assert values["offset_codes"] == pytest.approx(512 + 3 / 8, abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "# no points\n\n",
    "0.1 576\n0.2 640\n",
    "0.1 576\n0.1 577\n0.1 576\n",
    "0.1 576\n0.2 640\nzero 700\n",
    "0.1 576\n0.2 640\n0.3 seven\n",
    "0.1 576\n0.2 640\n0.3\n",
    "0.1 576\n0.2 640\n0.3 704 1\n",
    "0.1 576\n0.2 640\n0.3 1024\n",
    "0.1 576\n0.2 640\n0.3 -1\n",
    "0.1 576\n0.2 640\n0.3 704.5\n",
    "0.1 576\n0.2 640\nnan 704\n",
])
def test_bad_input_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "fit_error_lsb" not in result.stdout
    assert result.stderr.startswith("linefit:")


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "fit_error_lsb" not in result.stdout


@pytest.mark.parametrize("inputs, codes", [
    ([0.1, 0.2], [576, 640]),
    ([0.1, 0.1, 0.1], [576, 577, 578]),
    ([0.1, 0.2, 0.3], [576, 640]),
    ([0.1, 0.2, float("nan")], [576, 640, 704]),
])
def test_function_rejects_bad_sequences(inputs, codes):
    with pytest.raises(ValueError):
        linefit.fit(inputs, codes)
