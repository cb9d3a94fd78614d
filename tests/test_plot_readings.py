import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))
import readings  # noqa: E402


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_figures_are_read_and_other_lines_skipped(tmp_path):
    path = write(tmp_path, "Circuit: decision_sweep\nsampler_mw = 1.25e-02\nvsup#branch   -0.001\ncore_mw = 0.0875\n")
    figures = readings.read_figures(path)
    assert figures == {"sampler_mw": 0.0125, "core_mw": 0.0875}
    assert readings.require(figures, ["core_mw", "sampler_mw"]) == [0.0875, 0.0125]


def test_garbled_or_missing_figures_fail(tmp_path):
    with pytest.raises(readings.ReadingError):
        readings.read_figures(write(tmp_path, "core_mw = 0.0875\nsampler_mw = nothing\n"))
    with pytest.raises(readings.ReadingError):
        readings.read_figures(write(tmp_path, "no figures here\n"))
    with pytest.raises(readings.ReadingError):
        readings.read_figures(tmp_path / "absent.log")
    with pytest.raises(readings.ReadingError):
        readings.require({"core_mw": 1.0}, ["core_mw", "logic_buffers_mw"])


def transfer_text(codes=range(64), step=-0.9):
    lines = ["threshold bisection"]
    previous = None
    for code in codes:
        value = 28.0 + step * code
        lines.append(f"{code} {value:.4f}" + ("" if previous is None else f" {value - previous:.4f}"))
        previous = value
    return "\n".join(lines) + "\n"


def test_transfer_gives_each_code_in_order(tmp_path):
    codes, offset = readings.read_transfer(write(tmp_path, transfer_text()))
    assert list(codes) == list(range(64))
    assert offset[0] == pytest.approx(28.0)
    assert offset[63] == pytest.approx(28.0 - 0.9 * 63)
    assert np.all(np.diff(offset) < 0)


def test_transfer_out_of_order_is_sorted(tmp_path):
    codes, offset = readings.read_transfer(write(tmp_path, transfer_text(codes=list(range(63, -1, -1)))))
    assert offset[0] == pytest.approx(28.0)
    assert offset[10] == pytest.approx(28.0 - 9.0)


def test_short_repeated_or_garbled_transfer_fails(tmp_path):
    with pytest.raises(readings.ReadingError):
        readings.read_transfer(write(tmp_path, transfer_text(codes=range(63))))
    with pytest.raises(readings.ReadingError):
        readings.read_transfer(write(tmp_path, transfer_text() + "5 1.0\n"))
    with pytest.raises(readings.ReadingError):
        readings.read_transfer(write(tmp_path, transfer_text().replace("\n7 ", "\n7 x")))


def linearity_text(count=1024):
    return "".join(f"{code} {0.1 if code == 500 else 0.0:+.4f} {0.01 * code / 1023:+.4f}\n" for code in range(count))


def test_linearity_table_is_read(tmp_path):
    codes, dnl, inl = readings.read_linearity(write(tmp_path, linearity_text()))
    assert len(codes) == 1024
    assert dnl[500] == pytest.approx(0.1)
    assert dnl[499] == 0.0
    assert inl[1023] == pytest.approx(0.01)


def test_short_or_garbled_linearity_fails(tmp_path):
    with pytest.raises(readings.ReadingError):
        readings.read_linearity(write(tmp_path, linearity_text(1000)))
    with pytest.raises(readings.ReadingError):
        readings.read_linearity(write(tmp_path, linearity_text().replace("12 +0.0000", "12 zero")))
    with pytest.raises(readings.ReadingError):
        readings.read_linearity(write(tmp_path, linearity_text() + "1024 0 0 0\n"))


def sweep_figures(entries):
    figures = {}
    for tag, input_uv, sign, from_amp in entries:
        figures[f"input_uv_{tag}"] = input_uv
        figures[f"sign_{tag}"] = sign
        figures[f"edge_from_amp_ns_{tag}"] = 2.9
        figures[f"edge_from_fall_ns_{tag}"] = 3.1
        if sign != 0:
            figures[f"from_amp_ns_{tag}"] = from_amp
            figures[f"from_fall_ns_{tag}"] = from_amp + 0.2
    return figures


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_points_sorted_by_input_in_either_order(order):
    entries = [("p1", 10.0, 0, None), ("p2", 1000.0, 1, 1.9), ("n2", -1000.0, -1, 2.0)][::order]
    points = readings.sweep_points(sweep_figures(entries))
    assert [point["tag"] for point in points] == ["n2", "p1", "p2"]
    assert points[0]["from_fall_ns"] == pytest.approx(2.2)
    assert points[1]["from_amp_ns"] is None
    assert points[2]["sign"] == 1


def test_sweep_with_a_missing_time_or_bad_sign_fails():
    figures = sweep_figures([("p2", 1000.0, 1, 1.9)])
    del figures["from_fall_ns_p2"]
    with pytest.raises(readings.ReadingError):
        readings.sweep_points(figures)
    with pytest.raises(readings.ReadingError):
        readings.sweep_points(sweep_figures([("p2", 1000.0, 2, 1.9)]))
    with pytest.raises(readings.ReadingError):
        readings.sweep_points({"core_mw": 1.0})
