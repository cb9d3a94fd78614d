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
which keeps the pre-amplifier's common mode at release and the decision time at ss_cold near their values
before the change.

Figures of the offset bench
---------------------------

``comparator_offset`` runs the logic's calibration on each mismatch sample's core, then bisects the input
difference at the code that the logic found, at its next code, at 32, at 0 and at 63. It prints the trimmed
offset, the offset at 32, the step between the found code and its neighbour (``local_step_mv``), the mean step
from 0 to 63 and the residual over the local step. The rows offset_trimmed (the specification's),
trim_residual_ratio (at most 0.6) and trim_step_found (0.5 to 1.5 mV) hold them for 20 samples at each corner.

The figures of the CI run are in the README.

Runs outside CI
---------------

Each of these was run once on the design as committed, with the command given, on the extracted core. None of
them is in CI.

Whole transfers
~~~~~~~~~~~~~~~

``scripts/trim_transfer.py`` bisects the offset at every code from 0 to 63 with cal low, each code in a 3 mV
bracket about the last one's offset, to 12 uV. It ran as a
command bench in a configuration that includes ``signoff/lonca.toml`` and adds a ``trim_transfer`` bench
(``python3 scripts/trim_transfer.py --header $SIGNOFF_HEADER --netlist $SIGNOFF_NETLIST --vdd $SIGNOFF_VDD
--dir $SIGNOFF_DIR``, cell core), with ``signoff sim ... trim_transfer --corner C --samples 2``, so its samples
1 and 2 are CI's samples 1 and 2. Every transfer is monotonic, with no missing code.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Offset at 0 and 63 (mV)
     - Smallest step (mV, into code)
     - Largest step (mV, into code)
     - Steps outside 0.5 to 1.5 mV
   * - ff_hot, 1
     - 35.69, -38.97
     - 0.84 (53, 6, 8)
     - 1.51 (5, 7)
     - two, 1.506 and 1.506 mV
   * - ff_hot, 2
     - 37.96, -36.40
     - 0.84 (48)
     - 1.54 (32)
     - one, 1.541 mV at the 31 to 32 carry
   * - ss_cold, 1
     - 15.77, -19.51
     - 0.498 (45, 57, 59, 63)
     - 0.65 (16)
     - four, 0.498 mV
   * - ss_cold, 2
     - 16.36, -18.85
     - 0.53 (4, 19)
     - 0.76 (32)
     - none

So the whole transfer stays inside the 0.5 to 1.5 mV window within the bisection's resolution in two of the
four, and misses it by up to 0.04 mV (the 31 to 32 carry at ff_hot) and by 0.002 mV at ss_cold.

The fresh draw of 20 samples a corner with another seed has not been run on this design yet.
