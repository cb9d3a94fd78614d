#!/usr/bin/env python3

import argparse
import math
import sys
from dataclasses import dataclass
from typing import Sequence

CODE_MIN = 0
CODE_MAX = 1023
MIN_POINTS = 3


class FitError(ValueError):
    pass


@dataclass
class LineFit:
    gain: float
    offset: float
    errors: list
    worst_index: int

    @property
    def worst_error(self):
        return self.errors[self.worst_index]

    @property
    def error_lsb(self):
        return abs(self.worst_error)


def fit(inputs: Sequence[float], codes: Sequence[float]) -> LineFit:
    inputs = [float(value) for value in inputs]
    codes = [float(value) for value in codes]
    if len(inputs) != len(codes):
        raise FitError(f"{len(inputs)} inputs against {len(codes)} codes")
    if len(inputs) < MIN_POINTS:
        raise FitError(f"{len(inputs)} points, at least {MIN_POINTS} are needed")
    if not all(math.isfinite(value) for value in inputs + codes):
        raise FitError("an input or code is not a finite number")
    if max(inputs) == min(inputs):
        raise FitError("every input is the same, so no gain can be fitted")

    # centred sums keep the fit exact for inputs far from zero
    count = len(inputs)
    mean_input = sum(inputs) / count
    mean_code = sum(codes) / count
    spread = sum((x - mean_input) ** 2 for x in inputs)
    covariance = sum((x - mean_input) * (y - mean_code) for x, y in zip(inputs, codes))
    gain = covariance / spread
    offset = mean_code - gain * mean_input

    errors = [y - (gain * x + offset) for x, y in zip(inputs, codes)]
    worst_index = max(range(count), key=lambda index: abs(errors[index]))
    return LineFit(gain, offset, errors, worst_index)


def parse_points(text: str, name: str = "input"):
    inputs = []
    codes = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{name}:{number}: expected 'input_volts code', got {raw.strip()!r}")
        try:
            voltage = float(fields[0])
        except ValueError:
            raise FitError(f"{name}:{number}: input {fields[0]!r} is not a number") from None
        if not math.isfinite(voltage):
            raise FitError(f"{name}:{number}: input {fields[0]!r} is not finite")
        try:
            code = int(fields[1])
        except ValueError:
            raise FitError(f"{name}:{number}: code {fields[1]!r} is not an integer") from None
        if not CODE_MIN <= code <= CODE_MAX:
            raise FitError(f"{name}:{number}: code {code} lies outside {CODE_MIN}..{CODE_MAX}")
        inputs.append(voltage)
        codes.append(code)
    if not inputs:
        raise FitError(f"{name}: no points")
    return inputs, codes


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit code = gain * input + offset and report the largest deviation in LSB.")
    parser.add_argument("points", help="text file of 'input_volts code' lines, # starts a comment")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.points, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        print(f"linefit: {error}", file=sys.stderr)
        return 2

    try:
        inputs, codes = parse_points(text, arguments.points)
        line = fit(inputs, codes)
    except FitError as error:
        print(f"linefit: {error}", file=sys.stderr)
        return 2

    print(f"fit_error_lsb = {line.error_lsb:.6g}")
    print(f"gain_codes_per_v = {line.gain:.6g}")
    print(f"offset_codes = {line.offset:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
