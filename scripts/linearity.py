#!/usr/bin/env python3

import argparse
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 1024
MIN_PER_CODE = 4
OVERRANGE = 0.01

spec = importlib.util.spec_from_file_location("model_run", Path(__file__).resolve().parent / "model_run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)


class LinearityError(ValueError):
    pass


@dataclass
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    missing: list
    per_code: float

    @property
    def dnl_max(self):
        return float(self.dnl[1:-1].max())

    @property
    def dnl_min(self):
        return float(self.dnl[1:-1].min())

    @property
    def inl_worst(self):
        return float(np.abs(self.inl).max())


def code_density(codes):
    # codes from an input of uniform density that overdrives both ends; codes 0 and 1023 hold the overrange
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError("codes are not numbers") from None
    if codes.ndim != 1 or len(codes) == 0:
        raise LinearityError("no codes")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise LinearityError("a code is not an integer")
    if codes.min() < 0 or codes.max() >= CODES:
        raise LinearityError(f"a code lies outside 0..{CODES - 1}")

    counts = np.bincount(codes.astype(int), minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the input does not reach both ends of the range")
    inner = counts[1:-1]
    per_code = float(inner.mean())
    if per_code < MIN_PER_CODE:
        raise LinearityError(f"{per_code:.2f} samples a code, at least {MIN_PER_CODE} are needed")

    # dnl[c] for codes 1..1022, inl[c] at the lower transition of code c, end points at zero
    dnl = np.zeros(CODES)
    dnl[1:-1] = inner / per_code - 1
    inl = np.zeros(CODES)
    inl[2:] = np.cumsum(dnl[1:-1])
    missing = [int(code) for code in np.flatnonzero(inner == 0) + 1]
    return Linearity(dnl, inl, missing, per_code)


def ramp(parameters, per_code):
    full_scale = model_run.full_scale_v(parameters)
    span = full_scale * (1 + 2 * OVERRANGE)
    count = int(round(CODES * (1 + 2 * OVERRANGE) * per_code))
    return list(np.linspace(-span / 2, span / 2, count))


def measure(parameters, folder, per_code=32, noise=False, mismatch=True, seed=1):
    result = model_run.run_model(parameters, model_run.DcInputs(ramp(parameters, per_code)), folder,
                                 noise=noise, mismatch=mismatch, seed=seed)
    return code_density(result.codes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of the model by code density of a slow ramp.")
    parser.add_argument("--parameters", help="parameter file of the model; the ideal set with the kit's unit sigma if left out")
    parser.add_argument("--folder", default="build/linearity")
    parser.add_argument("--per-code", type=int, default=32)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--no-mismatch", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        if arguments.parameters:
            parameters = model_run.read_parameters(arguments.parameters)
        else:
            parameters = model_run.ideal_parameters()
            parameters["unit_sigma"] = 0.0067
        linearity = measure(parameters, arguments.folder, arguments.per_code, arguments.noise,
                            not arguments.no_mismatch, arguments.seed)
    except (OSError, model_run.ModelError, LinearityError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 2

    table = Path(arguments.folder) / "linearity.txt"
    table.write_text("".join(f"{code} {linearity.dnl[code]:+.4f} {linearity.inl[code]:+.4f}\n"
                             for code in range(CODES)))
    print(f"dnl_max_lsb = {linearity.dnl_max:.4f}")
    print(f"dnl_min_lsb = {linearity.dnl_min:.4f}")
    print(f"inl_worst_lsb = {linearity.inl_worst:.4f}")
    print(f"missing_codes = {len(linearity.missing)}")
    print(f"samples_per_code = {linearity.per_code:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
