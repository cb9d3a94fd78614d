Lonca datasheet
===============

Lonca is a 10-bit, 10 MS/s differential successive-approximation ADC hard macro for IHP SG13G2, on a 1.2 V core
with sg13_lv devices. It is made for a wearable biopotential recorder that multiplexes many electrode channels
into one converter. A conversion takes 16 cycles of a 160 MHz clock, six of tracking and ten bit cycles. Each
time reset is released, the converter's own logic searches a 6-bit capacitive trim of the comparator's offset on
the transistors, and the code found stays in place for every conversion that follows.

.. code-block:: text

    vinp ──┐                      ┌── cdac p ── 17 drivers ──┐
           ├─ sampler ── topp ────┤                          ├── vrefp (0.8 V), vrefn (0 V)
    vinn ──┘  (+ cal short) topn ─┼── cdac n ── 17 drivers ──┘
                                  │            ▲ hi[8:0], lo[8:0]
                                  └─ core: comparator + trim + phasegen ─ outp/outn ─┐
                                             ▲ trim[5:0], cal, comp_en, clk          │
                                             └──────────── lonca_sar (SystemVerilog) ◄┘
                                                            sample, cal, data[9:0], valid, cal_done

The inputs are sampled on the top plates of two binary-weighted arrays of 512 cap_cmim units (1.5 um x 1.5 um)
through bootstrapped transmission gates. Every decision moves one half of a bit in each array in opposite
directions, so the comparator always decides at the sampled common mode of 0.4 V. The comparator is a two-phase
dynamic comparator with a PMOS input pair, a double-tail latch and a hold stage. Its offset is trimmed by PMOS
gate capacitors on its integration nodes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - differential input, 0.4 V common mode, 1.6 V p-p nominal full scale
   * - vrefp, vrefn
     - analog in
     - references, 0.8 V and 0 V (vrefn is not vss)
   * - clk
     - in
     - 160 MHz conversion clock
   * - rst_n
     - in
     - active-low reset, asynchronous; calibration starts when it is released
   * - data[9:0]
     - out
     - result, offset binary, updated with valid
   * - valid
     - out
     - high for one clock per conversion
   * - cal_done
     - out
     - high once the trim search has finished
   * - trim_code[5:0]
     - out
     - trim word found by the search
   * - vdd, vss
     - supply
     - 1.2 V core supply and ground

Operating conditions
--------------------

The figures on this page are given at the corners below, with vrefp at 0.8 V, vrefn at 0 V and the inputs
at a 0.4 V common mode. The clock is driven through 50 ohm with 100 ps edges, each input through 50 ohm, and each
reference through 10 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors
   * - tt
     - typical
     - 1.20 V
     - 27 °C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - −20 °C
     - worst case
   * - ff_hot
     - fast
     - 1.32 V
     - 85 °C
     - best case

Each block's shortest bench also ran once at the five crossings of these ranges that the three corners leave
out (slow and cold at 1.32 V, fast and hot at 1.08 V, slow and hot at 1.08 V, and the passives against the
transistors) on the drawn blocks, with no mismatch (``make crossings`` on commit 570c4d6, Corner crossings). Every
row held there but the start of amplification, which is held at ss_cold only and fell to 0.28 ns at the fast
crossing with slow passives.

Conversion
----------

A conversion is a frame of 16 clocks. The input is sampled on the rising edge of cycle 6, when the samplers open,
and its result appears on data with valid at cycle 0 of the next frame, ten clocks (62.5 ns) later. valid stays
low in the first frame after calibration, so every valid word comes from a whole conversion.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Samplers
     - Comparator
     - Action
   * - 0
     - closed
     - reset
     - previous result on data, valid high, every array line returns to rest, tracking starts
   * - 1 to 5
     - closed
     - reset
     - tracking (37.5 ns in all)
   * - 6
     - open
     - enabled
     - sampling edge, D9 decided in the low half of the clock
   * - 7 to 15
     - open
     - enabled
     - the previous decision moves the arrays after the rising edge, D8 to D0 decided in the low half

The code is offset binary. Code 512 lies at zero input, and one LSB is the measured full scale over 1024. An input
beyond the range gives code 0 or 1023.

Calibration
-----------

The trim search runs once after each release of rst_n and takes 43 clocks (269 ns), against the specification's
limit of 64. No conversion is made while it runs.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Action
   * - 2
     - reset synchroniser
   * - 3
     - samplers and top-plate short closed, both plates settle at the input common mode
   * - 36
     - trim bits 5 to 0, each set for one comparison that is dropped and five that are counted; the bit is kept
       when comp_n wins more of the decided comparisons
   * - 2
     - last vote registered and scored, cal_done asserted, first frame starts

The trim word starts at 32, the balanced code. While cal is high, one more trim unit shifts the threshold by half
a step, so the offset left after the search lies within half a step of zero.

Logic timing
------------

The logic is routed by the kit's stock OpenROAD flow and timed at the slow (1.08 V, 125 °C) and fast (1.32 V,
−40 °C) Liberty corners with a 5% derate. Its SDC takes the comparator's and the arrays' times from the
transistor benches, and rows of the project's own hold each of them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay from the rising edge of clk
     - Basis
   * - comp_p, comp_n in
     - at most 5.75 ns, at least 1.35 ns
     - a 1 mV decision 2.60 ns after the falling edge at ss_cold, and the held outputs clearing 1.40 ns after the
       rising edge at ff_hot, both on the extracted core
   * - sample, hi, lo out
     - by 1.275 ns
     - amplification starts 0.66 ns after the falling edge at ss_cold (0.6 ns held), the arrays get 2.0 ns of
       settling, and the kit buffer and driver take 0.42 ns (0.45 ns held)
   * - cal, comp_en, trim out
     - by 3.125 ns
     - settled before amplification starts
   * - data, valid, cal_done, trim_code out
     - by 3.125 ns
     - half a period for the user's logic

Each comparison is taken by exactly one flop, so a comparison still resolving at the rising edge converts as
either value and never moves both halves of a bit. lo[k] is decoded from hi[k] and the line's moved flop, which
share one gated clock, and a 0.3 ns pulse on lo at the edge where hi rises settles inside the DAC's budget.

Performance
-----------

The figures below come from the CI run of commit 49db168 in a clean clone (``make test``), in which all four
configurations ended SIGNOFF PASS. The core (comparator, trim and phase generator), the two arrays and the sampler
are simulated from their extracted layouts (capacitance only), the kit's buffer cells from their netlists, and the
logic runs through d_cosim. The logic's own rows come from its bench around the model in Icarus and from its
routed netlist. The transient benches have no device noise. Beside each figure, in brackets, is its value with
the arrays and the sampler as schematics with estimated wire loads (CI run of cd1afe3), where they differ.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - decision time at 1 mV, from amplification start (ns)
     - at most 2.5
     - 1.13
     - 1.94
     - 0.79
     - extracted core (comparator_delay)
     - met
   * - offset after the trim search, worst of 20 samples (mV)
     - at most 1.5
     - 0.38
     - 0.29
     - 0.49
     - extracted core (comparator_offset)
     - met
   * - offset before the trim, worst of 20 samples (mV)
     - reported
     - 5.37
     - 3.55
     - 7.22
     - extracted core (comparator_offset)
     - reported
   * - comparator noise at the input (mV rms)
     - at most 0.8
     - 0.21
     - 0.18
     - 0.25
     - .noise estimate, schematic pair at the extracted core's bias (comparator_noise)
     - met
   * - eight DC inputs, error after a straight-line fit (LSB)
     - at most 3
     - 0.86 (0.37)
     - 0.90 (0.48)
     - 0.69 (0.44)
     - transistors, extracted blocks (adc_dc)
     - met
   * - SNDR, 4.9 MHz sine at −0.5 dBFS (dB)
     - at least 53, stretch 55
     - 59.14 (59.47)
     - 58.85 (58.86)
     - 57.12 (59.48)
     - model, parameters from block runs of the extracted blocks
     - met
   * - model against transistors, eight DC inputs (LSB)
     - at most 1
     - 1 (1)
     - 0 (1)
     - 0 (1)
     - model against the extracted blocks (agreement)
     - met
   * - supply, reference and logic power at 10 MS/s (mW)
     - at most 0.4 at tt
     - 0.355 (0.346)
     -
     -
     - transistors (adc_dc, 0.147) and routed logic (OpenSTA with the typical Liberty, 0.208)
     - met
   * - calibration clocks
     - at most 64
     - 43
     -
     -
     - logic bench, RTL in the model
     - met
   * - logic bench failures, unknown outputs after reset
     - 0
     - 0, 0
     -
     -
     - logic bench and reset test, Icarus
     - met
   * - setup and hold slack at the slow and fast Liberty, 5% derate (ns)
     - at least 0
     - 0.052, 0.029
     -
     -
     - routed logic
     - met
   * - route violations
     - 0
     - 0
     -
     -
     - routed logic
     - met

The drawn core's own configuration gives the decision time at 1.13, 1.94 and 0.79 ns with the kit's buffer cells
from their layout. The core, the array and the sampler each have zero DRC errors in the kit's KLayout deck and an
LVS match in their own configurations. The sampler's two isolated p-wells are not checked by LVS, because signoff
refuses the kit's isolbox and Magic does not extract it, and a measurement of the GDS stands in
(``signoff/pending``).

.. list-table:: Rows of the project
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - differential step, hi8 alone (V)
     - −0.4 to −0.368
     - −0.383 (−0.390)
     - −0.384 (−0.391)
     - −0.381 (−0.389)
     - extracted arrays alone (cdac_pair, signoff/cdac.toml)
   * - differential step, lo8 alone (V)
     - 0.368 to 0.4
     - 0.383 (0.390)
     - 0.384 (0.391)
     - 0.381 (0.389)
     - extracted arrays alone (cdac_pair)
   * - common-mode move, hi8 or lo8 alone (mV)
     - within ±1
     - 0.20 (0.039)
     - 0.19 (0.047)
     - 0.22 (0.032)
     - extracted arrays alone (cdac_pair)
   * - bit 8 settling to a quarter LSB (ns)
     - at most 2
     - 0.84 (0.68)
     - 1.31 (0.92)
     - 0.70 (0.59)
     - extracted arrays alone (cdac_pair)
   * - top-plate capacitance to anything but the active bottom plates (% of Cdac)
     - at most 4
     - 1.55
     - 1.42
     - 1.71
     - extracted array (cdac_top)
   * - largest centroid offset of a group of two or more units (pitch)
     - at most 0.5
     - 0
     -
     -
     - drawn array (centroid)
   * - top plates 2.8 ns after hi8 rises with a 0.3 ns pulse on lo8, against hi8 alone (LSB)
     - at most 0.25
     - 2.4e-6 (7e-7)
     - 5.7e-4 (7e-7)
     - 9.6e-6 (1.3e-5)
     - extracted arrays (cdac_glitch)
   * - kit buffer and driver, line edge to a 10% plate move (ns)
     - at most 0.45
     - 0.24 (0.27)
     - 0.39 (0.42)
     - 0.17 (0.18)
     - extracted arrays (cdac_glitch)
   * - sampler on-resistance, 0 to 0.8 V (ohm)
     - at most 1000
     - 527 (499)
     - 785 (712)
     - 455 (442)
     - extracted sampler (sampler_ron, signoff/sampler.toml)
   * - held difference lost on an input jump (mV)
     - at most 0.4
     - 0.12 (0.006)
     - 0.11 (0.007)
     - 0.22 (0.34)
     - extracted sampler (sampler_hold)
   * - sampler's capacitance on each top plate while holding (fF)
     - at most 37
     - 26.7
     - 27.0
     - 26.4
     - extracted sampler (sampler_top_cap)
   * - isolated p-wells, guard devices inside them
     - exactly 2, 2
     - 2, 2
     -
     -
     - drawn sampler (isolated_well)
   * - largest sampler VGS, VGD, VDS, VGB, VDB, VSB (V)
     - at most 1.6
     - 1.43 (1.43)
     - 1.44 (1.48)
     - 1.41 (1.42)
     - extracted sampler (sampler_stress)
   * - comparator output held after the rising edge, the SDC's minimum input delay (ns)
     - at least 1.35
     - 1.80
     - 2.66
     - 1.40
     - extracted core (comparator_delay)
   * - 1 mV decision after the falling edge, the SDC's maximum input delay less half a period (ns)
     - at most 2.625
     - 1.53
     - 2.60
     - 1.07
     - extracted core (comparator_delay)
   * - start of amplification after the falling edge (ns)
     - at least 0.6
     -
     - 0.66
     -
     - extracted core (comparator_delay)
   * - comparator output cleared before the next release (ns)
     - at least 0.1
     - 2.53
     - 2.35
     - 2.58
     - extracted core (comparator_delay)
   * - core supply current held in reset (uA)
     - at most 1
     - 0.0043
     - 0.0002
     - 0.20
     - extracted core (core_idle)
   * - input pair gm/gds at latch release
     - at least 10
     - 35.2
     - 50.1
     - 17.6
     - schematic pair at the extracted bias (comparator_noise)
   * - residual over the step at the found code, worst of 20
     - at most 0.6
     - 0.48
     - 0.56
     - 0.47
     - extracted core (comparator_offset)
   * - trim step at the found code, range of 20 (mV)
     - 0.5 to 1.5
     - 0.72 to 1.05
     - 0.52 to 0.56
     - 1.05 to 1.28
     - extracted core (comparator_offset)
   * - N+ parts farther than 20 um from a tie (LU.b)
     - 0
     - 0
     -
     -
     - drawn core, array and sampler (lu_b)
   * - co-simulated logic with a stand-in comparator, misses
     - 0
     - 0
     - 0
     - 0
     - logic and kit buffers (cosim_smoke)
   * - flops that take a comparison
     - exactly 12
     - 12
     -
     -
     - routed logic (flow)

The array's rows and the sampler's stress rows are run at 1.08 V and 1.32 V at every corner, and the table gives
the worse. Every row of this table is met in that run. The array's and sampler's areas are in the area table.

Full scale
----------

The top-plate parasitics attenuate every array step by α, so the measured full scale is about 4% below the nominal
1.6 V p-p (2·vrefp). The model bench measures α and the full scale on the assembled converter at each corner, and
adc_dc's straight-line fit gives the gain in codes per volt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - nominal full scale (V p-p)
     - 1.600
     - 1.600
     - 1.600
   * - measured full scale, model's block runs (V p-p)
     - 1.534 (1.553)
     - 1.539 (1.558)
     - 1.528 (1.548)
   * - α, bit 8 alone on the assembled converter
     - 0.956 (0.970)
     - 0.959 (0.973)
     - 0.951 (0.967)
   * - gain, adc_dc's fit (codes/V)
     - 668.2 (658.9)
     - 665.6 (657.1)
     - 670.9 (660.8)
   * - 1024 / gain (V p-p)
     - 1.532 (1.554)
     - 1.538 (1.558)
     - 1.526 (1.550)

The figures come from the CI run of 49db168 on the extracted blocks, with the schematic blocks' values of the CI
run of cd1afe3 in brackets. α falls by about 1.5% with the drawn blocks, whose extractions put about 27 fF
(sampler) and 1.4% to 1.7% of Cdac (the array's own wiring) on each top plate. The SNDR sine runs at −0.5 dBFS of the measured full scale (0.724, 0.726 and 0.721 V
peak).

Power
-----

The power of each block comes from ``power_blocks``, which wires the blocks of the converter and the co-simulated
logic as adc_dc does, with a 0 V sensing source in the supply of each block and in each array's vrefp. It runs the
calibration and then converts a DC input of +0.29 V. Each figure is the average over the first five frames after
cal_done (``signoff sim signoff/lonca.toml power_blocks --corner tt,ss_cold,ff_hot`` on commit 62fb08b, extracted
blocks), with the schematic blocks' figures of commit 07924cd in brackets. The reference power is the charge drawn
from vrefp times 0.8 V.

.. list-table::
   :header-rows: 1

   * - Block
     - Supply
     - tt (uW)
     - ss_cold (uW)
     - ff_hot (uW)
   * - core: comparator, trim and phase generator
     - vdd
     - 116.3 (116.3)
     - 85.6 (85.6)
     - 156.6 (156.5)
   * - kit buffers of the logic (27 outputs, 4 input loads)
     - vdd
     - 7.6 (7.5)
     - 6.0 (5.9)
     - 10.6 (10.6)
   * - sampler and its gate drivers
     - vdd
     - 4.1 (2.8)
     - 3.3 (2.2)
     - 5.2 (3.6)
   * - array drivers, p and n
     - vdd
     - 0.5, 0.6 (0.3, 0.7)
     - 0.4, 0.5 (0.2, 0.6)
     - 0.6, 0.8 (0.4, 0.9)
   * - array charge, p and n
     - vrefp
     - 8.7, 9.1 (4.8, 5.2)
     - 9.1, 9.6 (5.2, 5.7)
     - 8.3, 8.7 (4.4, 4.8)
   * - sum of the blocks
     -
     - 147.0 (137.7)
     - 114.5 (105.4)
     - 190.7 (181.2)
   * - adc_dc, eight DC inputs, CI run of 49db168 (cd1afe3)
     - vdd and vrefp
     - 147.3 (137.6)
     - 114.6 (105.2)
     - 191.3 (181.5)
   * - logic (routed, OpenSTA, typical Liberty)
     - vdd
     - 208.0
     -
     -
   * - logic (routed, kit's transistor cells, two frames, make logic-power on commit 7782c8a)
     - vdd
     - 140.6
     -
     -
   * - macro, adc_dc's power_mw
     -
     - 355.3 (345.6)
     -
     - 

The core draws 79% of the power at tt. The sums match adc_dc's figures within 0.3%, though adc_dc converts
eight other inputs, and each of adc_dc's figures includes its reference power (18.0, 18.8 and 17.2 uW). Every run
ended on the code 706 at tt and ss_cold and 707 at ff_hot (703, 702 and 703 with the schematic blocks, whose gain
was 1.4% lower). The clock source delivers another 0.6 to 0.8 uW into the core's and the logic's clock inputs,
which neither figure counts. With the drawn blocks the array charge drawn from vrefp nearly doubles, and the
sampler's supply power rises by 1.3 uW at tt. Neither was broken down further.

The logic's power comes from an OpenSTA step at the end of its flow, on the routed netlist and its parasitics,
with the kit's typical Liberty (1.20 V, 25 °C) and the activity of 32 conversion frames from an Icarus run of the
RTL (``make flow`` in the CI run of cd1afe3). Of its 0.208 mW, 0.102 mW is in the flops and clock gates,
0.058 mW in the clock nets and 0.048 mW in the other cells. Only the four flops of the frame counter and the
first level of clock gates run at 160 MHz. OpenSTA adds a flop's clock-pin entry without a state condition to
its state-dependent entries, which about doubles a flop's figure, so the logic's figure is high rather than low.
The figure is given at tt only, where the power row is held.

The routed netlist simulated on the kit's transistor cells with each net's wire capacitance from the SPEF, a
seeded pattern of decisions with the extracted core's timing at tt and the macro's input buffers, draws
0.141 mW over two conversion frames and 0.294 mW during calibration (``make logic-power`` on commit 7782c8a,
routed netlist of ``make flow`` on commit b3d989f, Logic, Power on the transistors). The power row keeps
OpenSTA's 0.208 mW, because it is the larger.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um²)
     - Basis
   * - core (comparator, trim, phase generator)
     - 9,558
     - drawn, 53.3 um x 179.3 um, signoff's area figure in the CI run of db697cb
   * - capacitor array, one side, with its dummy ring and 17 drivers
     - 7,330
     - drawn, 101.9 um x 71.9 um, signoff's area figure (``signoff/cdac.toml``), and the converter places two
   * - sampler, both gates, bootstrap, calibration short and isolated p-wells
     - 2,978
     - drawn, 78.5 um x 37.9 um, signoff's area figure (``signoff/sampler.toml``)
   * - logic
     - 15,214
     - routed, 123.3 um x 123.3 um die with a 7,631 um² core and 5,625 um² of standard cells (328 cells), from
       the stock flow in the CI run of cd1afe3
   * - macro
     - not yet given
     - no macro is drawn. The drawn blocks and the logic's die sum to 42,410 um² (core, two arrays, sampler and
       die) before the channels between them

Plots
-----

Each plot is drawn by the script of the same name in ``doc/plots``, from the run named in its caption.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model at ss_cold: 4096 words of a 4.9 MHz sine (2007 cycles) at −0.5 dBFS of the
   measured full scale, with noise and capacitor mismatch on (seed 1) and no window, scored by
   ``scripts/sndr.py``. SNDR 58.86 dB, SFDR 63.70 dB, ENOB 9.49. The largest spur is the sampler's third
   harmonic, folded to 4.70 MHz. Model, with the parameters that the CI run of cd1afe3 measured at ss_cold
   (extracted core and schematics), run again by ``doc/plots/model_spectrum.py`` on that commit's logic.

.. figure:: plots/dnl_inl.png

   DNL and INL of the model at ss_cold by code density: a ramp 1% beyond both ends of the measured full scale,
   32 samples a code, capacitor mismatch on (seed 1), noise off (``make linearity`` with the parameter file of the
   CI run of cd1afe3 at ss_cold). DNL lies within −0.12 and +0.22 LSB, INL within 0.74 LSB, and no code is missing. The S-shaped
   bow is mostly the sampler's third-order term, which alone gives about 0.6 LSB. Model.

.. figure:: plots/trim_offset.png

   Offset of the nominal extracted core against the trim code with cal low, at tt, ss_cold and ff_hot: the
   topp − topn at which the decision changes, bisected at every code to 12 uV by ``scripts/trim_transfer.py``
   (``signoff sim signoff/lonca.toml trim_transfer --corner tt,ss_cold,ff_hot --samples 0`` on commit 07924cd).
   A step must lie within 0.5 to 1.5 mV. The steps are 0.79 to 0.93 mV at tt (mean 0.86 mV), 0.52 to 0.56 mV at
   ss_cold (0.54 mV) and 1.13 to 1.32 mV at ff_hot (1.15 mV), so every transfer is monotonic and inside the
   window. The range is narrowest at ss_cold, +17.3 mV at code 0 and −16.7 mV at code 63. Extracted core, kit
   buffers from their schematics.

.. figure:: plots/decision_time.png

   Decision time of the nominal extracted core at ss_cold against the input difference, trim code 32, cal low,
   inputs behind 50 ohm and 1.9 pF as in comparator_delay, the third comparison after start
   (``signoff sim signoff/lonca.toml decision_sweep --corner ss_cold`` on commit 07924cd). Amplification starts
   0.67 ns after the falling clock edge, and the logic reads the decision at the next rising edge, 3.12 ns after
   the falling edge. At 1 mV the decision takes 1.94 ns from amplification start (2.61 ns from the falling edge),
   and leaves 0.51 ns before that edge. Within about 50 uV of the threshold the decision comes after the edge,
   so the logic reads it as undecided, which converts as 0 and is no vote during calibration. The times at
   ±100 uV differ by 50 ps, which puts the nominal core's threshold about 15 uV above zero, so +10 uV was decided
   as inp below inn.
   Extracted core, kit buffers from their schematics.

.. figure:: cdac_layout.png

   One side of the capacitor array, 101.9 um x 71.9 um, from ``layout/cdac.tcl``: 512 units of 1.5 um on a
   2.94 um pitch under one TopMetal1 sheet, the ring of dummy units, the Metal4 lanes and Metal3 buses of the bottom
   plates, and the driver row below. Drawn by ``doc/core_layout.py`` from the layout of commit 49db168.

.. figure:: sampler_layout.png

   The sampler, 78.5 um x 37.9 um, from ``layout/sampler.tcl``: the p half left of the axis and the n half right
   of it, the bootstrap capacitors at the sides, the top plates leaving at the top edge and the inputs at the
   bottom edge. Drawn by ``doc/core_layout.py`` from the layout of commit 49db168.

.. figure:: core_layout.png

   The drawn core, 53.3 um x 179.3 um, from ``layout/core.tcl`` as of commit 6cf74f8 (unchanged to db697cb),
   drawn by ``doc/core_layout.py`` on commit 0fdc49f.
