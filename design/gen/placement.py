from xschem_devices import mos, write


# devices in rows of eight, each pin labelled with its net
class Sch:
    def __init__(self):
        self.ports = []
        self.devices = []

    def newrow(self):
        while len(self.devices) % 8:
            self.devices.append(None)

    def nmos(self, name, w, ng, d, g, s, b, note, l='0.13u'):
        self.devices.append(mos('n', name, d, g, s, b, w, l, ng, note))

    def pmos(self, name, w, ng, d, g, s, b, note, l='0.13u'):
        self.devices.append(mos('p', name, d, g, s, b, w, l, ng, note))

    def cmim(self, name, units, c0, c1, note, w='1.5e-6', l='1.5e-6'):
        self.devices.append(('cm', name, 'w=%s l=%s m=%d' % (w, l, units), {'a': c0, 'b': c1}, note))

    def wire(self, net, value):
        self.devices.append(('cw', 'Cw_' + net, 'value=' + value, {'a': net, 'b': 'vss'}, 'wire estimate'))

    def port(self, net):
        self.ports.append(net)

    def write(self, path):
        write(path, self.ports, self.devices)
