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

The figures below come from the CI run of commit 272fd87 in a clean clone (`make test`, which runs `signoff run`
on `signoff/core.toml` and `signoff/lonca.toml`). The core is extracted from its layout, the other blocks are
schematics with junction areas and estimated wire loads, and the model rows have no model to run yet. The
transient benches have no device noise.

`signoff run signoff/core.toml` ends SIGNOFF PASS: zero errors in the kit's DRC deck, an LVS match, decision_time
at every corner on the extracted core, and both planted faults caught (two gates of the pair exchanged in the
layout, which fails lvs; the delay line's capacitor four times too large in the schematic and the layout, which
fails decision_time). The core's area is 8836 um2 (53.8 um x 164.2 um).

| row | limit | tt | ss_cold | ff_hot | bench | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| decision time, 1 mV | at most 2.5 ns | 1.08 | 1.89 | 0.73 | comparator_delay | extracted core | met |
| comparator noise | at most 0.8 mV rms | 0.22 | 0.19 | 0.26 | comparator_noise (.noise estimate) | schematic pair at the extracted core's bias | met |
| offset after trim search | at most 1.5 mV | | | | comparator_offset | extracted core | not measured, open (below) |
| offset before trim (reported) | none | | | | comparator_offset | extracted core | not measured, open |
| dc linearity, eight inputs | at most 3 LSB | 1.47 | 1.29 | 2.41 | adc_dc | extracted core, schematics | met |
| power, supply and reference | at most 0.4 mW | | | | adc_dc | | not built: the routed logic's power is missing |
| SNDR near 4.9 MHz, stretch 55 dB | at least 53 dB | | | | model | model | not built |
| model against transistors | at most 1 LSB | | | | agreement | model | not built |
| calibration clocks | at most 64 | | | | logic | logic bench | not built (the co-simulated logic takes 42) |
| logic bench failures, unknown outputs after reset | 0 | | | | logic | logic bench | not built |
| setup and hold slack, route violations | at least 0 ns, 0 | | | | flow | routed logic | not built |

The offset bench runs the logic's own calibration through d_cosim on each mismatch sample's core and then
bisects the input at the code that the logic found. On the extracted core the same code measures thresholds up to
3 mV apart in different frames, so the residual leaves the bench's bracket, and the offset rows stand in
`signoff/pending`. The cause found so far is a threshold that follows the comparator's last decision by more
than 0.5 mV on the extracted core (`doc/failures.rst`). On the schematic the same bench gives 0.01 to 0.51 mV after
the search at tt (two samples).

The project's own rows come from the reviews of the plan and from the same run. The cdac and sampler stress rows
are run at 1.08 V and 1.32 V at every corner, and the table gives the worse.

| row | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| differential step, hi8 alone | -0.4 to -0.368 V | -0.390 | -0.391 | -0.389 | cdac_pair |
| differential step, lo8 alone | 0.368 to 0.4 V | 0.390 | 0.391 | 0.389 | cdac_pair |
| common-mode move, hi8 and lo8 | within 1 mV | 0.039 | 0.047 | 0.032 | cdac_pair |
| bit 8 settling to a quarter LSB | at most 2 ns | 0.68 | 0.92 | 0.59 | cdac_pair |
| sampler on-resistance, 0 to 0.8 V | at most 1000 ohm | 499 | 712 | 442 | sampler_ron |
| held difference lost on an input jump | at most 0.4 mV | 0.006 | 0.007 | 0.34 | sampler_hold |
| sampler VGS, VGD, VDS | at most 1.6 V | 1.43 | 1.48 | 1.42 | sampler_stress |
| sampler VGB (channel not inverted), VDB, VSB | at most 1.6 V | 1.43 | 1.48 | 1.42 | sampler_stress |
| comparator output held after the rising edge | at least 1 ns | 4.07 | 4.70 | 3.77 | comparator_delay (extracted) |
| comparator output cleared before the next release | at least 0.1 ns | 0.22 | 0.27 | 0.17 | comparator_delay (extracted) |
| input pair gm/gds at latch release | at least 10 | 40.9 | 53.3 | 24.9 | comparator_noise |
| N+ parts farther than 20 um from a tie (LU.b) | 0 | 0 | | | lu_b (drawn core) |
| co-simulated logic with a stand-in comparator, misses | 0 | 0 | 0 | 0 | cosim_smoke |

The measured full scale is 1.55 V p-p at tt (660.5 codes/V in adc_dc, alpha 0.97). adc_dc prints 0.129 mW of
analog supply power and 0.010 mW of reference power at tt, without the logic. The fit errors are larger than the
first cut's schematic figures (0.30, 0.43 and 0.50 LSB), which is consistent with the comparator's
decision-dependent threshold on the extracted core, and ff_hot leaves 0.6 LSB to the limit. The trim step on the extracted core is
about 0.6 mV at tt against 1.2 mV on the schematic, because ip and in each carry 24 fF of wiring. The crossings of
the supply and temperature ranges were run once on the first cut's schematics (`doc/crossings.rst`), and the
redesigned sampler's stress at the crossings afterwards.

The CI run took 25.4 minutes of wall time and 191 CPU-minutes on eight cores, in a clean clone with an empty HOME.
The build (netlists, the co-simulation library and the layout) takes under two minutes. Of `signoff run` on the
converter (25 minutes), the three adc_dc runs take about 13 minutes each and start first, and the 60 runs of
comparator_offset take about 2.8 CPU-minutes each, against the plan's one. The core's configuration (DRC, LVS,
three comparator_delay runs and two faults) runs beside it in about five minutes.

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
| `doc/` | design review, logic, layout and crossings documents, failure log, and the layout picture with its script |
| `design/gen/` | the script that writes the cdac schematic, a regular array; the schematic says so |
| `crossings/` | the configuration of the crossings and its make rules |
| `signoff/` | the configurations, the locked rows and the pending list |
