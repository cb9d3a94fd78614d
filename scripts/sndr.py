#!/usr/bin/env python3

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 64
HARMONICS = range(2, 6)
# a coherent record leaves its neighbours at the noise floor, while a sine that is 0.01 bin off leaks -40 dBc
LEAKAGE_LIMIT = 1e-4


class ScoreError(ValueError):
    pass


@dataclass
class Score:
    signal_bin: int
    sndr_db: float
    sfdr_db: float
    thd_db: float
    enob: float
    harmonic_bins: list


def folded_bin(index, length):
    index %= length
    return length - index if index > length // 2 else index


def bin_powers(codes):
    length = len(codes)
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2 / length**2
    # single-sided power, the Nyquist bin of an even record has no mirror
    spectrum[1:] *= 2
    if length % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def score(codes, signal_bin=None):
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ScoreError("codes are not numbers") from None
    if codes.ndim != 1:
        raise ScoreError("codes must be one sequence")
    if len(codes) < MIN_SAMPLES:
        raise ScoreError(f"{len(codes)} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(codes)):
        raise ScoreError("a code is not a finite number")

    length = len(codes)
    power = bin_powers(codes)
    power[0] = 0.0
    largest = int(np.argmax(power))
    if power[largest] <= 0:
        raise ScoreError("the record holds no signal")
    if signal_bin is None:
        signal_bin = largest
    if not 0 < signal_bin < len(power):
        raise ScoreError(f"signal bin {signal_bin} lies outside 1..{len(power) - 1}")
    if signal_bin != largest:
        raise ScoreError(f"bin {largest} holds more power than the given signal bin {signal_bin}")
    signal = power[signal_bin]

    harmonic_bins = [folded_bin(order * signal_bin, length) for order in HARMONICS]
    for order, index in zip(HARMONICS, harmonic_bins):
        if index in (0, signal_bin):
            raise ScoreError(f"harmonic {order} folds onto bin {index}, so it cannot be told apart")

    neighbours = [index for index in (signal_bin - 1, signal_bin + 1)
                  if 0 < index < len(power) and index not in harmonic_bins]
    if not neighbours:
        raise ScoreError(f"signal bin {signal_bin} has no neighbour to check coherence on")
    if max(power[index] for index in neighbours) > LEAKAGE_LIMIT * signal:
        raise ScoreError("signal energy spread over neighbouring bins: not a whole number of cycles")

    others = power.copy()
    others[signal_bin] = 0.0
    noise_and_distortion = float(np.sum(others))
    if noise_and_distortion <= 0:
        raise ScoreError("the record holds no noise or distortion, so SNDR is unbounded")
    distortion = float(sum(power[index] for index in set(harmonic_bins)))
    spur = float(np.max(others))

    sndr = 10 * math.log10(signal / noise_and_distortion)
    sfdr = 10 * math.log10(signal / spur)
    thd = 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf
    enob = (sndr - 1.76) / 6.02
    return Score(signal_bin, sndr, sfdr, thd, enob, harmonic_bins)


def parse_codes(text, name="input"):
    codes = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        try:
            code = int(line)
        except ValueError:
            raise ScoreError(f"{name}:{number}: {raw.strip()!r} is not an integer code") from None
        codes.append(code)
    if not codes:
        raise ScoreError(f"{name}: no codes")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SFDR, THD and ENOB of a coherent sine record, no window.")
    parser.add_argument("codes", help="text file with one code a line, # starts a comment")
    parser.add_argument("--bin", type=int, help="signal bin; the largest bin other than DC if left out")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.codes, encoding="utf-8") as handle:
            text = handle.read()
        result = score(parse_codes(text, arguments.codes), arguments.bin)
    except (OSError, ScoreError) as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 2

    print(f"signal_bin = {result.signal_bin}")
    print(f"sndr_db = {result.sndr_db:.4f}")
    print(f"sfdr_db = {result.sfdr_db:.4f}")
    print(f"thd_db = {result.thd_db:.4f}")
    print(f"enob = {result.enob:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
