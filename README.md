# Lonca

Lonca is a 10-bit, 10 MS/s differential successive-approximation ADC hard macro for IHP SG13G2 on a 1.2 V core
(sg13_lv devices), made for a wearable biopotential recorder that multiplexes many electrode channels into one
converter. A conversion takes 16 cycles of a 160 MHz clock, six of tracking and ten bit cycles. Each time reset
is released, the converter's own logic searches a 6-bit capacitive trim of the comparator's offset, on the
transistors.

```
 vinp ──┐                      ┌── cdac p ── 17 drivers ──┐
        ├─ sampler ── topp ────┤                          ├── vrefp (0.8 V), vrefn (0 V)
 vinn ──┘  (+ cal short) topn ─┼── cdac n ── 17 drivers ──┘
                               │            ▲ hi[8:0], lo[8:0]
                               └─ core: comparator + trim + phasegen ─ outp/outn ─┐
                                          ▲ trim[5:0], cal, comp_en, clk          │
                                          └──────────── lonca_sar (SystemVerilog) ◄┘
                                                         sample, cal, data[9:0], valid, cal_done
```

## Design

Both inputs are sampled on the top plates of two binary-weighted arrays of 1.5 um x 1.5 um cap_cmim units (512 a
side, 1.85 pF) while every bottom plate rests. Bits 8 to 1 are split into two halves, one resting on vrefp with an
inverting driver and one resting on vrefn with a non-inverting driver, and every hi and lo line rests low. A
decision moves one half of each array in opposite directions, so the comparator always works at the sampled common
mode of 0.4 V. The samplers are transmission gates whose NMOS gate is bootstrapped to vdd above the input, whose
PMOS well follows the input only while tracking, and whose half-size dummies sit on the top-plate side. The
device that discharges the boosted gate sits in an isolated p-well (the kit's isolbox) with its bulk on its own
source, and the bootstrap capacitor's bottom plate is held near ground and follows the input slowly, so every
sampler device stays inside the kit's 1.6 V limits.

The comparator is a two-phase dynamic comparator. A PMOS pair in moderate inversion integrates onto ip and in,
which rest at ground, with its tail current mirrored from a branch set by a kit rppd resistor that the amplify
phase switches on. The bias is not self-biased and needs no start-up circuit, and the design has no feedback
amplifier, so no stability or start-up row applies. A double-tail latch is released after a window set by a delay
line that is fed from the same tail bias, so the window tracks C/I. A NAND hold stage keeps the decision from the
latch through the next rising edge of clk and is cleared in reset, after the delay line has been reset, so that its
outputs never move while the next comparison amplifies. The nodes between the latch and its input devices are
shorted together by a transmission gate while the pre-amplifier is reset, so the latch keeps no memory of the last
decision, and the core held in reset draws only leakage. The offset trim is a
6-bit array of PMOS gate capacitors (fingers of 0.3 um x 0.18 um) on ip (code) and in (complement and one fixed
unit), so code 32 is balanced. While cal is high, one more unit on in shifts the
threshold by half a trim step, so the search leaves a residual centred on zero.

Every analog block is drawn in Magic by one Tcl script (`doc/layout.rst`). The comparator, trim and phase
generator form the core (`layout/core.tcl`), with a common-centroid input pair, mirrored ip and in, and the trim's
capacitors beside the pair's drains. One side of the capacitor array is one cell (`layout/cdac.tcl`), with its
512 units on a 2.94 um pitch under one TopMetal1 sheet, every group of two or more units point-symmetric about the
array's centre, a ring of dummy units on vss, and the 17 drivers in a row along one edge. The n side is the same
cell placed mirrored. The sampler (`layout/sampler.tcl`) holds both bootstrapped gates with their dummies, the
calibration short and the two isolated p-wells, its p and n halves mirror images, with the inputs and the top
plates on opposite edges. An off copy of each switch from the opposite input on each top plate cancels the
coupling from the inputs that the extraction shows. Every bench simulates the drawn blocks from their extracted
netlists (capacitance only). The converter's benches take Magic's extraction with the parallel transistor fingers
of each device and the parallel MIM units of each group as copies of one instance (`make extracted`,
`scripts/merge_devices.py`), while each block's own configuration takes Magic's netlist as it is.

![core layout](doc/core_layout.png)

![array layout](doc/cdac_layout.png)

![sampler layout](doc/sampler_layout.png)

The logic (`rtl/lonca_sar.sv`, described in `doc/logic.rst`) releases reset through a synchroniser, shorts the top
plates, runs the trim search with five votes per bit on the transistors, and converts in frames of 16 clocks.
Each comparison is taken by exactly one flop: hi[k] in conversion, with lo[k] decoded from it and the line's
moved flop, and a vote pair in calibration, whose vote the score adds one clock later, so calibration takes 43
clocks. Every register but the four of the Gray-coded frame counter sits behind one of the kit's clock-gate cells
(sg13g2_lgcp_1). In ngspice the logic runs through d_cosim on a Verilator build, and every line to the analog
blocks passes through a kit sg13g2_buf_2. The kit's stock OpenROAD flow routes it with an SDC whose comparator
input delays and line output delays come from the extracted core's and the arrays' measured times, and an
OpenSTA step gives its power at tt with the typical Liberty and a VCD of conversion frames.

A real-number model (`model/lonca_model.sv`, described in `doc/model.rst`) runs the same `lonca_sar` in Icarus
Verilog against the equations of the sampler, the two arrays and the comparator with its trim. Its parameters are
measured at each corner by block runs of the transistor circuits (`benches/model_blocks.py`): the held
difference's gain and offset from DC inputs on the assembled converter, the weight of every hi and lo line from
single moves after a zero sample, the sampler's distortion and delay while it tracks a 4.9 MHz sine, the
extracted core's thresholds at the trim codes, its noise and its undecided band. The model converts 4096 samples
of a coherent sine for the SNDR, and the same eight DC inputs as the transistors for the agreement.

## Results

The figures below come from the CI run of commit 49db168 in a clean clone (`make test`, which runs the logic's
flow and then `signoff run` on the four configurations). The core, the two arrays and the sampler are simulated
from their extracted layouts (capacitance only), the kit's buffer cells from their netlists, and the SNDR and
agreement rows come from the model with parameters measured in that run. The logic's rows come from its bench
around the model in Icarus and from its routed netlist. The transient benches have no device noise. Beside each
figure, in brackets, is its value with the arrays and sampler as schematics with estimated wire loads (CI run of
cd1afe3). `doc/datasheet.rst` gives the same figures as a reference manual, with power by block, area and plots.

All four configurations end SIGNOFF PASS. `signoff/lonca.toml` meets all 32 of its row items and catches its two
planted faults (the sampler's bootstrap capacitors at a tenth of their area in the schematic and the layout, which
takes the model's SNDR to 34.7 dB at ss_cold; the calibration's votes counted with comp_p and comp_n exchanged,
which leaves 8 of the logic bench's checks failing). Each drawn block's configuration finds zero errors in the kit's
DRC deck, an LVS match, its rows met on its extracted netlist and its layout fault caught by LVS: the core (with
its delay and idle-current faults), one side of the array (one unit of bit 8's half A wired to half B) and the
sampler (the gates of its top-plate dummies drawn on the track line). `signoff/pending` keeps only items of the
project's own, none of which is a row.

| row | limit | tt | ss_cold | ff_hot | bench | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| decision time, 1 mV | at most 2.5 ns | 1.13 (1.13) | 1.94 (1.94) | 0.79 (0.79) | comparator_delay | extracted core | met |
| comparator noise | at most 0.8 mV rms | 0.21 (0.21) | 0.18 (0.18) | 0.25 (0.25) | comparator_noise (.noise estimate) | schematic pair at the extracted core's bias | met |
| offset after trim search, worst of 20 samples | at most 1.5 mV | 0.38 (0.38) | 0.29 (0.29) | 0.49 (0.49) | comparator_offset | extracted core | met |
| offset before trim, worst of 20 (reported) | none | 5.37 (5.37) | 3.55 (3.55) | 7.22 (7.22) | comparator_offset | extracted core | reported |
| dc linearity, eight inputs | at most 3 LSB | 0.86 (0.37) | 0.90 (0.48) | 0.69 (0.44) | adc_dc | extracted blocks | met |
| power, supply, reference and logic | at most 0.4 mW | 0.355 (0.346) | | | adc_dc and flow | transistors (0.147 mW) and routed logic (0.208 mW, typical Liberty) | met |
| SNDR near 4.9 MHz (stretch 55 dB, also met) | at least 53 dB | 59.14 (59.47) | 58.85 (58.86) | 57.12 (59.48) | model | model, parameters from block runs on the extracted blocks | met |
| model against transistors, eight DC inputs | at most 1 LSB | 1 (1) | 0 (1) | 0 (1) | agreement | model against the extracted blocks | met |
| calibration clocks | at most 64 | 43 | | | logic | logic bench, RTL in the model | met |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic | logic bench and reset test, Icarus | met |
| setup and hold slack (slow and fast Liberty, 5% derate) | at least 0 ns | 0.052, 0.029 | | | flow | routed logic | met |
| route violations | 0 | 0 | | | flow | routed logic | met |

The drawn blocks move the figures that depend on the arrays and the sampler. The DC fit error roughly doubles
but stays below 1 LSB. At ff_hot the SNDR falls by 2.4 dB to 57.12 dB with an SFDR of 62.0 dB, while the model's
error terms estimate 59.3 dB, so a spur that the terms leave out (their DAC term is the kit's random mismatch, not
the measured weights) sets it there. This was not analysed further. The model bench prints each error term with
the SNDR. The agreement bench found the same trim code (32) on the transistors and in the model at every corner.
Outside CI, one coherent sine of 64 frames at 4.84 MHz gave codes within 1 LSB of the transistors' at tt and
ss_cold once the model's tracking took the sampler's gain at that frequency (`make sine-agreement` on the schematic
arrays and sampler with the extracted core, `doc/model.rst`). It was not repeated on the drawn blocks.

The offset bench runs the logic's own calibration through d_cosim on each mismatch sample's core and then
bisects the input at the code that the logic found, at its neighbour and at 32, in brackets set by what the run has
already measured, and at 0 and 63 coarsely (`doc/trim.rst`). The trim step at the found code lies within 0.5 to
1.5 mV in all 60 samples, though at ss_cold with 0.02 mV to spare.

The logic takes each comparison in exactly one flop. The flow bench traces the routed netlist from comp_p and
comp_n and finds 12 flops (the nine hi flops, D0 and the vote pair). Its worst setup path is comp_n to hi[0] at
the slow corner, with the comparator's input delay of 5.75 ns, the latest 1 mV decision at ss_cold on the extracted
core. The logic's 0.208 mW comes from OpenSTA with the typical Liberty and the activity of 32 conversion frames;
OpenSTA adds a flop's unconditional clock-pin entry to its state-dependent ones, which about doubles a flop's
figure (`doc/logic.rst`), and the figure is kept as it is. On the kit's transistor cells with the routed wire
capacitance the same netlist draws 0.141 mW over two conversion frames at tt (`make logic-power` on commit
7782c8a), so the row keeps OpenSTA's larger figure. Before clock gating and the Gray-coded frame counter
the logic drew 0.338 mW (`doc/failures.rst`).

The project's own rows come from the reviews of the plan and from the same run. The stress rows and the array's
rows are run at 1.08 V and 1.32 V at every corner, and the table gives the worse.

| row | limit | tt | ss_cold | ff_hot | bench | status |
| --- | --- | --- | --- | --- | --- | --- |
| differential step, hi8 alone | -0.4 to -0.368 V | -0.383 (-0.390) | -0.384 (-0.391) | -0.381 (-0.389) | cdac_pair (extracted arrays alone, signoff/cdac.toml) | met |
| differential step, lo8 alone | 0.368 to 0.4 V | 0.383 (0.390) | 0.384 (0.391) | 0.381 (0.389) | cdac_pair (extracted arrays alone) | met |
| common-mode move, hi8 and lo8 | within 1 mV | 0.20 (0.039) | 0.19 (0.047) | 0.22 (0.032) | cdac_pair (extracted arrays alone) | met |
| bit 8 settling to a quarter LSB | at most 2 ns | 0.84 (0.68) | 1.31 (0.92) | 0.70 (0.59) | cdac_pair (extracted arrays alone) | met |
| top-plate capacitance to anything but the active bottom plates | at most 4% of Cdac | 1.55 | 1.42 | 1.71 | cdac_top (extracted array) | met |
| largest centroid offset of a group of two or more units | at most 0.5 pitch | 0 | | | centroid (drawn array) | met |
| array area, one side | at most 8000 um2 | 7330 | | | signoff's area figure | met |
| top plates 2.8 ns after hi8 rises with a 0.3 ns pulse on lo8, against hi8 alone | at most 0.25 LSB | 2.4e-6 (7e-7) | 5.7e-4 (7e-7) | 9.6e-6 (1.3e-5) | cdac_glitch (extracted arrays) | met |
| kit buffer and driver, line edge to plate move | at most 0.45 ns | 0.24 (0.27) | 0.39 (0.42) | 0.17 (0.18) | cdac_glitch (extracted arrays) | met |
| sampler on-resistance, 0 to 0.8 V | at most 1000 ohm | 527 (499) | 785 (712) | 455 (442) | sampler_ron (extracted sampler, signoff/sampler.toml) | met |
| held difference lost on an input jump | at most 0.4 mV | 0.12 (0.006) | 0.11 (0.007) | 0.22 (0.34) | sampler_hold (extracted sampler) | met |
| sampler's capacitance on each top plate while holding | at most 37 fF (2% of Cdac) | 26.7 | 27.0 | 26.4 | sampler_top_cap (extracted sampler) | met |
| sampler area | at most 3000 um2 | 2978 | | | signoff's area figure | met |
| isolated p-wells and guard devices inside them | exactly 2 and 2 | 2, 2 | | | isolated_well (drawn sampler) | met |
| sampler VGS, VGD, VDS | at most 1.6 V | 1.43 (1.43) | 1.44 (1.48) | 1.41 (1.42) | sampler_stress (extracted sampler) | met |
| sampler VGB (channel not inverted), VDB, VSB | at most 1.6 V | 1.43 (1.43) | 1.44 (1.48) | 1.41 (1.42) | sampler_stress (extracted sampler) | met |
| comparator output held after the rising edge (the SDC's minimum input delay) | at least 1.35 ns | 1.80 | 2.66 | 1.40 | comparator_delay (extracted) | met |
| 1 mV decision after the falling edge (the SDC's maximum input delay less half a period) | at most 2.625 ns | 1.53 | 2.60 | 1.07 | comparator_delay (extracted) | met |
| start of amplification after the falling edge | at least 0.6 ns | | 0.66 | | comparator_delay (extracted) | met |
| comparator output cleared before the next release | at least 0.1 ns | 2.53 | 2.35 | 2.58 | comparator_delay (extracted) | met |
| core supply current held in reset | at most 1 uA | 0.0043 | 0.0002 | 0.20 | core_idle (extracted, signoff/core.toml) | met |
| input pair gm/gds at latch release | at least 10 | 35.2 | 50.1 | 17.6 | comparator_noise (schematic pair at the extracted bias) | met |
| residual over the step at the found code, worst of 20 | at most 0.6 | 0.48 | 0.56 | 0.47 | comparator_offset (extracted) | met |
| trim step at the found code, range of 20 | 0.5 to 1.5 mV | 0.72 to 1.05 | 0.52 to 0.56 | 1.05 to 1.28 | comparator_offset (extracted) | met |
| N+ parts farther than 20 um from a tie (LU.b) | 0 | 0 | | | lu_b (drawn core, array and sampler) | met |
| co-simulated logic with a stand-in comparator, misses | 0 | 0 | 0 | 0 | cosim_smoke (logic and kit buffers) | met |
| flops that take a comparison on the routed logic | exactly 12 | 12 | | | flow (routed logic) | met |

The arrays' steps now carry the sampler's and comparator's top-plate loads as fixed capacitors, so their α of
0.957 is the array's own, and the model's block runs measure α on the assembled converter: 0.956, 0.959 and
0.951 at tt, ss_cold and ff_hot (0.970, 0.973 and 0.967 with the schematic blocks). The measured full scale is
1.534 V p-p at tt (668.2 codes/V in adc_dc), against 1.553 V with the schematic blocks. adc_dc prints 0.147 mW of
analog power at tt, of which 0.018 mW is reference power (0.138 and 0.010 mW with the schematic blocks). The
reference power nearly doubles with the drawn arrays, whose extraction adds 926 fF of wiring a side, and it was
not broken down further. The trim's mean step still grows about
twofold from ss_cold to ff_hot, because it follows the pair's I/gm (`doc/trim.rst`). Each block's shortest bench ran once at the
five crossings of the supply, temperature and passive ranges on the drawn blocks (`make crossings` on commit
570c4d6, `doc/crossings.rst`). Every row held there but comparator_amplify_start, which is held at ss_cold only
and read 0.28 to 0.40 ns at the three fast or high-supply crossings, where the line timing it protects was not
measured. It is listed there.

The clean-clone CI run of commit 49db168, on eight cores with an empty HOME, took 41.3 minutes of wall time and
266 CPU-minutes, against the budget of 30 minutes and 200 CPU-minutes, so the budget is not met and stands in
`signoff/pending`. The build (netlists, the co-simulation library, the three layouts and their merged
extractions), the unit tests and the logic bench, with the logic's flow beside them, took 2.3 minutes before
signoff started. The converter's rows took 30.8 minutes and its two planted faults 8.2 minutes after them, while
the drawn blocks' configurations ran beside the rows in 10.6 minutes. Of the runs, the three agreement runs took
about 14.5 minutes each, the three model runs 8.5 to 11.6 minutes, the three adc_dc runs 9.1 to 10.1 minutes,
the 60 comparator_offset runs 1.6 minutes each on average, the six sampler_stress runs 4.7 minutes, and every
other bench about a minute a run or less. The same machine ran one sample of the unchanged offset bench in 94 s
alone, against 66 to 71 s on average in the CI runs of cd1afe3 and 1c202fc, which took 26.1 and 28.3 minutes and
170 and 185 CPU-minutes. A clean-clone run of commit 1dd5252, with the drawn blocks' configurations moved after the
converter's rows, took 45.3 minutes and 298 CPU-minutes, and that move was reverted. The run of commit 18f47fa,
with the Makefile of 49db168 again, took 43.3 minutes and 285 CPU-minutes. The three runs gave the same value for
every row. The tries at the budget are in `doc/failures.rst` (CI budget).

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, which the project
needs and does not contain. `signoff run signoff/lonca.toml` simulates every bench at the typical, slow-cold and
fast-hot corners and holds each figure to the specification's rows, which are copied unchanged from the locked
limits file. Each drawn block has a configuration of its own (`signoff/core.toml`, `signoff/cdac.toml`,
`signoff/sampler.toml`) with the kit's DRC, an LVS match and the block's own rows on its extracted netlist. Only a
run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the
run ends SIGNOFF OPEN, and that list gives the reason for each.

## Building and testing

| command | what it does |
| --- | --- |
| `make` | netlists the xschem cells, builds the co-simulation library of the logic and the drawn blocks' layouts and extractions, routes the logic, and converts the eight dc inputs at tt |
| `make flow` | the logic's VCD of conversion frames, its stock OpenROAD flow with the slow and fast Liberty, and its power at tt (`build/flow`) |
| `make logic-bench` | a Verilator lint of the logic, its self-checking bench around the model and its reset test |
| `make layout` | draws the core, one side of the array and the sampler with Magic into `build/layout/core.gds`, `cdac.gds` and `sampler.gds` |
| `make extracted` | extracts the drawn blocks and writes the netlists with merged fingers and MIM units that the converter's benches simulate |
| `make test` | the flow beside the unit tests and the logic bench, the pending list, and `signoff run` on the four configurations (what CI runs) |
| `make crossings` | each block's shortest bench at the crossings of the ranges on the drawn blocks, outside CI (`doc/crossings.rst`) |
| `make linearity` | the model's DNL and INL by code density with the parameters of a model run at ss_cold, outside CI (`doc/model.rst`) |
| `make sine-agreement` | one coherent sine of 64 frames on the transistors and in the model at tt and ss_cold, compared code by code, outside CI (Real-number model, Sine comparison) |
| `make logic-power` | the routed logic on the kit's transistor cells with its wire capacitance at tt, over calibration and two frames, outside CI (Logic, Power on the transistors) |
| `signoff sim signoff/lonca.toml BENCH --corner tt` | one bench at one corner |

CI runs `.ci/run`, which installs pytest and calls `make test`. The tools it uses (ngspice 45, xschem, Verilator,
Icarus Verilog, Yosys, OpenROAD, OpenSTA, Magic, KLayout and signoff), the stock OpenROAD flow under
`$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT` come with the design machine.

## Layout of the sources

| path | contents |
| --- | --- |
| `design/*.sch` | leaf cells as xschem schematics: sampler, comparator, trim and phasegen drawn by hand, cdac written by `design/gen/cdac.py` |
| `design/core.spice`, `design/lonca_analog.spice` | hand-written SPICE levels above the leaf cells |
| `design/lonca_logic.spice` | the logic as seen from ngspice: d_cosim with bridges and kit buffers |
| `design/comparator_loads.spice` | estimated wire loads of the comparator's port nets, for the schematic comparator in comparator_noise |
| `layout/` | `core.tcl`, `cdac.tcl` and `sampler.tcl`, the Magic scripts that draw the core, one side of the array and the sampler, and their make rules |
| `rtl/` | `lonca_sar.sv`, the state machine, its co-simulation wrapper and build, and the simulation model of the kit's clock gate |
| `flow/` | the logic's flow settings, SDC, run script, VCD testbench and power step |
| `benches/` | ngspice decks, the logic-driven offset bench, the half-step sign bench, the model's block runs, the model, agreement and sine comparison benches, the logic and flow benches, the logic's transistor power, and the datasheet's decision sweep and power by block |
| `model/` | the real-number model and its testbench |
| `scripts/` | the straight-line fit used by adc_dc, the LU.b measurement, the array's centroids and top-plate parasitic, the sampler's isolated p-wells, the trim's transfer, the finger and unit merge, the model's runner, the SNDR scorer, the linearity and the routed logic's SPICE netlist |
| `tests/` | unit tests, the logic bench and reset test (`tests/rtl/`), the planted faults (`tests/faults/`) and the project's test inputs (`tests/cases/`) |
| `doc/` | the datasheet, design review, logic, layout, trim, model and crossings documents, failure log, the layout pictures with their script, and the datasheet's plots with theirs (`doc/plots/`) |
| `design/gen/` | the script that writes the cdac schematic, a regular array; the schematic says so |
| `benches/gen/` | the script that writes the decision sweep's deck, 18 cores that differ only in their input; the deck says so |
| `crossings/` | the crossings' corners, the configurations that add them to the converter's, the array's and the sampler's, and their make rules |
| `signoff/` | the configurations, the locked rows and the pending list |
