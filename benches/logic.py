#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = [ROOT / "rtl" / "lonca_sar.sv", ROOT / "rtl" / "sim" / "sg13g2_lgcp_1.v"]
BENCHES = {
    "logic_bench": [ROOT / "tests" / "rtl" / "logic_bench.sv", ROOT / "model" / "lonca_model.sv"] + LOGIC,
    "logic_reset": [ROOT / "tests" / "rtl" / "logic_reset.sv"] + LOGIC,
}
# each bench ends on its own clock limit within a second; this only stops a hung simulator
TIME_LIMIT_S = 300


class LogicError(RuntimeError):
    pass


def run_tool(command, folder):
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except OSError as error:
        raise LogicError(f"{command[0]} cannot run: {error}") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} did not end within {TIME_LIMIT_S} s") from None


def simulate(name, folder):
    executable = folder / f"{name}.vvp"
    executable.unlink(missing_ok=True)
    result = run_tool(["iverilog", "-g2012", "-Wno-timescale", "-o", str(executable)]
                      + [str(source) for source in BENCHES[name]], folder)
    if result.returncode != 0 or not executable.exists():
        raise LogicError(f"iverilog could not build {name}:\n{result.stdout}{result.stderr}")

    result = run_tool(["vvp", "-n", str(executable)], folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise LogicError(f"{name} failed in vvp ({result.returncode}):\n{log[-3000:]}")
    return log


def count(text, name, source):
    values = re.findall(rf"^{name} = (.*)$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"{source}: {len(values)} lines '{name} = N', one expected")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"{source}: garbled {name}: {values[0]!r}")
    return int(values[0])


def parse_bench(text):
    failures = count(text, "failures", "logic_bench")
    summary = count(text, "cal_clocks", "logic_bench")
    calibrations = re.findall(r"^calibration (.+): cal_clocks = (.*?), trim", text, re.M)
    if not calibrations:
        raise LogicError("logic_bench: no calibration line")
    clocks = []
    for name, value in calibrations:
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"logic_bench: garbled cal_clocks of {name}: {value!r}")
        clocks.append(int(value))
    if max(clocks) != summary:
        raise LogicError(f"logic_bench: cal_clocks = {summary}, but the worst calibration took {max(clocks)}")

    failed_lines = len(re.findall(r"^FAIL ", text, re.M))
    if (failures == 0) != (failed_lines == 0):
        raise LogicError(f"logic_bench: failures = {failures} with {failed_lines} FAIL lines")
    return {"failures": failures, "cal_clocks": summary}


def parse_reset(text):
    return {"unknown_outputs": count(text, "unknown_outputs", "logic_reset")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench_log = simulate("logic_bench", folder)
        reset_log = simulate("logic_reset", folder)
        figures = parse_bench(bench_log)
        figures.update(parse_reset(reset_log))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL ", "check ", "copy ", "unknown:")):
            print(line)
    for name in ("failures", "cal_clocks", "unknown_outputs"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
