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
PMOS well follows the input only while tracking, and whose half-size dummies sit on the top-plate side.

The comparator is a two-phase dynamic comparator. A PMOS pair in moderate inversion integrates onto ip and in,
which rest at ground, with its tail current mirrored from a branch set by a kit rppd resistor that the amplify
phase switches on. The bias is not self-biased and needs no start-up circuit, and the design has no feedback
amplifier, so no stability or start-up row applies. A double-tail latch is released after a window set by a delay
line that is fed from the same tail bias, so the window tracks C/I. A NAND hold stage keeps the decision from the
latch until the next falling edge of clk. The offset trim is a 6-bit array of PMOS gate capacitors on ip (code) and
in (complement and one fixed unit), so code 32 is balanced. While cal is high, one more unit on in shifts the
threshold by half a trim step, so the search leaves a residual centred on zero.

The logic (`rtl/lonca_sar.sv`, described in `doc/logic.rst`) releases reset through a synchroniser, shorts the top
plates, runs the trim search with five votes per bit on the transistors, and converts in frames of 16 clocks. In
ngspice it runs through d_cosim on a Verilator build, and every line to the analog blocks passes through a kit
sg13g2_buf_2.

## Results

All figures below come from `signoff run signoff/lonca.toml` (the run that `make test` and CI make), on
schematics with junction areas and estimated wire loads. No block is drawn yet, so no figure is extracted, and
the model rows have no model to run. The transient benches have no device noise. The offset rows hold 20 mismatch
samples at each corner, and the table gives the worst.

| row | limit | tt | ss_cold | ff_hot | bench | source | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| decision time, 1 mV | at most 2.5 ns | 1.15 | 2.07 | 0.77 | comparator_delay | schematic | met on the schematic, extraction open |
| offset after trim search | at most 1.5 mV | 0.86 | 0.30 | 1.42 | comparator_offset | schematic | met on the schematic, extraction open |
| offset before trim (reported) | none | 5.04 | 5.04 | 6.45 | comparator_offset | schematic | reported |
| comparator noise | at most 0.8 mV rms | 0.27 | 0.21 | 0.34 | comparator_noise (.noise estimate) | schematic | met |
| dc linearity, eight inputs | at most 3 LSB | 0.30 | 0.43 | 0.50 | adc_dc | schematic | met |
| power, supply and reference | at most 0.4 mW | 0.074 without logic | 0.057 without logic | 0.097 without logic | adc_dc | schematic | not met: the routed logic's power is missing |
| SNDR near 4.9 MHz | at least 53 dB | | | | model | model | not built |
| SNDR stretch | at least 55 dB | | | | model | model | not built |
| model against transistors | at most 1 LSB | | | | agreement | model | not built |
| calibration clocks | at most 64 | 42 in adc_dc | | | logic | logic bench | not built |
| logic bench failures, unknown outputs after reset | 0 | | | | logic | logic bench | not built |
| setup and hold slack, route violations | at least 0 ns, 0 | | | | flow | routed logic | not built |

The project's own rows come from the reviews of the plan and from the same run.

| row | limit | tt | ss_cold | ff_hot | bench |
| --- | --- | --- | --- | --- | --- |
| differential step, hi8 alone | -0.4 to -0.368 V | -0.390 | -0.391 | -0.389 | cdac_pair |
| differential step, lo8 alone | 0.368 to 0.4 V | 0.390 | 0.391 | 0.389 | cdac_pair |
| common-mode move, hi8 and lo8 | within 1 mV | 0.033 | 0.047 | 0.028 | cdac_pair |
| bit 8 settling to a quarter LSB | at most 2 ns | 0.60 | 0.92 | 0.50 | cdac_pair |
| sampler on-resistance, 0 to 0.8 V | at most 1000 ohm | 508 | 733 | 448 | sampler_ron |
| held difference lost on an input jump | at most 0.4 mV | 0.006 | 0.006 | 0.34 | sampler_hold |
| comparator output held after the rising edge | at least 1 ns | 3.48 | 3.69 | 3.38 | comparator_delay |
| comparator output cleared before the next release | at least 0.1 ns | 0.66 | 1.15 | 0.45 | comparator_delay |
| co-simulated logic with a stand-in comparator, misses | 0 | 0 | 0 | 0 | cosim_smoke |

Other figures of the same run: the trim step is 0.91 to 0.95 mV at tt, 0.60 to 0.62 mV at ss_cold and 1.19 to
1.23 mV at ff_hot, and its range from code 32 is at least 28.1, 17.9 and 36.5 mV. The measured full scale is
1.56 V p-p at tt (656.7 codes/V, so alpha is 0.975). Of the transistor power at tt, 0.010 mW is reference charge.
The worst trimmed offset (1.42 mV, ff_hot sample 19) comes from a trim step of about 2 mV at the 31 to 32 carry in
that sample, where the average step is 1.23 mV.

adc_dc, which runs calibration and eight conversions (1.1 us) with the logic co-simulated, took 9.6 minutes of
CPU time on one ngspice thread at tt (`signoff sim signoff/lonca.toml adc_dc --corner tt`), against the plan's
10 minutes.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines, which the project
needs and does not contain. `signoff run signoff/lonca.toml` simulates every bench at the typical, slow-cold and
fast-hot corners and holds each figure to the specification's rows, which are copied unchanged from the locked
limits file. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the
run ends SIGNOFF OPEN, and that list gives the reason for each.

## Building and testing

| command | what it does |
| --- | --- |
| `make` | netlists the xschem cells, builds the co-simulation library of the logic and converts the eight dc inputs at tt, printing the codes |
| `make test` | unit tests of the measurements, the RTL smoke test, the pending list, and `signoff run` (what CI runs) |
| `signoff sim signoff/lonca.toml BENCH --corner tt` | one bench at one corner |

CI runs `.ci/run`, which installs pytest and calls `make test`. The tools it uses (ngspice 45, xschem, Verilator,
Icarus Verilog and signoff) and the IHP SG13G2 PDK under `$PDK_ROOT` come with the design machine.

## Layout of the sources

| path | contents |
| --- | --- |
| `design/*.sch` | leaf cells as xschem schematics: sampler, cdac, comparator, trim, phasegen |
| `design/core.spice`, `design/lonca_analog.spice` | hand-written SPICE levels above the leaf cells |
| `design/lonca_logic.spice` | the logic as seen from ngspice: d_cosim with bridges and kit buffers |
| `rtl/` | `lonca_sar.sv`, the state machine, its co-simulation wrapper and build |
| `benches/` | ngspice decks and the command bench of the trim search |
| `scripts/linefit.py` | the straight-line fit used by adc_dc |
| `tests/` | unit tests and the project's test inputs (`tests/cases/`) |
| `doc/` | design review table, logic description and failure log |
| `design/gen/` | scripts that write the xschem schematics; the schematics say which script wrote them |
