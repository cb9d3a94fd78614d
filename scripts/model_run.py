#!/usr/bin/env python3

import math
import numbers
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "lonca_model.sv", ROOT / "model" / "lonca_model_tb.sv", ROOT / "rtl" / "lonca_sar.sv", ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.v"]

SCALARS = [
    "gain", "offset_v", "a2", "a3", "track_delay_s", "ktc_v_rms", "dac_tau_s", "dac_settle_s",
    "comp_noise_v_rms", "undecided_band_v", "decision_delay_s", "unit_sigma", "track_gain",
]
ARRAYS = {"weight_hi_v": 9, "weight_lo_v": 9, "threshold_cal0_v": 64, "threshold_cal1_v": 64}
CODES = 1024
BITS = 9


class ModelError(RuntimeError):
    pass


@dataclass
class Sine:
    amplitude_v: float
    frequency_hz: float
    words: int
    phase_rad: float = 0.0


@dataclass
class DcInputs:
    values: Sequence[float]


@dataclass
class ModelResult:
    trim: int
    cal_clocks: int
    codes: np.ndarray
    inputs: np.ndarray


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def written(value, name):
    """the text of one number as the testbench reads it"""
    # repr of a numpy scalar is "np.float64(...)", which $sscanf reads as 0, so every number goes through float
    if isinstance(value, (str, bytes, bool)):
        raise ModelError(f"{name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} cannot be written as a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return repr(number)


def check_parameters(parameters):
    missing = [name for name in SCALARS + list(ARRAYS) if name not in parameters]
    unknown = [name for name in parameters if name not in SCALARS and name not in ARRAYS]
    if missing or unknown:
        raise ModelError(f"parameters missing: {missing}, unknown: {unknown}")
    for name in SCALARS:
        value = parameters[name]
        if not is_number(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    for name, length in ARRAYS.items():
        values = list(parameters[name])
        if len(values) != length:
            raise ModelError(f"parameter {name} has {len(values)} entries, {length} expected")
        if not all(is_number(value) for value in values):
            raise ModelError(f"parameter {name} holds a value that is not a finite number")


def format_parameters(parameters):
    check_parameters(parameters)
    lines = [f"{name} {written(parameters[name], name)}" for name in SCALARS]
    for name in ARRAYS:
        lines += [f"{name}[{index}] {written(value, name)}" for index, value in enumerate(parameters[name])]
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path):
    Path(path).write_text(format_parameters(parameters))


def read_parameters(path):
    parameters = {}
    arrays = {name: [None] * length for name, length in ARRAYS.items()}
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = raw.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {raw!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {text!r} is not a number") from None
        base, _, index = name.partition("[")
        if index:
            if base not in arrays or not index.endswith("]") or not index[:-1].isdigit():
                raise ModelError(f"{path}:{number}: unknown or garbled name {name!r}")
            position = int(index[:-1])
            if position >= len(arrays[base]) or arrays[base][position] is not None:
                raise ModelError(f"{path}:{number}: {name} out of range or given twice")
            arrays[base][position] = value
        else:
            if name not in SCALARS or name in parameters:
                raise ModelError(f"{path}:{number}: unknown or repeated name {name!r}")
            parameters[name] = value
    for name, values in arrays.items():
        if any(value is None for value in values):
            raise ModelError(f"{path}: {name} is incomplete")
        parameters[name] = values
    check_parameters(parameters)
    return parameters


def ideal_parameters(alpha=0.97, threshold_v=0.0, trim_step_v=0.0009):
    # thresholds fall with the trim code from threshold_v at code 32, and cal high adds half a step
    parameters = dict.fromkeys(SCALARS, 0.0)
    parameters.update(gain=1.0, track_gain=1.0, dac_tau_s=1e-10, dac_settle_s=2e-9, decision_delay_s=1e-9)
    steps = [0.4 * alpha / 256] + [0.4 * alpha / 2 ** (8 - k) for k in range(1, 9)]
    parameters["weight_hi_v"] = [-step for step in steps]
    parameters["weight_lo_v"] = list(steps)
    threshold = [threshold_v - trim_step_v * (code - 32) for code in range(64)]
    parameters["threshold_cal0_v"] = threshold
    parameters["threshold_cal1_v"] = [value + trim_step_v / 2 for value in threshold]
    return parameters


def parse_output(text, words):
    trim = None
    cal_clocks = None
    codes = []
    inputs = []
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split()
        if ended:
            raise ModelError(f"line {number}: text after the end line: {raw!r}")
        try:
            if fields[0] == "trim" and len(fields) == 2 and trim is None:
                trim = int(fields[1])
                if not 0 <= trim < 64:
                    raise ValueError
            elif fields[0] == "cal_clocks" and len(fields) == 2 and cal_clocks is None:
                cal_clocks = int(fields[1])
                if cal_clocks < 1:
                    raise ValueError
            elif fields[0] == "word" and len(fields) == 3 and cal_clocks is not None:
                code = int(fields[1])
                value = float(fields[2])
                if not 0 <= code < CODES or not math.isfinite(value):
                    raise ValueError
                codes.append(code)
                inputs.append(value)
            elif fields[0] == "end" and len(fields) == 2:
                if int(fields[1]) != len(codes):
                    raise ValueError
                ended = True
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise ModelError(f"line {number}: garbled model output {raw!r}") from None
    if trim is None or cal_clocks is None or not ended:
        raise ModelError("model output has no trim, cal_clocks or end line")
    if len(codes) != words:
        raise ModelError(f"model output has {len(codes)} words, {words} expected")
    return ModelResult(trim, cal_clocks, np.array(codes, dtype=int), np.array(inputs))


def run_tool(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{command[0]} cannot run: {error}") from None


def run_model(parameters, stimulus, folder, noise=False, mismatch=False, seed=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = folder / "model.parameters"
    write_parameters(parameters, parameter_path)
    return run_parameter_file(parameter_path, stimulus, folder, noise, mismatch, seed)


def write_stimulus(stimulus, folder):
    """the number of words and the plusargs of a stimulus, with the dc inputs' file written to folder"""
    if isinstance(stimulus, Sine):
        words = whole_number(stimulus.words, "words")
        if words < 1:
            raise ModelError(f"bad sine stimulus {stimulus}")
        arguments = [f"+{name}={written(getattr(stimulus, name), name)}"
                     for name in ("amplitude_v", "frequency_hz", "phase_rad")]
        return words, arguments + [f"+words={words}"]
    if isinstance(stimulus, DcInputs):
        values = [written(value, "dc input") for value in stimulus.values]
        if not values:
            raise ModelError("dc inputs are empty")
        input_path = Path(folder) / "model.inputs"
        input_path.write_text("".join(f"{value}\n" for value in values))
        return len(values), [f"+dc_inputs={input_path}"]
    raise ModelError(f"unknown stimulus {stimulus!r}")


def whole_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ModelError(f"{name} is not a whole number: {value!r}")
    return int(value)


def run_parameter_file(parameter_path, stimulus, folder, noise=False, mismatch=False, seed=1):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_path = Path(parameter_path).resolve()
    output_path = folder / "model.out"
    executable = folder / "model.vvp"
    output_path.unlink(missing_ok=True)
    seed = whole_number(seed, "seed")
    if not 0 <= seed < 1 << 30:
        raise ModelError(f"seed {seed} lies outside 0 to 2**30 - 1")

    words, stimulus_arguments = write_stimulus(stimulus, folder)

    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(executable)]
    compile_command += [str(source) for source in SOURCES]
    result = run_tool(compile_command, folder)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    run_command = [
        "vvp", "-n", str(executable), f"+parameters={parameter_path}", f"+output={output_path}",
        f"+noise={int(bool(noise))}", f"+mismatch={int(bool(mismatch))}", f"+seed={seed}",
    ] + stimulus_arguments
    result = run_tool(run_command, folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    if not output_path.exists():
        raise ModelError("vvp wrote no output file")
    return parse_output(output_path.read_text(), words)


def step_sizes(parameters):
    high = -np.asarray(parameters["weight_hi_v"], dtype=float)
    low = np.asarray(parameters["weight_lo_v"], dtype=float)
    return high, low


def full_scale_v(parameters):
    # the transfer's first and last transitions lie 1022 LSB apart
    high, low = step_sizes(parameters)
    return float(np.sum(high + low)) * CODES / (CODES - 2) / parameters["gain"]


def bit_power_off_fundamental(amplitude_lsb, points=1 << 16):
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    codes = np.clip(np.floor(amplitude_lsb * np.sin(phase) + CODES / 2), 0, CODES - 1).astype(int)
    basis = np.stack([np.ones(points), np.sin(phase), np.cos(phase)], axis=1)
    shares = []
    for line in range(BITS):
        bit = ((codes >> (line + 1)) & 1) - 0.5
        fitted = basis @ np.linalg.lstsq(basis, bit, rcond=None)[0]
        shares.append(float(np.mean((bit - fitted) ** 2)))
    return np.array(shares)


def error_terms(parameters, amplitude_v):
    check_parameters(parameters)
    gain = parameters["gain"]
    high, low = step_sizes(parameters)
    lsb = full_scale_v(parameters) / CODES

    # sampler harmonics of x + a2 x^2 + a3 x^3
    second = parameters["a2"] * amplitude_v**2 / 2
    third = parameters["a3"] * amplitude_v**3 / 4
    distortion = math.sqrt(second**2 + third**2) / math.sqrt(2)

    # line k's move is hi or lo as bit k+1 of the code, so its error follows that bit, less the share that only
    # scales the fundamental
    units = np.array([1.0] + [2.0 ** (k - 1) for k in range(1, BITS)])
    halves = np.array([1.0] + [2.0] * (BITS - 1))
    variance = parameters["unit_sigma"] ** 2 / (units * halves)
    shares = bit_power_off_fundamental(amplitude_v / lsb)
    mismatch = math.sqrt(float(np.sum((high**2 + low**2) * variance * shares))) / gain

    # a decision sees the last move short by its residue, and errs by up to that much
    residue = math.exp(-parameters["dac_settle_s"] / parameters["dac_tau_s"])
    steps = (high + low) / 2
    settling = math.sqrt(float(np.sum(steps**2)) * residue**3 / 6) / gain

    terms = {
        "quantization": lsb / math.sqrt(12),
        "comparator_noise": parameters["comp_noise_v_rms"] / gain,
        "ktc": parameters["ktc_v_rms"] / gain,
        "sampler_distortion": distortion,
        "dac_mismatch": mismatch,
        "dac_settling": settling,
    }
    terms = {name: value * 1e3 for name, value in terms.items()}
    terms["total"] = math.sqrt(sum(value**2 for value in terms.values()))
    terms["sndr_db"] = 20 * math.log10(amplitude_v / math.sqrt(2) * 1e3 / terms["total"])
    return terms
