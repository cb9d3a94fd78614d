Offset trim
===========

The comparator's offset is trimmed on the transistors each time reset is released. The logic
(``rtl/lonca_sar.sv``) searches a 6-bit code with five votes per bit while cal is high, and the code stays on
the trim's pins for conversion. This page gives the trim's design, the figures that the offset bench prints for
it, and the runs made outside CI. Every figure here is from the extracted core (capacitance only) with the
other blocks as schematics, unless it says otherwise.

Design
------

``design/trim.sch`` holds six binary groups of PMOS gate capacitors with their gates on ip (switched by the
code) and their mirror images on in (switched by its complement), 1 to 32 fingers of 0.3 um x 0.18 um each, so a code change
of one moves one finger on each side and the differential step is two fingers. Each capacitor is switched by its
own source and drain: at vdd the channel is inverted while the gate (ip or in) stays below vdd less the PMOS
threshold, and at ground it is not. One fixed finger on in balances code 32, and one finger on in, switched by
calb, adds half a step while cal is high, so that the search ends with a residual centred on zero. The drivers
scale with the fingers. In the layout the fingers sit in rows right below the pair's drains, mirrored about the
pair's axis (``doc/layout.rst``).

The step is the pre-amplifier's I/gm times the fingers' capacitance over the whole capacitance of ip. On the
drawn core ip and in each carry 24 fF of wiring, so the 0.3 um x 0.15 um fingers of the first cut gave 0.57 mV
at tt against 1.2 mV on the schematic. The step also rises with temperature (I/gm of a pair in moderate
inversion) and falls where ip comes close to the inversion edge at the end of the window, which is at ss_cold.
The design points tried on the extracted core are listed in ``doc/failures.rst`` (trim step diluted on the
extracted core). The kept one has fingers of 0.3 um x 0.18 um and a tail of 9 um (2.25 times its reference),
which keeps the pre-amplifier's common mode at release within 0.07 V of the first drawn core's (0.65, 0.52 and
0.69 V at tt, ss_cold and ff_hot). With the 2 um latch the decision time at ss_cold is 1.96 ns.

Figures of the offset bench
---------------------------

``comparator_offset`` runs the logic's calibration on each mismatch sample's core, then bisects the input
difference at the code that the logic found, at its next code, at 32, at 0 and at 63, each from a bracket set by
what the run has measured before it:

.. list-table::
   :header-rows: 1

   * - Code
     - Bracket
     - Comparisons
     - Resolution
   * - found
     - 0 +- 2 mV
     - 8
     - 16 uV
   * - neighbour
     - 0.1 to 2.6 mV from the found code's threshold, in the trim's direction
     - 7
     - 20 uV
   * - 32
     - (32 - found) local steps from the found code's threshold, +- (0.5 mV + half that distance)
     - 5
     - 31 uV at code 32, 3% of the distance beyond
   * - 0 and 63
     - 5 to 65 mV from code 32's threshold
     - 5 each
     - 1.9 mV

A higher code moves the threshold down. After cal_done the bench selects the trim and comp_en in the logic's
digital domain, ahead of the wrapper's own output buffers, so the pins are driven as in the converter. Each
bisection starts with one comparison that is not used, as the logic's own search does. A threshold outside its bracket fails the run. The bench prints the trimmed
offset, the offset at 32, the step between the found code and its neighbour (``local_step_mv``), the mean step
from 0 to 63 (``trim_step_mv``), the nearer end's distance from code 32 (``trim_range_mv``), which shows that the
range covers the offset spread, and the residual over the local step. The rows offset_trimmed (the specification's),
trim_residual_ratio (at most 0.6) and trim_step_found (0.5 to 1.5 mV) hold them for 20 samples at each corner.

The search reads each vote at the rising edge, and a vote that has not resolved by then counts as drop. So
the latch must resolve a difference much smaller than a step before the edge at ss_cold, or the search stops one
code low whenever its last kept threshold lies inside the late band. The 2 um cross-coupled devices narrow that
band enough that no residual exceeds 0.54 of the step below (``doc/failures.rst``, late votes at the end of the
search at ss_cold). The
bench runs at reltol=3e-4, because the default tolerance gave thresholds that followed the decisions before
them by up to 0.75 mV at ff_hot.

``signoff run signoff/lonca.toml`` on commit a9443c1 (in the working tree, with ``make signoff``) gave, for 20
mismatch samples at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trimmed offset, worst (mV; at most 1.5)
     - 0.51
     - 0.29
     - 0.52
   * - offset at code 32, worst (mV; reported)
     - 4.45
     - 4.45
     - 4.92
   * - step at the found code (mV; 0.5 to 1.5)
     - 0.77 to 0.97
     - 0.42 to 0.63, one outside
     - 1.08 to 1.32
   * - mean step from 0 to 63 (mV)
     - 0.86 to 0.88
     - 0.54 to 0.57
     - 1.14 to 1.17
   * - range about code 32, nearer end (mV)
     - 26.8 to 27.7
     - 16.3 to 17.6
     - 35.2 to 36.6
   * - residual over the step, worst (at most 0.6)
     - 0.53
     - 0.54
     - 0.44
   * - calibration clocks
     - 42
     - 42
     - 42

The worst trimmed offset leaves at least 0.98 mV to the specification's limit, and the range covers the largest
offset at code 32 more than three times over. The residual over the step is met at every corner. One of the
trim's own figures misses: at ss_cold the search ended on code 31 in sample 4, where the step into code 32 is
0.42 mV. The other 59 steps at the found code lie inside the window. Two ff_hot samples (9 and 12) stopped on a
time step too small and were rerun at reltol=1e-4.

The step is two fingers over the whole capacitance of ip, times the pre-amplifier's I/gm. Its mean rises from
0.55 mV at ss_cold to 1.16 mV at ff_hot, 2.1 times, which leaves about 12% in each direction for mismatch
inside a 3:1 window, and the carries, where several fingers switch at once, spread the most. trim_step_found stands
in ``signoff/pending``. Closing it with margin needs a trim element whose capacitance does not follow the bias,
or a pre-amplifier whose I/gm does not follow temperature.

The first drawn core's figures, from the CI run of commit d717c61 with the 1 um latch and the default
tolerance, were a residual over the step of up to 0.88 at ss_cold (seven of 20 over 0.6) and steps at the
found code of 0.30, 1.55 and 1.63 mV at ff_hot. The first is mended by the wider latch. The ff_hot misses went
with the default tolerance, which moved thresholds with the decisions before them (``doc/failures.rst``), and in
the run above, on the wider latch and at reltol=3e-4, every ff_hot step lies between 1.08 and 1.32 mV.

Runs outside CI
---------------

Each of these was run once on commit f5daf1e, which has the design and the offset bench of a9443c1, with the
command given, on the extracted core. None of them is in CI.

Whole transfers
~~~~~~~~~~~~~~~

``scripts/trim_transfer.py`` bisects the offset at every code from 0 to 63 with cal low, each code in a bracket
of 3 mV either side of the last one's offset, to 12 uV, with the offset bench's tolerance. It ran as a command
bench in a configuration that includes ``signoff/lonca.toml`` and adds a ``trim_transfer`` bench (``python3
scripts/trim_transfer.py --header $SIGNOFF_HEADER --netlist $SIGNOFF_NETLIST --vdd $SIGNOFF_VDD --dir
$SIGNOFF_DIR``, cell core), with ``signoff sim ... trim_transfer --corner ff_hot,ss_cold --samples 2``, so its
samples 1 and 2 are those of the offset rows. Every transfer is monotonic, with no missing code. Both ff_hot
decks stopped on their time step and were rerun at reltol=1e-4.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Offset at 0 and 63 (mV)
     - Smallest step (mV, into code)
     - Largest step (mV, into code)
     - Steps outside 0.5 to 1.5 mV
   * - ff_hot, 1
     - 35.95, -37.12
     - 0.93 (60)
     - 1.41 (62)
     - none
   * - ff_hot, 2
     - 39.40, -32.89
     - 1.04 (16)
     - 1.51 (32)
     - one, 1.51 mV at the 31 to 32 carry
   * - ss_cold, 1
     - 17.59, -17.52
     - 0.47 (4, 28, 48, 52, 60)
     - 0.60 (6)
     - ten, 0.47 to 0.49 mV into every code 4 above a multiple of 8, and into 16 and 48
   * - ss_cold, 2
     - 19.60, -15.64
     - 0.52 (16)
     - 0.64 (32)
     - none

Two of the four transfers stay inside the window. In ss_cold sample 1 every step where bit 2 switches on and
bits 0 and 1 off is 0.47 to 0.49 mV, so that sample's four bit-2 fingers weigh about 0.3 of a finger less than
the three below them. A likely cause, not tested, is the fingers' threshold mismatch (about 9 mV for one
0.3 um x 0.18 um finger in the kit's model), which moves a finger's capacitance most at ss_cold, where the
fingers end the window near their inversion edge.
The first drawn core's transfers (commit d717c61, 1 um latch, default tolerance) left the window at the ff_hot
31 to 32 carry (1.62 mV) and at one ss_cold step (0.46 mV).

Half-step sign
~~~~~~~~~~~~~~

``benches/trim_sign.py`` runs the logic's search once, then resets the logic and lets it search again with a
known input difference of +0.3 and then -0.3 of the step at the found code, and measures the residual against
that input at the code found each time. ``signoff sim signoff/lonca.toml trim_sign --corner tt,ss_cold,ff_hot
--samples 0`` (the nominal core) found code 32 in all three searches at every corner, with residuals of 0.28 and
0.30 of a step at tt, 0.29 and 0.29 at ss_cold, and 0.26 and 0.32 at ff_hot. With the half step of the wrong sign
the search would end off centre, and one of the two known inputs would move it by a code.

Fresh draw
~~~~~~~~~~

``signoff sim signoff/lonca.toml comparator_offset --corner tt,ss_cold,ff_hot --seed 7 -j 5`` on commit f5daf1e
drew 20 other mismatch samples at each corner (samples 70001 to 70020). No run failed; one ff_hot sample was
rerun at reltol=1e-4.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trimmed offset, worst (mV; at most 1.5)
     - 0.48
     - 0.24
     - 0.62
   * - offset at code 32, worst (mV)
     - 4.45
     - 3.98
     - 4.92
   * - step at the found code (mV; 0.5 to 1.5)
     - 0.69 to 1.08
     - 0.44 to 0.62, one outside
     - 0.95 to 1.26
   * - residual over the step, worst (at most 0.6)
     - 0.57
     - 0.45
     - 0.52

The fresh draw confirms the picture of the signoff run: the trimmed offset leaves at least 0.88 mV to the limit,
the residual stays within 0.6 of the step at every corner, and the step leaves the window once, at ss_cold in
sample 70009, where the search ended on code 39 and the 39 to 40 carry is 0.44 mV.

The first drawn core's fresh draw (commit d717c61, 1 um latch, default tolerance) had six of 20 ss_cold residuals
over 0.6 of the step and two ss_cold steps of 0.498 mV.
