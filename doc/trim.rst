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
0.69 V at tt, ss_cold and ff_hot) and the decision time at ss_cold at 2.07 ns.

Figures of the offset bench
---------------------------

``comparator_offset`` runs the logic's calibration on each mismatch sample's core, then bisects the input
difference at the code that the logic found, at its next code, at 32, at 0 and at 63. It prints the trimmed
offset, the offset at 32, the step between the found code and its neighbour (``local_step_mv``), the mean step
from 0 to 63 and the residual over the local step. The rows offset_trimmed (the specification's),
trim_residual_ratio (at most 0.6) and trim_step_found (0.5 to 1.5 mV) hold them for 20 samples at each corner.

The CI run of commit d717c61 gave, for 20 mismatch samples at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trimmed offset, worst (mV; at most 1.5)
     - 0.45
     - 0.49
     - 0.49
   * - offset at code 32, worst (mV; reported)
     - 8.67
     - 7.27
     - 9.14
   * - step at the found code (mV; 0.5 to 1.5)
     - 0.85 to 1.18
     - 0.54 to 0.62
     - 0.30 to 1.63, three outside
   * - mean step from 0 to 63 (mV)
     - 0.86 to 0.88
     - 0.56 to 0.57
     - 1.16 to 1.19
   * - range about code 32, nearer end (mV)
     - 26.6 to 27.6
     - 17.0 to 17.7
     - 35.5 to 36.8
   * - residual over the step, worst (at most 0.6)
     - 0.51
     - 0.88, seven over 0.6
     - 0.58
   * - calibration clocks
     - 42
     - 42
     - 42

The worst trimmed offset leaves at least 1.0 mV to the specification's limit, and the range covers the largest
offset at code 32 more than twice over. Two of the trim's own figures miss:

- At ff_hot the step at the found code leaves the window in three samples: 1.55 and 1.63 mV (samples 6 and 4),
  and 0.30 mV (sample 3), which is far from every other step at ff_hot and is not analysed.
- At ss_cold the logic's search ends one code from the code with the smallest residual in seven samples, which
  leaves 0.60 to 0.88 of the step. At tt and ff_hot it never does. The cause is not analysed. At ss_cold a tenth
  of the step is about 0.06 mV, and a comparison that close to the threshold is still resolving at the rising
  edge there, so undecided votes near the end of the search are one candidate.

The step is two fingers over the whole capacitance of ip, times the pre-amplifier's I/gm. Its mean rises from
0.56 mV at ss_cold to 1.17 mV at ff_hot, 2.1 times, which leaves about 12% in each direction for mismatch inside
a 3:1 window; the trim's own mismatch spreads the steps at ff_hot by more than that. Both rows stand in
``signoff/pending``. Closing them needs a trim element whose capacitance does not follow the bias, or a
pre-amplifier whose I/gm does not follow temperature.

Runs outside CI
---------------

Each of these was run once on the design as committed, with the command given, on the extracted core. None of
them is in CI. The half-step sign bench (``trim_sign``, known offsets of +0.3 and -0.3 step during a second
search) was not run on this design.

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
     - 34.70, -39.12
     - 1.13 (most codes)
     - 1.46 (60)
     - none
   * - ff_hot, 2
     - 43.21, -30.25
     - 1.00 (16, 48)
     - 1.62 (32)
     - one, 1.62 mV at the 31 to 32 carry
   * - ss_cold, 1
     - 16.24, -19.07
     - 0.52 (8, 24 and seven more)
     - 0.64 (48)
     - none
   * - ss_cold, 2
     - 21.18, -13.88
     - 0.46 (60)
     - 0.74 (32)
     - one, 0.46 mV into code 60

These ran on commit d717c61. Two of the four transfers stay inside the window, and the other two leave it once
each, at ff_hot at the largest carry and at ss_cold at the 59 to 60 step.

Fresh draw
~~~~~~~~~~

``signoff sim signoff/lonca.toml comparator_offset --corner tt,ss_cold,ff_hot --seed 7 -j 5`` on commit d717c61
drew 20 other mismatch samples at each corner (samples 70001 to 70020). No run failed; one ff_hot sample needed
the bench's rerun with reltol=1e-4.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trimmed offset, worst (mV; at most 1.5)
     - 0.43
     - 0.46
     - 0.57
   * - offset at code 32, worst (mV)
     - 5.86
     - 4.92
     - 7.73
   * - step at the found code (mV; 0.5 to 1.5)
     - 0.81 to 1.12
     - 0.498 to 0.83, two at 0.498
     - 1.03 to 1.49
   * - residual over the step, worst (at most 0.6)
     - 0.49
     - 0.83, six over 0.6
     - 0.48

The fresh draw confirms the CI run's picture: the trimmed offset leaves at least 0.9 mV to the limit at every
corner, and the residual over the step misses at ss_cold in six of 20 samples. The step misses the window by
0.002 mV at ss_cold in two samples, and stays inside it at ff_hot in this draw.
