Logic
=====

``lonca_sar`` is the converter's only state machine. It releases reset through a two-flop synchroniser, runs the
trim search, and then converts in frames of 16 clocks. All flops are reset asynchronously by the synchronised
reset. The frame counter and bit pointer (``mode``, ``cycle`` and ``trim_bit``) are kept apart from the other
registers, so that clock gating can later leave only them on the free-running clock.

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

Both samplers and the short are closed for three clocks, so that both top plates settle at the input common mode.
The samplers then open with the short still closed and the DAC at rest, which is the comparator's state at D9. The
trim word starts at 32. For bits 5 to 0 the bit is set, the comparison in the clock that follows the change is
dropped, and five comparisons are counted. The bit is kept when comp_n wins more of the decided comparisons than
comp_p, and cleared on a tie or a comp_p majority. A comparison with neither output high is undecided and is no
vote. cal and sample change at the 42nd rising edge after rst_n rises, which is also cycle 0 of the first frame.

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

An undecided comparison converts as 0. valid stays low in the first frame after reset or calibration, so every
valid word comes from a whole conversion.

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
     - repair sees both corners, with a hold margin of 50 ps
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
     - the stock arguments with no dummy loads and no balancing delay buffers
     - both added latency and power (see the failures page)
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
     - 50%, 0.60
     - a small die that still routes clean in under a minute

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
   * - sample, cal, comp_en, hi, lo, trim
     - max 5.75, min 0
     - 0.8 ns from the rising edge to the bottom plates moving at ss_cold, of which 0.3 ns is left for the kit
       buffer and the array's driver
   * - data, valid, cal_done, trim_code
     - max 3.125, min 0
     - half a period for the user side
   * - rst_n
     - false path
     - the two-flop synchroniser takes the release, and the synchronised reset is timed by recovery and removal

Using the late arrival for both comparator bounds would hide a hold miss behind the clock tree, so the minimum
comes from the clearing of the held outputs. ``tests/test_flow.py`` holds both values against the comparator rows.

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

From ``make flow`` at commit 73607ac, on the routed netlist with the flow's extracted parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack (lo[1])
     - -0.933 ns
     - -0.092 ns
   * - worst hold slack
     - 0.221 ns
     - 0.086 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - router's violations
     - 0
   * - standard cells (without fill)
     - 352: 59 flops, 13 clock gates, 46 clock buffers, 43 repair buffers, 191 other
   * - standard-cell area
     - 6,305 um²
   * - die, core
     - 138.7 um × 138.7 um (19,250 um²), 10,533 um²
   * - flops that take a comparison
     - 12: lines[8:0].taken (hi), data[0], vote_p, vote_n
   * - power at tt (typical Liberty, 32 frames)
     - 0.338 mW, of which 0.151 mW in the clock network
   * - nets with VCD activity
     - 81 of 371, with the 13 gated trees and the 55 flops behind them set from their gates
   * - run time with two cores
     - 92 s of wall time, 113 s of CPU time, and 0.2 s for the power step

Co-simulation
-------------

In ngspice the logic runs as a d_cosim instance of a Verilator build of ``rtl/lonca_cosim.v``, which wraps
``lonca_sar`` with one input vector and two output vectors. ngspice's Verilator shim reads output bits above 30
wrongly, so the 39 outputs are split into out[26:0] (lines to the analog blocks) and monitor[11:0] (data, valid and
cal_done). ``design/lonca_logic.spice`` loads each analog input with a kit buffer's input before its bridge, sets
every bridge delay, and drives each line to the analog blocks through an sg13g2_buf_2. The d_cosim delay of 200 ps
stands for a flop's clock-to-q and is the same at every corner. The ``cosim_smoke`` bench drives the co-simulated
logic from a stand-in comparator at every corner and counts its misses against the expected calibration length
(42 clocks), trim code, valid timing and code.
