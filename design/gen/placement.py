import sys
from pathlib import Path


# symbols with labels on their pins, in a grid
class Sch:
    pins = {
        'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
        'pmos': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
        'cmim': {'c0': (0, -30), 'c1': (0, 30)},
        'capa': {'p': (0, -30), 'm': (0, 30)},
    }

    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
                      'T {written by design/gen/%s, edit that script} -400 -200 0 0 0.3 0.3 {}' % Path(sys.argv[0]).name]
        self.body = []
        self.ports = []
        self.label = 0
        self.col = 0
        self.row = 0
        self.percol = 8

    def _pos(self):
        x = 400 * (self.col % self.percol)
        y = 300 * self.row
        self.col += 1
        if self.col % self.percol == 0:
            self.row += 1
        return x, y

    def newrow(self):
        if self.col % self.percol:
            self.col += self.percol - self.col % self.percol
            self.row += 1

    def lab(self, x, y, net):
        self.label += 1
        self.body.append('C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, self.label, net))

    def text(self, x, y, s):
        self.body.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (s, x, y))

    def mos(self, kind, name, w, ng, d, g, s, b, note, l='0.13u'):
        x, y = self._pos()
        sym = 'sg13g2_pr/sg13_lv_%s.sym' % kind
        self.body.append('C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_lv_%s spiceprefix=X}' % (sym, x, y, name, l, w, ng, kind))
        nets = {'d': d, 'g': g, 's': s, 'b': b}
        for p, (dx, dy) in self.pins[kind].items():
            self.lab(x + dx, y + dy, nets[p])
        self.text(x - 60, y + 60, note)

    def nmos(self, *a, **k):
        self.mos('nmos', *a, **k)

    def pmos(self, *a, **k):
        self.mos('pmos', *a, **k)

    def cmim(self, name, units, c0, c1, note, w='1.5e-6', l='1.5e-6'):
        x, y = self._pos()
        self.body.append('C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=%d spiceprefix=X}' % (x, y, name, w, l, units))
        self.lab(x, y - 30, c0)
        self.lab(x, y + 30, c1)
        self.text(x - 60, y + 60, note)

    def wire(self, net, value, ref='vss'):
        x, y = self._pos()
        self.body.append('C {capa.sym} %d %d 0 0 {name=Cw_%s m=1 value=%s}' % (x, y, net, value))
        self.lab(x, y - 30, net)
        self.lab(x, y + 30, ref)
        self.text(x - 60, y + 60, 'wire estimate')

    def port(self, net):
        n = len(self.ports)
        self.ports.append('C {iopin.sym} -400 %d 0 0 {name=p%d lab=%s}' % (40 * n, n + 1, net))

    def write(self, path):
        with open(path, 'w') as f:
            f.write('\n'.join(self.lines + self.ports + self.body) + '\n')
