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
emptied while the pre-amplifier is reset, so the latch keeps no memory of the last decision. The offset trim is a
6-bit array of PMOS gate capacitors (fingers of 0.3 um x 0.18 um) on ip (code) and in (complement and one fixed
unit), so code 32 is balanced. While cal is high, one more unit on in shifts the
threshold by half a trim step, so the search leaves a residual centred on zero.

The comparator, trim and phase generator form the core, which is drawn by `layout/core.tcl` (Magic) with a
common-centroid input pair, mirrored ip and in, and the trim's capacitors beside the pair's drains
(`doc/layout.rst`). Every bench that holds the core simulates its extracted netlist (capacitance only).

![core layout](doc/core_layout.png)

The logic (`rtl/lonca_sar.sv`, described in `doc/logic.rst`) releases reset through a synchroniser, shorts the top
plates, runs the trim search with five votes per bit on the transistors, and converts in frames of 16 clocks. In
ngspice it runs through d_cosim on a Verilator build, and every line to the analog blocks passes through a kit
sg13g2_buf_2.

## Results

The figures below come from the CI run of commit 7c87ea8 in a clean clone (`make test`, which runs `signoff run`
on `signoff/core.toml` and `signoff/lonca.toml`). `make signoff` on commit a9443c1, with adc_dc at reltol=1e-4,
gave the same values to the last printed digit. The core is extracted from its layout, the
other blocks are schematics with junction areas and estimated wire loads, and the model rows have no model to run
yet. The transient benches have no device noise.

`signoff run signoff/core.toml` ends SIGNOFF PASS: zero errors in the kit's DRC deck, an LVS match, decision_time
at every corner on the extracted core, and both planted faults caught (two gates of the pair exchanged in the
layout, which fails lvs; the delay line's capacitor four times too large in the schematic and the layout, which
fails decision_time). The core's area is 8445 um2. `signoff run signoff/lonca.toml` ends
SIGNOFF OPEN: every row that fails stands in `signoff/pending` with its reason.

| row | limit | tt | ss_cold | ff_hot | bench | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| decision time, 1 mV | at most 2.5 ns | 1.12 | 1.96 | 0.78 | comparator_delay | extracted core | met |
| comparator noise | at most 0.8 mV rms | 0.21 | 0.18 | 0.25 | comparator_noise (.noise estimate) | schematic pair at the extracted core's bias | met |
| offset after trim search, worst of 20 samples | at most 1.5 mV | 0.51 | 0.29 | 0.52 | comparator_offset | extracted core | met |
| offset before trim, worst of 20 (reported) | none | 4.45 | 4.45 | 4.92 | comparator_offset | extracted core | reported |
| dc linearity, eight inputs | at most 3 LSB | 0.37 | 0.48 | 0.17 | adc_dc | extracted core, schematics | met |
| power, supply and reference | at most 0.4 mW | | | | adc_dc | | not built: the routed logic's power is missing |
| SNDR near 4.9 MHz, stretch 55 dB | at least 53 dB | | | | model | model | not built |
| model against transistors | at most 1 LSB | | | | agreement | model | not built |
| calibration clocks | at most 64 | | | | logic | logic bench | not built (the co-simulated logic takes 42) |
| logic bench failures, unknown outputs after reset | 0 | | | | logic | logic bench | not built |
| setup and hold slack, route violations | at least 0 ns, 0 | | | | flow | routed logic | not built |

The offset bench runs the logic's own calibration through d_cosim on each mismatch sample's core and then
bisects the input at the code that the logic found, at its neighbour, at 32, 0 and 63 (`doc/trim.rst`). The
first drawn core's threshold followed its last decision by more than 0.5 mV, because the hold stage was cleared
inside the amplification window and the latch's inner nodes were not reset; both are mended (`doc/failures.rst`).
The search reads its votes at the rising edge, and at ss_cold a vote 0.23 mV from the threshold was still
resolving there and counted as drop, so the search ended one code low in 7 of 20 samples. The cross-coupled
latch devices were widened from 1 um to 2 um, which took the decision time at ss_cold from 2.07 ns to 1.96 ns
and left no residual over 0.54 of the step. The bench runs at reltol=3e-4: with ngspice's default of 1e-3 the
thresholds at ff_hot followed the decisions before them by up to 0.75 mV, which is where the earlier ff_hot
steps of 0.30, 1.55 and 1.63 mV came from. Two ff_hot decks stopped on their time step and were rerun at
reltol=1e-4.

The project's own rows come from the reviews of the plan and from the same run. The cdac and sampler stress rows
are run at 1.08 V and 1.32 V at every corner, and the table gives the worse.

| row | limit | tt | ss_cold | ff_hot | bench | status |
| --- | --- | --- | --- | --- | --- | --- |
| differential step, hi8 alone | -0.4 to -0.368 V | -0.390 | -0.391 | -0.389 | cdac_pair (schematic) | met |
| differential step, lo8 alone | 0.368 to 0.4 V | 0.390 | 0.391 | 0.389 | cdac_pair (schematic) | met |
| common-mode move, hi8 and lo8 | within 1 mV | 0.039 | 0.047 | 0.032 | cdac_pair (schematic) | met |
| bit 8 settling to a quarter LSB | at most 2 ns | 0.68 | 0.92 | 0.59 | cdac_pair (schematic) | met |
| sampler on-resistance, 0 to 0.8 V | at most 1000 ohm | 499 | 712 | 442 | sampler_ron (schematic) | met |
| held difference lost on an input jump | at most 0.4 mV | 0.006 | 0.007 | 0.34 | sampler_hold (schematic) | met |
| sampler VGS, VGD, VDS | at most 1.6 V | 1.43 | 1.48 | 1.42 | sampler_stress (schematic) | met |
| sampler VGB (channel not inverted), VDB, VSB | at most 1.6 V | 1.43 | 1.48 | 1.42 | sampler_stress (schematic) | met |
| comparator output held after the rising edge | at least 1 ns | 1.82 | 2.73 | 1.41 | comparator_delay (extracted) | met |
| comparator output cleared before the next release | at least 0.1 ns | 2.50 | 2.28 | 2.57 | comparator_delay (extracted) | met |
| input pair gm/gds at latch release | at least 10 | 32.7 | 48.7 | 14.9 | comparator_noise (schematic pair at the extracted bias) | met |
| residual over the step at the found code, worst of 20 | at most 0.6 | 0.53 | 0.54 | 0.44 | comparator_offset (extracted) | met |
| trim step at the found code, range of 20 | 0.5 to 1.5 mV | 0.77 to 0.97 | 0.42 to 0.63 | 1.08 to 1.32 | comparator_offset (extracted) | missed at ss_cold in 1 sample, open |
| N+ parts farther than 20 um from a tie (LU.b) | 0 | 0 | | | lu_b (drawn core) | met |
| co-simulated logic with a stand-in comparator, misses | 0 | 0 | 0 | 0 | cosim_smoke (logic and kit buffers) | met |

The measured full scale is 1.55 V p-p at tt (658.9 codes/V in adc_dc). adc_dc prints 0.183 mW of analog supply
power and 0.010 mW of reference power at tt without the logic (0.132 and 0.243 mW of supply power at ss_cold and
ff_hot), against 0.178 mW with the 1 um latch and 0.129 mW with the first drawn core; the share of the wider
tail, the reset of the latch's inner nodes, the slower clear edges and the wider latch in that rise has not been
separated. The trim's fingers were lengthened from 0.15 um to 0.18 um and the pre-amplifier's tail widened from
8 um to 9 um on the drawn core, which took the step from 0.57 mV to about 0.87 mV at tt; its mean step still
grows 2.1 times from ss_cold to ff_hot, and the 31 to 32 carry at ss_cold fell to 0.42 mV in one sample, so the
step row stays open (`doc/trim.rst`). The crossings of the supply and temperature ranges were run on the first
cut's schematics, and again on the drawn core with the 2 um latch, where every row was met by the block benches,
by adc_dc at the slowest crossing and by 20 mismatch samples of comparator_offset at ff_wcs_hot
(`doc/crossings.rst`).

The CI run of commit 7c87ea8 took 27.0 minutes of wall time on eight cores, in a clean clone with an empty
HOME, and its simulations took 211 CPU-minutes. The build (netlists, the co-simulation library and the layout)
and the tests take under a minute. Of `signoff run` on the converter (26.7 minutes), the three adc_dc runs start
first and take 10.7 to 11.3 minutes each at reltol=3e-4, the 60 runs of comparator_offset take 146 s each on
average (118 to 279 s, the two longest being those rerun at reltol=1e-4), against the plan's one CPU-minute, and
the six sampler_stress runs, which start first among the project's rows, take 3.3 to 3.6 minutes each and end
the run. The core's configuration (DRC, LVS, three comparator_delay runs and two faults) runs beside it in about
four minutes. `make signoff` on commit a9443c1, with adc_dc at reltol=1e-4 (13.5 to 14.5 minutes each) and the
stress runs last, took 28.8 minutes for the converter.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, which the project
needs and does not contain. `signoff run signoff/lonca.toml` simulates every bench at the typical, slow-cold and
fast-hot corners and holds each figure to the specification's rows, which are copied unchanged from the locked
limits file. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the
run ends SIGNOFF OPEN, and that list gives the reason for each.

## Building and testing

| command | what it does |
| --- | --- |
| `make` | netlists the xschem cells, builds the co-simulation library of the logic and the core's layout, and converts the eight dc inputs at tt |
| `make layout` | draws the core with Magic into `build/layout/core.gds` |
| `make test` | unit tests of the measurements, the RTL smoke test, the pending list, and `signoff run` on both configurations (what CI runs) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `signoff sim signoff/lonca.toml BENCH --corner tt` | one bench at one corner |

CI runs `.ci/run`, which installs pytest and calls `make test`. The tools it uses (ngspice 45, xschem, Verilator,
Icarus Verilog, Magic, KLayout and signoff) and the IHP SG13G2 PDK under `$PDK_ROOT` come with the design
machine.

## Layout of the sources

| path | contents |
| --- | --- |
| `design/*.sch` | leaf cells as xschem schematics: sampler, comparator, trim and phasegen drawn by hand, cdac written by `design/gen/cdac.py` |
| `design/core.spice`, `design/lonca_analog.spice` | hand-written SPICE levels above the leaf cells |
| `design/lonca_logic.spice` | the logic as seen from ngspice: d_cosim with bridges and kit buffers |
| `design/comparator_loads.spice` | estimated wire loads of the comparator's port nets, for the schematic comparator in comparator_noise |
| `layout/` | `core.tcl`, the Magic script that draws the core, and its make rules |
| `rtl/` | `lonca_sar.sv`, the state machine, its co-simulation wrapper and build |
| `benches/` | ngspice decks, the logic-driven offset bench and the half-step sign bench |
| `scripts/` | the straight-line fit used by adc_dc, the LU.b measurement and the trim's transfer |
| `tests/` | unit tests and the project's test inputs (`tests/cases/`) |
| `doc/` | design review, logic, layout, trim and crossings documents, failure log, and the layout picture with its script |
| `design/gen/` | the script that writes the cdac schematic, a regular array; the schematic says so |
| `crossings/` | the configuration of the crossings and its make rules |
| `signoff/` | the configurations, the locked rows and the pending list |
