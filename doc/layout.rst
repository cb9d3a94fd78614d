Comparator core layout
======================

The core (comparator, trim and phase generator) is one of Lonca's three drawn blocks. One side of the capacitor
array and the sampler are described at the end of this page (`Capacitor array layout`_, `Sampler layout`_). The
core is drawn by ``layout/core.tcl``, a Magic Tcl script that places the PDK's own device generators (``sg13g2::*_draw``
through ``magic::gencell``) and draws every wire as a rectangle or via at a coordinate that the script computes.
It writes ``core.mag`` and ``core.gds`` in ``build/layout/core.run``, and ``make layout`` copies the GDS to
``build/layout/core.gds``. Each block's script stands alone, so the few drawing procedures that the scripts share
(snapping, rectangles, vias and stacks) are repeated in each of them.

Floorplan
---------

The core is a stack of device rows about a vertical axis, the axis of the input pair. Every row holds one or more
segments, and a segment is one n-well or substrate strip of devices with its own tie along its top edge and the
same margin at both ends. A row places its segments across the axis, to the left of it and to the right of it.

.. list-table::
   :header-rows: 1

   * - Rows, top to bottom
     - Contents
   * - phase generator, three rows
     - the p and n halves of the same gates side by side: clock gating and the amplify phase, then the clear
       logic, then the latch phase
   * - bias band
     - the rppd of the bias branch (R1, 9 um, in two straight pieces) to the left of the axis and the 6 um x 6 um
       cap_cmim from ampb to the tail gate to the right
   * - tail
     - MPREF, MPOFF and MPT across the axis, and to their left the delay line (MPDL, MCDL, MPD1, MNDL, MND1)
       with the bias switch MNREF
   * - input pair
     - twelve 2 um fingers and two dummies, centred on the axis
   * - trim capacitors, two rows
     - the gate capacitors on ip to the left of the axis and their mirror image on in to the right, in rows of at
       most 33 fingers, bit 5 nearest the axis
   * - latch inputs
     - the reset devices of ip and in, the latch inputs and the latch tail
   * - equalizer
     - MPEQ, the PMOS half of the transmission gate between sp and sn, on the axis, with the inverter that
       drives its gate from ampb split to either side (MNINV to the left, MPINV to the right)
   * - latch NMOS, latch PMOS
     - the latch and hold-stage NMOS with MNEQ on the axis, then the latch and hold-stage PMOS
   * - trim drivers, four rows
     - the drivers of tp to the left and of tn to the right, one empty row below the latch

The trim capacitors sit right below the pair's drains and right above the latch inputs, so ip and in run over two
short rows only. The gates of a trim row are joined on Metal1 along the generators' gate straps and are taken up
once, at the end next to the axis. The delay line and the bias branch sit beside the tail, whose bias they copy or
set, so tg, vd and nref stay within two channels. The rest of the phase generator sits above the bias band, on the
far side of the tail from the pair. MPEQ has a row of its own, because in the latch PMOS row it took sp and sn
down past the latch NMOS and raised the wiring on lp and ln from 10.2 fF to 14.9 fF. Its gate is driven by its
own inverter rather than by the phase generator's amp, whose line ran past ip, in and the tail gate. The bounding
box is 53.3 um x 179.3 um, and signoff reports an area (core.area_um2) of 9558 um².

The trim's sizes are read from the variables at the top of the script: the finger count of each bit's capacitor
(``trim_cap_fingers``), its finger width and length (``trim_cap_w``, ``trim_cap_l``), the fingers in one row
(``trim_row_fingers``) and the drivers' finger counts and widths. A larger trim adds trim rows under the pair and
driver rows at the foot, and the rest of the floorplan follows. The delay line is sized by ``delay_cap_fingers``,
``delay_cap_w``, ``delay_cap_l``, ``delay_source_w`` and ``delay_source_l``, and the bias resistor by
``bias_resistor_l`` and ``resistor_pieces``.

Wiring
------

Each gate and tie is taken up on Metal2, and each source and drain down, to a Metal3 track in the channel above
or below its row. Source and drain vias of a device wider than 1 um sit at the foot of its diffusion, so that the
stubs do not run alongside each other over the device. A net that reaches more than one channel is joined by a
vertical Metal4 spine, placed inside the span of every one of its tracks where that is possible. Every wire is
0.2 um wide.

Tracks are packed first fit. The pair's common source goes first, next to the pair. The quiet nets (ip, in, vd
and tg) follow, each with a clear track on each side. A mirrored pair of nets (ip and in, lp and ln, sp and sn,
outp and outn, the hold-stage nodes, and each tp and tn of the trim) takes one track when its two spans are
apart. Otherwise it takes two neighbouring tracks between two shield tracks of cs, vss or vdd, whichever is in
the channel, the stubs of both run to the outer of the two tracks, and the order of the two alternates from one
use to the next. A track shorter than a via pitch is lengthened equally at both ends.

Spines of a mirrored pair take mirrored places, and the spines of ip and in keep a clear place on each side.
A net that passes the pair's row (ampb, lat, clrb, vdd and vss) gets a second spine at the mirrored place, so
that it couples equally into ip and in.

.. list-table:: Extracted wiring capacitance (Magic, capacitance only)
   :header-rows: 1

   * - Net
     - fF
     - Mirror
     - fF
   * - ip
     - 24.23
     - in
     - 24.23
   * - lp
     - 9.58
     - ln
     - 9.48
   * - outp
     - 8.35
     - outn
     - 8.35
   * - vd (delay node)
     - 7.85
     -
     -
   * - tg (tail gate)
     - 14.65
     -
     -

Of the 24.2 fF on ip, about 9 fF lie within the trim's own device cells (0.14 fF a finger, from the gate
contacts and straps over the n-well and beside the source and drain contacts of the 65 fingers), and 2 fF within
the pair's six fingers. The wiring between the cells, the cs shields included, is about 13 fF. The 7.85 fF on vd
include the gate straps of the 12 fingers of MCDL. These figures are from the first drawn core. With the
trim's fingers at 0.18 um, MCDL at ten fingers, the 2 um latch and the transmission gate between sp and sn,
the extraction gives 24.66 fF on ip and 24.65 fF on in, 7.52 fF on vd, 10.80 fF and 10.73 fF on lp and ln, and
13.35 fF and 13.48 fF on sp and sn (``signoff extract signoff/core.toml core`` on commit 6cf74f8).

Matching
--------

MP1 and MP2 (w = 12 um, l = 0.2 um, ng = 6 each) are drawn as twelve 2 um fingers in one row, with a shorted
dummy (gate, source and drain on cs) at each end. The fingers read, left to right:

.. code-block:: text

   D A B A B B B | A A A B A B D      A: MP1, drain ip, gate inp    B: MP2, drain in, gate inn

Both centroids lie on the axis, and the row is its own mirror image with A and B exchanged. In the channel below
the pair, ip and in take two tracks between two cs shields, so both see cs on one side and each other on the
other. The latch, the hold stage and the reset devices are drawn as mirror images about the same axis, and the
trim's gate capacitors on ip and on in are mirror images about the axis, bit for bit. The two devices of the
transmission gate between sp and sn (MNEQ, MPEQ) are single fingers centred on the axis, with sp on the left
diffusion and sn on the right, so each is its own mirror image.

The latch is the most sensitive part. At ff_hot the extracted core decided wrongly at -1 mV with lp and ln
differing by 0.2 fF (2%), and adding 0.13 fF to ln alone made it decide right. The shields and the alternating
order bring lp and ln within 0.7%, and sp and sn within 0.9%.

Ties
----

Every segment carries a tie strip along its full length, 0.65 um above its gate contacts, with a contact to its
bulk net at each end: a substrate tie to vss under every NMOS segment, and a well tie to vdd (to cs for the input
pair) in every n-well. No part of any N+ or P+ area is farther than about 3 um from a tie, against the 20 um of
LU.b.

The kit's deck implements LU.b as the N+ areas that do not touch the 20 um zone around a tie at all, so an area
with one part in the zone passes whatever the distance of its other parts. LU.b is therefore measured on the
core's GDS by a script of the project's own (the lu_b bench), which checks every part of every area. On the
drawn core it finds no part of an N+ area farther than 2.87 um from a tie.

The wide-metal spacings (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are judged by signoff's run of the kit's deck, which
carries the specification's values, and the project does not measure them again. This deviates from the
specification, which asks for a script of the project's own for them.

Kit traps
---------

Magic writes no EXTBlock (111/0) for rppd, so the script gives the layer as a mask hint
(``MASKHINTS_EXTBLOCK``, in microns) over the resistor pieces, as wide as their pSD. The pieces are drawn with
``bar 0`` (CntB.h1) and no guard ring. The pieces are merged by LVS into one 9 um resistor.

Building and checking
---------------------

``make layout`` runs Magic in an empty folder of its own for each block in batch mode (``-dnull -noconsole`` with the PDK's
magicrc). The folder is emptied because Magic would load a ``core.mag`` left there and draw over it.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``signoff extract signoff/core.toml core``
     - extraction and LVS in a few seconds, writes ``build/extracted/core.spice``
   * - ``make extracted``
     - the extraction above with the parallel fingers of each device in one instance,
       ``build/extracted/core_merged.spice`` (``scripts/merge_devices.py``)
   * - ``signoff run -j 2 signoff/core.toml``
     - the kit's KLayout DRC, LVS, extraction, decision_time and core_idle_current at every corner on the
       extracted core, and the planted faults
   * - ``$PYTHON_EXE doc/core_layout.py build/layout/core.gds doc/core_layout.png 420``
     - the picture below

``signoff/core.toml`` takes the leaf subcircuits from the comparator, trim and phase generator netlists, and
simulates Magic's extraction, which has one instance for each finger. In ``signoff/lonca.toml`` the core has its
layout and the merged extraction (``extracted``), so every bench that holds the core simulates the extracted
netlist (capacitance only) with 255 MOS instances in place of 380. signoff accepts it only where it matches the
schematic and keeps at least half of Magic's capacitance.

``scripts/merge_devices.py`` joins the transistor fingers of one model, width and length whose gate and bulk are
the same nets and whose drain and source are the same pair in either order. They become one instance with m set
to the number of fingers and the mean junction areas, so the totals of ad, as, pd and ps stay. Every capacitor
and other element is left as it is. Two forms of the kit's model were not taken:

- One instance with the summed width and ng fingers, as the schematics have it. The kit's lv MOS model divides
  its outer fringe capacitance (cfrw) by ng, so the pair's 12 um device in six fingers has 16.3 fF of gate
  capacitance against 18.3 fF in six instances (an AC deck of the model alone at tt). With every finger merged
  so, the nominal core at tt decided in 1.077 ns against 1.119 ns, with a trim step of 0.947 mV against
  0.869 mV.
- Merged gate capacitors. The kit draws l and w once an instance, so a merged bank of the trim carries one draw
  for all its fingers. The step from code 31 to 32 then spread with a standard deviation of 0.52 to 0.57 mV over
  8 samples at tt (0.18 mV with one instance a finger), and one sample's transfer was not monotonic. Gate
  capacitors (drain on source) therefore stay finger by finger.

A merged transistor carries one draw of l and w for all its fingers, as a schematic device with ng fingers
carries one of l. Its threshold and mobility are drawn with the spread of the whole device, which one instance a
finger gives on average. For one side of the pair the 2 nm draw of l is worth about 0.55 mV at the input against
0.22 mV over six separate fingers (a DC deck of the model alone at tt), which widens the pair's offset spread by
about 6% beside its threshold draw of 1.4 mV. ``signoff/core.toml`` stays on Magic's extraction, because its
faults rebuild only the layout and the netlists.

The planted fault ``tests/faults/core_lvs_swapped_gates.patch`` exchanges the gates of the two centre fingers of
the pair in the script, and must fail lvs. The planted fault ``tests/faults/core_delay_cap_fourfold.patch`` draws
and netlists XMCDL with 40 fingers instead of 10, so LVS still matches, and must fail decision_time. With it the
first drawn core (48 fingers instead of 12) decided wrongly at -1 mV at tt and ff_hot, because ip and in run
out of headroom before the release, and decided in 2.46 ns at ss_cold. The planted fault
``tests/faults/core_idle_ground_switches.patch`` puts the ground switches of sp and sn (MNSP, MNSN) back beside
the transmission gate in the schematic and the layout, so LVS still matches, and must fail core_idle_current.
With it the held core draws 44 to 77 uA over the three corners.

Results
-------

``signoff run -j 2 signoff/core.toml`` ends SIGNOFF PASS on commit 6cf74f8: zero errors in the kit's KLayout
deck, an LVS match, decision_time and core_idle_current met at every corner and the planted faults caught. The
lu_b bench finds no far part (2.87 um at most). The figures of comparator_delay on the extracted core, from
``signoff sim signoff/lonca.toml comparator_delay`` at each corner on the same commit, are:

.. list-table::
   :header-rows: 1

   * - Corner
     - t_decision_ns
     - t_window_ns
     - cm_release_v
     - output_hold_ns
     - clear_margin_ns
   * - tt
     - 1.13
     - 0.80
     - 0.62
     - 1.80
     - 2.53
   * - ss_cold
     - 1.94
     - 1.23
     - 0.50
     - 2.67
     - 2.35
   * - ff_hot
     - 0.79
     - 0.57
     - 0.67
     - 1.40
     - 2.58

``signoff/core.toml``, which simulates the kit's buffers from their layout, gives 1.13 ns, 1.94 ns and 0.79 ns.
Held in reset with comp_en low, the core draws 0.0043 uA at tt, 0.0002 uA at ss_cold and 0.20 uA at ff_hot
(core_idle). The following noise figures are from commit a9443c1, before the transmission gate between sp and sn.
comparator_noise gives 0.178 mV rms and a pair gm/gds of 48.7 at release at ss_cold, and 0.246 mV rms and 14.9 at
ff_hot. The cross-coupled latch devices are 2 um wide (1 um in the first drawn core), which took the decision time
at ss_cold from 2.07 ns to 1.96 ns. The hold time is shorter than on the first drawn core (4.07, 4.70 and 3.77
ns), because the outputs are now cleared in reset, after the delay line's reset, rather than at the next falling
edge.

The window tracks the integration because the delay node carries a similar share of wiring as ip and in:
XMCDL has 10 fingers of the trim's size and XMPDL is a third of the tail (9 um). R1 is 9 um, so the tail current is
larger than the schematic alone would need, and the latch inputs (4 um) and the hold stage's pull-ups on outp
and outn (1.5 um) are sized for the drawn lp, ln, outp and outn. On the first drawn core, at balance, ip ended about 2.3 mV above in at
release at ss_cold and ff_hot on the extracted core (0.1 mV on the schematic), which the trim takes out with
the rest of the offset.

At ss_cold the operating point of comparator_delay is fragile. The clock is low at time zero, so the operating
point is the end of an endless amplify phase, with ip and in both pulled up to the pair's source and the latch
released with equal inputs, a latch with three operating points. ngspice's gmin and source stepping then fail
or succeed on small changes of the netlist. With the previous layout they failed in ``signoff/core.toml``, where
signoff simulates the kit's sg13g2_buf_2 from its layout (nine wiring capacitors, the output stage in four
fingers), and succeeded in ``signoff/lonca.toml``, which takes the buffer's schematic. The same deck with the
buffer's capacitors left out, or with the clock high at time zero, converged at once. With the present layout
both configurations converge.

.. image:: core_layout.png


Capacitor array layout
======================

One side of the capacitor array with its 17 drivers is the cell ``cdac``, drawn by ``layout/cdac.tcl`` (Magic
Tcl, ``make layout`` writes ``build/layout/cdac.gds``). The n side is the same cell, placed mirrored at the level
above. It matches ``design/cdac.sch``, which ``design/gen/cdac.py`` writes with the devices only: the estimated
wire loads (``Cw_*``) are gone, because LVS refuses ideal capacitors and the extraction now gives the wiring.
LVS drops the ring's shorted dummy units, so the schematic does not hold them.

.. image:: cdac_layout.png

The picture is drawn by ``$PYTHON_EXE doc/core_layout.py build/layout/cdac.gds doc/cdac_layout.png 800``.

Placement
---------

The 512 active units (cap_cmim, 1.5 um x 1.5 um, every one the same cell from ``sg13g2::cap_cmim`` with
``cap_surround 0``) stand in 32 columns and 16 rows on a pitch of 2.94 um in both directions: each unit's Metal5
plate is 2.7 um square (MIM.c, 0.6 um around the MIM), and plates 0.24 um apart keep M5.b and M5.e. Columns c and
31 - c hold the same group, and rows r and 15 - r across them, so every group of two or more units is
point-symmetric about the array's centre:

- columns 0 to 13 (and their mirrors 31 to 18), from the edge inward: a8, b8, a7, b7, a8, b8, a6, b6, a8, b8,
  a7, b7, a8, b8, where a8 is half a of bit 8 (plate_a8) and so on; bit 8's halves take four column pairs each,
  bit 7's two and bit 6's one;
- column 14 (and 17, turned): a5 eight times, a4 four times, a3 twice, a2 and b2 once, interleaved;
- column 15 (and 16, turned): b5, b4 and b3 in the same way, around the centre;
- the central 2 x 2: plate_a1 (column 15, row 7), plate_b1 (16, 8), plate0 (15, 8) and the unit fixed on vrefn
  (16, 7).

No column holds more than five nets. Each unit carries a label with its group's name on its bottom plate (Metal5),
which ``scripts/centroid.py`` reads from the GDS.

A ring of 98 dummy units (the same cell) stands 0.36 um farther out than the pitch, so that its TopMetal1 keeps
1.64 um (TM1.b) from the top-plate sheet. Its plates are joined by a Metal5 band under them and a TopMetal1 band
over them, both on vss; the two bands meet through two TopVia1 outside the west ring, and the Metal5 band reaches
the vss ties of the driver row by a Metal4 stub. The east ring leaves out rows 7 and 8, where the top plate leaves
the array.

Top plate
---------

Every active unit's TopVia1 (the MIM's contact) is covered by one TopMetal1 sheet that reaches 0.82 um past the
outer units' centres, so the sheet keeps the 2.94 um pitch. A TopMetal1 tab 1.64 um wide leaves the sheet through
the ring's gap on the **east edge**, at the height of the array's centre; ``top`` is labelled on it at the cell's
east edge, which faces the comparator core. The sheet lies over the active units' bottom plates only, so its
coupling to the plates adds to the groups' weights. Its coupling to anything else (the dummy ring, the substrate,
the drivers' lines) is the row cdac_top_parasitic.

Bottom-plate lanes and buses
----------------------------

Each unit's Metal5 plate drops through a Via4 onto a Metal4 lane beneath its column, one lane for each net in the
column, at -0.88, -0.44, 0, 0.44 and 0.88 um from the column's centre. The lanes of a net end on a Metal3 bus of
its own under the lowest four rows (18 buses on a 0.6 um pitch: the 16 halves, plate0 and vrefn for the fixed
unit). Each bus is fed by a Metal4 stub that rises from its driver between two columns, where no lane runs. So the
bottom-plate wiring lies under the plates, loads the drivers and sees the top plate only through the 0.24 um gaps
between plates.

Drivers
-------

The 52 MOS devices of ``design/cdac.sch`` stand in four bands along the south edge, under the array, with the
kit's generators (``sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``, fingers as in the schematic):

1. the reference PMOS of every half, in one n-well on vrefp (their bulk), with the vrefp rail as the well tie;
2. the reference NMOS, sources on a vrefn rail, with a vss substrate tie below it;
3. the pre-drivers' PMOS of the b halves, in an n-well on vdd (their bulk), with the vdd rail as the tie;
4. the pre-drivers' NMOS, sources on the vss tie.

A bit's a half and b half each take one column gap: the PMOS and NMOS of a half are centred on the gap where
their output's stub rises, the drains are joined on a Metal2 strap below each device and the sources drop on
Metal1 to their rail. The gate lines (hi, lo and drive_b) run on Metal3 down the band to the cell's south edge,
where hi8..hi0 and lo8..lo0 are labelled; drive_b joins the pre-driver's drains to the gates of the b half.
vrefp, vrefn, vdd and vss are labelled on their Metal1 rails, and every inner net (plate_a8 ... plate_b1,
plate0, drive_b8 ... drive_b1, spare0) is labelled on its strap or stub, so benches can probe
``v(xcdacp.plate_a8)``.

Figures
-------

From ``signoff run signoff/cdac.toml`` on commit 78952a4 (SIGNOFF PASS; the kit's DRC deck finds nothing, LVS
matches; 1 min 29 s wall time and 448 s of CPU time on 8 cores):

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - cdac_step_hi (V), vdd 1.08 and 1.32
     - -0.4 to -0.368
     - -0.3827
     - -0.3840
     - -0.3811
   * - cdac_step_lo (V)
     - 0.368 to 0.4
     - 0.3827
     - 0.3840
     - 0.3811
   * - cdac_cm_hi (mV)
     - -1 to 1
     - 0.203
     - 0.187
     - 0.221
   * - cdac_cm_lo (mV)
     - -1 to 1
     - 0.203
     - 0.187
     - 0.221
   * - cdac_settling (ns), vdd 1.08 / 1.32
     - at most 2.0
     - 0.84 / 0.815
     - 1.305 / 1.27
     - 0.70 / 0.60
   * - cdac_top_parasitic (% of Cdac)
     - at most 4
     - 1.55
     - 1.42
     - 1.71
   * - cdac_centroid (pitch)
     - at most 0.5
     - 0
     -
     -
   * - cdac_centroid_labels (groups)
     - 0
     - 0
     -
     -
   * - cdac_area (um2)
     - at most 8000
     - 7329.5
     -
     -

The planted fault (``tests/faults/cdac_lvs_unit_swapped.patch``, the corner unit of half a of bit 8 wired to half
b) fails LVS. The steps put alpha at 0.953 to 0.960: the top plate carries the 512 units, 2% of Cdac for the
sampler, 10 fF of comparator gates and 12 fF of route (fixed capacitors in ``benches/cdac_pair.sp``, which holds
the two arrays alone, their top plates starting at vcm as sampled), and the array's own top-plate wiring.

From Magic's extraction (``build/signoff/cdac/netlists/cdac.spice``, the same as ``signoff extract
signoff/cdac.toml cdac`` writes to ``build/extracted/cdac.spice``): Cdac is 1.851 pF at tt; the top plate has
28.76 fF to vss (the ring and the substrate) and under 0.01 fF to the lines, and 143 fF to the active groups'
bottom plates, mostly the sheet over the 0.6 um plate margins. That coupling is about 0.27 fF a unit in the outer
columns and up to 0.39 to 0.46 fF on the four central single units, where five lanes run under each column and
the sheet has no edge, so bit 8's halves are about 0.2% light against the array's mean (about 0.3 LSB on the
MSB) and the single units about 5% heavy (0.05 LSB). No row holds that yet.

``scripts/centroid.py`` prints each group's centroid offset in unit pitches and the weight error that a linear
gradient of capacitance density leaves in the direction of the offset, in percent of the group's weight and in
LSB (one unit), at 0.01% per um by default (``--gradient``). The point-symmetric placement reads zero for every
group.


Sampler layout
==============

The sampler is drawn by ``layout/sampler.tcl`` in the manner of the core: the PDK's device generators, device
rows of segments with a tie along each, Metal3 tracks in a channel above and below each row, and Metal4 spines
for nets that reach more than one channel. It writes one cell, ``sampler``, to ``build/layout/sampler.gds``.

Floorplan
---------

The p half lies to the left of a vertical axis and the n half to the right of it. The script builds the rows of
the p half and makes the n half from them as their mirror image, with every p net exchanged for its n net
(vinp and vinn, topp and topn, gate_p and gate_n and so on), so the two halves are mirror images about the axis.
The two arrays are placed mirrored about the same axis at the level above. The top-plate ports (topp, topn) leave
on Metal4 at the top edge, which faces the arrays and the comparator, and the inputs (vinp, vinn) leave on Metal4
at the opposite, bottom edge. The shared parts (the calibration short and the gate drivers) sit on the axis.

.. list-table::
   :header-rows: 1

   * - Rows, top to bottom
     - Each half
     - On the axis
   * - switches
     - the transmission gate (XM9, XM10), its top-plate dummies (XM11, XM12), the well devices XM13 and XM14,
       and the off copies from the other input (XM44, XM45)
     - the calibration short, XM41 and XM42 as mirror images and XM43
   * - bootstrap
     - the recharge and lift devices in their boosted n-well (XM17, XM18), the stacking and link devices (XM19 to
       XM21), the well switch XM15 and the link pull-up XM22
     - the NMOS halves of the gate drivers (XM1, XM3, XM5, XM7)
   * - discharge
     - the guard XM23 in its isolated p-well, XM24 and XM16
     - the PMOS halves of the gate drivers (XM2, XM4, XM6, XM8)

The bootstrap capacitors lie in an outer column on each side, the 16 um capacitor (XC1, XC2) above the 10 um
one (XC3, XC4). Each plate is strapped to a via stack in a narrow inlet between the rows and the column, the top
plates on TopMetal1 and the bottom plates on Metal5 tabs, and each stack is placed clear of the tracks that run
through the inlet. The sizes of both capacitors are the variables ``boost_cap`` and ``base_cap`` at the top of
the script. The bounding box is 78.5 um x 37.9 um.

.. image:: sampler_layout.png

The picture is made by ``$PYTHON_EXE doc/core_layout.py build/layout/sampler.gds doc/sampler_layout.png 600``.

Inputs and top plates
---------------------

A top plate must not see its own input. The plate tracks take the track next to their row, and the input tracks
are packed last, at least two tracks away. The switches still put drain and source stubs side by side, and a
device alone couples its drain to its source by 0.11 fF for each shared edge (Magic, the 0.9 um finger of XM9).
So each plate also gets an off copy of each switch from the opposite input, drawn beside it with the same size:
XM44 (NMOS, gate on vss) and XM45 (PMOS, gate on vdd, in the switches' well) from vinn to topp, and their mirror
images XM46 and XM47 from vinp to topn. A differential input step then couples into both plates alike. The
switch row is ordered so that every stub of a plate has the same kind of neighbour from either input:

.. code-block:: text

   well_p segment:  XM14 (vinp well_p)  XM10 (vinp topp)  XM12 (topp topp)  XM45 (topp vinn)
   vss segment:     XM13 (well_p vinp)  XM9 (vinp topp vinp)  XM11 (topp topp)  XM44 (vinn topp vinn)

.. list-table:: Coupling from the inputs to the plates (``signoff extract signoff/sampler.toml sampler``, commit 32b1e61, fF)
   :header-rows: 1

   * - Plate
     - own input
     - opposite input
   * - topp
     - 2.20 (vinp)
     - 2.00 (vinn)
   * - topn
     - 2.29 (vinn)
     - 2.77 (vinp)

The held difference moves with the own inputs' coupling less the opposite inputs', here -0.28 fF, about 0.12 mV
for the 0.8 V swap of ``sampler_hold``. It is the loss at tt and ss_cold, and at ff_hot it works against the
switches' leakage, so the extracted loss there (0.22 mV) is below the schematic's 0.34 mV. The two halves are not
exact mirror images in their tracks, because vinp and vinn each take one track across the whole channel and so
lie at different depths on the two sides.

Isolated p-well
---------------

The guard XM23 (and XM39 on the n side) sits in a p-well of its own with its bulk tie on guard_p. The script
draws the kit's isolbox: a buried n-layer (Magic's dnwell, written as nBuLay) 0.4 um inside the outline, a 1.05 um
n-well ring with an n+ tie ring on vdd, and the guard's segment with its p+ tie inside. The kit's rule nmosi.b
keeps the buried layer 1.24 um beyond any active area in the isolated well, so the outline is 6.0 um across and
6.5 um high, and the schematic's isolbox has the same size. A 4 um isolbox, as the schematic had it, leaves a
1.9 um well, too small for the guard's 1.5 um fingers.

Magic's IHP technology lists the isolbox but has no generator and no extraction device for it. It extracts the
p-well over the buried layer as a node apart from the substrate, so the guard's body comes out on guard_p. It
writes neither the diode recognition ring (99/31) nor the isolbox text (63/0) that the kit's KLayout LVS deck
needs to find an isolbox. signoff sends a cell whose schematic holds an isolbox to that deck, but its own
schematic reader takes the isolbox for an undefined subcircuit, so lvs, pex and every row stopped. The sampler is
therefore judged against its netlist without the two isolbox lines (``build/netlist/sampler_no_isolbox.spice``,
written by ``make netlists``). Neither LVS nor the extracted netlist holds the well's two junctions (p-well to
buried layer on guard_p, buried layer to substrate on vdd), as no well junction is extracted anywhere, while the
schematic keeps them.

Because no LVS sees the isolated wells, they are checked on the drawn layout by a script of the project's own,
``scripts/isolated_well.py`` (the isolated_well bench). The kit's LVS deck takes an isolated p-well as nBuLay
(32/0) inside a hole of NWell (31/0), so every hole of NWell in the flattened cell is a candidate. A candidate
passes when nBuLay covers it, NWell over nBuLay forms an unbroken ring around it (the ring of nmosi.d), the ring
carries an n+ tie with a contact, and every NMOS active area that reaches into it lies wholly inside. Each well is
named by the net of its contacted p+ tie, which the script traces up the metal stack to a label in the top cell. In
the extracted netlist, parallel fingers count as one device. A guard net counts when exactly one device has it as
bulk and exactly one passing well on that net holds a single NMOS of the same width and length.

.. list-table:: Isolated wells (``signoff run signoff/sampler.toml``, commit eb129da, drawn layout)
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Reading
   * - isolated_wells
     - exactly 2
     - passing wells
     - 2
   * - guard_devices_isolated
     - exactly 2
     - guard nets matched to their wells
     - 2

That run ends SIGNOFF PASS. It finds one well on guard_p and one on guard_n, each with its ring on vdd and one
NMOS inside, 3 um wide in two fingers and 0.13 um long, as the two guards are in the extracted netlist. A missing
buried layer under a well or an open ring lowers isolated_wells, and a guard drawn outside its well, a second
device on a guard net or a guard of another size lowers guard_devices_isolated. A GDS without nBuLay, or an
unreadable GDS or netlist, makes the bench fail. The rows are measured at tt only, since a drawn well has no
analog corner. The missing LVS of the isolbox stays open in the pending list as a tool limitation
(sampler-isolbox), with these two rows standing in.

Checking
--------

``signoff/sampler.toml`` holds the sampler alone with the kit's buffers that drive sample and cal. It runs the
kit's KLayout DRC, LVS, Magic's extraction (capacitance only) and four rows of the project's own on the extracted
cell: the on-resistance and the hold loss of ``signoff/lonca.toml`` and two of its own. The rows on the isolated
wells came after that run and are given under `Isolated p-well`_. ``signoff run -j 2 signoff/sampler.toml`` ends
SIGNOFF PASS on commit 32b1e61: zero errors in the kit's deck, an LVS match against the netlist without the
isolbox, every row met at every corner on the extracted cell and the planted fault caught. It took 79 s of wall
time and 2.4 CPU-minutes. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - on-resistance, 0 to 0.8 V
     - at most 1000 ohm
     - 527
     - 785
     - 455
     - sampler_ron
   * - held difference lost on an input jump
     - at most 0.4 mV
     - 0.122
     - 0.112
     - 0.221
     - sampler_hold
   * - capacitance on a top plate while holding, worse of the two
     - at most 37 fF
     - 26.67
     - 27.00
     - 26.36
     - sampler_top_cap
   * - area
     - at most 3000 um²
     - 2978
     -
     -
     - bounding box

``benches/sampler_top_cap.sp`` holds the inputs and the other plate at the common mode, drives a 1 uA step into
the plate, and takes its slope from 0.2 ns to 1.2 ns. A second run with the opposite current cancels the
leakage. topp carries 26.40 fF at tt and topn 26.67 fF, against the 37 fF (2% of the array) allowed. Magic finds
1.67 fF of wiring between the two plates, most of it at the calibration short, which the deck counts on each
side.

The planted fault ``tests/faults/sampler_lvs_dummy_gate.patch`` draws the gates of both NMOS top-plate dummies on
track, and must fail lvs. The converter's fault ``tests/faults/sampler_boost_cap_tenth.patch`` draws the
bootstrap capacitors 5.06 um square in the layout script as in the schematic. With it applied to commit
32b1e61 the cell is 66.5 um wide (2523 um²), DRC clean and matched, and the converter's fault entry needs ``build = "make netlists layout"`` once
the sampler has its layout key in ``signoff/lonca.toml``.

``signoff extract signoff/sampler.toml sampler`` writes ``build/extracted/sampler.spice``, with 71 MOS
instances and every net named as in the schematic, so the 17 inner nets that ``sampler_stress`` probes (hold,
track, short_on, short_off, short_mid and the p and n nets boost, base, gate, link, guard and well) are all
there.
