import sys
from pathlib import Path

from xschem_devices import write, mos

ROOT = str(Path(__file__).resolve().parent.parent) + "/"
S = dict(line.split("=") for line in sys.argv[1:])  # overrides name=value
def v(key, default):
    return S.get(key, default)

def inv(name, a, y, wn="0.5u", wp="1u", note=""):
    return [mos("n", "MN" + name, y, a, "vss", "vss", wn, "0.13u", note=note),
            mos("p", "MP" + name, y, a, "vdd", "vdd", wp, "0.13u")]

# trim
unit_w = float(v("unitw", "0.3"))
unit_l = v("unitl", "0.15u")
drv_n = float(v("drvn", "0.15"))
d = []

def driver(name, a, y, n, note=""):
    return [mos("n", "MN" + name, y, a, "vss", "vss", "%gu" % (drv_n * n), "0.13u", max(1, n // 2), note),
            mos("p", "MP" + name, y, a, "vdd", "vdd", "%gu" % (2 * drv_n * n), "0.13u", max(1, n // 2))]

for k in range(6):
    n = 2 ** k
    d += inv("B%d" % k, "trim%d" % k, "trimb%d" % k, "0.3u", "0.6u", "complement" if k == 0 else "")
    d += driver("DP%d" % k, "trimb%d" % k, "tp%d" % k, n, "drivers scale with the units, equal rc on both sides" if k == 5 else "")
    d += driver("DN%d" % k, "trim%d" % k, "tn%d" % k, n)
    d.append(mos("p", "MCP%d" % k, "tp%d" % k, "ip", "tp%d" % k, "vdd", "%gu" % (unit_w * n), unit_l, n,
                 "%d units: inverted when the bit is high" % n if k == 5 else ""))
    d.append(mos("p", "MCN%d" % k, "tn%d" % k, "in", "tn%d" % k, "vdd", "%gu" % (unit_w * n), unit_l, n))
d += inv("BC", "cal", "calb", "0.3u", "0.6u")
d += driver("DNF", "vss", "tnf", 1)
d += driver("DPF", "vdd", "tpf", 1)
d += driver("DNC", "calb", "tnc", 1)
d += driver("DPC", "vdd", "tpc", 1)
d.append(mos("p", "MCNF", "tnf", "in", "tnf", "vdd", "%gu" % unit_w, unit_l, 1, "fixed unit balances code 32"))
d.append(mos("p", "MCPF", "tpf", "ip", "tpf", "vdd", "%gu" % unit_w, unit_l, 1, "dummy, never inverted"))
d.append(mos("p", "MCNC", "tnc", "in", "tnc", "vdd", "%gu" % unit_w, unit_l, 1, "half a trim step while cal, measured"))
d.append(mos("p", "MCPC", "tpc", "ip", "tpc", "vdd", "%gu" % unit_w, unit_l, 1, "dummy of the cal unit"))
write(ROOT + "trim.sch", ["ip", "in", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "cal", "vdd", "vss"], d,
      ["binary pmos gate capacitance on ip and in, switched by its source and drain"])
