import sys
from pathlib import Path

OFFS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cm": {"a": (0, -30), "b": (0, 30)},
    "cw": {"a": (0, -30), "b": (0, 30)},
    "r": {"a": (0, -30), "b": (0, 30)},
}


def write(path, ports, devices, notes=()):
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {written by design/gen/%s, edit that script} -400 -200 0 0 0.3 0.3 {}" % Path(sys.argv[0]).name]
    for i, text in enumerate(notes):
        out.append("T {%s} -400 %d 0 0 0.3 0.3 {}" % (text, -300 - 40 * i))
    for i, port in enumerate(ports):
        out.append("C {iopin.sym} -600 %d 0 0 {name=p%d lab=%s}" % (i * 40, i + 1, port))
    label = 0
    for i, device in enumerate(devices):
        if device is None:
            continue
        kind, name, params, pins, note = device
        x = (i % 8) * 500
        y = (i // 8) * 400
        if kind == "n":
            sym = "sg13g2_pr/sg13_lv_nmos.sym"
            attrs = "name=%s %s model=sg13_lv_nmos spiceprefix=X" % (name, params)
        elif kind == "p":
            sym = "sg13g2_pr/sg13_lv_pmos.sym"
            attrs = "name=%s %s model=sg13_lv_pmos spiceprefix=X" % (name, params)
        elif kind == "cm":
            sym = "sg13g2_pr/cap_cmim.sym"
            attrs = "name=%s model=cap_cmim %s spiceprefix=X" % (name, params)
        elif kind == "r":
            sym = "sg13g2_pr/rppd.sym"
            attrs = "name=%s model=rppd %s spiceprefix=X" % (name, params)
        else:
            sym = "capa.sym"
            attrs = "name=%s m=1 %s" % (name, params)
        out.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attrs))
        for pin, net in pins.items():
            dx, dy = OFFS[kind][pin]
            label += 1
            out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" % (x + dx, y + dy, label, net))
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y + 50))
    open(path, "w").write("\n".join(out) + "\n")


def mos(kind, name, d, g, s, b, w, l, ng=1, note=""):
    return (kind, name, "l=%s w=%s ng=%d m=1" % (l, w, ng), {"d": d, "g": g, "s": s, "b": b}, note)
