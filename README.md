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

## Results

RESULTS_TABLE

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
| `doc/` | design review table and failure log |
