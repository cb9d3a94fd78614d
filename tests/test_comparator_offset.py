import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_offset as offset  # noqa: E402


def log_with(trimmed=-0.3125, code32=2.5, code0=30.0, code63=-27.0, code=29, both="1 1", extra=""):
    lines = ["bit5 outp 5 outn 0 keep 0", "bit0 outp 1 outn 4 keep 1", f"trim_code = {code}"]
    for name, value in (("offset_trimmed_mv", trimmed), ("offset_code32_mv", code32),
                        ("offset_code0_mv", code0), ("offset_code63_mv", code63)):
        lines += [f"{name} = {value}", f"{name}_both = {both}"]
    return "\n".join(lines) + "\n" + extra


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_known_offsets_give_step_range_and_absolute_values():
    result = figures(offset.summarize(log_with()))
    assert result["trim_code"] == 29
    assert result["offset_trimmed_mv"] == pytest.approx(0.3125)
    assert result["offset_untrimmed_mv"] == pytest.approx(2.5)
    assert result["trim_step_mv"] == pytest.approx(57.0 / 63, abs=1e-4)
    assert result["trim_range_mv"] == pytest.approx(27.5)


def test_range_is_the_nearer_end_in_either_order():
    near_low = figures(offset.summarize(log_with(code32=-5.0, code0=20.0, code63=-35.0)))
    near_high = figures(offset.summarize(log_with(code32=5.0, code0=20.0, code63=-35.0)))
    assert near_low["trim_range_mv"] == pytest.approx(25.0)
    assert near_high["trim_range_mv"] == pytest.approx(15.0)


def test_search_votes_are_passed_on():
    assert offset.summarize(log_with())[:2] == ["bit5 outp 5 outn 0 keep 0", "bit0 outp 1 outn 4 keep 1"]


def test_unbracketed_bisection_fails():
    with pytest.raises(offset.OffsetError):
        offset.summarize(log_with(both="1 0"))


def test_missing_value_fails():
    text = log_with().replace("offset_code63_mv = -27.0\n", "")
    with pytest.raises(offset.OffsetError):
        offset.summarize(text)


def test_ngspice_error_fails():
    with pytest.raises(offset.OffsetError):
        offset.summarize(log_with(extra="Error: no such vector sample_p\n"))


def test_garbled_value_fails():
    with pytest.raises(offset.OffsetError):
        offset.summarize(log_with().replace("offset_code0_mv = 30.0", "offset_code0_mv = nan?"))
    with pytest.raises(offset.OffsetError):
        offset.summarize(log_with(both="1 x"))
