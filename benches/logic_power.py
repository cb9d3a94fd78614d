"""Supply power of the routed logic on the kit's transistor cells at tt, over calibration and two frames."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import routed_netlist  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = [PDK / "libs.tech/ngspice/osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/lonca_sar/base"

VDD = 1.2
TEMPERATURE = 27
PERIOD = 6.25e-9
FIRST_EDGE = 1e-9
EDGE_TIME = 100e-12
# rst_n rises 2 ns after rising edge 2, as in adc_dc, so cal_done rises at edge 45
RELEASE_EDGE = 2
CAL_DONE_EDGE = RELEASE_EDGE + 43
COMP_EN_CAL_EDGE = RELEASE_EDGE + 6
FRAME_CLOCKS = 16
FRAMES = 2
TRACK_CLOCKS = 6
# the extracted core at tt: a 1 mV decision 1.53 ns after the falling edge, the held outputs cleared
# 1.80 ns after the next rising edge (comparator_arrival and comparator_output_hold)
DECISION_DELAY = 1.53e-9
CLEAR_DELAY = 1.80e-9
SIGNAL_EDGE = 50e-12
# each output is loaded as the SDC loads it, a kit buffer's input and its wire
OUTPUT_LOAD = 10e-15
SEED = 1
ENABLE_MARGIN = 0.2e-9


class PowerError(Exception):
    pass


def edge(number):
    return FIRST_EDGE + number * PERIOD


def stop_edge():
    return CAL_DONE_EDGE + FRAMES * FRAME_CLOCKS


def comparison_edges():
    """rising edges whose following falling edge takes a comparison: calibration, then D9 to D0 of each frame"""
    edges = list(range(COMP_EN_CAL_EDGE, CAL_DONE_EDGE))
    for frame in range(FRAMES):
        start = CAL_DONE_EDGE + frame * FRAME_CLOCKS + TRACK_CLOCKS
        edges += list(range(start, start + FRAME_CLOCKS - TRACK_CLOCKS))
    return edges


def decisions(seed=SEED):
    generator = np.random.default_rng(seed)
    return {number: bool(generator.integers(0, 2)) for number in comparison_edges()}


def comparator_waves(pattern, last_edge):
    """comp_p and comp_n as pwl points: up after the falling edge, cleared after the next rising edge"""
    waves = {True: [(0.0, 0.0)], False: [(0.0, 0.0)]}
    for number, high in sorted(pattern.items()):
        if number + 1 > last_edge:
            continue
        rise = edge(number) + PERIOD / 2 + DECISION_DELAY
        clear = edge(number + 1) + CLEAR_DELAY
        points = waves[high]
        points += [(rise, 0.0), (rise + SIGNAL_EDGE, VDD), (clear, VDD), (clear + SIGNAL_EDGE, 0.0)]
    for points in waves.values():
        times = [point[0] for point in points]
        if any(later <= earlier for earlier, later in zip(times[1:], times[2:])):
            raise PowerError("comparator pulses overlap")
    return waves[True], waves[False]


def pwl(points):
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def deck(netlist, ports, last_edge, seed=SEED):
    comp_p, comp_n = comparator_waves(decisions(seed), last_edge)
    release = edge(RELEASE_EDGE) + 2e-9
    stop = edge(last_edge) + 1e-9
    lines = [
        "logic power: routed logic on the kit's cells, calibration and conversion frames",
        ".lib %s mos_tt" % (MODELS / "cornerMOSlv.lib"),
        ".include %s" % KIT_CELLS,
        ".include %s" % netlist,
        ".temp %g" % TEMPERATURE,
        "",
        "* the logic's own supply, and one for the buffers around it",
        "vlogic vdd_logic 0 %g" % VDD,
        "vio vdd_io 0 %g" % VDD,
        "",
        "* clock, reset and comparator through the macro's kit buffers",
        "vclk clk_s 0 pulse(0 %g %g %g %g %g %g)" % (VDD, FIRST_EDGE - EDGE_TIME / 2, EDGE_TIME, EDGE_TIME,
                                                   PERIOD / 2 - EDGE_TIME, PERIOD),
        "vrst rst_s 0 pwl(0 0 %g 0 %g %g)" % (release, release + EDGE_TIME, VDD),
        "vcomp_p comp_p_s 0 %s" % pwl(comp_p),
        "vcomp_n comp_n_s 0 %s" % pwl(comp_n),
        "xbuf_clk clk clk_s vdd_io 0 sg13g2_buf_2",
        "xbuf_rst rst_n rst_s vdd_io 0 sg13g2_buf_1",
        "xbuf_comp_p comp_p comp_p_s vdd_io 0 sg13g2_buf_1",
        "xbuf_comp_n comp_n comp_n_s vdd_io 0 sg13g2_buf_1",
        "",
        "xlogic %s vdd_logic 0 lonca_sar" % " ".join(ports),
    ]
    inputs = {"clk", "rst_n", "comp_p", "comp_n"}
    lines += ["cload_%s %s 0 %g" % (port, port, OUTPUT_LOAD) for port in ports if port not in inputs]
    calibration = (edge(RELEASE_EDGE + 1), edge(CAL_DONE_EDGE))
    frames = (edge(CAL_DONE_EDGE), edge(CAL_DONE_EDGE + FRAMES * FRAME_CLOCKS))
    lines += [
        "",
        ".option method=gear",
        ".tran 0.1n %g" % stop,
        ".save v(comp_en) v(cal_done) v(valid) i(vlogic)",
        ".control",
        "run",
    ]
    for name, (start, end) in (("calibration", calibration), ("frames", frames)):
        if end <= stop:
            lines.append("meas tran charge_%s integ i(vlogic) from=%g to=%g" % (name, start, end))
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata logic_power.dat v(comp_en) v(cal_done) v(valid)",
        ".endc",
        ".end",
    ]
    return lines


def measured(log, name):
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), log, re.M)
    if len(found) != 1:
        raise PowerError("measure %s: %d values in the log" % (name, len(found)))
    try:
        return float(found[0])
    except ValueError:
        raise PowerError("measure %s: %r is not a number" % (name, found[0])) from None


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise PowerError("%s is missing" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PowerError("%s holds no waveform" % path)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PowerError("%s: unparsed line (%s)" % (path, error)) from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise PowerError("%s: %d names against rows of another width" % (path, len(names)))
    return {name: table[:, index] for index, name in enumerate(names)}


def level(waves, name, instant):
    return float(np.interp(instant, waves["time"], waves[name])) > VDD / 2


def schedule_misses(waves, last_edge):
    """falling edges at which comp_en differs from the planned comparisons, and a late cal_done or valid"""
    if waves["time"][-1] < edge(last_edge):
        raise PowerError("the run ends before edge %d" % last_edge)
    planned = set(comparison_edges())
    misses = []
    for number in range(last_edge):
        if level(waves, "comp_en", edge(number) + PERIOD / 2 - ENABLE_MARGIN) != (number in planned):
            misses.append("comp_en after edge %d" % number)
    for number in range(last_edge):
        if level(waves, "cal_done", edge(number) + PERIOD / 2) != (number >= CAL_DONE_EDGE):
            misses.append("cal_done after edge %d" % number)
    valid_edges = [CAL_DONE_EDGE + FRAME_CLOCKS * frame for frame in range(1, FRAMES + 1)]
    for number in range(last_edge):
        if level(waves, "valid", edge(number) + PERIOD / 2) != (number in valid_edges):
            misses.append("valid after edge %d" % number)
    return misses


def power_mw(charge, start, stop):
    # the meas integral of the source's current is negative while the supply delivers
    return -VDD * charge / (stop - start) * 1e3


def figures(log, waves, last_edge):
    """the power of each window that the run covers, and the schedule's misses"""
    misses = schedule_misses(waves, last_edge)
    values = {"schedule_misses": len(misses)}
    windows = {"calibration_power_mw": (RELEASE_EDGE + 1, CAL_DONE_EDGE),
               "logic_power_mw": (CAL_DONE_EDGE, CAL_DONE_EDGE + FRAMES * FRAME_CLOCKS)}
    for name, (start, end) in windows.items():
        if end > last_edge:
            continue
        charge = measured(log, "charge_" + name.replace("_power_mw", "").replace("logic", "frames"))
        values[name] = power_mw(charge, edge(start), edge(end))
        if not 0 < values[name] < 10:
            raise PowerError("%s of %.4g mW is not plausible" % (name, values[name]))
    return values, misses


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"] + ["osdi %s" % path for path in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, last_edge, seed=SEED):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in [KIT_CELLS] + OSDI + [RESULTS / "6_final.v", RESULTS / "6_final.spef"]:
        if not path.is_file():
            raise PowerError("%s is missing (make flow writes the routed logic)" % path)
    design = routed_netlist.read_verilog(RESULTS / "6_final.v")
    text, ports = routed_netlist.write_netlist(design, routed_netlist.read_spef(RESULTS / "6_final.spef"),
                                               routed_netlist.read_kit_cells(KIT_CELLS), "6_final.v and 6_final.spef")
    (folder / "routed.spice").write_text(text)
    if ports[:7] != ["cal", "cal_done", "clk", "comp_en", "comp_n", "comp_p", "rst_n"]:
        raise PowerError("the routed logic's ports are not those of lonca_sar: %s" % ports[:7])
    (folder / "logic_power.sp").write_text("\n".join(deck(folder / "routed.spice", ports, last_edge, seed)) + "\n")
    spiceinit(folder)
    (folder / "logic_power.dat").unlink(missing_ok=True)

    started = time.process_time()
    result = subprocess.run(["ngspice", "-b", "logic_power.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + "\n" + result.stderr
    (folder / "logic_power.log").write_text(log)
    used = time.process_time() - started
    children = os.times()
    if result.returncode != 0:
        raise PowerError("ngspice exited with %d, see %s" % (result.returncode, folder / "logic_power.log"))
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise PowerError("ngspice reported %s" % errors[0].strip())
    values, misses = figures(log, read_waves(folder / "logic_power.dat"), last_edge)
    values["ngspice_cpu_minutes"] = (children.children_user + children.children_system) / 60 + used / 60
    values["simulated_ns"] = (edge(last_edge) + 1e-9) * 1e9
    return values, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply power of the routed logic on the kit's cells at tt")
    parser.add_argument("--folder", default=str(ROOT / "build/logic_power"))
    parser.add_argument("--seed", type=int, default=SEED)
    # a shorter run measures the cost of a clock and prints no power figure
    parser.add_argument("--stop-edge", type=int, default=stop_edge())
    arguments = parser.parse_args(argv)
    try:
        values, misses = run(arguments.folder, arguments.stop_edge, arguments.seed)
    except (PowerError, routed_netlist.NetlistError) as error:
        print("logic_power: %s" % error)
        return 1
    for miss in misses[:10]:
        print("miss: %s" % miss)
    for name in ("schedule_misses", "simulated_ns", "ngspice_cpu_minutes", "calibration_power_mw", "logic_power_mw"):
        if name in values:
            print("%s = %.4g" % (name, values[name]))
    if misses or "logic_power_mw" not in values:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
