import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 6.25e-9
EDGE = 50e-12
RELEASE = 20e-9
# after cal_done the bench, not the logic, drives the trim and comp_en, so a decision is read
# 0.6 ns after the rising edge: a comparison within microvolts of the threshold is still
# resolving at the edge at ss_cold, and the hold stage keeps the outputs for at least 1 ns
READ = 0.6e-9
# the comparison right after a code change is not used, as in the logic's own search
SKIPPED = 1
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2")
STEP_LIMIT = 1e-3
# a comparison with neither output risen is taken as below only this close to the threshold found,
# or within two steps of a coarser bisection: at ss_cold one 40 uV from it was still resolving at
# the read, and the plan allows slow decisions within about 1 mV of the threshold
UNDECIDED_BAND = 0.2e-3
# at ff_hot the default reltol of 1e-3 moved a threshold by up to 0.75 mV with the decisions before it, and
# misled the search by up to two codes; 3e-4 leaves under 0.1 mV and takes 1.4 times as long
OPTIONS = ".option method=gear reltol=3e-4 klu"
# reltol=1e-4 is slower again, so it is used only to rerun a deck that stopped on its time step
TIGHT_OPTIONS = ".option method=gear reltol=1e-4 klu"
# a 60 ps step limit gave the offsets of a 20 ps one within the bisection's resolution,
# and 80 ps left comparisons undecided
TIME_STEP = "60p"

# a higher code puts more capacitance on ip, which moves the threshold down
TRIM_SIGN = -1

# measurements after cal_done: name, code, bracket centre and half width in volts (deck expressions),
# bisection steps. The found code's threshold lies within about one step of zero after the search, the
# neighbour's one step beyond it in the trim's direction, and code 32's about (32 - found) local steps away,
# with half of that distance again for the uneven carries. A residual past 2 mV, a step outside 0.1 to 2.6 mV
# or a carry that far off leaves its bracket, and the run fails. Codes 0 and 63 are bracketed coarsely,
# 5 to 65 mV from code 32, to about 1.9 mV.
PLAN = [
    ("residual", "found", "0", "2e-3", 8),
    ("neighbour", "neighbour", "residual_centre + toward*1.35e-3", "1.25e-3", 7),
    ("code32", "32", "residual_centre + (32 - found)*per_code", "0.5e-3 + 0.5*abs(32 - found)*spread", 5),
    ("code0", "0", "code32_centre %+g" % (-TRIM_SIGN * 35e-3), "30e-3", 5),
    ("code63", "63", "code32_centre %+g" % (TRIM_SIGN * 35e-3), "30e-3", 5),
]

# the local step per code, taken no smaller than 0.5 mV where code 32's bracket is sized
AFTER = {
    "neighbour": ["let per_code = (neighbour_centre - residual_centre)/(neighbour - found)",
                  "let spread = abs(per_code)", "if spread < 0.5e-3", "let spread = 0.5e-3", "end"],
}


class OffsetError(Exception):
    pass


def kit_cells(workdir, names=KIT_CELLS):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    found = []
    for name in names:
        cell = re.search(r"^\.subckt %s\s.*?^\.ends" % name, text, re.M | re.S)
        if not cell:
            raise OffsetError("no %s in %s" % (name, library))
        found.append(cell.group(0))
    path = Path(workdir) / "kit_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


# ngspice does not expand $ROOT, so the logic's file is copied with the path written in. The bench leaves
# sample and the DAC's controls open, so their output buffers are left out, which saves a sixth of the run.
OPEN_OUTPUTS = re.compile(r"^xout_(sample|hi\d|lo\d) ")
OPEN_BUFFERS = 19

# after cal_done the bench drives the trim and comp_en. It selects them in the logic's digital domain, ahead of
# the wrapper's own output buffers, because seven kit multiplexers at the pins cost a fifth of the run.
SELECTED = ["comp_en"] + ["trim%d" % k for k in range(5, -1, -1)]
BENCH_PORTS = ["select", "enable"] + ["code%d" % k for k in range(5, -1, -1)]


def selection():
    lines = ["abench [%s] [%s] logic_in" % (" ".join(BENCH_PORTS), " ".join("d_" + name for name in BENCH_PORTS)),
             "aselect_n d_select d_select_n bench_inverter"]
    for name, source in zip(SELECTED, BENCH_PORTS[1:]):
        lines += ["akeep_%s [d_%s d_select_n] d_%s_keep bench_and" % (name, name, name),
                  "aset_%s [d_%s d_select] d_%s_set bench_and" % (name, source, name),
                  "aor_%s [d_%s_keep d_%s_set] d_%s_bench bench_or" % (name, name, name, name)]
    lines += [".model bench_inverter d_inverter rise_delay=1p fall_delay=1p",
              ".model bench_and d_and rise_delay=1p fall_delay=1p",
              ".model bench_or d_or rise_delay=1p fall_delay=1p"]
    return lines


def select_in_logic(lines):
    """the wrapper with the bench's ports first and comp_en and the trim taken through the selection"""
    headers = [k for k, line in enumerate(lines) if line.startswith(".subckt lonca_logic ")]
    ends = [k for k, line in enumerate(lines) if line.strip() == ".ends"]
    drives = [k for k, line in enumerate(lines) if line.startswith("adrive ")]
    if len(headers) != 1 or len(ends) != 1 or len(drives) != 1:
        raise OffsetError("the logic's wrapper has no single .subckt lonca_logic, adrive and .ends")
    lines = list(lines)
    lines[headers[0]] = lines[headers[0]].replace("lonca_logic ", "lonca_logic %s " % " ".join(BENCH_PORTS), 1)

    # the drive's inputs are its first bracket, which may run over continuation lines
    end = drives[0]
    while "]" not in lines[end]:
        end += 1
    replaced = 0
    for k in range(drives[0], end + 1):
        for name in SELECTED:
            lines[k], count = re.subn(r"\bd_%s\b" % name, "d_%s_bench" % name, lines[k])
            replaced += count
    if replaced != len(SELECTED):
        raise OffsetError("the logic's drive has %d of comp_en and the trim, not %d" % (replaced, len(SELECTED)))
    return lines[:ends[0]] + selection() + lines[ends[0]:]


def logic_file(workdir):
    lines = (ROOT / "design/lonca_logic.spice").read_text().replace("$ROOT", str(ROOT)).splitlines()
    kept = [line for line in lines if not OPEN_OUTPUTS.match(line)]
    if len(lines) - len(kept) != OPEN_BUFFERS:
        raise OffsetError("the logic's wrapper has %d buffers on sample, hi and lo, not %d"
                          % (len(lines) - len(kept), OPEN_BUFFERS))
    text = "\n".join(select_in_logic(kept)) + "\n"
    library = ROOT / "build/cosim/lonca_cosim.so"
    if not library.is_file():
        raise OffsetError("no %s, run make cosim" % library)
    path = Path(workdir) / "lonca_logic.spice"
    path.write_text(text)
    return path


def circuit(header, netlist, cells, logic, vdd):
    lines = [
        "comparator_offset: the logic's trim search and the offsets of one mismatch sample",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % cells,
        ".include %s" % logic,
        "",
        "* the core comes first, so that it draws the same mismatch in every deck of this seed",
        "xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 core",
        "",
        "vsup vdd 0 {vdd}",
        "vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)",
        "rclk clk_source clk 50",
        "vreset reset_source 0 0",
        "rreset reset_source rst_n 50",
        "",
        "xlogic %s clk rst_n outp outn sample cal comp_en" % " ".join(BENCH_PORTS),
        "+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0",
        "+ trim5 trim4 trim3 trim2 trim1 trim0",
        "+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd 0 lonca_logic",
        "",
        "* after cal_done the bench drives the trim and holds comp_en high for periodic comparisons",
        "vselect select 0 0",
        "venable enable 0 {vdd}",
    ]
    lines += ["vcode%d code%d 0 0" % (k, k) for k in range(6)]
    lines += [
        "",
        "* both inputs from one 50 ohm source, split by d only while an offset is measured",
        "vcm src 0 {vcm}",
        "rsrc src mid 50",
        "vhalfp inp mid 0",
        "vhalfn inn mid 0",
        "cdacp inp 0 1.9p",
        "cdacn inn 0 1.9p",
        OPTIONS,
        "",
    ]
    return lines


def read_values(names):
    lines = ["let n = length(time)", "let t = time[n-1]"]
    for name, vector in names:
        lines.append("let %s = %s[n-1]" % (name, vector))
    return lines


def wait_until(expression):
    return ["delete all", "let t_read = %s" % expression, "stop when time > $&t_read", "resume"]


def set_input():
    return ["let half_p = middle/2", "let half_n = -middle/2",
            "alter vhalfp dc = $&half_p", "alter vhalfn dc = $&half_n"]


def set_code(code, vdd):
    lines = ["alter vselect dc = %g" % vdd, "let code = %s" % code]
    for k in range(6):
        lines += ["let level = (floor(code/%d) - 2*floor(code/%d))*%g" % (2 ** k, 2 ** (k + 1), vdd),
                  "alter vcode%d dc = $&level" % k]
    return lines


def measurement(name, code, centre, width, steps, vdd):
    """a bisection of the input difference about centre, one periodic comparison a cycle"""
    lines = set_code(code, vdd)
    width = width if isinstance(width, str) else "%g" % width
    lines += ["let low = (%s) - (%s)" % (centre, width), "let high = (%s) + (%s)" % (centre, width),
              "let middle = (low + high)/2"] + set_input()
    for decision in range(SKIPPED + steps):
        lines += ["let cycle = cycle + 1"] + wait_until("t_cal + cycle*%g + %g" % (PERIOD, READ))
        lines += read_values([("p", "v(outp)"), ("q", "v(outn)"), ("e", "v(comp_en)")])
        if decision == 0:
            lines += read_values([("c", "v(cal)")] + [("pin%d" % k, "v(trim%d)" % k) for k in range(6)])
            lines.append('echo "frame %s pins $&pin5 $&pin4 $&pin3 $&pin2 $&pin1 $&pin0 cal $&c"' % name)
        used = "skip" if decision < SKIPPED else "use"
        lines.append('echo "decision %s %s $&middle $&p $&q $&e"' % (name, used))
        if decision >= SKIPPED:
            lines += ["if p > half", "let high = middle", "else", "let low = middle", "end",
                      "let middle = (low + high)/2"] + set_input()
    lines.append("let %s_centre = middle" % name)
    return lines


def calibration(vdd):
    lines = ["stop when time > %g" % RELEASE, "tran %s 4u" % TIME_STEP,
             "alter vreset dc = %g" % vdd,
             "delete all", "stop when v(cal_done) > $&half", "resume",
             "meas tran t_release when v(rst_n)=$&half rise=1",
             "meas tran t_done when v(cal_done)=$&half rise=1",
             'echo "release_time $&t_release"', 'echo "cal_done_time $&t_done"',
             "let t_cal = floor((t_done - %g)/%g)*%g + %g" % (EDGE, PERIOD, PERIOD, EDGE),
             "let cycle = 0"]
    lines += wait_until("t_done + 0.5n")
    lines += read_values([("word%d" % k, "v(trim%d)" % k) for k in range(6)])
    lines += ['echo "logic_trim $&word5 $&word4 $&word3 $&word2 $&word1 $&word0"', "let found = 0"]
    for k in range(6):
        lines += ["if word%d > half" % k, "let found = found + %d" % 2 ** k, "end"]
    lines += ["let neighbour = found + 1", "if found > 62", "let neighbour = found - 1", "end",
              "let toward = %d*(neighbour - found)" % TRIM_SIGN]
    return lines


def control(vdd):
    # with XSPICE devices ngspice cuts trtol to 1 unless told otherwise, which doubles the run
    # time and moved no offset by more than the bisection's resolution
    lines = [".control", "set xtrtol=7", "let half = %g" % (vdd / 2),
             "save v(outp) v(outn) v(comp_en) v(cal) v(cal_done) v(rst_n)"
             + "".join(" v(trim%d)" % k for k in range(6))]
    lines += calibration(vdd)
    for name, code, centre, width, steps in PLAN:
        lines += measurement(name, code, centre, width, steps, vdd) + AFTER.get(name, [])
    lines += [".endc", ".end"]
    return lines


def deck(header, netlist, cells, logic, vdd):
    return circuit(header, netlist, cells, logic, vdd) + control(vdd)


# log parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise OffsetError("%s: %r is not a number" % (what, text)) from None
    if value != value or value in (float("inf"), float("-inf")):
        raise OffsetError("%s: %r is not a number" % (what, text))
    return value


def level(value, vdd, what):
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise OffsetError("%s sits at %.3f V, neither low nor high" % (what, value))


def word(values, vdd, what):
    code = 0
    for k, value in zip(range(5, -1, -1), values):
        code += level(value, vdd, "%s bit %d" % (what, k)) << k
    return code


def threshold(decisions, vdd, name):
    """input difference where the comparator's decision changes, from the used comparisons"""
    below, above, undecided, both = [], [], [], []
    for middle, p, q, enable in decisions:
        if level(enable, vdd, "comp_en in %s" % name) != 1:
            raise OffsetError("comp_en was low during a comparison of %s" % name)
        # the deck's bisection takes outp above half the supply as above, so the same rule is read here
        decided = (p > vdd / 2, q > vdd / 2)
        if decided == (True, False):
            above.append(middle)
        elif decided == (False, True):
            below.append(middle)
        elif decided == (False, False):
            undecided.append(middle)
        else:
            # a latch that hangs lets lp and ln sag together, and both hold-stage outputs rise
            both.append(middle)
    # the deck's bisection, like the logic, takes a comparison with neither output risen as
    # not above, and one with both risen as above; either is only right where the input sat close
    # to the threshold
    above += both
    below += undecided
    if not above or not below:
        raise OffsetError("%s lies outside its bracket" % name)
    if max(below) >= min(above):
        raise OffsetError("%s: decisions are not monotonic in the input" % name)
    middle = (max(below) + min(above)) / 2
    band = max(UNDECIDED_BAND, 2 * (min(above) - max(below)))
    for value in undecided + both:
        if abs(value - middle) > band:
            raise OffsetError("undecided comparison in %s at %.6g V, away from its threshold" % (name, value))
    return middle


def summarize(log, vdd):
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise OffsetError("ngspice reported: %s" % errors[0].strip())

    times = dict(re.findall(r"^(release_time|cal_done_time) (\S+)\s*$", log, re.M))
    for name in ("release_time", "cal_done_time"):
        if name not in times:
            raise OffsetError("no %s in the log" % name)
    release = number(times["release_time"], "release_time")
    done = number(times["cal_done_time"], "cal_done_time")
    cal_clocks = (int((done - EDGE) // PERIOD) - int((release - EDGE) // PERIOD))
    if cal_clocks <= 0:
        raise OffsetError("cal_done rose before reset release")

    found = re.findall(r"^logic_trim (.*)$", log, re.M)
    if len(found) != 1:
        raise OffsetError("expected one logic_trim line, found %d" % len(found))
    fields = found[0].split()
    if len(fields) != 6:
        raise OffsetError("logic_trim has %d fields" % len(fields))
    code = word([number(x, "logic_trim") for x in fields], vdd, "logic trim")
    neighbour = code + 1 if code < 63 else code - 1

    pins = {}
    for name, rest in re.findall(r"^frame (\w+) pins (.*)$", log, re.M):
        fields = rest.split()
        if len(fields) != 8 or fields[6] != "cal":
            raise OffsetError("garbled frame line for %s" % name)
        values = [number(x, "frame %s" % name) for x in fields[:6] + fields[7:]]
        pins[name] = (word(values[:6], vdd, "trim pins in %s" % name), level(values[6], vdd, "cal in %s" % name))

    decisions = {}
    for name, used, *values in re.findall(r"^decision (\w+) (use|skip) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        values = [number(x, "decision in %s" % name) for x in values]
        if used == "use":
            decisions.setdefault(name, []).append(values)

    expected = {"residual": code, "neighbour": neighbour, "code32": 32, "code0": 0, "code63": 63}
    steps = {name: count for name, _, _, _, count in PLAN}
    offsets = {}
    for name, wanted in expected.items():
        if name not in pins:
            raise OffsetError("no frame %s in the log" % name)
        if pins[name] != (wanted, 0):
            raise OffsetError("frame %s ran at code %d with cal %d, not code %d with cal low"
                              % (name, pins[name][0], pins[name][1], wanted))
        if len(decisions.get(name, [])) != steps[name]:
            raise OffsetError("frame %s has %d used comparisons" % (name, len(decisions.get(name, []))))
        offsets[name] = threshold(decisions[name], vdd, name) * 1e3

    local = abs(offsets["neighbour"] - offsets["residual"])
    if local < STEP_LIMIT:
        raise OffsetError("the trim step at code %d is %.4f mV" % (code, local))
    residual = abs(offsets["residual"])
    return [
        "trim_code = %d" % code,
        "cal_clocks = %d" % cal_clocks,
        "offset_trimmed_mv = %.4f" % residual,
        "offset_untrimmed_mv = %.4f" % abs(offsets["code32"]),
        "trim_step_mv = %.4f" % (abs(offsets["code0"] - offsets["code63"]) / 63),
        "trim_range_mv = %.4f" % min(abs(offsets["code0"] - offsets["code32"]),
                                     abs(offsets["code63"] - offsets["code32"])),
        "local_step_mv = %.4f" % local,
        "residual_step_ratio = %.4f" % (residual / local),
        "tightened_reruns = %d" % log.count("retried with reltol=1e-4"),
    ]


def run_deck(lines, workdir, name):
    path = Path(workdir) / ("%s.sp" % name)
    path.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # the two streams are kept apart, because ngspice's messages can break an echoed line
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    (Path(workdir) / ("%s.log" % name)).write_text(run.stdout)
    (Path(workdir) / ("%s.err" % name)).write_text(run.stderr)
    return run.returncode, run.stdout + "\n" + run.stderr


def tightened(lines):
    """the deck with reltol=1e-4, which the kit's MOS needs where a run stops on its time step"""
    if OPTIONS not in lines:
        raise OffsetError("the deck has no options line to tighten")
    return [TIGHT_OPTIONS if line == OPTIONS else line for line in lines]


def simulate(lines, workdir, name="offset"):
    """one run; where ngspice stops on a time step too small, one more with reltol=1e-4, said in the log"""
    code, text = run_deck(lines, workdir, name)
    if "timestep too small" in text.lower():
        name += "_tight"
        code, text = run_deck(tightened(lines), workdir, name)
        text = "retried with reltol=1e-4\n" + text
    if code != 0:
        raise OffsetError("ngspice exited with %d, see %s.log" % (code, name))
    return text


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        lines = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kit_cells(workdir),
                     logic_file(workdir), vdd)
        figures = summarize(simulate(lines, workdir), vdd)
    except OffsetError as error:
        print(error)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
