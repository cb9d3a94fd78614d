"""Reads sampler_stress.dat and prints the largest terminal voltages of the sampler's devices."""

import os
import re
import sys
from pathlib import Path

import numpy as np

CELL = "sampler"
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}

# The channel counts as inverted only once the gate is this far past the source or the drain. It lies above
# sg13_lv's threshold at ss_cold with 0.8 V of back bias (0.55 V), so gate-to-bulk is judged on the safe side.
INVERSION_V = 0.6

FIGURES = ("vgs", "vgd", "vds", "vgb", "vdb", "vsb")

# the kit's safe-operating limit for sg13_lv, used only to list the devices beyond it in the log
KIT_LIMIT_V = 1.6


class PostError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PostError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1].lower() if names else ""


def read_devices(text, cell=CELL):
    lines = logical_lines(text)
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    body = None
    ports = None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == cell:
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            body = []
        elif body is not None and tokens[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(tokens)
    else:
        if body is None:
            raise PostError(f"no subcircuit {cell} in the netlist")
        raise PostError(f"subcircuit {cell} has no .ends")

    devices = []
    for tokens in body:
        kind = tokens[0][0].lower()
        if kind not in "xm":
            continue
        model = model_of(tokens)
        if model in MOS_MODELS:
            if len(tokens) < 6:
                raise PostError(f"device line with too few nodes: {' '.join(tokens)}")
            drain, gate, source, bulk = (token.lower() for token in tokens[1:5])
            devices.append((tokens[0], MOS_MODELS[model], drain, gate, source, bulk))
        elif model in defined:
            raise PostError(f"{tokens[0]} is a subcircuit ({model}) inside {cell}, whose devices are not measured")
    if not devices:
        raise PostError(f"subcircuit {cell} holds no MOS device")
    return ports, devices


def read_instance(text, cell=CELL):
    found = []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0][0].lower() == "x" and model_of(tokens) == cell:
            nets = [token.lower() for token in tokens[1:] if "=" not in token][:-1]
            found.append((tokens[0].lower(), nets))
    if len(found) != 1:
        raise PostError(f"the deck holds {len(found)} instances of {cell}, not one")
    return found[0]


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
    if not np.all(np.isfinite(table)):
        raise PostError(f"{path}: a value is not a number")
    waves = {}
    for index, name in enumerate(names):
        waves[re.sub(r"^v\((.*)\)$", r"\1", name.lower())] = table[:, index]
    if "time" not in waves:
        raise PostError(f"{path} has no time column")
    return waves


def node_wave(node, ports, instance, waves):
    name, nets = instance
    if node in ports:
        if len(nets) != len(ports):
            raise PostError(f"{name} connects {len(nets)} nets to {len(ports)} ports")
        net = nets[ports.index(node)]
    else:
        net = f"{name}.{node}"
    if net in ("0", "gnd"):
        return np.zeros_like(waves["time"])
    if net not in waves:
        raise PostError(f"no waveform for node {node} (v({net}))")
    return waves[net]


def stress(devices, ports, instance, waves):
    """Largest magnitude of each terminal voltage over all devices, with the device and time that set it,
    and every device and voltage beyond the kit's limit with its peak and the time spent beyond."""
    time = waves["time"]
    steps = np.diff(time, append=time[-1])
    worst = {figure: (0.0, None, None) for figure in FIGURES}
    beyond = []
    for name, polarity, *nodes in devices:
        drain, gate, source, bulk = (node_wave(node, ports, instance, waves) for node in nodes)
        values = {
            "vgs": gate - source,
            "vgd": gate - drain,
            "vds": drain - source,
            "vgb": gate - bulk,
            "vdb": drain - bulk,
            "vsb": source - bulk,
        }
        if polarity == "n":
            inverted = np.maximum(values["vgs"], values["vgd"]) > INVERSION_V
        else:
            inverted = np.minimum(values["vgs"], values["vgd"]) < -INVERSION_V
        values["vgb"] = np.where(inverted, 0.0, values["vgb"])
        for figure in FIGURES:
            magnitude = np.abs(values[figure])
            index = int(np.argmax(magnitude))
            if magnitude[index] > worst[figure][0]:
                worst[figure] = (float(magnitude[index]), name, float(time[index]))
            if magnitude[index] > KIT_LIMIT_V:
                spent = float(np.sum(steps[magnitude > KIT_LIMIT_V]))
                beyond.append((name, figure, float(magnitude[index]), float(time[index]), spent))
    return worst, beyond


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    for needed in ("cells.spice", "run.sp"):
        if not (run / needed).is_file():
            raise PostError(f"{run / needed} is missing")
    ports, devices = read_devices((run / "cells.spice").read_text())
    instance = read_instance((run / "run.sp").read_text())
    waves = read_waves(run / "sampler_stress.dat")
    worst, beyond = stress(devices, ports, instance, waves)

    for figure in FIGURES:
        value, name, instant = worst[figure]
        print(f"{figure}_max_v = {value:.4f}")
        if name is not None:
            print(f"note: {figure}_max_v is set by {name} at {instant * 1e9:.2f} ns")
    print(f"sampler_devices = {len(devices)}")
    for name, figure, peak, instant, spent in beyond:
        print(f"note: {name} {figure} peaks at {peak:.4f} V at {instant * 1e9:.2f} ns, "
              f"{spent * 1e9:.2f} ns beyond {KIT_LIMIT_V} V")


if __name__ == "__main__":
    try:
        main()
    except PostError as error:
        print(f"sampler_stress_post: {error}", file=sys.stderr)
        sys.exit(1)
