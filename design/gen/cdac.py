import sys
from pathlib import Path

from placement import Sch

# reference inverter (n, p) and pre-inverter (n, p) widths per bit
DRIVER = {
    8: (('4u', 2), ('20u', 10), ('1u', 1), ('2u', 1)),
    7: (('2u', 1), ('10u', 5), ('0.5u', 1), ('1u', 1)),
    6: (('1u', 1), ('5u', 2), ('0.3u', 1), ('0.6u', 1)),
    5: (('0.5u', 1), ('2.5u', 1), ('0.3u', 1), ('0.6u', 1)),
    4: (('0.3u', 1), ('1.2u', 1), ('0.3u', 1), ('0.6u', 1)),
    3: (('0.3u', 1), ('1u', 1), ('0.3u', 1), ('0.6u', 1)),
    2: (('0.3u', 1), ('1u', 1), ('0.3u', 1), ('0.6u', 1)),
    1: (('0.3u', 1), ('1u', 1), ('0.3u', 1), ('0.6u', 1)),
    0: (('0.3u', 1), ('1u', 1), None, None),
}
NOTE = {
    8: ('about 90 ps with 0.36 pf at ss_cold', 'moves half b on 0.8 v of drive', 'drives 24 um of gate'),
    7: ('half the bit 8 driver', 'half the bit 8 driver', 'drives 12 um of gate'),
    6: ('scaled with the load', 'scaled with the load', 'minimum size'),
    5: ('scaled with the load', 'scaled with the load', 'minimum size'),
}
SMALL = ('minimum, load of 8 units or less', 'small load, 1 um is enough', 'minimum size')

s = Sch()
s.percol = 10
ports = ['top'] + ['hi%d' % k for k in range(8, -1, -1)] + ['lo%d' % k for k in range(8, -1, -1)] + ['vrefp', 'vrefn', 'vdd', 'vss']
for net in ports:
    s.port(net)

index = [0, 0]
def m():
    index[0] += 1
    return 'M%d' % index[0]
def c():
    index[1] += 1
    return 'C%d' % index[1]

for k in range(8, 0, -1):
    units = 2 ** (k - 1)
    (nw, nng), (pw, png), pre_n, pre_p = DRIVER[k]
    note_n, note_p, note_pre = NOTE.get(k, SMALL)
    plate_a, plate_b, drive_b = 'plate_a%d' % k, 'plate_b%d' % k, 'drive_b%d' % k

    # half a rests on vrefp, hi%d moves it to vrefn
    s.cmim(c(), units, 'top', plate_a, '%d units, half a of bit %d' % (units, k))
    s.nmos(m(), nw, nng, plate_a, 'hi%d' % k, 'vrefn', 'vss', note_n)
    s.pmos(m(), pw, png, plate_a, 'hi%d' % k, 'vrefp', 'vrefp', 'rest on vrefp, reset has the track time')

    # half b rests on vrefn, lo%d moves it to vrefp
    s.cmim(c(), units, 'top', plate_b, '%d units, half b of bit %d' % (units, k))
    s.nmos(m(), pre_n[0], pre_n[1], drive_b, 'lo%d' % k, 'vss', 'vss', note_pre)
    s.pmos(m(), pre_p[0], pre_p[1], drive_b, 'lo%d' % k, 'vdd', 'vdd', 'twice the n width')
    s.nmos(m(), nw, nng, plate_b, drive_b, 'vrefn', 'vss', 'rest on vrefn, reset has the track time')
    s.pmos(m(), pw, png, plate_b, drive_b, 'vrefp', 'vrefp', note_p)
    s.newrow()

# bit 0 on one unit, moved by hi0 only
(nw, nng), (pw, png), _, _ = DRIVER[0]
s.cmim(c(), 1, 'top', 'plate0', 'one unit, bit 0')
s.nmos(m(), nw, nng, 'plate0', 'hi0', 'vrefn', 'vss', 'one unit load')
s.pmos(m(), pw, png, 'plate0', 'hi0', 'vrefp', 'vrefp', 'one unit load')

# lo0 sees the same gate load as hi0 so that both lines match across the pair
s.nmos(m(), nw, nng, 'spare0', 'lo0', 'vrefn', 'vss', 'copy of the bit 0 driver, drives nothing')
s.pmos(m(), pw, png, 'spare0', 'lo0', 'vrefp', 'vrefp', 'copy of the bit 0 driver, drives nothing')

s.cmim(c(), 1, 'top', 'vrefn', 'dummy unit, fixed on vrefn')
s.newrow()

# the wire loads come from the drawn array's extraction (layout/cdac.tcl), so the schematic holds devices only
s.write(Path(__file__).resolve().parent.parent / 'cdac.sch')
