Comparator core layout
======================

The core (comparator, trim and phase generator) is the one drawn block of Lonca. It is drawn by
``layout/core.tcl``, a Magic Tcl script that places the PDK's own device generators (``sg13g2::*_draw``
through ``magic::gencell``) and draws every wire as a rectangle or via at a coordinate that the script computes.
It writes ``build/layout/core.mag`` and ``build/layout/core.gds``.

Floorplan
---------

The core is a stack of device rows about a vertical axis, the axis of the input pair. Every row holds one or more
segments, and a segment is one n-well or substrate strip of devices with its own tie along its top edge.

.. list-table::
   :header-rows: 1

   * - Rows, top to bottom
     - Contents
   * - bias band
     - the 6 um x 6 um cap_cmim from ampb to the tail gate, and the 40 um rppd of the bias branch as eight
       5 um pieces in series
   * - phase generator, three rows
     - the p and n halves of the same gates side by side: clock gating and the amplify phase, then the delay
       line and latch phase, then the clear logic
   * - comparator, five rows
     - tail and reference; input pair; reset, latch inputs and latch tail; latch NMOS and hold-stage NMOS;
       latch PMOS and hold-stage PMOS
   * - trim, beside the comparator
     - the gate capacitors on ip to the left of the axis and their mirror image on in to the right, in rows of
       at most 17 fingers, with the bit drivers below them

The phase generator sits above the comparator, so that no phase line runs beside the in side of the trim
without a matching line on the ip side. The bounding box is 49.2 um x 143.1 um, and signoff reports an area (core.area_um2) of 7037 um².

Wiring
------

Each gate and tie is taken up on Metal2, and each source and drain down, to a Metal3 track in the channel above
or below its row. A net that reaches more than one channel is joined by a vertical Metal4 spine, placed inside
the span of every one of its tracks where that is possible. Tracks are packed first fit. A mirrored pair of nets
(ip and in, lp and ln, sp and sn, outp and outn, the hold-stage nodes, and each tp and tn of the trim) takes one
track when its two spans are apart, and otherwise two neighbouring tracks whose order alternates from channel to
channel, and its spines are placed at mirrored positions. The pair's common source and the delay node vd are
packed first, then ip and in, with a clear track on each side, and the stubs of both run to the outer of their
two tracks, so that both see the same neighbours over the same length. Every wire is 0.2 um wide.

.. list-table:: Extracted wiring capacitance (Magic, capacitance only)
   :header-rows: 1

   * - Net
     - fF
     - Mirror
     - fF
   * - ip
     - 31.9
     - in
     - 32.3
   * - lp
     - 8.45
     - ln
     - 8.47
   * - outp
     - 7.25
     - outn
     - 7.13
   * - vd (delay node)
     - 5.6
     -
     -
   * - tg (tail gate)
     - 18.6
     -
     -

Matching
--------

MP1 and MP2 (w = 12 um, l = 0.2 um, ng = 6 each) are drawn as twelve 2 um fingers in one row, with a shorted
dummy (gate, source and drain on cs) at each end. The fingers read, left to right:

.. code-block:: text

   D A B A B B B | A A A B A B D      A: MP1, drain ip, gate inp    B: MP2, drain in, gate inn

Both centroids lie on the axis, and the row is its own mirror image with A and B exchanged, so ip and in see the
same neighbours. The pair sits in its own n-well, tied to cs. The latch, the hold stage and the reset devices are
drawn as mirror images about the same axis, and the split devices (the reference, the off switch and the
reference NMOS) have one half on each side. The trim's gate capacitors on ip and on in are mirror images about
the axis, bit for bit.

The trim's sizes are read from the variables at the top of the script: the finger count of each bit's capacitor
(``trim_cap_fingers``), its finger width and length (``trim_cap_w``, ``trim_cap_l``), the fingers in one row
(``trim_row_fingers``) and the drivers' finger counts and widths. The delay line's capacitor XMCDL is sized by
``delay_cap_fingers`` alone.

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
``bar 0`` (CntB.h1) and no guard ring. The pieces are merged by LVS into one 40 um resistor.

Building and checking
---------------------

``make layout`` empties ``build/layout`` and runs Magic in batch mode (``-dnull -noconsole`` with the PDK's
magicrc). The folder is emptied because Magic would load a ``core.mag`` left there and draw over it.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``signoff extract signoff/core.toml core``
     - extraction and LVS in a few seconds, writes ``build/extracted/core.spice``
   * - ``signoff run signoff/core.toml``
     - the kit's KLayout DRC, LVS, extraction, decision_time at every corner on the extracted core, and the
       planted fault
   * - ``$PYTHON_EXE doc/core_layout.py build/layout/core.gds doc/core_layout.png 420``
     - the picture below

``signoff/core.toml`` takes the leaf subcircuits from the comparator, trim and phase generator netlists. In
``signoff/lonca.toml`` the core has its layout, so every bench that holds the core simulates the extracted
netlist (capacitance only).

The planted fault ``tests/faults/core_lvs_swapped_gates.patch`` exchanges the gates of the two centre fingers of
the pair in the script, and must fail lvs.

Results
-------

``signoff run signoff/core.toml`` gives zero errors in the kit's KLayout deck, an LVS match, and a caught fault.
decision_time is not met. The figures of comparator_delay are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Netlist
     - t_decision_ns
     - t_window_ns
     - cm_release_v
   * - tt
     - schematic
     - 1.00
     - 0.65
     - 0.49
   * - tt
     - extracted
     - 2.33
     - 1.80
     - 0.58
   * - ff_hot
     - extracted
     - 1.51
     - 1.20
     - 0.61
   * - ss_cold
     - schematic
     - 1.84
     - 1.13
     - 0.45
   * - ss_cold
     - extracted
     - none
     - none
     - none

At ss_cold the extracted core fails its operating point in ``signoff/core.toml``, and in ``signoff/lonca.toml``
the latch is not released within the bench. The extracted window is about three times the schematic's, because
the delay node vd (5.6 fF of wiring against a 0.6 um XMCDL) and the tail gate tg (18.6 fF) carry far more
wiring than the delay line was sized for.

.. image:: core_layout.png
