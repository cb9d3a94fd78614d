import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRANSFER = re.compile(r"^\d+\s")
TRIM_CODES = 64
CODES = 1024


class ReadingError(ValueError):
    pass


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ReadingError(f"{path} is missing")
    return path.read_text()


def read_figures(path):
    """every 'name = number' line of a run's log; a name printed twice keeps its last value"""
    figures = {}
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ReadingError(f"{path}:{number}: {line.strip()!r} holds no number") from None
    if not figures:
        raise ReadingError(f"{path} holds no figures")
    return figures


def require(figures, names, where="the run"):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReadingError(f"{where} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_transfer(path):
    """trim_transfer's table: code, offset in mV and the step from the code before"""
    table = {}
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if not TRANSFER.match(line):
            continue
        fields = line.split()
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ReadingError(f"{path}:{number}: {line.strip()!r} is not a transfer line") from None
        if len(values) not in (1, 2) or code in table:
            raise ReadingError(f"{path}:{number}: {line.strip()!r} is not a transfer line")
        table[code] = values[0]
    if sorted(table) != list(range(TRIM_CODES)):
        raise ReadingError(f"{path} gives {len(table)} codes, not 0 to {TRIM_CODES - 1} once each")
    return np.arange(TRIM_CODES), np.array([table[code] for code in range(TRIM_CODES)])


def read_linearity(path):
    """scripts/linearity.py's table: code, dnl and inl in LSB"""
    rows = []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
        except (ValueError, IndexError):
            raise ReadingError(f"{path}:{number}: {line.strip()!r} is not a linearity line") from None
        if len(fields) != 3:
            raise ReadingError(f"{path}:{number}: {line.strip()!r} is not a linearity line")
    if [row[0] for row in rows] != list(range(CODES)):
        raise ReadingError(f"{path} does not list codes 0 to {CODES - 1} in order")
    table = np.array(rows)
    return table[:, 0].astype(int), table[:, 1], table[:, 2]


def sweep_points(figures):
    """decision_sweep's cores, sorted by input; time is None where a core did not decide"""
    tags = sorted(name[len("input_uv_"):] for name in figures if name.startswith("input_uv_"))
    if not tags:
        raise ReadingError("the sweep printed no inputs")
    points = []
    for tag in tags:
        input_uv, sign, edge_amp, edge_fall = require(
            figures, [f"input_uv_{tag}", f"sign_{tag}", f"edge_from_amp_ns_{tag}", f"edge_from_fall_ns_{tag}"])
        if sign not in (-1, 0, 1):
            raise ReadingError(f"sign_{tag} is {sign}, not -1, 0 or 1")
        if sign == 0:
            from_amp = from_fall = None
        else:
            from_amp, from_fall = require(figures, [f"from_amp_ns_{tag}", f"from_fall_ns_{tag}"])
        points.append(dict(tag=tag, input_uv=input_uv, sign=int(sign), from_amp_ns=from_amp,
                           from_fall_ns=from_fall, edge_from_amp_ns=edge_amp, edge_from_fall_ns=edge_fall))
    return sorted(points, key=lambda point: point["input_uv"])
