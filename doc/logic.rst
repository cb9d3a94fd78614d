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

Timing constraints
------------------

The comparator outputs rise only inside the low half of clk and are cleared in the high half, after the delay
line's reset (at least 1.4 ns after the rising edge at ff_hot on the extracted core). The SDC of the logic's flow
must bound them from both sides. The maximum input delay is their latest arrival at ss_cold, from
``comparator_delay``. The minimum input delay is their earliest change after the rising edge, which is that
clearing, measured on the extracted core at ff_hot. Using the late arrival for both would hide a hold miss behind the clock tree. The flow and its SDC are
not built yet, so this rule is listed in ``signoff/pending``.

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
