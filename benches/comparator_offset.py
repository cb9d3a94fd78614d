import os
import re
import subprocess
import sys

PERIOD_NS = 6.25
VOTES = 5
# the first decision after the operating point lies about 0.3 mV from the periodic one,
# so a bisection point takes the third decision and a search step drops its first, as the logic does
SETTLE_CYCLES = 2
STEP = "40p"


def set_trim(bits):
    lines = []
    for k in range(6):
        lines += ["let level = %s*supply" % bits[k], "alter vtrim%d dc = $&level" % k]
    return lines


def fixed_code(code):
    return [str((code >> k) & 1) for k in range(6)]


# state lives in shell variables, because every tran opens a new plot and hides the old vectors
def search():
    lines = ["alter vcal dc = $&supply", "alter vhalfp dc = 0", "alter vhalfn dc = 0"]
    lines += ["set b%d = 0" % k for k in range(6)]
    for k in range(5, -1, -1):
        lines += ["set b%d = 1" % k]
        lines += set_trim(["$b%d" % j for j in range(6)])
        lines += ["tran %s %gn" % (STEP, (VOTES + 1) * PERIOD_NS + 0.05), "let votes_p = 0", "let votes_n = 0"]
        for vote in range(2, VOTES + 2):
            lines += ["meas tran sample_p find v(outp) at=%gn" % (vote * PERIOD_NS),
                      "meas tran sample_n find v(outn) at=%gn" % (vote * PERIOD_NS),
                      "if sample_p > half", "let votes_p = votes_p + 1", "end",
                      "if sample_n > half", "let votes_n = votes_n + 1", "end"]
        lines += ["if votes_n <= votes_p", "set b%d = 0" % k, "end",
                  'echo "bit%d outp $&votes_p outn $&votes_n keep $b%d"' % (k, k)]
    lines += ["let code = 32*$b5 + 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0", 'echo "trim_code = $&code"']
    return lines


def bisect(name, trim, low, high, steps):
    lines = ["alter vcal dc = 0"] + set_trim(trim)
    lines += ["set low = %g" % low, "set high = %g" % high, "set seen_p = 0", "set seen_n = 0"]
    for _ in range(steps):
        lines += ["let middle = ($low + $high)/2",
                  'set middle = "$&middle"',
                  "let plus = middle/2",
                  "let minus = -middle/2",
                  "alter vhalfp dc = $&plus",
                  "alter vhalfn dc = $&minus",
                  "tran %s %gn" % (STEP, (SETTLE_CYCLES + 1) * PERIOD_NS + 0.05),
                  "meas tran sample_p find v(outp) at=%gn" % ((SETTLE_CYCLES + 1) * PERIOD_NS),
                  "if sample_p > half", "set high = $middle", "set seen_p = 1",
                  "else", "set low = $middle", "set seen_n = 1", "end"]
    lines += ["let result = ($low + $high)/2*1e3",
              'echo "%s = $&result"' % name,
              'echo "%s_both = $seen_p $seen_n"' % name]
    return lines


def kit_buffer(netlist, workdir):
    text = open(netlist).read()
    if re.search(r"^\.subckt\s+sg13g2_buf_2\s", text, re.M | re.I):
        return []

    # the netlist of a command bench holds only the core, so the buffers come from the kit
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    found = re.search(r"^\.subckt sg13g2_buf_2 .*?^\.ends", open(library).read(), re.M | re.S)
    if not found:
        raise SystemExit("no sg13g2_buf_2 in %s" % library)
    path = os.path.join(workdir, "buffer.spice")
    with open(path, "w") as handle:
        handle.write(found.group(0) + "\n")
    return [".include %s" % path]


def deck(header, netlist, extra=()):
    found = ["$b%d" % k for k in range(6)]
    lines = [
        "comparator_offset: trim search and offsets of one mismatch sample",
        ".include %s" % header,
        ".include %s" % netlist,
    ] + list(extra) + [
        ".csparam supply={vdd}",
        ".csparam half={vdd/2}",
        "",
        "vsup vdd 0 {vdd}",
        "vclk clkin 0 pulse({vdd} 0 3.075n 100p 100p 3.025n 6.25n)",
        "rclk clkin clk 50",
        "vhigh high 0 {vdd}",
        "xbuf_en comp_en high vdd 0 sg13g2_buf_2",
        "vcal level_cal 0 0",
        "xbuf_cal cal level_cal vdd 0 sg13g2_buf_2",
    ]
    for k in range(6):
        lines += ["vtrim%d level%d 0 0" % (k, k), "xbuf_t%d trim%d level%d vdd 0 sg13g2_buf_2" % (k, k, k)]
    lines += [
        "",
        "* one 50 ohm source feeds both inputs, split by d only when the offset is measured",
        "vcm src 0 {vcm}",
        "rsrc src mid 50",
        "vhalfp inp mid 0",
        "vhalfn inn mid 0",
        "cdacp inp 0 1.9p",
        "cdacn inn 0 1.9p",
        "xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 core",
        "xloadp loadp outp vdd 0 sg13g2_buf_2",
        "xloadn loadn outn vdd 0 sg13g2_buf_2",
        ".option method=gear",
        "",
        ".control",
        "save v(outp) v(outn)",
    ]
    lines += search()
    lines += bisect("offset_trimmed_mv", found, -4e-3, 4e-3, 8)
    lines += bisect("offset_code32_mv", fixed_code(32), -60e-3, 60e-3, 9)
    lines += bisect("offset_code0_mv", fixed_code(0), -80e-3, 80e-3, 7)
    lines += bisect("offset_code63_mv", fixed_code(63), -80e-3, 80e-3, 7)
    lines += [".endc", ".end"]
    return lines


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    path = os.path.join(workdir, "offset.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     kit_buffer(os.environ["SIGNOFF_NETLIST"], workdir))) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", path], cwd=workdir, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run.stdout
    with open(os.path.join(workdir, "offset.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0:
        print("ngspice exited with %d, see offset.log" % run.returncode)
        return 1

    try:
        lines = summarize(log)
    except OffsetError as error:
        print("%s, see offset.log" % error)
        return 1
    print("\n".join(lines))
    return 0


class OffsetError(Exception):
    pass


WANTED = ["trim_code", "offset_trimmed_mv", "offset_code32_mv", "offset_code0_mv", "offset_code63_mv"]


def summarize(log):
    # a failed measure leaves its name undefined, which ngspice reports but survives
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise OffsetError("ngspice reported: %s" % errors[0].strip())

    values = {}
    for name, number in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        try:
            values[name] = float(number)
        except ValueError:
            raise OffsetError("%s = %s is not a number" % (name, number)) from None
    brackets = dict(re.findall(r"^(\w+)_both = (\S+ \S+)\s*$", log, re.M))
    missing = [name for name in WANTED if name not in values]
    if missing:
        raise OffsetError("no value for %s" % ", ".join(missing))

    # a bisection that never saw both decisions did not bracket the offset
    for name in WANTED[1:]:
        seen = brackets.get(name, "0 0").split()
        if not all(re.fullmatch(r"[0-9.]+", flag) for flag in seen) or [float(flag) for flag in seen] != [1.0, 1.0]:
            raise OffsetError("%s lies outside its bracket" % name)

    lines = [line for line in log.splitlines() if line.startswith("bit")]
    code0, code63, code32 = values["offset_code0_mv"], values["offset_code63_mv"], values["offset_code32_mv"]
    lines += ["trim_code = %d" % round(values["trim_code"]),
              "offset_trimmed_mv = %.4f" % abs(values["offset_trimmed_mv"]),
              "offset_untrimmed_mv = %.4f" % abs(code32),
              "trim_step_mv = %.4f" % (abs(code0 - code63) / 63),
              "trim_range_mv = %.4f" % min(abs(code0 - code32), abs(code63 - code32))]
    return lines


if __name__ == "__main__":
    sys.exit(main())
