import sys
from pathlib import Path

from placement import Sch

N_MAIN = ('1.8u', 2)
P_MAIN = ('1u', 1)
N_DUMMY = ('0.9u', 1)
P_DUMMY = ('0.5u', 1)

s = Sch()
for net in ['vinp', 'vinn', 'topp', 'topn', 'sample', 'cal', 'vdd', 'vss']:
    s.port(net)

# local gate drivers
s.nmos('M1', '3u', 1, 'hold', 'sample', 'vss', 'vss', 'drives both pmos and nmos dummy gates')
s.pmos('M2', '6u', 2, 'hold', 'sample', 'vdd', 'vdd', 'about 100 ps into 0.1 pf')
s.nmos('M3', '2u', 1, 'track', 'hold', 'vss', 'vss', 'drives the lighter track line')
s.pmos('M4', '4u', 1, 'track', 'hold', 'vdd', 'vdd', 'twice the n width')
s.nmos('M5', '0.5u', 1, 'short_off', 'cal', 'vss', 'vss', 'short gates only')
s.pmos('M6', '1u', 1, 'short_off', 'cal', 'vdd', 'vdd', 'short gates only')
s.nmos('M7', '0.5u', 1, 'short_on', 'short_off', 'vss', 'vss', 'short gates only')
s.pmos('M8', '1u', 1, 'short_on', 'short_off', 'vdd', 'vdd', 'short gates only')
s.newrow()

index = 9
for side, vin, top in [('p', 'vinp', 'topp'), ('n', 'vinn', 'topn')]:
    gate, boost, base, link, guard, well = ['%s_%s' % (n, side) for n in ['gate', 'boost', 'base', 'link', 'guard', 'well']]
    def name():
        global index
        index += 1
        return 'M%d' % (index - 1)
    s.nmos(name(), N_MAIN[0], N_MAIN[1], top, gate, vin, 'vss', 'narrow, off leakage at ff_hot sets the width')
    s.pmos(name(), P_MAIN[0], P_MAIN[1], top, 'hold', vin, well, 'small, flattens the on-resistance sum, own well')
    s.nmos(name(), N_DUMMY[0], N_DUMMY[1], top, 'hold', top, 'vss', 'half-size dummy')
    s.pmos(name(), P_DUMMY[0], P_DUMMY[1], top, 'track', top, well, 'half-size dummy')
    # well follows the input while tracking and sits at vdd while holding
    s.nmos(name(), '0.5u', 1, well, gate, vin, 'vss', 'well tie, boosted gate covers mid-range')
    s.pmos(name(), '0.5u', 1, vin, 'hold', well, well, 'well tie near the top of the range')
    s.pmos(name(), '4u', 2, 'vdd', 'track', well, 'vdd', 'well to vdd in hold, own well, stiff against input steps')
    s.newrow()

    # bootstrap: the capacitor is charged to vdd in hold and stacked on the input while tracking
    s.cmim('C%s' % ('1' if side == 'p' else '2'), 1, boost, base, 'large against the gate load, 16 um square', w='16e-6', l='16e-6')
    s.nmos(name(), '1u', 1, base, 'hold', 'vss', 'vss', 'bottom plate to ground in hold')
    s.pmos(name(), '1u', 1, 'vdd', gate, boost, boost, 'recharges top plate, well on boost')
    s.pmos(name(), '2u', 1, boost, link, gate, boost, 'lifts the gate, well on boost')
    s.nmos(name(), '2u', 1, base, gate, vin, 'vss', 'stacks the capacitor on the input')
    s.nmos(name(), '0.5u', 1, link, 'track', base, 'vss', 'starts the lift from a low base')
    s.nmos(name(), '0.5u', 1, link, gate, base, 'vss', 'keeps link on the input at high inputs')
    s.pmos(name(), '0.5u', 1, 'vdd', 'track', link, 'vdd', 'link to vdd in hold')
    s.newrow()
    s.nmos(name(), '6u', 3, gate, 'vdd', guard, 'vss', 'guard keeps the lower switch under vdd')
    s.nmos(name(), '6u', 3, guard, 'hold', 'vss', 'vss', 'holds the gate low against input steps')
    s.newrow()

# calibration short
# the nmos is a stacked pair because in hold it leaks about 60% of one device with the same on-resistance
s.nmos('M%d' % index, '6u', 3, 'topp', 'short_on', 'short_mid', 'vss', 'pair is 2.2 kohm at 0.4 v, ss_cold')
s.nmos('M%d' % (index + 1), '6u', 3, 'short_mid', 'short_on', 'topn', 'vss', 'same as its partner')
s.pmos('M%d' % (index + 2), '4u', 2, 'topp', 'short_off', 'topn', 'vdd', 'helps above mid-range')
s.newrow()

for net, value in [('topp', '3f'), ('topn', '3f'), ('vinp', '3f'), ('vinn', '3f'), ('hold', '6f'), ('track', '6f'), ('gate_p', '2f'), ('gate_n', '2f')]:
    s.wire(net, value)
s.write(Path(__file__).resolve().parent.parent / 'sampler.sch')
