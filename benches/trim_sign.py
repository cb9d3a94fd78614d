import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import comparator_offset as offset  # noqa: E402

# known input differences, as a fraction of the step from the found code toward its neighbour
CASES = [("toward", 0.3), ("away", -0.3)]
RESIDUAL_WIDTH = 4e-3
RESIDUAL_STEPS = 9


def search_again(name, fraction, vdd):
    """reset the logic, hold a known input difference, and let it search again"""
    lines = ["alter vselect dc = 0", "alter vreset dc = 0"]
    lines += offset.wait_until("time[length(time)-1] + %g" % (2 * offset.PERIOD))
    lines += ["let known = residual_centre + %g*(neighbour_centre - residual_centre)" % fraction,
              "let middle = known"] + offset.set_input()
    lines += ['echo "known %s $&known"' % name, "alter vreset dc = %g" % vdd,
              "delete all", "stop when v(cal_done) > $&half", "resume"]
    lines += offset.read_values([])
    lines += ["let t_cal = floor((t - %g)/%g)*%g + %g" % (offset.EDGE, offset.PERIOD, offset.PERIOD, offset.EDGE),
              "let cycle = 0"]
    lines += offset.wait_until("t + 0.5n")
    lines += offset.read_values([("word%d" % k, "v(trim%d)" % k) for k in range(6)])
    lines += ['echo "found %s $&word5 $&word4 $&word3 $&word2 $&word1 $&word0"' % name, "let found_%s = 0" % name]
    for k in range(6):
        lines += ["if word%d > half" % k, "let found_%s = found_%s + %d" % (name, name, 2 ** k), "end"]
    lines += offset.measurement(name, "found_%s" % name, "known", RESIDUAL_WIDTH, RESIDUAL_STEPS, vdd)
    return lines


def control(vdd):
    lines = [".control", "set xtrtol=7", "let half = %g" % (vdd / 2),
             "save v(outp) v(outn) v(comp_en) v(cal) v(cal_done) v(rst_n)"
             + "".join(" v(trim%d)" % k for k in range(6))]
    lines += offset.calibration(vdd)
    for name, code, centre, width, steps in offset.PLAN[:2]:
        lines += offset.measurement(name, code, centre, width, steps, vdd)
    for name, fraction in CASES:
        lines += search_again(name, fraction, vdd)
    lines += [".endc", ".end"]
    return lines


def thresholds(log, vdd):
    pins = {}
    for name, rest in re.findall(r"^frame (\w+) pins (.*)$", log, re.M):
        fields = rest.split()
        if len(fields) != 8 or fields[6] != "cal":
            raise offset.OffsetError("garbled frame line for %s" % name)
        values = [offset.number(x, "frame %s" % name) for x in fields[:6] + fields[7:]]
        pins[name] = (offset.word(values[:6], vdd, "trim pins in %s" % name),
                      offset.level(values[6], vdd, "cal in %s" % name))
    decisions = {}
    for name, used, *values in re.findall(r"^decision (\w+) (use|skip) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        if used == "use":
            decisions.setdefault(name, []).append([offset.number(x, "decision in %s" % name) for x in values])
    return pins, decisions


def summarize(log, vdd):
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise offset.OffsetError("ngspice reported: %s" % errors[0].strip())
    found = re.findall(r"^logic_trim (.*)$", log, re.M)
    if len(found) != 1 or len(found[0].split()) != 6:
        raise offset.OffsetError("expected one logic_trim line of six levels")
    code = offset.word([offset.number(x, "logic_trim") for x in found[0].split()], vdd, "logic trim")
    neighbour = code + 1 if code < 63 else code - 1
    pins, decisions = thresholds(log, vdd)

    def measured(name, wanted, steps):
        if pins.get(name) != (wanted, 0):
            raise offset.OffsetError("frame %s ran at %s, not code %d with cal low" % (name, pins.get(name), wanted))
        if len(decisions.get(name, [])) != steps:
            raise offset.OffsetError("frame %s has %d used comparisons" % (name, len(decisions.get(name, []))))
        return offset.threshold(decisions[name], vdd, name)

    residual = measured("residual", code, offset.PLAN[0][4])
    step = measured("neighbour", neighbour, offset.PLAN[1][4]) - residual
    if abs(step) < offset.STEP_LIMIT * 1e-3:
        raise offset.OffsetError("the trim step at code %d is %.4f mV" % (code, step * 1e3))

    lines = ["trim_code = %d" % code, "local_step_mv = %.4f" % abs(step * 1e3)]
    worst_shift = 0
    worst_residual = 0.0
    for name, fraction in CASES:
        known = re.findall(r"^known %s (\S+)\s*$" % name, log, re.M)
        again = re.findall(r"^found %s (.*)$" % name, log, re.M)
        if len(known) != 1 or len(again) != 1 or len(again[0].split()) != 6:
            raise offset.OffsetError("no search with a known input for %s" % name)
        value = offset.number(known[0], "known %s" % name)
        if abs((value - residual) / step - fraction) > 0.02:
            raise offset.OffsetError("known input for %s is not %.1f of a step" % (name, fraction))
        new_code = offset.word([offset.number(x, "found %s" % name) for x in again[0].split()], vdd, "found %s" % name)
        ratio = abs(measured(name, new_code, RESIDUAL_STEPS) - value) / abs(step)
        lines += ["code_%s = %d" % (name, new_code), "residual_%s_steps = %.4f" % (name, ratio)]
        worst_shift = max(worst_shift, abs(new_code - code))
        worst_residual = max(worst_residual, ratio)
    lines += ["code_shift_max = %d" % worst_shift, "half_step_residual = %.4f" % worst_residual]
    return lines


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        lines = offset.circuit(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               offset.kit_cells(workdir), offset.logic_file(workdir), vdd) + control(vdd)
        figures = summarize(offset.simulate(lines, workdir, "sign"), vdd)
    except offset.OffsetError as error:
        print(error)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
