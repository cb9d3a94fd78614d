Corner crossings
================

Sign-off runs every bench at three corners: tt, ss_cold (ss, 1.08 V, -20 C, slow passives) and ff_hot (ff,
1.32 V, 85 C, fast passives). The specification's ranges of 1.08 to 1.32 V and -20 to 85 C allow other
crossings, and the passives can be slow while the transistors are fast and the reverse. Before the corners
count as closed, each block's shortest bench is run once at those crossings, outside CI.

Crossings
---------

Each crossing configuration includes its block's configuration whole, with its cells, benches, locked rows and
own rows, so every limit below is the specification's or the project's, and adds the five corners. They
lie in ``crossings/``, outside ``signoff/``, so CI never runs them. Every corner carries vref = 0.8 V and vcm = 0.4 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, capacitors, HBT
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs, wcs, wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs, bcs, bcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs, wcs, wcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -20 C
     - bcs, bcs, wcs
   * - ff_wcs_hot
     - ff
     - 1.32 V
     - 85 C
     - wcs, wcs, bcs

``make crossings`` runs, through ``signoff sim``, the benches sampler_stress, comparator_delay,
comparator_noise, comparator_offset and cosim_smoke of the converter's configuration, cdac_pair of the array's
(``crossings/cdac_crossings.toml``) and sampler_ron and sampler_hold of the sampler's
(``crossings/sampler_crossings.toml``) at every crossing with no mismatch (``--samples 0``), two runs at a time
unless ``CROSSINGS_JOBS`` gives another number, and then adc_dc once at ss_hot_low. The five corners stand in
``crossings/corners.toml``, which each of the three crossing configurations includes beside its block's own. It writes
``build/crossings/table.md`` (signoff's row tables and every printed figure) and ``build/crossings/values.csv``.
The target fails when a row is missed or a run fails, after the table has been written.

Results
-------

The run below started on commit 3aba058 (its table names e9b0da6 with local changes, which differ from 3aba058
only in documents and in the make file's commit line), on schematics with junction areas and estimated wire loads. The
transient benches have no device noise, and the noise figure is an estimate from .noise. With no mismatch, the
offset rows (offset_trimmed, offset_untrimmed) were left out, and comparator_offset printed the nominal trim
search only. The status is signoff's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
     - Status
   * - decision_time (ns)
     - at most 2.5
     - 1.096
     - 1.141
     - 1.740
     - 2.039
     - 0.699
     - met
   * - comparator_noise (mV rms)
     - at most 0.8
     - 0.246
     - 0.311
     - 0.288
     - 0.198
     - 0.367
     - met
   * - comparator_output_hold (ns)
     - at least 1
     - 3.47
     - 3.48
     - 3.69
     - 3.69
     - 3.38
     - met
   * - comparator_clear_margin (ns)
     - at least 0.1
     - 0.624
     - 0.655
     - 0.953
     - 1.165
     - 0.385
     - met
   * - cdac_step_hi (V)
     - -0.4 to -0.368
     - -0.3910
     - -0.3892
     - -0.3910
     - -0.3892
     - -0.3910
     - met
   * - cdac_step_lo (V)
     - 0.368 to 0.4
     - 0.3910
     - 0.3892
     - 0.3910
     - 0.3892
     - 0.3910
     - met
   * - cdac_cm_hi (mV)
     - within 1
     - -0.019
     - -0.026
     - -0.015
     - -0.011
     - -0.023
     - met
   * - cdac_cm_lo (mV)
     - within 1
     - 0.034
     - 0.032
     - 0.042
     - 0.056
     - 0.023
     - met
   * - cdac_settling (ns)
     - at most 2
     - 0.910
     - 0.585
     - 0.840
     - 0.780
     - 0.575
     - met
   * - sampler_on_resistance (ohm)
     - at most 1000
     - 434
     - 606
     - 764
     - 768
     - 440
     - met
   * - sampler_hold_droop (mV)
     - at most 0.4
     - 0.0044
     - 0.334
     - 0.0071
     - 0.0075
     - 0.284
     - met
   * - cosim_smoke (count)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - sampler_vgs (V)
     - at most 1.6
     - 1.790
     - 1.429
     - 1.481
     - 1.520
     - 1.706
     - missed
   * - sampler_vgd (V)
     - at most 1.6
     - 1.827
     - 1.573
     - 1.614
     - 1.580
     - 1.819
     - missed
   * - sampler_vds (V)
     - at most 1.6
     - 1.791
     - 1.420
     - 1.479
     - 1.519
     - 1.693
     - missed
   * - sampler_vgb (V)
     - at most 1.6
     - 1.385
     - 1.376
     - 1.347
     - 1.354
     - 1.364
     - met
   * - sampler_vdb (V)
     - at most 1.6
     - 2.035
     - 1.786
     - 1.807
     - 1.795
     - 2.028
     - missed
   * - sampler_vsb (V)
     - at most 1.6
     - 1.791
     - 1.420
     - 1.479
     - 1.519
     - 1.693
     - missed

At ss_hot_low, adc_dc converted its eight inputs after calibration with a fit error of 0.434 LSB (dc_linearity,
at most 3 LSB, met). The gain of 655.1 codes/V gives a measured full scale of 1.563 V p-p. The transistors drew
0.0588 mW, of which the references drew 0.0107 mW. The power row was not measured, because the routed logic's
power is missing, as at the sign-off corners, and the specification sets power at tt only.

Other figures of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_hot_low
     - ss_bcs_cold
     - ff_wcs_hot
   * - trim step (mV)
     - 0.913
     - 0.992
     - 0.833
     - 0.615
     - 1.270
   * - trim range from code 32 (mV)
     - 28.0
     - 30.5
     - 25.5
     - 19.3
     - 39.3
   * - ip and in at latch release (V)
     - 0.615
     - 0.456
     - 0.509
     - 0.509
     - 0.552
   * - amplification window (ns)
     - 0.746
     - 0.793
     - 1.162
     - 1.381
     - 0.479
   * - calibration short at 0.4 V (ohm)
     - 490
     - 805
     - 1614
     - 2166
     - 390
   * - calibration short, largest from 0 to 0.8 V (ohm)
     - 2754
     - 1438
     - 6098
     - 26938
     - 759

The nominal trim search kept code 32 at every crossing, with a nominal residual of 0.016 mV and 0.117 mV at
code 32 before the search. cosim_smoke counted 42 calibration clocks at every crossing.

Misses
------

Sampler device voltages
   Five of the six stress rows are missed at ss_cold_high and ff_wcs_hot, and sampler_vdb at every crossing.
   ss_cold_high is the worst case of all eight corners run so far, worse than ff_hot (vgd 1.79 V, vdb 2.01 V).
   The guard devices XM23 and XM39 hold 2.035 V drain to bulk for the whole tracking phase, the main switches XM9
   and XM25 reach 1.827 V gate to drain for 0.62 ns as tracking starts, and the link devices XM20, XM22, XM36 and
   XM38 reach 1.79 V for about 0.2 ns while the bootstrap capacitor's bottom plate dips below ground. At 1.08 V
   only the guard junction (1.79 to 1.81 V) and, at ss_hot_low, the main switches (1.614 V) stay beyond the
   limit. The causes and proposed fixes are in the design failures.

cdac_pair at ss_cold_high
   In the first run the transient stopped with "timestep too small" at 60.1 ns, where hi8 falls, so the bench
   printed nothing there. The deck now sets gmin to 1e-15, and its ss_cold_high figures above come from
   ``signoff sim crossings/lonca_crossings.toml cdac_pair --corner ss_cold_high --schematic`` on the commit that
   made that change. The cdac rows now carry both supplies at every corner.

Sampler after its redesign
   The sampler was then redesigned to stay inside the 1.6 V limits (guard in an isolated p-well, held and slowed
   bootstrap bottom plate; see the design failures). ``signoff sim crossings/lonca_crossings.toml sampler_stress
   --corner ss_cold_high --schematic`` on that sampler gives at most 1.488 V (drain to source and drain to bulk,
   XM38), 1.452 V gate to source and gate to drain, and 1.386 V gate to bulk. At ff_wcs_hot the largest stress
   figure is 1.414 V and at ss_bcs_cold 1.386 V, and the on-resistance at ss_hot_low and ff_hot_low is at most
   747 ohm. The other crossings were not run again on that sampler.

Cases for rows
--------------

The stress rows are worst at the high supply at both temperatures, so they should carry ``at = {vdd = 1.32}``,
which takes in ss_cold_high. The cdac rows carry ``at = {vdd = [1.08, 1.32]}``, which takes in ss_cold_high and
ff_hot_low. The other rows keep their worst case at the sign-off
corners or stay well inside their limits at the crossings (decision_time 2.04 ns at ss_bcs_cold against 2.07 ns
at ss_cold, hold droop 0.334 mV at ff_hot_low against 0.34 mV at ff_hot). The passive crossings cannot be
expressed with ``at``. Of these, ff_wcs_hot gives the largest trim step (1.27 mV, against 1.19 to 1.23 mV over the
20 samples at ff_hot) and the smallest clear margin (0.385 ns against 0.45 ns), so the offset rows with mismatch at fast
transistors and slow passives should be a pending entry until they are run there.

Second run, on the drawn core
-----------------------------

After the memory fix and the trim's resizing, the block benches ran again at the five crossings on commit
d717c61, with the extracted core and no mismatch, by ``signoff sim crossings/lonca_crossings.toml sampler_ron
sampler_hold sampler_stress cdac_pair comparator_delay comparator_noise comparator_offset cosim_smoke --corner
ss_cold_high,ff_hot_low,ss_hot_low,ss_bcs_cold,ff_wcs_hot --samples 0 -j 3``. adc_dc at ss_hot_low was not run
again. Every row was met. The worst of each:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - decision_time
     - 1.99 ns
     - ss_bcs_cold
   * - comparator_noise
     - 0.247 mV rms
     - ff_wcs_hot
   * - comparator_output_hold
     - 1.39 ns
     - ff_wcs_hot
   * - comparator_clear_margin
     - 1.96 ns
     - ss_hot_low
   * - pair_saturated_release
     - 19.4
     - ff_wcs_hot
   * - sampler_on_resistance
     - 747 ohm
     - ss_hot_low
   * - sampler_hold_droop
     - 0.334 mV
     - ff_hot_low
   * - sampler stress, largest of the six
     - 1.48 V
     - ss_cold_high, 1.32 V
   * - cdac_settling
     - 0.92 ns
     - ss_cold_high, 1.08 V
   * - cdac_cm_lo
     - 0.056 mV
     - ss_bcs_cold, 1.08 V
   * - cosim_smoke
     - 0
     - every crossing

comparator_offset with no mismatch found code 32 at every crossing, with trimmed offsets of 0.12 to 0.49 mV
and steps at the found code of 0.56 mV (ss_bcs_cold) to 1.10 mV (ff_wcs_hot). The mismatch samples at the
crossings were not run.

Third run, with the 2 um latch
------------------------------

After the latch was widened and the offset bench moved to reltol=3e-4, ``make crossings`` ran on commit f5daf1e
(its table adds local changes, which were documents and ``signoff/pending`` only) with the extracted core: the block benches at the five crossings with no mismatch, two at a time, and then adc_dc
at ss_hot_low. Every row was met. The worst of each:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
   * - decision_time
     - 1.88 ns
     - ss_bcs_cold
   * - comparator_noise
     - 0.247 mV rms
     - ff_wcs_hot
   * - comparator_output_hold
     - 1.41 ns
     - ff_wcs_hot
   * - comparator_clear_margin
     - 1.92 ns
     - ss_hot_low
   * - pair_saturated_release
     - 19.7
     - ff_wcs_hot
   * - sampler_on_resistance
     - 747 ohm
     - ss_hot_low
   * - sampler_hold_droop
     - 0.334 mV
     - ff_hot_low
   * - sampler stress, largest of the six
     - 1.48 V
     - ss_cold_high, 1.32 V
   * - cdac_settling
     - 0.92 ns
     - ss_cold_high, 1.08 V
   * - cdac_cm_lo
     - 0.056 mV
     - ss_bcs_cold, 1.08 V
   * - cosim_smoke
     - 0
     - every crossing
   * - dc_linearity (adc_dc)
     - 0.476 LSB
     - ss_hot_low

comparator_offset with no mismatch found code 32 at every crossing, with trimmed offsets of 0.10 to 0.38 mV,
steps at the found code of 0.58 mV (ss_bcs_cold) to 1.10 mV (ff_wcs_hot) and residuals of 0.18 to 0.35 of the
step. At ss_hot_low adc_dc calibrated in 42 clocks to code 32 and converted its eight inputs with a fit error of
0.476 LSB, 657.1 codes/V, and 0.127 mW of analog supply power and 0.011 mW of reference power.

The mismatch samples ran once at ff_wcs_hot, where the supply is high, the transistors fast and the trim step
among the largest, by ``signoff sim crossings/lonca_crossings.toml comparator_offset --corner ff_wcs_hot
--samples 20 -j 3`` on commit f5daf1e. Every offset row was met: trimmed offsets of 0.008 to 0.62 mV (at most
1.5), residuals of at most 0.49 of the step, steps at the found code of 1.10 to 1.26 mV, offsets at code 32 of
up to 4.45 mV, 42 calibration clocks in every sample, and no deck rerun at reltol=1e-4.

Fourth run, on the drawn arrays and sampler
-------------------------------------------

With the arrays and the sampler drawn and every converter bench simulating them extracted, ``make crossings
CROSSINGS_JOBS=6`` ran on commit 570c4d6, with the converter's benches from ``crossings/lonca_crossings.toml``, cdac_pair from
``crossings/cdac_crossings.toml`` and sampler_ron and sampler_hold from ``crossings/sampler_crossings.toml``. The
core, arrays and sampler are extracted, the kit's buffers come from their netlists, and there is no mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - decision_time
     - at most 2.5 ns
     - 1.854 ns
     - ss_bcs_cold
     - met
   * - comparator_noise
     - at most 0.8 mV rms
     - 0.247 mV
     - ff_wcs_hot
     - met
   * - comparator_output_hold
     - at least 1.35 ns
     - 1.398 ns
     - ff_wcs_hot
     - met
   * - comparator_arrival
     - at most 2.625 ns
     - 2.503 ns
     - ss_bcs_cold
     - met
   * - comparator_amplify_start (held at ss_cold only)
     - at least 0.6 ns
     - 0.282 ns
     - ff_wcs_hot
     - below the limit at three crossings, listed below
   * - comparator_clear_margin
     - at least 0.1 ns
     - 1.960 ns
     - ss_hot_low
     - met
   * - pair_saturated_release
     - at least 10
     - 22.8
     - ff_wcs_hot
     - met
   * - sampler stress, largest of the six
     - at most 1.6 V
     - 1.449 V
     - ss_bcs_cold, 1.32 V
     - met
   * - cdac_step_hi, cdac_step_lo
     - 0.368 to 0.4 V
     - 0.381 V
     - ss_bcs_cold, 1.08 V
     - met
   * - cdac_cm_hi, cdac_cm_lo
     - within 1 mV
     - 0.221 mV
     - ss_bcs_cold, 1.32 V
     - met
   * - cdac_settling
     - at most 2 ns
     - 1.305 ns
     - ss_cold_high, 1.08 V
     - met
   * - sampler_on_resistance
     - at most 1000 ohm
     - 836 ohm
     - ss_bcs_cold
     - met
   * - sampler_hold_droop
     - at most 0.4 mV
     - 0.216 mV
     - ff_hot_low
     - met
   * - cosim_smoke
     - 0
     - 0
     - every crossing
     - met
   * - dc_linearity (adc_dc)
     - at most 3 LSB
     - 1.007 LSB
     - ss_hot_low
     - met

comparator_offset with no mismatch found code 32 at every crossing, with trimmed offsets of 0.008 to 0.055 mV and
steps at the found code of 0.52 mV (ss_bcs_cold) to 1.05 mV (ff_wcs_hot). At ss_hot_low adc_dc calibrated to
code 32 and converted its eight inputs with a fit error of 1.007 LSB, 665.9 codes/V, 0.116 mW of analog supply
power and 0.019 mW of reference power.

Start of amplification at the fast and high-supply crossings
   comparator_amplify_start holds the start of amplification after the falling edge at ss_cold only, because the
   logic's output delay for the lines in ``flow/lonca_sar.sdc`` is set with the slow Liberty (1.08 V, 125 C). At
   ss_hot_low and ss_bcs_cold it is 0.654 and 0.649 ns, but at ss_cold_high, ff_hot_low and ff_wcs_hot it is
   0.403, 0.390 and 0.282 ns, so less time is left there between a line's edge and amplification for the kit
   buffer, the driver and the array's settling. The row's reason holds that the logic, the buffers and the
   arrays are faster together there, but the chain was not measured at those crossings: neither the logic's
   timing at 1.32 V and -20 C or 85 C nor cdac_glitch's line-to-plate delay ran there. Listed, not mended.
