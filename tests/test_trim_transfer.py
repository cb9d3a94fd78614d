import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_transfer as transfer  # noqa: E402
from test_comparator_offset import HIGH, LOW, VDD, bisection, levels  # noqa: E402


def transfer_log(values, cal=0, width=3e-3, steps=9):
    lines = []
    previous = 0.0
    for index, (code, value) in enumerate(values):
        name = "code%d" % code
        lines.append("frame %s pins %s cal %s" % (name, levels(code), HIGH if cal else LOW))
        if index == 0:
            decisions, previous = bisection(name, value, 0.0, transfer.FIRST_WIDTH, transfer.FIRST_STEPS)
        else:
            decisions, previous = bisection(name, value, previous, width, steps)
        lines += decisions
    return "\n".join(lines) + "\n"


def test_offsets_are_read_at_each_code():
    values = [(30, 2.1e-3), (31, 0.9e-3), (32, -0.35e-3)]
    table = transfer.transfer(transfer_log(values), VDD, [30, 31, 32], 9, 0)
    assert [code for code, _ in table] == [30, 31, 32]
    for (_, got), (_, wanted) in zip(table, values):
        assert got == pytest.approx(wanted * 1e3, abs=0.02)


def test_code_with_cal_high_fails_a_cal_low_transfer():
    with pytest.raises(transfer.offset.OffsetError):
        transfer.transfer(transfer_log([(30, 1e-3)], cal=1), VDD, [30], 9, 0)


def test_missing_code_fails():
    with pytest.raises(transfer.offset.OffsetError):
        transfer.transfer(transfer_log([(30, 1e-3)]), VDD, [30, 31], 9, 0)
