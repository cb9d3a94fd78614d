Design review
=============

The plan was reviewed twice before design work, against the specification alone. Each finding below is a
failing case that was worked through by hand with numbers. The fix is part of the design, and the last column
names the bench or row that covers it. Where that bench does not exist yet, the finding is said to be open and
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the same inverter on both halves of a bit and the n array wired with hi and lo exchanged, one
       move shifts both top plates the same way. At +0.1 V the codes run to a rail and topn falls to -0.34 V.
     - high
     - Every hi and lo line rests low and means "move". Half A has an inverting driver and half B a
       non-inverting one.
     - ``cdac_pair`` bench, rows cdac_step_hi, cdac_step_lo, cdac_cm_hi and cdac_cm_lo.
   * - R2
     - Taking the top-plate parasitic from the cdac netlist alone misses the sampler, dummies, short,
       comparator gates and wiring, so the model's gain is 2% high and its code 9 LSB off at +0.72 V.
     - high
     - The model's gain and half-array weights come from single-bit moves of the assembled converter.
     - model_agreement row, met at every corner (1 LSB in the CI run of cd1afe3).
   * - R3
     - A ``.noise`` run with the phases held in amplify lets ip and in rise to the pair's source, so gm is
       near zero and the noise is orders too large.
     - medium
     - ip and in are pinned at their mid-window voltages by 0 V sources, and the deck fails if the pair is not
       saturated there.
     - ``comparator_noise`` bench and its saturation check.
   * - R4
     - With the code on ip and its complement on in, code 32 carries one unit of imbalance.
     - medium
     - One fixed unit on in makes the load equal for every code and code 32 balanced.
     - ``comparator_delay`` bench (worse of both signs at code 32).
   * - R5
     - A plain tail switch lets the overdrive, and with it the trim step, spread five to ten times between
       ss_cold and ff_hot.
     - high
     - The pair's current is set by a device that the phase turns on, and the pair stays in weak or moderate
       inversion. Step 0.5 to 1.5 mV and range of at least 15 mV at every corner.
     - ``comparator_offset`` bench (step, range and residual at each corner and sample).
   * - R6
     - With the window sized for ss_cold, ff_hot integrates ten times faster, ip and in leave saturation
       before release and the trim loses its effect.
     - high
     - The current-setting tail narrows the spread, and the delay line tracks C/I.
     - ``comparator_delay`` prints the common mode of ip and in at release.
   * - R7
     - At ss_cold a band of top-plate voltages near 0.5 V may find neither transmission-gate device on.
     - high
     - The sampler's on-resistance over 0 to 0.8 V is its first measurement at every corner.
     - ``sampler_ron`` bench, row sampler_on_resistance, and adc_dc at ss_cold.
   * - R8
     - Holding the top-plate parasitic under 5% leaves a switch whose distortion costs 1.4 dB of SNDR.
     - high
     - The parasitic may reach 8% and the sampler is budgeted at -57 dBc.
     - sndr row, met at every corner (58.86 dB at ss_cold in the CI run of cd1afe3).
   * - R9
     - At ss_cold the last trim decisions can arrive after the clock edge and a stale output repeats in
       every vote.
     - medium
     - Decision time designed to 2.1 ns at ss_cold, undecided comparisons are no vote, and the SDC takes the
       measured arrival.
     - ``comparator_offset`` runs the logic's search with undecided votes, and the logic bench's undecided
       check leaves comparisons inside the model's band in calibration and conversion. setup_slack with the
       comparator's input delay of 5.75 ns from its arrival at ss_cold (comparator_arrival row).
   * - R10
     - The first frame after calibration raises valid with leftover bits.
     - medium
     - valid stays low in the first frame after calibration or reset.
     - ``adc_dc`` takes only valid words after cal_done, and the logic bench checks valid at every edge after
       each calibration and reset.
   * - R11
     - Ungated logic at 160 MHz draws about 300 uW, so the macro would exceed 0.4 mW.
     - medium
     - Clock gating with the kit's sg13g2_lgcp_1, so that only the four flops of the frame counter run every
       cycle, and the frame counter in Gray code.
     - flow bench (logic_power_mw) and the power row, which holds the macro's total.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The input multiplexer may change channel while the samplers hold. With the PMOS well tied to the
       input, a held 0.8 V on topp forward-biases the well junction once vinp drops to 0 V, and the held
       charge leaks.
     - high
     - The PMOS well follows the input only while tracking and is tied to vdd while holding.
     - ``sampler_hold`` bench (row sampler_hold_droop), and ``adc_dc``, whose inputs jump to the far end of
       the range right after each sampling edge.
   * - C2
     - A trim zero half a step from a code does not centre the residual, because the search always leaves a
       residual between 0 and one step. A 0.2 mV residual then flips under noise to 1.6 mV.
     - medium
     - A half unit on in, connected only while cal is high, shifts the search by half a step, so that
       conversion sees a residual within half a step of zero.
     - ``comparator_offset`` (searches with cal high, measures with cal low).
   * - C3
     - No duration was set for holding the comparator outputs, so the flops behind a clock tree could
       capture a cleared output. The SDC's only input delay is the late arrival, which hides a hold miss.
     - medium
     - The outputs hold through the rising edge and clear in reset, after the delay line's reset and before
       the next amplification (at first they cleared at the falling edge, inside the amplification window,
       which gave the comparator a memory of its last decision; ``doc/failures.rst``). The SDC's minimum input
       delay is to come from the earliest output change at ff_hot on the extracted core.
     - ``comparator_delay`` rows comparator_output_hold (at least 1 ns) and comparator_clear_margin (at least
       0.1 ns), on the extracted core, and the SDC's minimum input delay of 1.35 ns, which the first row holds;
       hold_slack on the routed logic.
   * - C4
     - The co-simulated logic draws no current, so the power row covered the transistors alone.
     - medium
     - ``adc_dc`` prints power_mw only as the sum of its transistor figure and the routed logic's power, and
       prints none when the logic's figure is missing.
     - power row, with the routed logic's power from the flow's OpenSTA step.

Review of the first cut
-----------------------

The first cut of the converter was reviewed as netlists, benches, one conversion's waveforms and a CI run on a
clean clone, and the plan for the drawn core was read once more. Each finding below was checked against the
files and the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No leaf schematic had a wire. Devices stood on a grid joined by labels, typed out by a script with
       size overrides, so the sampler and comparator could not be read as circuits.
     - medium
     - The sampler, comparator, trim and phase generator are drawn by function and edited by hand. Only the
       regular cdac keeps its script. The comparator's and phase generator's estimated wire loads left the
       schematics at the same time (V8).
     - The netlists written from the drawn schematics were compared line by line, sorted, with those of the
       script: the same devices, sizes and nets, less the moved wire loads.
   * - V2
     - The offset bench ran a copy of the trim search in ngspice's control language, so a vote or keep-rule
       bug in the logic would pass both offset rows.
     - high
     - ``comparator_offset`` runs the logic's own calibration through d_cosim on each sample's core and
       measures the residual at the word that the logic found.
     - ``comparator_offset``, rows offset_trimmed, offset_untrimmed, trim_residual_ratio and trim_step_found, on
       the extracted core once the comparator's memory of its last decision was mended. ``make signoff`` on
       a9443c1: the trimmed offset is at most 0.52 mV in 60 samples, and the calibration takes 42 clocks in
       every sample.
   * - V3
     - At ff_hot one sample's 31 to 32 carry step was 2.0 mV against a mean of 1.23 mV, so the trimmed offset
       reached 1.42 mV against the 1.5 mV limit.
     - high
     - Partly met. A segmented trim (fifteen four-unit segments and two binary bits) met the carries on the
       schematic but was not drawn. On the drawn core the fingers went to 0.3 um x 0.18 um and the tail to 9 um,
       after four other sizings, and the latch to 2 um so that the search's last votes resolve before the
       rising edge at ss_cold (``doc/failures.rst``). In ``make signoff`` on a9443c1 the worst trimmed offset
       leaves 0.98 mV to the limit and the residual stays within 0.54 of the step. The mean step grows 2.1
       times from ss_cold to ff_hot, and one ss_cold sample's 31 to 32 carry is 0.42 mV, so trim_step_found
       stands in ``signoff/pending``.
     - ``comparator_offset`` rows trim_residual_ratio and trim_step_found, and the whole transfers and the fresh
       draw in ``doc/trim.rst``.
   * - V4
     - At ff_hot and 1.32 V with the input at 0.8 V the bootstrapped gate reaches about 2.1 V, and nothing
       showed that the sampler's devices stay within the model card's 1.6 V.
     - medium
     - A bench prints the largest terminal voltages of every sampler device over tracking and hold.
     - ``sampler_stress`` rows at both supplies. They failed on the first cut (2.0 V drain to bulk on the guard)
       and are met after the sampler's redesign (at most 1.49 V at ss, -20 C, 1.32 V).
   * - V5
     - The kit's LU.b deck flags an N+ area only when no part of it reaches the 20 um zone around a tie, so
       a 50 um row of NMOS tied at one end passes.
     - medium
     - A short KLayout script measures every part of every N+ area against the nearest tie on the core's GDS.
     - ``lu_b`` bench and its tests on small layouts (0 far parts on the core, the farthest 2.87 um from a tie).
       The kit's rule stays listed as a tool limit.
   * - V6
     - The trim search cost 1.5 to 2.5 CPU-minutes a sample and the converter's runs started last, so the
       planned additions would take CI to 35 to 45 minutes.
     - high
     - The converter's rows come first in the locked file, the offset bench is held near one CPU-minute a
       sample, and the README gives the measured CI time with its breakdown.
     - The CI run of 7c87ea8: 27.0 minutes of wall time on eight cores, with 211 CPU-minutes of simulation. The
       offset bench takes 146 s a sample on average, not one minute, because the ff_hot thresholds need
       reltol=3e-4; this stands in ``signoff/pending``.
   * - V7
     - The SDC's input delays for comp_p and comp_n are constants, so a slower extracted decision would pass
       decision_time while the timing still used the old arrival.
     - high
     - ``comparator_delay`` prints the outputs' latest arrival and earliest change, and rows hold them
       against the committed SDC.
     - Rows comparator_arrival and comparator_output_hold, which hold the values of ``flow/lonca_sar.sdc``,
       and ``tests/test_flow.py``, which compares the SDC with those rows.
   * - V8
     - Once the core is drawn its cells lose their estimated wire loads, but comparator_noise keeps a
       schematic comparator, which would then run without them.
     - medium
     - The loads of the comparator's port nets are in ``design/comparator_loads.spice``, which
       ``comparator_noise`` instantiates beside its schematic comparator and which LVS never sees.
     - ``comparator_noise``.
   * - V9
     - The specification also asks for the wide-metal spacings in a script of the project's own.
     - medium
     - Not adopted. signoff's DRC runs the kit's rules for these spacings with the specification's values,
       and the project writes no check that signoff makes.
     - signoff's drc on the core. The deviation stands in ``signoff/pending`` and in the layout's document.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A comparison is sampled by several flops (hi and lo of one line, and the score through its adder), so a
       comparison still resolving at the rising edge at ss_cold can move both halves of a bit or garble the
       score.
     - high
     - hi alone takes each comparison in conversion, with lo decoded from hi and the bit pointer, and one
       registered vote pair in calibration.
     - The logic bench checks lo against moved and not hi before and after every rising edge, and a
       calibration of 43 clocks. The flow bench lists the flops in the fanout of comp_p and comp_n on the routed
       netlist (row comparator_capture_flops: the nine hi flops, D0 and the vote pair). The ``cdac_glitch`` bench
       shows a 0.3 ns pulse on lo settled inside the DAC's budget (row cdac_lo_glitch).
   * - W2
     - With the model, agreement, faults and logic added, CI would take about 285 CPU-minutes, because the
       offset bench took 146 s a sample on a core of 383 model instances.
     - high
     - The converter's benches simulate the core with parallel transistor fingers as copies of one instance
       (the trim's gate capacitors stay finger by finger), the offset bench takes its brackets from what the
       run has measured and selects the trim in the logic's digital domain.
     - The CI run of 0434a9e, with its time and breakdown in the README: 27.4 minutes and 186 CPU-minutes.
   * - W3
     - The power row would get no typical figure for the logic, and the ungated logic would take the macro to
       about 0.5 mW.
     - high
     - An OpenSTA power step on the routed logic with a VCD of conversion frames, and clock gating.
     - The flow bench prints the logic's power with its Liberty and VCD, and adc_dc's power_mw adds it to the
       transistors' 0.138 mW (reference included) at tt. The datasheet gives power by block.
   * - W4
     - Gain taken from a single-bit move and from the converter differ by about 1.8 LSB at the ends, and a
       0.1 mV error in the model's comparator moves its trim code by one.
     - high
     - The model's block runs take gain and offset from DC inputs sampled through the real hold edge, the
       weights from single moves of the assembled converter, and the thresholds bisected near the codes where
       the search ends.
     - ``agreement`` (model_agreement) at every corner, with both trim codes and both fits printed.
   * - W5
     - The trim step at the found code missed its 0.5 mV floor at ss_cold in 1 of 60 samples.
     - low
     - None. No further attempt was made; the row is met on the merged netlist of the core with the
       transmission gate, with 0.02 mV to spare at ss_cold.
     - ``comparator_offset`` (trim_step_found).
   * - W6
     - The drawn core is far larger than planned, now 53.3 um x 179.3 um (9558 um2).
     - low
     - The datasheet gives the area; a compact redraw comes with the drawn macro.
     - signoff's area figure.
   * - W7
     - The core held in reset drew 64 uA at tt through the ground switches of the latch's inner nodes, in
       series with the precharged latch.
     - high
     - A transmission gate shorts sp and sn in reset, with no path to ground.
     - ``core_idle`` (core_idle_current) at every corner, a planted fault that puts the ground switches back,
       and the offset rows, which would show a memory of the last decision.

Review of the whole converter and the plan for the drawn macro
--------------------------------------------------------------

The converter was reviewed once every row was met with the core drawn, and the plan for the drawn arrays, sampler
and macro was read against the kit's rules. The covering tests of X2 and X4 come with the drawn macro, and X9's
with the comparator's next redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A 2.9 um unit pitch with a TopMetal1 strap on every column breaks MIM.c with M5.b and M5.e (2.7 um
       bottom plates), and TM1.a with TM1.b (1.64 um lines and spaces).
     - high
     - A 2.94 um pitch with one TopMetal1 sheet over the active units, whose capacitance to the dummy ring
       and the lanes counts in the top-plate budget.
     - ``signoff/cdac.toml``: the kit's DRC deck, row cdac_top_parasitic (at most 4% of Cdac) and row
       cdac_area (at most 8,000 um²). The 4 x 4 corner was not run through DRC on its own, because the whole
       array's DRC takes about 10 s.
   * - X2
     - The macro's blocks sum to more than its area budget before any wiring, and the datasheet's sum leaves out
       the dummy ring and the drivers.
     - medium
     - At most 45,000 um² with the logic's die fitted to its core.
     - Open: comes with the drawn macro. The datasheet's area table gives the drawn arrays and sampler.
   * - X3
     - The planted sampler fault patched the schematic alone, so with the sampler's layout key the converter
       simulated the unpatched layout and sndr did not move.
     - high
     - The patch changes ``design/sampler.sch`` and ``layout/sampler.tcl`` alike, and its build remakes the
       netlists, the layout and the merged extraction.
     - The sndr fault in ``signoff/lonca.toml``, with LVS of the faulty layout against the faulty schematic
       matched outside CI.
   * - X4
     - The kit buffers between the logic and the arrays belong to no drawn block.
     - high
     - They become drawn parts of the analog top.
     - Open: comes with the drawn macro.
   * - X5
     - About 0.07 fF from an input to its top plate uses the margin of the held difference at ff_hot, and the
       switches' strips alone give about 0.14 fF.
     - medium
     - Input and top-plate wiring apart, and a switch-sized off device from the opposite input on each top
       plate (XM44 to XM47), which cancels the coupling that the extraction still shows (about 2 fF a side).
     - ``sampler_hold`` (sampler_hold_droop) at every corner on the extracted sampler in
       ``signoff/sampler.toml``.
   * - X6
     - The logic's part of the power row is OpenSTA's figure, which the project holds to be high, and no
       document gives a transistor figure.
     - medium
     - ``make logic-power``, outside CI, simulates the routed netlist on the kit's transistor cells with its
       wire capacitances. The power row keeps OpenSTA's figure while it is the larger.
     - The recorded run in the datasheet.
   * - X7
     - The crossings were not run again on the current core, and the drawn blocks change the converter again.
     - medium
     - Each block's shortest bench once at the crossings on the drawn blocks, outside CI.
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - X8
     - The model tracks the sine as a pure delay, 0.2% to 0.3% larger than the transistors, and
       ``scripts/model_run.py`` wrote a numpy scalar as text that the testbench read as 0.
     - low
     - The model's tracking takes the sampler's gain at the input frequency from the track run, and the
       runner formats every number with float() and refuses what it cannot format.
     - The model's tests with a numpy scalar, and ``make sine-agreement`` recorded in ``doc/model.rst``.
   * - X9
     - A fresh mismatch draw outside CI missed the trim step's floor at ss_cold in 1 of 24 samples (0.481 mV).
     - low
     - None in the drawn-block work. A trim step that does not follow the bias comes with the comparator's next
       redesign.
     - Open: a fresh draw of ``comparator_offset`` outside CI comes with that redesign.
