import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import comparator_offset as offset  # noqa: E402


def circuit(header, netlist, cells):
    lines = [
        "trim_transfer: offset of one mismatch sample at each trim code",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % cells,
        "",
        "xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 core",
        "",
        "vsup vdd 0 {vdd}",
        "vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)",
        "rclk clk_source clk 50",
        "vhigh high 0 {vdd}",
        "xbuf_en comp_en high vdd 0 sg13g2_buf_2",
        "vcal cal_level 0 0",
        "xbuf_cal cal cal_level vdd 0 sg13g2_buf_2",
    ]
    for k in range(6):
        lines += ["vcode%d code_level%d 0 0" % (k, k), "xbuf%d trim%d code_level%d vdd 0 sg13g2_buf_2" % (k, k, k)]
    lines += [
        "",
        "vcm src 0 {vcm}",
        "rsrc src mid 50",
        "vhalfp inp mid 0",
        "vhalfn inn mid 0",
        "cdacp inp 0 1.9p",
        "cdacn inn 0 1.9p",
        "xloadp loadp outp vdd 0 sg13g2_buf_1",
        "xloadn loadn outn vdd 0 sg13g2_buf_1",
        offset.OPTIONS,
        "",
    ]
    return lines


# the first code is found in a wide bracket, each later one about its predecessor
FIRST_WIDTH = 80e-3
FIRST_STEPS = 13


def control(vdd, codes, width, steps, cal):
    lines = [".control", "let half = %g" % (vdd / 2),
             "save v(outp) v(outn) v(comp_en) v(cal)" + "".join(" v(trim%d)" % k for k in range(6)),
             "alter vcal dc = %g" % (vdd * cal),
             "stop when time > 1n", "tran %s 40u" % offset.TIME_STEP,
             # two cycles of comparisons before the first code, after the operating point
             "let t_cal = %g" % offset.EDGE, "let cycle = 2", "let previous_centre = 0"]
    for index, code in enumerate(codes):
        name = "code%d" % code
        if index == 0:
            lines += offset.measurement(name, str(code), "0", FIRST_WIDTH, FIRST_STEPS, vdd)
        else:
            lines += offset.measurement(name, str(code), "previous_centre", width, steps, vdd)
        lines.append("let previous_centre = %s_centre" % name)
    lines += [".endc", ".end"]
    return lines


def transfer(log, vdd, codes, steps, cal):
    pins = {}
    table = []
    for name, rest in re.findall(r"^frame (\w+) pins (.*)$", log, re.M):
        fields = rest.split()
        values = [offset.number(x, "frame %s" % name) for x in fields[:6] + fields[7:]]
        pins[name] = (offset.word(values[:6], vdd, "trim pins"), offset.level(values[6], vdd, "cal"))
    decisions = {}
    for name, used, *values in re.findall(r"^decision (\w+) (use|skip) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        if used == "use":
            decisions.setdefault(name, []).append([offset.number(x, name) for x in values])
    for index, code in enumerate(codes):
        name = "code%d" % code
        if pins.get(name) != (code, cal):
            raise offset.OffsetError("%s ran at %s" % (name, pins.get(name)))
        if len(decisions.get(name, [])) != (FIRST_STEPS if index == 0 else steps):
            raise offset.OffsetError("%s has %d comparisons" % (name, len(decisions.get(name, []))))
        table.append((code, offset.threshold(decisions[name], vdd, name) * 1e3))
    return table


def main():
    parser = argparse.ArgumentParser(description="offset at each trim code of one core")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--dir", required=True)
    parser.add_argument("--codes", default="0-63", help="first-last, or a comma list")
    parser.add_argument("--width", type=float, default=3e-3, help="bracket half width about the previous code's offset, V")
    parser.add_argument("--steps", type=int, default=9)
    parser.add_argument("--cal", type=int, default=0)
    arguments = parser.parse_args()

    if "-" in arguments.codes:
        first, last = (int(x) for x in arguments.codes.split("-"))
        codes = list(range(first, last + 1))
    else:
        codes = [int(x) for x in arguments.codes.split(",")]
    Path(arguments.dir).mkdir(parents=True, exist_ok=True)
    cells = offset.kit_cells(arguments.dir, ("sg13g2_buf_1", "sg13g2_buf_2"))
    lines = circuit(arguments.header, arguments.netlist, cells) + control(
        arguments.vdd, codes, arguments.width, arguments.steps, arguments.cal)
    try:
        table = transfer(offset.simulate(lines, arguments.dir, "transfer"), arguments.vdd, codes,
                         arguments.steps, arguments.cal)
    except offset.OffsetError as error:
        print(error)
        return 1
    previous = None
    for code, value in table:
        step = "" if previous is None else " %.4f" % (value - previous)
        print("%d %.4f%s" % (code, value, step))
        previous = value
    return 0


if __name__ == "__main__":
    sys.exit(main())
