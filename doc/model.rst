Real-number model
=================

The model runs the converter's own logic (``rtl/lonca_sar.sv``, unchanged) against a real-number description of
the sampler, the two capacitor arrays, the comparator and the trim (``model/lonca_model.sv``). Its testbench
(``model/lonca_model_tb.sv``) drives a 6.25 ns clock, releases rst_n, applies the input and writes the results.
Both run in Icarus Verilog (``iverilog -g2012``, ``vvp``) with fixed seeds. The parameters are measured at each
corner by block runs of the transistor circuits, so the model carries records that are too long for ngspice: the
SNDR record, linearity by code density, and the calibration.

Equations
---------

Sampler
   At the falling edge of sample (the hold instant t\ :sub:`h`) the top plates hold

   v\ :sub:`h` = gain · (x + a2 · x² + a3 · x³) + offset_v + n\ :sub:`ktc`,

   where the tracked input x = track_gain · u(t\ :sub:`h` − track_delay_s) is the input difference u, delayed
   and scaled by the sampler's gain at the input frequency, and n\ :sub:`ktc` is drawn from N(0, ktc_v_rms).
   While cal is high the plates are shorted and v\ :sub:`h` is n\ :sub:`ktc` alone.

   track_gain is taken relative to the DC gain, because gain already scales every held value. A DC input is
   tracked completely, so a run of DC inputs uses track_gain = 1. The held fundamental of a sine of amplitude A
   is gain · (X + 3/4 · a3 · X³) with X = track_gain · A, so the track run's fundamental gives track_gain once
   a3's share of it is taken off, and that share is not counted twice.

Capacitor arrays
   The top-plate difference is a charge sum over the lines that are high:

   v\ :sub:`top` = v\ :sub:`h` + Σ\ :sub:`k` hi[k] · weight_hi_v[k] · (1 + e\ :sub:`hi`\ [k])
   + Σ\ :sub:`k` lo[k] · weight_lo_v[k] · (1 + e\ :sub:`lo`\ [k]).

   A line that rose since the last comparison contributes only 1 − exp(−dac_settle_s / dac_tau_s) of its move,
   so the most recent move is still settling when it is compared.

Comparator
   At each falling edge of clk while comp_en is high,

   d = v\ :sub:`top` − threshold(trim, cal) + n\ :sub:`comp`, with n\ :sub:`comp` drawn from
   N(0, comp_noise_v_rms).

   The threshold is threshold_cal1_v[trim] while cal is high and threshold_cal0_v[trim] otherwise. If
   \|d\| < undecided_band_v neither output rises. Otherwise comp_p (d > 0) or comp_n rises decision_delay_s after
   the falling edge. Both outputs clear 1.5 ns after the next rising edge, as the hold stage does, and a decision
   that would arrive after that clear is lost. comp_p means topp − topn above the threshold.

The trim search keeps a bit when comp_n wins more of the decided votes, so the thresholds must fall as the code
rises. The search then ends at the largest code whose threshold with cal high lies above zero. A vote within the
undecided band is no vote, so where that code's threshold lies inside the band the search ends below it.
An undecided comparison in a conversion reads as 0.

Capacitor mismatch
------------------

Each half array of n units draws one relative error from N(0, unit_sigma / √n) with the run's seed. Bits 8 to 1
have halves A and B of 2\ :sup:`k−1` units on each side, and bit 0 is one unit a side. A hi[k] move is the p
array's half A with the n array's half B, so e\ :sub:`hi`\ [k] = (e\ :sub:`pA`\ [k] + e\ :sub:`nB`\ [k]) / 2 and
e\ :sub:`lo`\ [k] = (e\ :sub:`pB`\ [k] + e\ :sub:`nA`\ [k]) / 2, while e\ :sub:`hi`\ [0] = e\ :sub:`p0` and
e\ :sub:`lo`\ [0] = e\ :sub:`n0`. The kit's cap_cmim mismatch model scales agauss(1, 0.01) by
1 / √(area in um²) for one capacitor (IHP SG13G2 ngspice capacitor mismatch models, cap_cmim subcircuit), which
gives unit_sigma = 0.67% for the 1.5 um x 1.5 um unit. Each half array in the netlist is one cap_cmim with m, so
its copies share one draw and the transistor runs carry no array mismatch. Mismatch is therefore drawn here, and
it is off in the agreement runs.

Parameters
----------

The parameter file holds one ``name value`` line for each scalar and ``name[k] value`` for each array entry. A
missing, unknown, repeated or garbled name stops the model with an error.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Source
   * - gain
     - V/V
     - held top-plate difference over the input difference
     - block run: DC inputs of 0 and ±0.72 V sampled on the assembled lonca_analog through the real hold edge
   * - offset_v
     - V
     - held difference at zero input
     - block run: the same DC inputs
   * - a2
     - 1/V
     - second-order term of the sampler
     - block run: the sampler tracking a 4.9 MHz sine
   * - a3
     - 1/V²
     - third-order term of the sampler
     - block run: the sampler tracking a 4.9 MHz sine
   * - track_delay_s
     - s
     - lag of the held input behind the source
     - block run: the sampler tracking a 4.9 MHz sine
   * - track_gain
     - V/V
     - sampler's gain at the input frequency over the DC gain
     - block run: the sampler tracking a 4.9 MHz sine
   * - ktc_v_rms
     - V rms
     - sampling noise of the held difference
     - calculated: √(2kT/C) with C the array's 1.84 pF a side over α, at the corner's temperature, since a
       transient has no device noise
   * - weight_hi_v[0..8]
     - V
     - top-plate difference when hi[k] rises alone after a zero sample (negative)
     - block run: single-bit moves of the assembled lonca_analog
   * - weight_lo_v[0..8]
     - V
     - top-plate difference when lo[k] rises alone after a zero sample (positive)
     - block run: single-bit moves of the assembled lonca_analog
   * - dac_tau_s
     - s
     - settling time constant of a move
     - block run: the DAC's settling after a bit 8 move
   * - dac_settle_s
     - s
     - time from a move to its comparison
     - block run: half a clock period less the delay from the rising edge to the bottom plates moving
   * - threshold_cal0_v[0..63]
     - V
     - topp − topn at which the decision changes, at each trim code with cal low
     - block run: the extracted core's threshold bisected at the trim codes with cal low
   * - threshold_cal1_v[0..63]
     - V
     - topp − topn at which the decision changes, at each trim code with cal high
     - block run: the extracted core's threshold bisected at the trim codes with cal high
   * - comp_noise_v_rms
     - V rms
     - comparator noise at the input
     - block run: .noise during amplification, as comparator_noise takes it
   * - undecided_band_v
     - V
     - input below which no output rises before the rising edge
     - block run: the decision time against input
   * - decision_delay_s
     - s
     - falling edge of clk to the comparator's output
     - block run: the decision time against input, at inputs outside the band
   * - unit_sigma
     - 1
     - relative σ of one unit capacitor
     - kit: 0.67% for the 1.5 um x 1.5 um cap_cmim

Every entry of both threshold tables must be given, including codes that a block run does not bisect.
decision_delay_s must be shorter than one clock period and dac_tau_s must be positive.

Block runs
----------

``benches/model_blocks.py`` measures the parameters at the corner of the run, on the same netlists as the
converter's benches (the core extracted from its layout, the other cells from their schematics). Every line that
the logic drives passes through a kit sg13g2_buf_2 and changes 0.2 ns after a rising edge of the 160 MHz clock,
and every sample follows a hold of at least ten clocks, because the bootstrap capacitor recharges while the sampler
holds.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and stimulus
     - Parameters
   * - hold
     - lonca_analog with the comparator off, inputs of −0.72, −0.36, +0.36, +0.72 and 0 V in frames of 16 clocks,
       each held difference read 3 ns after the hold edge; after the zero sample every hi and lo line rises alone
       for one clock
     - gain and offset_v from a straight line through the five held differences; weight_hi_v and weight_lo_v as
       the move of each line; dac_tau_s from the time that bit 8 takes to come within a quarter of bit 0's step,
       t\ :sub:`q` / ln(\|weight_hi_v[8]\| / (\|weight_hi_v[0]\| / 4))
   * - track
     - the same assembly tracking a 4.9 MHz sine at −0.5 dBFS of the measured full scale, nine holds in frames of
       19 clocks, so that the holds spread over the sine's phase
     - a least-squares fit of the held values to the fundamental H1 and harmonics H2 and H3 at the known
       frequency; track_delay_s from the fundamental's phase, the tracked amplitude X = (H1 − 3·H3) / gain with
       H3 signed as a3, track_gain = X / A, a2 = 2·H2 / (gain·X²) and a3 = 4·H3 / (gain·X³), each with the sign
       of the part of its harmonic that a memoryless term would give
   * - threshold
     - the core alone, its inputs behind 1.9 pF from one 50 ohm source split by a differential source, comp_en high,
       one comparison a clock read 0.6 ns after the rising edge
     - each threshold by bisection: codes 0 and 63 coarsely (±45 mV, 5 steps), codes 30 to 34 with cal high and 31
       to 33 with cal low finely (±2.5 mV, 7 steps, centred on the line through the others); the other codes of
       both tables are interpolated
   * - threshold (decision times)
     - the same deck at code 32, cal low, 1 mV and 0.1 mV either side of the threshold
     - decision_delay_s as the slower time at 1 mV from the falling edge; the regeneration constant τ from the
       times at 0.1 mV and 1 mV, and undecided_band_v as the input whose decision would come 0.1 ns before the
       rising edge
   * - noise
     - comparator_noise's own deck
     - comp_noise_v_rms

ktc_v_rms is calculated as √(2kT/C) with C the array's 1.84 pF a side divided by the measured α, because a
transient has no device noise. The agreement bench leaves out the track and noise runs: a DC input has no tracking
error, so a2, a3 and track_delay_s are zero and track_gain is 1 there, and the model's noise is off. The static error of the held
value is the straight line's residual, which the model bench prints (held_fit_residual_mv).

Running the model
-----------------

``scripts/model_run.py`` writes the parameter file, compiles the three sources with ``iverilog -g2012`` in the
work folder, runs ``vvp`` there, and parses the output file. It keeps nothing outside the work folder. A compile
error, a run error, a missing or garbled output line or a wrong number of words raises ``ModelError``.

Every number that the runner writes, in the parameter file, the DC input file or a plusarg, passes through
``float()`` and is written as Python's repr of that float. A numpy scalar is therefore written as a plain number,
whereas its own repr (``np.float64(0.7)``) would be read as 0 by the testbench. A string, a boolean, an array, a
complex or a non-finite value is refused with ``ModelError``, and so is a word count or seed that is not a whole
number, before anything runs. The benches exit with status 1 on that error.

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``run_model(parameters, stimulus, folder, noise=False, mismatch=False, seed=1)``
     - ``ModelResult`` with trim, cal_clocks, codes (numpy int array) and inputs (numpy array, V)
   * - ``run_parameter_file(path, stimulus, folder, noise=False, mismatch=False, seed=1)``
     - the same, from a parameter file
   * - ``error_terms(parameters, amplitude_v)``
     - error terms at the input in mV rms, their total and the SNDR that they give
   * - ``full_scale_v(parameters)``
     - measured full scale at the input, V p-p
   * - ``read_parameters(path)``, ``write_parameters(parameters, path)``, ``format_parameters(parameters)``
     - the parameter file and the dict (scalars as floats, arrays as lists)
   * - ``ideal_parameters(alpha=0.97, threshold_v=0.0, trim_step_v=0.0009)``
     - an ideal set (gain and track_gain 1, binary weights of ±0.4·α V for bit 8, thresholds falling by one
       step a code from threshold_v at code 32) for tests and linearity, not a measured one

The stimulus is ``Sine(amplitude_v, frequency_hz, words, phase_rad=0.0)``, a differential sine of peak
amplitude_v that starts at time zero, or ``DcInputs(values)``, one input difference for each conversion. Each
value is applied at the start of its conversion's tracking.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - +parameters=FILE, +output=FILE
     - parameter file and output file
   * - +noise=0|1, +mismatch=0|1, +seed=N
     - n\ :sub:`ktc` and n\ :sub:`comp` on, capacitor mismatch on, seed of both draws
   * - +amplitude_v, +frequency_hz, +phase_rad, +words
     - sine stimulus and the number of valid words to write
   * - +dc_inputs=FILE
     - one input difference a line, instead of the sine

.. list-table::
   :header-rows: 1

   * - Output line
     - Meaning
   * - trim N
     - trim word at cal_done
   * - cal_clocks N
     - rising edges of clk from the release of rst_n to cal_done (42 for the logic as it stands)
   * - word CODE VOLTS
     - each valid word after cal_done (0 to 1023) and the input difference at its hold instant
   * - end N
     - number of words written

The testbench stops with an error if cal_done has not risen within 200 clocks of reset release, or if the words
have not come within two frames more than they need.

Error terms
-----------

``error_terms`` gives each term referred to the input, so top-plate terms are divided by gain. The full scale is
(1024 / 1022) · Σ\ :sub:`k` (weight_lo_v[k] − weight_hi_v[k]) / gain, because the first and last transitions of
the transfer lie 1022 LSB apart, and LSB is the full scale over 1024.

.. list-table::
   :header-rows: 1

   * - Term
     - Estimate
   * - quantization
     - LSB / √12
   * - comparator_noise, ktc
     - comp_noise_v_rms / gain, ktc_v_rms / gain
   * - sampler_distortion
     - rms of the harmonics a2·A²/2 and a3·A³/4 at peak amplitude A
   * - dac_mismatch
     - Σ\ :sub:`k` (weight_hi_v[k]² + weight_lo_v[k]²) · σ\ :sub:`k`\ ² · p\ :sub:`k`, square-rooted, where
       σ\ :sub:`k` is the σ of e\ :sub:`hi`\ [k] and p\ :sub:`k` is the power of bit k + 1 of the ideal code of
       the sine, less its mean and fundamental
   * - dac_settling
     - √(Σ\ :sub:`k` w\ :sub:`k`\ ² · r³ / 6) with r = exp(−dac_settle_s / dac_tau_s) and w\ :sub:`k` the mean
       move of line k, because a decision sees its residue short by r·w\ :sub:`k` and errs by up to that much

The mismatch of bit 8's halves mostly scales the fundamental, because bit 9 of a sine's code follows its sign, so
only the share p\ :sub:`k` that is not fundamental counts. The terms are summed in power.

SNDR scorer
-----------

``scripts/sndr.py`` scores the codes of a coherent sine with no window. The signal bin is given or is the largest
bin other than DC. SNDR counts every other bin up to Nyquist, SFDR takes the largest of them, THD sums harmonics 2
to 5 folded into the first Nyquist zone, and ENOB is (SNDR − 1.76) / 6.02. A record shorter than 64 samples, an
empty, constant or non-finite record, a given bin that is not the largest, a harmonic that folds onto the signal
or DC, and a signal whose neighbouring bins hold more than −40 dBc (not a whole number of cycles) are refused.
``python3 scripts/sndr.py CODES [--bin N]`` prints signal_bin, sndr_db, sfdr_db, thd_db and enob.

Linearity
---------

``make linearity`` runs the model bench at ss_cold, the corner of the lowest SNDR, and then
``scripts/linearity.py`` with the parameters that the run measured. It converts a ramp from 1% below to 1% above
the measured full scale in 32 steps a code, with capacitor mismatch on (seed 1) and noise off, and measures DNL
and INL by code density. Codes 0 and 1023 hold the overrange and are left out, and INL is given at each code's
lower transition with the end transitions at zero. ``make linearity PARAMETERS=FILE`` skips the block runs and
takes the parameter file given. A record that does not reach both ends or has fewer than four samples a code is
refused.

Sine comparison
---------------

``make sine-agreement`` converts one coherent sine on the transistors and in the model and compares the codes
frame by frame, at tt and then at ss_cold. It is outside CI and no row holds it. Each corner is one run of the
``sine_agreement`` command bench (``signoff sim signoff/lonca.toml sine_agreement --corner X``), so the
converter's netlists come from the configuration as in the other benches. The bench first makes the model's
block runs at the corner, then simulates ``benches/adc_sine.sp``, which is adc_dc's converter with the
co-simulated logic and a sine source in place of the DC inputs, and then runs the model with those parameters,
with noise and mismatch off.

The sine has 31 cycles in 64 frames at 10 MS/s (4.84375 MHz) and −0.5 dBFS of the full scale that the hold run
measured. Its phase is 0.3 rad where the logic would drop sample in the first converted frame. The two sines
must be held at the same phase, and the model's logic drops sample at the clock edge, whereas the co-simulated
logic drops it after its d_cosim delay and bridges. The deck therefore measures where the logic's sample line
crosses half the supply at the kit buffer's input in every frame, and the model's sine is given the phase that
the transistors' sine has 25 ps before that crossing (half the track run's 50 ps ramp), the instant from which
the track run takes track_delay_s. A frame whose crossing lies more than 5 ps off the 100 ns grid, a
transistor word sampled outside 0.1 to 1 ns after its edge, or a model word held away from its planned edge
fails the bench.

The bench prints both codes of every frame, the largest difference (sine_code_diff_lsb) and the number of
frames that differ by more than 1 LSB (sine_codes_over_1lsb). It also prints the same two figures for the model
with track_gain set to 1 (delay_only_code_diff_lsb, delay_only_codes_over_1lsb), the tracking as a pure delay.
``make sine-agreement SINE_FRAMES=4`` converts only the first 4 frames, to measure the cost of a run.

Results
-------

The model bench and the agreement bench in the CI run of commit 0434a9e gave these figures, with parameters
measured at each corner on the extracted core and the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, 4096 words at bin 2007, −0.5 dBFS, noise and mismatch on (seed 1)
     - 59.50 dB
     - 58.76 dB
     - 59.56 dB
   * - SNDR from the error terms
     - 59.47 dB
     - 58.77 dB
     - 59.50 dB
   * - measured full scale
     - 1.553 V p-p
     - 1.558 V p-p
     - 1.548 V p-p
   * - sampler HD3 at the block run's sine
     - −67.1 dBc
     - −63.6 dBc
     - −69.4 dBc
   * - comparator noise, quantization, kT/C, distortion, mismatch (mV rms)
     - 0.21, 0.44, 0.07, 0.23, 0.11
     - 0.18, 0.44, 0.06, 0.34, 0.11
     - 0.25, 0.44, 0.07, 0.18, 0.11
   * - undecided band
     - under 1 nV
     - 69 uV
     - under 1 nV
   * - model against transistors, eight DC inputs (largest code difference)
     - 1
     - 1
     - 1
   * - trim code, transistors and model
     - 32, 32
     - 32, 32
     - 32, 32

The model bench with the tracking gain (``signoff sim signoff/lonca.toml model --corner tt`` on commit e5f8317,
extracted core and schematics) measured a held fundamental of 0.99843 of the source's amplitude and a DC gain of
0.999. With a3 = +0.0033 1/V² adding 0.13% to the fundamental, track_gain is 0.99811, and track_delay_s is
917.8 ps. The model's SNDR is 59.44 dB (59.46 dB from the error terms), against 59.50 dB in the CI run of commit
0434a9e. The bench was not run at ss_cold or ff_hot with the tracking gain.

``make sine-agreement`` gave the figures below (``signoff sim signoff/lonca.toml sine_agreement --corner X``
through the make target, model against the extracted core and schematics, noise and mismatch off). The trim
code was 32 on the transistors and in the model.

.. list-table::
   :header-rows: 1

   * - Run
     - Largest code difference
     - Frames over 1 LSB
     - Pure delay (track_gain 1)
     - Wall time of one ngspice thread
   * - tt, 64 frames, commit 5346506
     - 1 LSB (7 frames differ by 1)
     - 0
     - 2 LSB, 1 frame over 1 LSB
     - 40.4 minutes for the converter, 49.6 minutes for the bench
   * - ss_cold, 64 frames, runs of commit 5346506 compared on commit de80062
     - 1 LSB (23 frames differ by 1)
     - 0
     - 2 LSB, 18 frames over 1 LSB
     - 37.9 minutes for the converter, 46 minutes for the bench
   * - tt, 4 frames, commit 9db6f34
     - 0
     - 0
     - 0
     - 4.4 minutes for the converter, 12.4 minutes for the bench
   * - tt, 4 frames, commit 7782c8a, model's sine aligned on the planned edge
     - 2 LSB
     - 3
     - 2 LSB, 3 frames over 1 LSB
     - 3.6 minutes for the converter

The converter's run costs about 2.3 s of one thread a clock at tt, so the 64 frames and the calibration
(1071 clocks) take about 40 minutes, and the block runs before it another 8 minutes. The ss_cold bench of
commit 5346506 stopped after its simulations, because the logic's sample line spread by 10 ps over the frames
against the 5 ps that it then allowed, and no comparison was printed. Its block runs and converter run were
compared on commit de80062, which allows 20 ps about the frames' median, with ``python3
benches/sine_agreement.py --reread`` in the run's folder and the corner's environment, which checks that every
deck is the one that was simulated. track_gain was 0.99811 at tt and 0.99686 at ss_cold. The last row's codes
followed the sine's slope, because the model's sine was aligned on the planned edge rather than on the measured
sample line (Design failures, Sine comparison and logic power).

``make linearity`` on commit 0434a9e (the model bench at ss_cold, then a ramp of 32 steps a code with
capacitor mismatch drawn with seed 1 and noise off) gave DNL from −0.12 to +0.22 LSB, INL within 0.74 LSB and no
missing code.

The figures below come from the model alone, with parameters set by hand, on commit d44a2a3. No parameter here
is measured.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - ideal set (α = 0.97), noise and mismatch off, 4096 words of a sine at bin 2007 and −0.5 dBFS
     - SNDR 61.46 dB, against 61.47 dB from the error terms
   * - budget set: α = 0.92, comparator noise 0.45 mV, kT/C 0.07 mV, a3 = −0.0117 (HD3 −57 dBc), unit_sigma
       0.67%, dac_tau_s 0.133 ns, dac_settle_s 2 ns; noise and mismatch on, seeds 1 to 4, same record
     - SNDR 54.43, 54.59, 54.51 and 54.81 dB, THD −57.0 to −57.7 dBc, trim 32 or 33, 42 calibration clocks,
       against 54.42 dB from the error terms
   * - the budget set with comparator noise 0.8 mV, seeds 1 to 4
     - SNDR 52.88 to 53.21 dB, against 52.65 dB from the error terms
   * - ``make linearity``, ideal set with unit_sigma 0.67%, seed 1
     - DNL −0.13 to +0.22 LSB, INL within 0.17 LSB, no missing code

The error-term estimates of mismatch, settling, comparator noise and kT/C each agree with the model's SNDR within
25%, and the budget set's SNDR with the total within 0.5 dB (``tests/test_model_run.py``).
