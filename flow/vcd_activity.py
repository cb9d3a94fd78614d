"""Switching density and duty of every bit of one VCD scope, written as Tcl for the power step."""

import argparse
import re
import sys
from pathlib import Path

TIMESCALE_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


class VcdError(Exception):
    pass


def parse_timescale(text):
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise VcdError(f"unparsed timescale '{text.strip()}'")
    return int(match.group(1)) * TIMESCALE_NS[match.group(2)]


def read_header(tokens, scope):
    """Returns the timescale in ns and, for each identifier code in the scope, its bit names."""
    timescale = None
    path = []
    bits = {}
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$enddefinitions":
            return timescale, bits, index + 2
        if "$end" not in tokens[index:]:
            raise VcdError(f"{token} without $end")
        end = tokens.index("$end", index)
        body = tokens[index + 1:end]
        if token == "$timescale":
            timescale = parse_timescale(" ".join(body))
        elif token == "$scope":
            if len(body) != 2:
                raise VcdError(f"unparsed scope line: {' '.join(body)}")
            path.append(body[1])
        elif token == "$upscope":
            if not path:
                raise VcdError("$upscope without a scope")
            path.pop()
        elif token == "$var" and ".".join(path) == scope:
            if len(body) not in (4, 5):
                raise VcdError(f"unparsed var line: {' '.join(body)}")
            kind, width, code, name = body[:4]
            if kind == "parameter":
                index = end + 1
                continue
            width = int(width)
            if width == 1:
                names = [name if len(body) == 4 else f"{name}{body[4]}"]
            else:
                found = re.fullmatch(r"\[(\d+):(\d+)\]", body[4] if len(body) == 5 else "")
                if not found:
                    raise VcdError(f"vector {name} has no range")
                high, low = int(found.group(1)), int(found.group(2))
                if abs(high - low) + 1 != width:
                    raise VcdError(f"vector {name}: range against width {width}")
                step = -1 if high >= low else 1
                names = [f"{name}[{bit}]" for bit in range(high, low + step, step)]
            bits.setdefault(code, []).extend(names)
        index = end + 1
    raise VcdError("no $enddefinitions")


def activities(text, scope):
    """Returns the window in ns and, for each bit, (toggles, density per ns, duty)."""
    tokens = text.split()
    timescale, bits, start = read_header(tokens, scope)
    if timescale is None:
        raise VcdError("no $timescale")
    if not bits:
        raise VcdError(f"no signals in scope {scope}")

    widths = {code: len(names) for code, names in bits.items()}
    state = {}
    toggles = {}
    high_time = {}
    since = {}
    first = None
    now = None
    index = start
    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise VcdError(f"unparsed time {token}")
            now = int(token[1:])
            if first is None:
                first = now
            continue
        if token == "$comment":
            if "$end" not in tokens[index:]:
                raise VcdError("$comment without $end")
            index = tokens.index("$end", index) + 1
            continue
        if token in ("$dumpvars", "$end", "$dumpall"):
            continue
        if token in ("$dumpoff", "$dumpon"):
            raise VcdError(f"{token} in the window")
        if token[0] in "bB":
            if index >= len(tokens):
                raise VcdError(f"vector value {token} without an identifier")
            value, code = token[1:], tokens[index]
            index += 1
        elif token[0] in "01xXzZ":
            value, code = token[0], token[1:]
        elif token[0] in "rR":
            index += 1
            continue
        else:
            raise VcdError(f"unparsed value {token}")
        if code not in bits:
            continue
        if now is None:
            raise VcdError(f"a value before the first time: {token}")
        if not re.fullmatch(r"[01xXzZ]+", value):
            raise VcdError(f"unparsed value {token}")
        width = widths[code]
        value = value.rjust(width, "x" if value[0] in "xX" else ("z" if value[0] in "zZ" else "0"))[-width:]
        for position, name in enumerate(bits[code]):
            bit = value[position]
            old = state.get(name)
            if old == "1":
                high_time[name] = high_time.get(name, 0) + now - since[name]
            if old is not None and old in "01" and bit in "01" and bit != old:
                toggles[name] = toggles.get(name, 0) + 1
            state[name] = bit
            since[name] = now
    if first is None or now == first:
        raise VcdError("the VCD holds no time window")
    for name, bit in state.items():
        if bit == "1":
            high_time[name] = high_time.get(name, 0) + now - since[name]

    window_ns = (now - first) * timescale
    result = {}
    for names in bits.values():
        for name in names:
            if name not in state:
                raise VcdError(f"{name} has no value")
            count = toggles.get(name, 0)
            duty = high_time.get(name, 0) * timescale / window_ns
            result[name] = (count, count / window_ns, duty)
    return (first * timescale, now * timescale), result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("vcd")
    parser.add_argument("--scope", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    path = Path(args.vcd)
    if not path.is_file():
        raise VcdError(f"{path} is missing")
    window, result = activities(path.read_text(), args.scope)
    lines = [f"set vcd_window {{{window[0]:.3f} {window[1]:.3f}}}"]
    for name, (count, density, duty) in sorted(result.items()):
        lines.append(f"vcd_activity {{{name}}} {density:.6g} {duty:.6f}")
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"{len(result)} bits over {window[1] - window[0]:.3f} ns written to {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (VcdError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
