import sys
from pathlib import Path

from xschem_devices import write, mos, wire

ROOT = str(Path(__file__).resolve().parent.parent) + "/"
S = dict(line.split("=") for line in sys.argv[1:])  # overrides name=value
def v(key, default):
    return S.get(key, default)

def inv(name, a, y, wn="0.5u", wp="1u", note=""):
    return [mos("n", "MN" + name, y, a, "vss", "vss", wn, "0.13u", note=note),
            mos("p", "MP" + name, y, a, "vdd", "vdd", wp, "0.13u")]

def nand(name, a, b, y, wn="0.5u", wp="0.5u", note=""):
    mid = "x" + name.lower()
    return [mos("n", "MN" + name + "a", y, a, mid, "vss", wn, "0.13u", note=note),
            mos("n", "MN" + name + "b", mid, b, "vss", "vss", wn, "0.13u"),
            mos("p", "MP" + name + "a", y, a, "vdd", "vdd", wp, "0.13u"),
            mos("p", "MP" + name + "b", y, b, "vdd", "vdd", wp, "0.13u")]

def nor(name, a, b, y, wn="0.5u", wp="1u", note=""):
    mid = "x" + name.lower()
    return [mos("n", "MN" + name + "a", y, a, "vss", "vss", wn, "0.13u", note=note),
            mos("n", "MN" + name + "b", y, b, "vss", "vss", wn, "0.13u"),
            mos("p", "MP" + name + "a", mid, a, "vdd", "vdd", wp, "0.13u"),
            mos("p", "MP" + name + "b", y, b, mid, "vdd", wp, "0.13u")]

# comparator
d = []
d += [mos("p", "MP1", "ip", "inp", "cs", "cs", v("wpair", "12u"), v("lpair", "0.2u"), int(v("ngpair", "6")), "input pair: moderate inversion, bulk on source"),
      mos("p", "MP2", "in", "inn", "cs", "cs", v("wpair", "12u"), v("lpair", "0.2u"), int(v("ngpair", "6"))),
      mos("p", "MPT", "cs", "tg", "vdd", "vdd", v("wtail", "8u"), v("ltail", "0.3u"), int(v("ngtail", "4")), "tail: saturated, 2x reference"),
      mos("p", "MPREF", "tg", "tg", "vdd", "vdd", v("wref", "4u"), v("ltail", "0.3u"), int(v("ngref", "2")), "reference diode"),
      ("r", "R1", "w=0.5e-6 l=%s b=0 m=1 body=vss" % v("lres", "40e-6"), {"a": "nr", "b": "nref"}, "sets tail current"),
      mos("n", "MNREF", "nref", "amp", "vss", "vss", "2u", "0.13u", note="reference on only while amplifying"),
      mos("p", "MPOFF", "tg", "amp", "vdd", "vdd", "1u", "0.13u", note="tail off outside amplify"),
      ("cm", "CK", "w=%s l=%s m=1" % (v("wkick", "6e-6"), v("wkick", "6e-6")), {"a": "ampb", "b": "tg"}, "kicks tg near its bias at the edge"),
      mos("n", "MNR1", "ip", "ampb", "vss", "vss", "0.5u", "0.13u", note="reset: small drain load"),
      mos("n", "MNR2", "in", "ampb", "vss", "vss", "0.5u", "0.13u"),
      ]
# reference resistor connects tg to the switch
d[4] = ("r", "R1", "w=0.5e-6 l=%s b=0 m=1 body=vss" % v("lres", "40e-6"), {"a": "tg", "b": "nref"}, "sets tail current")
d += [mos("n", "MNI1", "sp", "ip", "lt", "vss", v("wni", "2u"), "0.13u", note="latch input, gain of pre-amp hides its offset"),
      mos("n", "MNI2", "sn", "in", "lt", "vss", v("wni", "2u"), "0.13u"),
      mos("n", "MNLT", "lt", "lat", "vss", "vss", "4u", "0.13u", note="latch tail"),
      mos("n", "MNA", "lp", "ln", "sp", "vss", "1u", "0.13u", note="cross-coupled latch"),
      mos("n", "MNB", "ln", "lp", "sn", "vss", "1u", "0.13u"),
      mos("p", "MPA", "lp", "ln", "vdd", "vdd", "1u", "0.13u"),
      mos("p", "MPB", "ln", "lp", "vdd", "vdd", "1u", "0.13u"),
      mos("p", "MPPA", "lp", "lat", "vdd", "vdd", "0.5u", "0.13u", note="precharge high"),
      mos("p", "MPPB", "ln", "lat", "vdd", "vdd", "0.5u", "0.13u"),
      ]
d += nand("HP", "ln", "hqn", "outp", note="hold latch for outp")
d += nand("HPB", "clrb", "outp", "hqn")
d += nand("HN", "lp", "hqp", "outn", note="hold latch for outn")
d += nand("HNB", "clrb", "outn", "hqp")
for net, val in [("ip", "1f"), ("in", "1f"), ("cs", "1f"), ("tg", "1f"), ("lp", "1f"), ("ln", "1f"), ("outp", "2f"), ("outn", "2f")]:
    d.append(wire(net, val))
write(ROOT + "comparator.sch", ["inp", "inn", "ip", "in", "amp", "ampb", "lat", "clrb", "tg", "outp", "outn", "vdd", "vss"], d,
      ["pmos input integrating pre-amplifier, double-tail latch, nand hold stage"])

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
d.append(wire("ip", "2f"))
d.append(wire("in", "2f"))
write(ROOT + "trim.sch", ["ip", "in", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "cal", "vdd", "vss"], d,
      ["binary pmos gate capacitance on ip and in, switched by its source and drain"])

# phasegen
d = []
d += inv("CK", "clk", "clkb", "1u", "2u", "clock input")
d += inv("EN", "comp_en", "enb")
d += nor("G", "clk", "enb", "g", "1u", "2u", "amplify window")
d += inv("AB", "g", "ampb", "1.5u", "3u", "reset drive")
d += inv("A", "ampb", "amp", "1u", "2u", "after ampb, so no overlap")
d += [mos("p", "MPDL", "vd", "tg", "vdd", "vdd", v("wdl", "1u"), v("ltail", "0.3u"), int(v("ngdl", "1")), "mirror of tail, window tracks c/i"),
      mos("n", "MNDL", "vd", "ampb", "vss", "vss", "0.5u", "0.13u", note="delay reset"),
      mos("p", "MCDL", "vdd", "vd", "vdd", "vdd", v("wcdl", "0.6u"), v("unitl", "0.15u"), int(v("ngcdl", "2")), "same gate cap as trim")]
d += inv("D1", "vd", "gdb", note="window threshold")
d += inv("D2", "gdb", "gd")
d += nor("L", "ampb", "gdb", "lat", "2u", "4u", "latch release")
d += nand("C1", "g", "gdb", "xclr")
d += nand("C2", "comp_en", "xclr", "clr")
d += inv("C3", "clr", "clrb", note="clear from falling edge to release")
for net, val in [("amp", "2f"), ("ampb", "3f"), ("lat", "3f"), ("clrb", "3f"), ("vd", "1f")]:
    d.append(wire(net, val))
write(ROOT + "phasegen.sch", ["clk", "comp_en", "tg", "amp", "ampb", "lat", "clrb", "vdd", "vss"], d)
