"""Reads adc_dc.dat from an adc_dc run and prints the converter's dc figures."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import linefit  # noqa: E402

CLOCK_NS = 6.25
FRAME_CLOCKS = 16
SAMPLE_TO_VALID_CLOCKS = 10
TRACK_CLOCKS = 6
MATCH_V = 2e-3
LOGIC_POWER_FILE = "build/flow/logic_power_mw"


class PostError(Exception):
    pass


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PostError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PostError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise PostError(f"{path}: {len(names)} names against rows of another width")
    waves = {}
    for index, name in enumerate(names):
        waves[re.sub(r"^v\((.*)\)$", r"\1", name)] = table[:, index]
    return waves


def read_case_inputs(path):
    text = Path(path).read_text()
    found = dict(re.findall(r"\bdc_in(\d+)\s*=\s*([-+0-9.eE]+)", text))
    if len(found) != 8:
        raise PostError(f"{path}: expected eight dc_in parameters, found {len(found)}")
    return [float(found[str(k)]) for k in range(8)]


def edges(time, wave, threshold, rising):
    high = wave > threshold
    turn = np.flatnonzero(high[1:] & ~high[:-1]) if rising else np.flatnonzero(~high[1:] & high[:-1])
    return time[turn + 1]


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def converted_words(waves, vdd):
    """Pairs each valid word after cal_done with the input held at its sampling instant."""
    time = waves["time"]
    half = vdd / 2
    cal_rise = edges(time, waves["cal_done"], half, True)
    if len(cal_rise) == 0:
        raise PostError("cal_done never rose")
    cal_done = cal_rise[0]
    valid_rise = [t for t in edges(time, waves["valid"], half, True) if t > cal_done]
    sample_fall = edges(time, waves["sample"], half, False)
    words = []
    for rise in valid_rise:
        read_at = rise + CLOCK_NS * 0.5e-9
        code = 0
        for bit in range(9, -1, -1):
            code = 2 * code + int(value_at(time, waves[f"data{bit}"], read_at) > half)
        earlier = sample_fall[sample_fall < rise]
        if len(earlier) == 0:
            raise PostError(f"valid at {rise * 1e9:.2f} ns follows no sampling edge")
        gap_clocks = (rise - earlier[-1]) / (CLOCK_NS * 1e-9)
        if abs(gap_clocks - SAMPLE_TO_VALID_CLOCKS) > 0.5:
            raise PostError(f"valid at {rise * 1e9:.2f} ns comes {gap_clocks:.2f} clocks after sampling")
        held = value_at(time, waves["vd"], earlier[-1] - 1e-9)
        words.append((earlier[-1], held, code))
    return cal_done, words


def match_inputs(words, inputs):
    codes = []
    for target in inputs:
        hits = [word for word in words if abs(word[1] - target) < MATCH_V]
        if len(hits) != 1:
            raise PostError(f"input {target:+.3f} V has {len(hits)} valid words, not one")
        codes.append(hits[0])
    return codes


def average_power_mw(waves, start, vdd, vref):
    time = waves["time"]
    stop = start + FRAME_CLOCKS * 8 * CLOCK_NS * 1e-9
    if stop > time[-1]:
        raise PostError("the run ends before eight whole frames")
    charge_vdd = value_at(time, waves["qdd"], stop) - value_at(time, waves["qdd"], start)
    charge_ref = value_at(time, waves["qref"], stop) - value_at(time, waves["qref"], start)
    return 1e3 * (vdd * charge_vdd + vref * charge_ref) / (stop - start), 1e3 * vref * charge_ref / (stop - start)


def trim_code(waves, vdd):
    return sum(int(waves[f"trim{bit}"][-1] > vdd / 2) << bit for bit in range(6))


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ["SIGNOFF_VREF"])
    waves = read_waves(run / "adc_dc.dat")
    inputs = read_case_inputs(Path(__file__).resolve().parent.parent / "tests/cases/dc_inputs.spice")
    cal_done, words = converted_words(waves, vdd)
    matched = match_inputs(words, inputs)
    volts = [word[1] for word in matched]
    codes = [word[2] for word in matched]
    fit = linefit.fit(volts, codes)
    frame_start = min(word[0] for word in matched) - TRACK_CLOCKS * CLOCK_NS * 1e-9
    total_mw, reference_mw = average_power_mw(waves, frame_start, vdd, vref)

    print(f"fit_error_lsb = {fit.error_lsb:.4f}")
    print(f"gain_codes_per_v = {fit.gain:.3f}")
    print(f"offset_codes = {fit.offset:.3f}")
    print(f"analog_power_mw = {total_mw:.5f}")
    print(f"reference_power_mw = {reference_mw:.5f}")
    print(f"trim_code = {trim_code(waves, vdd)}")
    print(f"cal_done_ns = {cal_done * 1e9:.3f}")
    for index, (volt, code) in enumerate(zip(volts, codes)):
        print(f"code{index} = {code}")
        print(f"input{index}_v = {volt:.4f}")

    logic_file = Path(LOGIC_POWER_FILE)
    if logic_file.is_file():
        logic_mw = float(logic_file.read_text().split()[0])
        print(f"logic_power_mw = {logic_mw:.5f}")
        print(f"power_mw = {total_mw + logic_mw:.5f}")
    else:
        print(f"note: power_mw is not printed, because the routed logic's power ({LOGIC_POWER_FILE}) is missing")


if __name__ == "__main__":
    try:
        main()
    except (PostError, KeyError) as error:
        print(f"adc_dc_post: {error}", file=sys.stderr)
        sys.exit(1)
