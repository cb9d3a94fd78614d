"""Block runs that give the real-number model its parameters at one corner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

PERIOD = 6.25e-9
FIRST_EDGE = 1e-9
# the logic's lines change this long after a rising edge (d_cosim delay), through a kit buffer
LINE_DELAY = 0.2e-9
LINE_EDGE = 50e-12
# the held difference is read just before the falling edge that would start a comparison
HOLD_READ = 3.0e-9
TRACK_CLOCKS = 6
# the bootstrap capacitor recharges through the hold, so every sample follows a hold as long as the frame's
FRAME_CLOCKS = 16
# the bootstrap capacitor starts empty, so every run begins with one hold before its first sample
WARMUP_CLOCKS = 10
LINES = ["hi%d" % k for k in range(8, -1, -1)] + ["lo%d" % k for k in range(8, -1, -1)]
DC_INPUTS = [-0.72, -0.36, 0.36, 0.72]
SINE_HZ = 4.9e6
SINE_HOLDS = 9
# the sine runs at -0.5 dBFS of the measured full scale
BACKOFF_DB = 0.5
# the kit's cap_cmim mismatch is 1% over the square root of the area in um2, 2.25 um2 a unit
UNIT_SIGMA = 0.01 / math.sqrt(1.5 * 1.5)
UNIT_CAP = 3.6e-15
UNITS_PER_SIDE = 512
BOLTZMANN = 1.380649e-23
OPTIONS = ".option method=gear reltol=3e-4"
SKIPPED = 1
READ = 0.6e-9
# the nominal search ends near balance at every corner, so the codes around 32 are bisected finely
# and the ends coarsely; the others are interpolated
THRESHOLD_CODES = {1: [0, 30, 31, 32, 33, 34, 63], 0: [0, 31, 32, 33, 63]}
FINE_WIDTH = 2.5e-3
FINE_STEPS = 7
COARSE_WIDTH = 45e-3
COARSE_STEPS = 5
DELAY_INPUTS = [1e-3, 0.1e-3, -1e-3, -0.1e-3]
# the flop takes the outputs at the rising edge, behind an input buffer and its setup
SETUP_MARGIN = 0.1e-9


class BlockError(Exception):
    pass


def edge(clock):
    return FIRST_EDGE + clock * PERIOD


def pwl(points):
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def line_wave(rises, falls, vdd, level=0):
    """a digital line from its rising and falling edge clocks, as the logic drives it"""
    points = [(0, level * vdd)]
    for clock, high in sorted([(c, 1) for c in rises] + [(c, 0) for c in falls]):
        start = edge(clock) + LINE_DELAY
        points += [(start, level * vdd), (start + LINE_EDGE, high * vdd)]
        level = high
    return points


def kit_buffer_cells():
    return ["sampler", "cdac", "core", "comparator", "sg13g2_buf_1", "sg13g2_buf_2"]


def assembly(header, netlist, vdd, sample, lines, input_source):
    """lonca_analog with its references, clock and controls as the logic and the bench drive them"""
    deck = [
        "model block run",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % (ROOT / "design/lonca_analog.spice"),
        "",
        "vsup vdd 0 {vdd}",
        "vrefp_src vrefp_s 0 {vref}",
        "rrefp vrefp_s vrefp 10",
        "vrefn_src vrefn_s 0 0",
        "rrefn vrefn_s vrefn 10",
        "vclk clk_s 0 pulse(0 {vdd} %g 100p 100p %g %g)" % (FIRST_EDGE - 50e-12, PERIOD / 2 - 100e-12, PERIOD),
        "rclk clk_s clk 50",
        "",
        "* resting controls: comparator off, cal low, trim at 32",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "xbuf_en comp_en low vdd 0 sg13g2_buf_2",
        "xbuf_cal cal low vdd 0 sg13g2_buf_2",
        "xbuf_t5 trim5 high vdd 0 sg13g2_buf_2",
    ]
    deck += ["xbuf_t%d trim%d low vdd 0 sg13g2_buf_2" % (k, k) for k in range(5)]
    deck += ["vsample_src sample_d 0 %s" % pwl(sample), "xbuf_sample sample sample_d vdd 0 sg13g2_buf_2"]
    for name in LINES:
        if name in lines:
            deck += ["v%s_src %s_d 0 %s" % (name, name, pwl(lines[name])),
                     "xbuf_%s %s %s_d vdd 0 sg13g2_buf_2" % (name, name, name)]
        else:
            deck.append("xbuf_%s %s low vdd 0 sg13g2_buf_2" % (name, name))
    deck += input_source
    deck += [
        "",
        "xanalog vinp vinn vrefp vrefn clk sample cal comp_en trim5 trim4 trim3 trim2 trim1 trim0",
        "+ " + " ".join(LINES) + " outp outn vdd 0 lonca_analog",
        "xloadp nc1 outp vdd 0 sg13g2_buf_1",
        "xloadn nc2 outn vdd 0 sg13g2_buf_1",
        OPTIONS,
        ".ic v(xanalog.topp)={vcm} v(xanalog.topn)={vcm}",
    ]
    return deck


def differential_source(points_p, points_n):
    return ["vinp_src vinp_s 0 %s" % pwl(points_p), "rinp vinp_s vinp 50",
            "vinn_src vinn_s 0 %s" % pwl(points_n), "rinn vinn_s vinn 50"]


def hold_plan():
    """the dc inputs, each in a frame of its own, then a zero sample with every line alone up and down"""
    sample_rise, sample_fall, frames, reads = [], [], [], []
    clock = WARMUP_CLOCKS
    for value in DC_INPUTS + [0.0]:
        sample_rise.append(clock)
        sample_fall.append(clock + TRACK_CLOCKS)
        frames.append((clock, value))
        reads.append(("dc%+.2f" % value, edge(clock + TRACK_CLOCKS) + HOLD_READ))
        clock += FRAME_CLOCKS
    clock -= FRAME_CLOCKS - TRACK_CLOCKS - 1
    lines = {}
    for name in LINES:
        reads.append(("%s_before" % name, edge(clock) + LINE_DELAY - 0.1e-9))
        lines[name] = line_wave([clock], [clock + 1], 1.0)
        reads.append(("%s_after" % name, edge(clock + 1) + LINE_DELAY - 0.1e-9))
        clock += 2
    return sample_rise, sample_fall, lines, frames, reads, edge(clock)


def hold_deck(header, netlist, vdd, vcm):
    rises, falls, lines, frames, reads, stop = hold_plan()
    sample = line_wave(rises, falls, vdd)
    lines = {name: [(t, v * vdd) for t, v in wave] for name, wave in lines.items()}
    points_p, points_n = [], []
    for clock, value in frames:
        start = edge(clock) if points_p else 0
        if points_p:
            points_p.append((start, points_p[-1][1]))
            points_n.append((start, points_n[-1][1]))
        points_p.append((start + 0.2e-9, vcm + value / 2))
        points_n.append((start + 0.2e-9, vcm - value / 2))
    deck = assembly(header, netlist, vdd, sample, lines, differential_source(points_p, points_n))
    deck += [".tran 0.1n %g" % stop, ".save v(xanalog.topp) v(xanalog.topn)",
             ".control", "run", "let vd = v(xanalog.topp) - v(xanalog.topn)"]
    for name, instant in reads:
        deck.append("meas tran %s find vd at=%g" % (measure_name(name), instant))
    deck += ["linearize vd", "set wr_singlescale", "set wr_vecnames", "wrdata hold.dat vd", ".endc", ".end"]
    return deck, reads


def measure_name(name):
    return name.replace("+", "p").replace("-", "m").replace(".", "_")


def measured(log, name):
    found = re.findall(r"^%s\s*=\s*(\S+)" % re.escape(name), log, re.M)
    if len(found) != 1:
        raise BlockError("measure %s: %d values in the log" % (name, len(found)))
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError("measure %s: %r is not a number" % (name, found[0])) from None
    if not math.isfinite(value):
        raise BlockError("measure %s is not finite" % name)
    return value


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError("%s is missing" % path)
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError("%s holds no waveform" % path)
    names = lines[0].split()
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BlockError("%s: unparsed line (%s)" % (path, error)) from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BlockError("%s: %d names against rows of another width" % (path, len(names)))
    return {name: table[:, index] for index, name in enumerate(names)}


def hold_figures(log, waves):
    """gain and offset from the dc frames, weights from the single moves, and the settling of bit 8"""
    values = {name: measured(log, measure_name(name)) for name in
              ["dc%+.2f" % v for v in DC_INPUTS + [0.0]]
              + ["%s_%s" % (n, s) for n in LINES for s in ("before", "after")]}
    inputs = np.array(DC_INPUTS + [0.0])
    held = np.array([values["dc%+.2f" % v] for v in DC_INPUTS + [0.0]])
    gain, offset = np.polyfit(inputs, held, 1)
    weights = {name: values["%s_after" % name] - values["%s_before" % name] for name in LINES}
    for k in range(9):
        if weights["hi%d" % k] >= 0 or weights["lo%d" % k] <= 0:
            raise BlockError("bit %d moves the wrong way: hi %.4g V, lo %.4g V"
                             % (k, weights["hi%d" % k], weights["lo%d" % k]))

    # bit 8's settling to a quarter of the smallest step, from the line's edge
    start = edge(WARMUP_CLOCKS + FRAME_CLOCKS * len(DC_INPUTS) + TRACK_CLOCKS + 1) + LINE_DELAY
    time, wave = waves["time"], waves["vd"]
    final = values["hi8_after"]
    quarter = abs(weights["hi0"]) / 4
    window = (time > start) & (time < start + PERIOD - 0.2e-9)
    late = np.flatnonzero(window & (np.abs(wave - final) > quarter))
    if len(late) == 0:
        raise BlockError("bit 8 shows no move in the settling window")
    settle = time[late[-1]] - start
    tau = settle / math.log(abs(weights["hi8"]) / quarter)
    return {
        "gain": float(gain),
        "offset_v": float(offset),
        "fit_residual_v": float(np.max(np.abs(held - (gain * inputs + offset)))),
        "weights": weights,
        "dac_settle_quarter_s": settle,
        "dac_tau_s": tau,
    }


def sine_deck(header, netlist, vdd, vcm, amplitude):
    # three clocks more than a frame spread the holds over the sine's phase, which a 100 ns frame
    # at 4.9 MHz would leave bunched near two points
    frame = FRAME_CLOCKS + 3
    rises = [WARMUP_CLOCKS + frame * i for i in range(SINE_HOLDS)]
    falls = [clock + TRACK_CLOCKS for clock in rises]
    sample = line_wave(rises, falls, vdd)
    stop = edge(falls[-1]) + HOLD_READ + 0.1e-9
    source = ["vinp_src vinp_s 0 sin({vcm} %g %g)" % (amplitude / 2, SINE_HZ), "rinp vinp_s vinp 50",
              "vinn_src vinn_s 0 sin({vcm} %g %g 0 0 180)" % (amplitude / 2, SINE_HZ), "rinn vinn_s vinn 50"]
    deck = assembly(header, netlist, vdd, sample, {}, source)
    deck += [".tran 0.1n %g" % stop, ".save v(xanalog.topp) v(xanalog.topn)",
             ".control", "run", "let vd = v(xanalog.topp) - v(xanalog.topn)"]
    holds = [edge(clock) + LINE_DELAY for clock in falls]
    for index, instant in enumerate(holds):
        deck.append("meas tran held%d find vd at=%g" % (index, instant - LINE_DELAY + HOLD_READ))
    deck += [".endc", ".end"]
    return deck, holds


def harmonics(times, values, frequency, count=3):
    """least-squares amplitude and phase of each harmonic of a sine sampled at known instants"""
    times = np.asarray(times)
    columns = [np.ones_like(times)]
    for k in range(1, count + 1):
        columns += [np.sin(2 * np.pi * k * frequency * times), np.cos(2 * np.pi * k * frequency * times)]
    matrix = np.array(columns).T
    if len(times) < matrix.shape[1] + 2:
        raise BlockError("%d samples are too few for %d harmonics" % (len(times), count))
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(values), rcond=None)
    result = []
    for k in range(count):
        s, c = solution[1 + 2 * k], solution[2 + 2 * k]
        result.append((math.hypot(s, c), math.atan2(c, s)))
    return float(solution[0]), result


def tracking_figures(log, holds, amplitude, gain):
    held = [measured(log, "held%d" % index) for index in range(len(holds))]
    _, terms = harmonics(holds, held, SINE_HZ)
    (first, phase1), (second, phase2), (third, phase3) = terms
    omega = 2 * np.pi * SINE_HZ
    # x = A sin(wt): a lag tau shows as a phase of -w tau on the fundamental
    delay = -phase1 / omega
    # a memoryless a2 x^2 gives -(a2 X^2/2) cos(2 theta), and a3 x^3 gives -(a3 X^3/4) sin(3 theta) and
    # +(3 a3 X^3/4) sin(theta), where X is the tracked amplitude; the sign follows the part of each harmonic
    # in that phase, the size the whole harmonic
    sign2 = -1.0 if math.sin(phase2 - 2 * phase1) >= 0 else 1.0
    sign3 = -1.0 if math.cos(phase3 - 3 * phase1) >= 0 else 1.0

    # the tracking gain is taken over the dc gain, which the model applies after it, and without the
    # cubic's share of the fundamental, which the model adds again
    tracked = (first - 3 * sign3 * third) / gain
    return {
        "track_delay_s": delay,
        "track_gain": tracked / amplitude,
        "held_gain": first / amplitude,
        "a2": sign2 * 2 * second / (gain * tracked ** 2),
        "a3": sign3 * 4 * third / (gain * tracked ** 3),
        "hd2_dbc": 20 * math.log10(max(second, 1e-12) / first),
        "hd3_dbc": 20 * math.log10(max(third, 1e-12) / first),
    }


def core_deck(header, netlist, vdd):
    """the core alone, its inputs behind the arrays' capacitance, trim and cal from buffered sources"""
    deck = [
        "model threshold run",
        ".include %s" % header,
        ".include %s" % netlist,
        "",
        "vsup vdd 0 {vdd}",
        "vclk clk_s 0 pulse(0 {vdd} %g 100p 100p %g %g)" % (FIRST_EDGE - 50e-12, PERIOD / 2 - 100e-12, PERIOD),
        "rclk clk_s clk 50",
        "vhigh high 0 {vdd}",
        "xbuf_en comp_en high vdd 0 sg13g2_buf_2",
        "vcal cal_level 0 0",
        "xbuf_cal cal cal_level vdd 0 sg13g2_buf_2",
    ]
    for k in range(6):
        deck += ["vcode%d code_level%d 0 0" % (k, k), "xbuf_t%d trim%d code_level%d vdd 0 sg13g2_buf_2" % (k, k, k)]
    deck += [
        "",
        "* both inputs from one 50 ohm source, split by d",
        "vcm src 0 {vcm}",
        "rsrc src mid 50",
        "vhalfp inp mid 0",
        "vhalfn inn mid 0",
        "cdacp inp 0 1.9p",
        "cdacn inn 0 1.9p",
        "xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 core",
        "xloadp nc1 outp vdd 0 sg13g2_buf_1",
        "xloadn nc2 outn vdd 0 sg13g2_buf_1",
        OPTIONS,
        "",
    ]
    return deck


def wait_clock():
    return ["let cycle = cycle + 1", "delete all", "let t_read = %g + cycle*%g + %g" % (FIRST_EDGE, PERIOD, READ),
            "stop when time > $&t_read", "resume", "let n = length(time)",
            "let p = v(outp)[n-1]", "let q = v(outn)[n-1]"]


def apply_input():
    return ["let half_p = middle/2", "let half_n = -middle/2",
            "alter vhalfp dc = $&half_p", "alter vhalfn dc = $&half_n"]


def set_code(code, cal, vdd):
    lines = ["alter vcal dc = %g" % (cal * vdd)]
    for k in range(6):
        lines.append("alter vcode%d dc = %g" % (k, vdd * ((code >> k) & 1)))
    return lines


def bisection(name, code, cal, centre, width, steps, vdd):
    lines = set_code(code, cal, vdd)
    lines += ["let low = %s - %g" % (centre, width), "let high = %s + %g" % (centre, width),
              "let middle = (low + high)/2"] + apply_input()
    for decision in range(SKIPPED + steps):
        lines += wait_clock()
        used = "skip" if decision < SKIPPED else "use"
        lines.append('echo "decision %s %s $&middle $&p $&q"' % (name, used))
        if decision >= SKIPPED:
            lines += ["if p > half", "let high = middle", "else", "let low = middle", "end",
                      "let middle = (low + high)/2"] + apply_input()
    lines.append("let %s = middle" % name)
    return lines


def threshold_plan():
    """name, code, cal, centre expression, half width, steps; ends first, balance next, then neighbours"""
    plan = []
    for cal in (1, 0):
        plan += [("c%d_%d" % (cal, 0), 0, cal, "0", COARSE_WIDTH, COARSE_STEPS),
                 ("c%d_%d" % (cal, 63), 63, cal, "0", COARSE_WIDTH, COARSE_STEPS)]
        slope = "(c%d_63 - c%d_0)/63" % (cal, cal)
        plan.append(("c%d_32" % cal, 32, cal, "c%d_0 + 32*%s" % (cal, slope), 2 * FINE_WIDTH, FINE_STEPS + 1))
        for code in THRESHOLD_CODES[cal]:
            if code not in (0, 32, 63):
                plan.append(("c%d_%d" % (cal, code), code, cal,
                             "c%d_32 + %d*%s" % (cal, code - 32, slope), FINE_WIDTH, FINE_STEPS))
    return plan


def delay_lines():
    """decision time at code 32, cal low, for inputs a fixed distance from its threshold"""
    lines = []
    for index, offset in enumerate(DELAY_INPUTS):
        lines += ["let middle = c0_32 + %g" % offset] + apply_input()
        lines += wait_clock()
        lines += wait_clock()
        lines += ["let t_fall = %g + (cycle - 1)*%g + %g" % (FIRST_EDGE, PERIOD, PERIOD / 2)]
        output = "outp" if offset > 0 else "outn"
        lines += ["meas tran decided%d when v(%s)=$&half rise=1 from=$&t_fall" % (index, output),
                  "let delay%d = decided%d - t_fall" % (index, index),
                  'echo "delay %d %g $&delay%d"' % (index, offset, index)]
    return lines


def threshold_deck(header, netlist, vdd):
    deck = core_deck(header, netlist, vdd)
    deck += [".control", "let half = %g" % (vdd / 2), "save v(outp) v(outn)", "let cycle = 0",
             "stop when time > %g" % (FIRST_EDGE + READ), "tran 60p 4u"]
    deck += set_code(32, 1, vdd)
    for name, code, cal, centre, width, steps in threshold_plan():
        deck += bisection(name, code, cal, centre, width, steps, vdd)
    deck += set_code(32, 0, vdd) + delay_lines() + [".endc", ".end"]
    return deck


def thresholds_from_log(log, vdd):
    """each code's threshold from the used comparisons, and the decision time against input"""
    decisions = {}
    for name, used, middle, p, q in re.findall(r"^decision (\w+) (use|skip) (\S+) (\S+) (\S+)\s*$", log, re.M):
        if used == "use":
            decisions.setdefault(name, []).append(tuple(float(x) for x in (middle, p, q)))
    points = {0: {}, 1: {}}
    for name, code, cal, _, _, steps in threshold_plan():
        taken = decisions.get(name, [])
        if len(taken) != steps:
            raise BlockError("%s has %d used comparisons, not %d" % (name, len(taken), steps))
        above = [m for m, p, q in taken if p > vdd / 2 and q < vdd / 2]
        below = [m for m, p, q in taken if not (p > vdd / 2 and q < vdd / 2)]
        if not above or not below:
            raise BlockError("%s lies outside its bracket" % name)
        if max(below) >= min(above):
            raise BlockError("%s: decisions are not monotonic in the input" % name)
        points[cal][code] = (max(below) + min(above)) / 2
    tables = {}
    for cal in (0, 1):
        codes = sorted(points[cal])
        tables[cal] = [float(v) for v in np.interp(range(64), codes, [points[cal][c] for c in codes])]

    delays = {}
    for index, offset, value in re.findall(r"^delay (\d) (\S+) (\S+)\s*$", log, re.M):
        delays[float(offset)] = float(value)
    if len(delays) != len(DELAY_INPUTS):
        raise BlockError("%d decision times in the log, not %d" % (len(delays), len(DELAY_INPUTS)))
    return points, tables, delays


def undecided_band(delays):
    """|input| below which the outputs have not risen by the rising edge, from t = t1 + tau ln(1 mV/|v|)"""
    fast = max(delays[1e-3], delays[-1e-3])
    slow = max(delays[0.1e-3], delays[-0.1e-3])
    if not slow > fast > 0:
        raise BlockError("decision times %.3g s at 0.1 mV and %.3g s at 1 mV are not ordered" % (slow, fast))
    tau = (slow - fast) / math.log(10)
    available = PERIOD / 2 - SETUP_MARGIN
    return 0.1e-3 * math.exp(-(available - slow) / tau), tau, fast


def noise_deck(header, netlist):
    """comparator_noise's own deck, which holds the pair halfway through the window for .noise"""
    body = (ROOT / "benches/comparator_noise.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    return ["model noise run", ".include %s" % header, ".include %s" % netlist] + body[1:]


def simulate(lines, workdir, name):
    path = Path(workdir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (Path(workdir) / ("%s.log" % name)).write_text(run.stdout + "\n" + run.stderr)
    text = run.stdout + "\n" + run.stderr
    if run.returncode != 0:
        raise BlockError("ngspice exited with %d in %s, see %s.log" % (run.returncode, name, name))
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BlockError("%s: ngspice reported %s" % (name, errors[0].strip()))
    return text


def measure(workdir, header, netlist, vdd, vcm, vref, temperature, dynamic=True):
    """every parameter of the model at this corner, and the figures behind them; without dynamic, the
    sampler's distortion and gain at the sine's frequency and the comparator's noise are left out and not run"""
    deck, _ = hold_deck(header, netlist, vdd, vcm)
    log = simulate(deck, workdir, "hold")
    hold = hold_figures(log, read_table(Path(workdir) / "hold.dat"))
    steps = {"gain": hold["gain"], "weight_hi_v": [hold["weights"]["hi%d" % k] for k in range(9)],
             "weight_lo_v": [hold["weights"]["lo%d" % k] for k in range(9)]}
    full_scale = model_run.full_scale_v(steps)
    amplitude = 10 ** (-BACKOFF_DB / 20) * full_scale / 2

    track = {"a2": 0.0, "a3": 0.0, "track_delay_s": 0.0, "track_gain": 1.0}
    if dynamic:
        deck, holds = sine_deck(header, netlist, vdd, vcm, amplitude)
        track = tracking_figures(simulate(deck, workdir, "track"), holds, amplitude, hold["gain"])

    log = simulate(threshold_deck(header, netlist, vdd), workdir, "threshold")
    points, tables, delays = thresholds_from_log(log, vdd)
    band, regeneration, slow = undecided_band(delays)

    noise = 0.0
    if dynamic:
        noise = measured(simulate(noise_deck(header, netlist), workdir, "noise"), "noise_mv_rms") * 1e-3

    alpha = -hold["weights"]["hi8"] / (vref / 2)
    side = UNITS_PER_SIDE * UNIT_CAP / alpha
    kelvin = temperature + 273.15
    parameters = {
        "gain": hold["gain"],
        "offset_v": hold["offset_v"],
        "a2": track["a2"],
        "a3": track["a3"],
        "track_gain": track["track_gain"],
        "track_delay_s": track["track_delay_s"],
        "ktc_v_rms": math.sqrt(2 * BOLTZMANN * kelvin / side),
        "weight_hi_v": [hold["weights"]["hi%d" % k] for k in range(9)],
        "weight_lo_v": [hold["weights"]["lo%d" % k] for k in range(9)],
        "dac_tau_s": hold["dac_tau_s"],
        "dac_settle_s": PERIOD / 2 - LINE_DELAY,
        "threshold_cal0_v": tables[0],
        "threshold_cal1_v": tables[1],
        "comp_noise_v_rms": noise,
        "undecided_band_v": band,
        "decision_delay_s": slow,
        "unit_sigma": UNIT_SIGMA,
    }
    figures = {
        "alpha": alpha,
        "full_scale_v": full_scale,
        "sine_amplitude_v": amplitude,
        "held_fit_residual_mv": hold["fit_residual_v"] * 1e3,
        "dac_settle_quarter_ns": hold["dac_settle_quarter_s"] * 1e9,
        "threshold_32_cal0_mv": points[0][32] * 1e3,
        "threshold_32_cal1_mv": points[1][32] * 1e3,
        "regeneration_ps": regeneration * 1e12,
        "decision_1mv_ns": slow * 1e9,
    }
    if dynamic:
        figures.update({name: track[name] for name in ("hd2_dbc", "hd3_dbc", "held_gain")})
    return parameters, figures
