Logic
=====

``lonca_sar`` is the converter's only state machine. It releases reset through a two-flop synchroniser, runs the
trim search, and then converts in frames of 16 clocks. Every flop is reset asynchronously, the synchroniser's by
rst_n and the others by the synchronised reset. Only the frame counter (``cycle``) runs on the free-running clock,
and it counts in Gray code, so that one of its bits changes at each edge and the decoders behind it switch less.
Every other register is placed behind one of the kit's clock-gate cells (sg13g2_lgcp_1), which passes the clock
only in the cycles where that group can change. The logic holds 57 flops and 14 clock gates.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 160 MHz conversion clock
   * - rst_n
     - in
     - asynchronous active-low reset
   * - comp_p, comp_n
     - in
     - comparator outputs, held from the decision until the next falling edge of clk
   * - sample
     - out
     - closes the samplers
   * - cal
     - out
     - closes the top-plate short and adds the half-step unit to the trim
   * - comp_en
     - out
     - enables the comparator's phase generator
   * - hi[8:0], lo[8:0]
     - out
     - DAC moves, all low at rest
   * - trim[5:0], trim_code[5:0]
     - out
     - trim word (the same register)
   * - data[9:0]
     - out
     - result, offset binary, updated with valid
   * - valid
     - out
     - high for one clock per conversion
   * - cal_done
     - out
     - high once the trim search has finished

Calibration
-----------

The synchroniser releases the state machine at the second rising edge after rst_n rises. At the third, sample and
cal rise, so both samplers and the short are closed for three clocks and both top plates settle at the input
common mode. The samplers then open with the short still closed and the DAC at rest, which is the comparator's
state at D9, and comp_en rises. The trim word starts at 32. For bits 5 to 0 the bit is set and six comparisons
follow. The first of them follows the change and is dropped. The bit is kept when comp_n wins more of the other
five than comp_p, and cleared on a tie or a comp_p majority. A comparison with neither output high is undecided
and is no vote.

Each comparison is taken by the vote pair (vote_p and vote_n) and added to the score one clock later. The last
vote of a bit is therefore counted in the first cycle of the next bit, whose own comparison is dropped anyway. A
pair with both flops high is no vote. cal_done rises, and sample, cal and comp_en change, at the 43rd rising edge
after rst_n rises (two synchroniser edges, one start edge, three settling clocks, six bits of six clocks, and the
last vote's clock). That edge is also cycle 0 of the first frame.

Conversion
----------

.. list-table::
   :header-rows: 1

   * - Cycle
     - sample
     - comp_en
     - Action
   * - 0
     - 1
     - 0
     - D0 registered, data and valid updated, every hi and lo returns low
   * - 1 to 5
     - 1
     - 0
     - tracking
   * - 6
     - 0
     - 1
     - samplers open, D9 decided in the low half
   * - 7 to 15
     - 0
     - 1
     - the previous decision raises hi or lo of the next bit, D8 to D0

An undecided comparison converts as 0. valid rises only at the end of a frame that started after cal_done, so
the first valid word appears 16 clocks after cal_done and every valid word comes from a whole conversion.

One flop per comparison
-----------------------

A comparison still resolving at the rising edge can be read differently by two flops, so each comparison is
taken by exactly one flop, or by the vote pair in calibration.

.. list-table::
   :header-rows: 1

   * - Comparison
     - Taken by
     - Decoded from it
   * - calibration
     - vote_p and vote_n
     - the score's step, one clock later
   * - D9 to D1
     - hi[k] of the line decided in that cycle
     - lo[k] = moved[k] and not hi[k]
   * - D0
     - data[0]
     -

moved[k] is a flop of line k that is set at the edge taking the line's decision and cleared at the frame's last
edge. Both flops of a line share one gated clock that passes only those two edges, so lo can glitch only for the
difference of their clock-to-q delays, and hi and lo of a line are never both high.

Clock gating
------------

Each group below has its own sg13g2_lgcp_1. The cell latches its enable while clk is low and passes clk while the
latched enable is high, so an enable computed after a rising edge takes effect at the next one. ``rtl/sim``
holds the cell's simulation model, written from its Liberty function.

.. list-table::
   :header-rows: 1

   * - Gate
     - Clocked from
     - Registers or gates behind it
     - Rising edges passed
   * - (none)
     - clk
     - cycle
     - every edge
   * - cal_gate
     - clk
     - reset_meta, reset_sync_n, mode, trim_bit, vote_p, vote_n, score, trim
     - from reset until the first frame starts
   * - control_gate
     - clk
     - sample, cal, comp_en, cal_done, valid
     - every edge during calibration, and the edges that end cycles 0, 5 and 15 of a frame
   * - upper_gate, lower_gate
     - clk
     - the line gates of lines 8 to 4, and of lines 3 to 0 with data_gate
     - the edges that end cycles 6 to 15
   * - line gate of line k (nine cells)
     - upper_gate or lower_gate
     - hi[k], moved[k]
     - the edges that end cycles 14 - k and 15
   * - data_gate
     - lower_gate
     - data
     - the edge that ends cycle 15

No clock net drives more than eight gates or flops except those of cal_gate and data_gate, so the flow builds a
tree only for those two and the lines' clocks pass through two gates and no buffer. mode stays at its conversion
state until the next reset, because its clock is stopped once conversion starts. The synchroniser runs from
cal_gate, which is open whenever mode is not at its conversion state, and so from every reset until the search
has finished.

Flow and timing
---------------

The logic is placed and routed by the kit's stock OpenROAD flow (platform ihp-sg13g2), which ``make flow``
starts through ``flow/run.sh`` after a short Icarus run has written the VCD for the power step. Every result goes
under ``build/flow``. ``make test`` runs the flow beside pytest and the RTL test, and starts signoff only once it
has finished, because the ``flow`` bench and ``adc_dc`` read its results. The design's settings are in
``flow/config.mk``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast (1.08 V 125 C and 1.32 V -40 C Liberty)
     - repair sees both corners, with a hold margin of 20 ps
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL is SystemVerilog
   * - DONT_USE_CELLS
     - the platform's list without sg13g2_lgcp_1
     - the RTL instantiates the clock gate, and synthesis takes it from the Liberty
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - repair runs once the tree is built, with the SDC read again, then detailed placement
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 60 um
     - the Liberty's fanout limit of 8 holds for the tree too
   * - CTS_ARGS
     - the stock arguments with sg13g2_buf_2 only, trees for cal_clk and data_clk only, no dummy loads and no
       balancing delay buffers
     - every other clock net drives eight sinks or fewer, and the trees added latency and power (see the failures
       page)
   * - BUFFER_PORTS_ARGS
     - -inputs
     - each output line already passes through the macro's kit buffer
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, layer adjustment 0.3
     - tracks on the cells' grid
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 70%, 0.60
     - a small die with short clock and decoder nets that still routes clean

``flow/lonca_sar.sdc`` times clk at 6.25 ns with a derate of 0.95 early and 1.05 late. Each input is driven by
the kit buffer that precedes it in the macro (sg13g2_buf_2 for clk, sg13g2_buf_1 for the others), and each output
is loaded with 0.010 pF, a kit buffer's input and its wire. The values that other benches compare are plain
``set`` lines at the top of the file.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay (ns)
     - Source
   * - comp_p, comp_n
     - max 5.75, min 1.35
     - the max is the latest arrival after the falling edge at ss_cold plus half a period (comparator_arrival row,
       2.625 ns), the min the earliest change after the rising edge at ff_hot (comparator_output_hold row), both on
       the extracted core
   * - sample, hi, lo
     - max 4.975, min 0
     - at ss_cold amplification starts at least 0.6 ns after the falling edge (comparator_amplify_start row), the
       arrays get their 2.0 ns of settling (cdac_settling row) and the kit buffer and driver take at most 0.45 ns to
       move a plate (line_to_plate row), so a line must arrive 1.275 ns after the rising edge
   * - cal, comp_en, trim
     - max 3.125, min 0
     - the comparator's controls need only be settled when amplification starts, less the kit buffer's delay
   * - data, valid, cal_done, trim_code
     - max 3.125, min 0
     - half a period for the user side
   * - rst_n
     - false path
     - the two-flop synchroniser takes the release, and the synchronised reset is timed by recovery and removal

Using the late arrival for both comparator bounds would hide a hold miss behind the clock tree, so the minimum
comes from the clearing of the held outputs. ``tests/test_flow.py`` holds the comparator delays and the lines'
output delay against the rows that they come from.

lo[k] = moved[k] and not hi[k] can pulse high for the difference of the two flops' clock-to-q delays when both
take a 1 at the same edge. The slow Liberty gives the two flops' clock-to-q within about 0.1 ns of each other at
these loads, and the gate's inverted input adds about 0.06 ns. The ``cdac_glitch`` bench raises hi8 with a
0.3 ns pulse on lo8 at the same edge and compares the top plates with hi8 rising alone. The difference is 57 LSB
0.5 ns after the edge at ss_cold and under 0.001 LSB at the end of the DAC's budget, 2.8 ns after the edge
(``cdac_lo_glitch`` row).

After the final report the flow writes ``6_corner_slack.rpt``, the worst setup and hold path of each corner on
the extracted parasitics, which the ``flow`` bench reads together with the router's log. The bench also traces the
routed netlist from comp_p and comp_n through combinational cells and lists the flops whose D pin is reached
(``comparator_capture_flops``). On the clock-gated RTL these are the nine hi flops, D0 and the vote pair.

Power step
----------

The power step runs OpenSTA on the routed netlist and its SPEF with the kit's typical Liberty
(sg13g2_stdcell_typ_1p20V_25C). The activity comes from ``flow/frames_tb.sv``, which runs the RTL through
calibration against a stand-in comparator (offset 4.3 mV, 1 mV trim step) and then dumps 32 whole conversion
frames (3.2 us from a rising edge that starts a valid frame) of a 7-cycle sine of 480 LSB amplitude.
OpenSTA's own VCD reader annotates only top-level ports, so ``flow/vcd_activity.py`` turns every bit of the
design's scope into a density and duty, and ``flow/power.tcl`` sets them on the driver of the net of the same
name. STA gives every pin of a clock network the free clock's activity, so the step copies each clock gate's
VCD activity down its tree of buffers to the flops behind it, and fails when a gate's output has no VCD activity
or a flop behind a gate is left with other activity. ``build/flow/power.rpt`` names the Liberty, the VCD, its
window and the annotated nets, and ``build/flow/logic_power_mw`` is read by ``adc_dc``.

Flow results
------------

From ``make flow`` at commit 8e6bf85, on the routed netlist with the flow's extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack
     - 0.052 ns (comp_n to hi[0])
     - 0.329 ns
   * - worst hold slack
     - 0.071 ns
     - 0.029 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - router's violations
     - 0
   * - standard cells (without fill)
     - 328: 59 flops, 14 clock gates, 8 clock buffers, 4 hold buffers, 243 other
   * - standard-cell area
     - 5,625 um²
   * - die, core
     - 123.3 um × 123.3 um (15,214 um²), 7,631 um²
   * - flops that take a comparison
     - 12: lines[8:0].taken (hi), data[0], vote_p, vote_n
   * - power at tt (typical Liberty, 32 frames)
     - 0.208 mW: 0.102 mW sequential, 0.058 mW clock network, 0.048 mW combinational
   * - nets with VCD activity
     - 77 of 338, with the gated trees and the 65 flops behind them set from their gates
   * - run time with two cores
     - 79 s of wall time, 95 s of CPU time

OpenSTA adds a flop's clock-pin internal power without a ``when`` condition to its state-dependent entries. On
one sg13g2_dfrbpq_1 clocked at 160 MHz it gives 10.3 uW, and 5.2 uW when that entry is removed from a copy of the
typical Liberty, which is what the Liberty's clock-pin energies give. The power step keeps the kit's Liberty as it
is, so its figure for the flops is likely about twice too high.

Power on the transistors
------------------------

``make logic-power`` measures the routed logic's supply power on the kit's transistor cells at tt, outside CI,
as a check of the power step's figure. ``scripts/routed_netlist.py`` writes the flow's gate-level netlist
(``6_final.v``) as an ngspice subcircuit of the kit's cells (``sg13g2_stdcell.spice`` under $PDK_ROOT), with
the pins in the order of each kit subcircuit, each ``assign`` as a 0 V source, and each net's total
capacitance from the flow's SPEF (``6_final.spef``) as one capacitor to ground. It stops on a cell or pin that
the kit does not have, on a connected net that the SPEF does not give, on a SPEF net that the netlist does not
hold, and on any statement or SPEF line that it cannot read.

``benches/logic_power.py`` runs that subcircuit at tt (the kit's mos_tt, 27 °C, 1.2 V) from a supply of its
own. The clock, rst_n, comp_p and comp_n come through the kit buffers that precede them in the macro, and every
output is loaded with 10 fF, as in the SDC. rst_n rises 2 ns after the third clock edge, as in adc_dc. The
comparator's outputs follow a seeded pattern (seed 1) of decisions, one at each falling edge where the logic
has comp_en high: comp_p or comp_n rises 1.53 ns after the falling edge and clears 1.80 ns after the next
rising edge, the 1 mV decision and the held output of the extracted core at tt. The bench fails if comp_en,
cal_done or valid differs from the planned sequence at any edge. It prints the average power from the logic's
supply over calibration (from the first edge after reset to cal_done) and over the two conversion frames after
cal_done (logic_power_mw), which compares with the power step's figure for conversion frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistor cells, tt
     - Power step, typical Liberty
   * - average power over conversion frames
     - 0.141 mW (2 frames)
     - 0.208 mW (32 frames)
   * - average power over calibration
     - 0.294 mW
     -
   * - misses of comp_en, cal_done or valid
     - 0
     -
   * - simulated time, cost
     - 483 ns, 27.2 CPU-minutes on one thread
     - 95 s of CPU time for the whole flow

The transistor figure comes from ``make logic-power`` on commit 7782c8a, on the routed netlist and SPEF of
``make flow`` on commit b3d989f (the RTL and flow settings that the CI run of cd1afe3 routed), with the
routed wire capacitance and the transistors of the kit's cells. It is 32% below the power step's figure, which
is consistent with the doubled clock-pin entries of the flops described above. The two runs do not see the same
activity: the power step takes 32 frames of a sine from the RTL, and the transistor run two frames of random
decisions. The power row keeps the power step's figure, because it is the larger. Calibration draws about twice
the power of a conversion, since cal_gate and control_gate pass every clock edge while it runs.

Co-simulation
-------------

In ngspice the logic runs as a d_cosim instance of a Verilator build of ``rtl/lonca_cosim.v``, which wraps
``lonca_sar`` with one input vector and two output vectors. ngspice's Verilator shim reads output bits above 30
wrongly, so the 39 outputs are split into out[26:0] (lines to the analog blocks) and monitor[11:0] (data, valid and
cal_done). ``design/lonca_logic.spice`` loads each analog input with a kit buffer's input before its bridge, sets
every bridge delay, and drives each line to the analog blocks through an sg13g2_buf_2. The d_cosim delay of 200 ps
stands for a flop's clock-to-q and is the same at every corner. The ``cosim_smoke`` bench drives the co-simulated
logic from a stand-in comparator at every corner and counts its misses against the expected calibration length
(43 clocks), trim code, valid timing and code.

Testbenches
-----------

The ``logic`` bench of ``signoff/lonca.toml`` is a command bench with no corner. ``benches/logic.py`` builds two
Icarus simulations from the sources in its run folder, so that a patched copy of the project is what runs, and
prints their figures. It fails when a simulation cannot be built or run, stops on its clock limit, or leaves out a
summary line. ``make logic-bench`` runs it after a Verilator lint of the RTL.

``tests/rtl/logic_bench.sv`` runs ``lonca_sar`` inside the real-number model (``model/lonca_model.sv``) with
parameters set in the bench: gain 0.98, sampler offset -0.35 mV, binary weights with alpha 0.97, a trim step of
0.9 mV, an undecided band of 0.3 mV, and neither noise nor mismatch. The comparator's offset is written into the
model's thresholds before each calibration. The expected trim word is the largest code whose threshold still
decides comp_n outside the band, so that the offset is not over-corrected. The ideal code is
floor(residue / LSB) + 512, clipped to 0 and 1023, where the residue is the held input less the threshold at the
trim word and the LSB is the sum of the weights over 1022. A DC case closer to a transition than the band and
0.05 LSB fails as a case, because its code would depend on rounding. A scripted comparator with the model's
timing takes the model's place for one calibration.

.. list-table::
   :header-rows: 1

   * - Check
     - Cases
   * - calibration_length
     - every calibration ends at the 43rd rising edge after release
   * - calibration_timeline
     - sample, cal, comp_en, the lines, valid and cal_done at every edge of every calibration
   * - trim_word
     - offsets of -7.7 mV, +40 mV and -40 mV (the last two beyond the trim's range, so 63 and 0), and the first
       word after each
   * - codes
     - 0, +-1, +100, -250, +-510 and +-511 LSB, and half an LSB beyond each end transition
   * - over_range
     - +-0.9 V and +-1.5 V, which must give 1023 and 0
   * - undecided
     - D9 and D0 left inside the band (codes 511 and 612), the threshold of trial code 40 inside the band
       (trim 39), and 36 scripted comparisons with ties, undecided ones and dropped first comparisons of the other
       sign (trim 19)
   * - reset_restart
     - reset asserted in D5 of a conversion and 20 clocks into a search, then the next calibration (+12.4 mV
       and -2.3 mV) and its first word
   * - clock_stop
     - clock held low for 3 us in D5 and in tracking, held high for 3 us in D2 and D0, held high and low for 2 us
       in a search, and the words and trim word after each
   * - valid_timing
     - sample, cal and comp_en at every edge of every frame, and valid only at the end of a frame after the first
   * - lines
     - 0.1 ns before and after every rising edge, lo equals moved and not hi, hi lies within moved, and hi and lo
       are never both high, with moved computed by the bench from the frame position
   * - reset_outputs
     - every output low while rst_n is low

The bench prints a PASS or FAIL line for each case, the first ten failures of each monitor, a count for each
check, ``failures`` and ``cal_clocks`` (the largest over its calibrations, each of which is also printed). It
stops with an error after 4000 clocks.

``tests/rtl/logic_reset.sv`` is a four-state reset test of two copies of the logic with a stand-in comparator.
The first powers up with clk low and running, has its clock held low and then high for 1 us in reset, and then
gets reset 20 clocks into a search with clk high, and in a conversion followed by a clock stopped for 0.5 us.
The second powers up with clk held high for 1 us, so its clock gates keep their unknown enable until the first
falling edge. rst_n starts unknown and falls at 1 ns, because Icarus raises no falling edge for a signal that is
low from time zero. Output bits that are unknown or high-impedance are counted 0.1 ns before and after every half
period of the 160 MHz grid, from the first clock edge in reset onwards, and their sum is ``unknown_outputs``.
The test stops with an error after 6000 half periods.

.. list-table::
   :header-rows: 1

   * - Run
     - failures
     - cal_clocks
     - unknown_outputs
   * - the CI run of commit cd1afe3, RTL with the model in Icarus
     - 0
     - 43 (in each of 8 calibrations)
     - 0
   * - the same run's planted fault, ``tests/faults/logic_vote_swapped.patch``
     - 8
     - 43
     - 0

Both simulations take about 0.5 s of CPU.
