lonca adc_dc: calibration from reset, then eight dc inputs at 10 MS/s
.include $ROOT/design/lonca_analog.spice
.include $ROOT/design/lonca_logic.spice
.include $ROOT/tests/cases/dc_inputs.spice

* timing
* clock edges rise at tclk_start + n tclk; t_first is the first converted frame's cycle 0
* and follows from the logic's fixed calibration length
.param tclk=6.25n tframe={16*tclk} tclk_start=1n
.param t_first={tclk_start + 45*tclk}
.param t_hold={6*tclk + 1n} t_edge=0.2n full_end=0.72
.param t_stop={t_first + 8*tframe + 2*tclk}
.csparam t_stop={t_stop}

* supplies and references
vdd_src vdd 0 {vdd}
vrefp_src vrefp_s 0 {vref}
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 10

* clock and reset
vclk clk_s 0 pulse(0 {vdd} {tclk_start} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {tclk_start + 2*tclk + 2n} 0 {tclk_start + 2*tclk + 2.1n} {vdd})
rrst rst_s rst_n 50

* inputs: each input is tracked in its frame, then the source jumps to the far end of the
* range right after the samplers open, so a held sample that leaks into the input shows
.param opp0={dc_in0 >= 0 ? 0 - full_end : full_end} opp1={dc_in1 >= 0 ? 0 - full_end : full_end}
.param opp2={dc_in2 >= 0 ? 0 - full_end : full_end} opp3={dc_in3 >= 0 ? 0 - full_end : full_end}
.param opp4={dc_in4 >= 0 ? 0 - full_end : full_end} opp5={dc_in5 >= 0 ? 0 - full_end : full_end}
.param opp6={dc_in6 >= 0 ? 0 - full_end : full_end} opp7={dc_in7 >= 0 ? 0 - full_end : full_end}
.param f0={t_first} f1={t_first + tframe} f2={t_first + 2*tframe} f3={t_first + 3*tframe}
.param f4={t_first + 4*tframe} f5={t_first + 5*tframe} f6={t_first + 6*tframe} f7={t_first + 7*tframe}
vinp_src vinp_s 0 pwl(0 {vcm} {f0} {vcm}
+ {f0 + t_edge} {vcm + dc_in0/2} {f0 + t_hold} {vcm + dc_in0/2} {f0 + t_hold + t_edge} {vcm + opp0/2} {f1} {vcm + opp0/2}
+ {f1 + t_edge} {vcm + dc_in1/2} {f1 + t_hold} {vcm + dc_in1/2} {f1 + t_hold + t_edge} {vcm + opp1/2} {f2} {vcm + opp1/2}
+ {f2 + t_edge} {vcm + dc_in2/2} {f2 + t_hold} {vcm + dc_in2/2} {f2 + t_hold + t_edge} {vcm + opp2/2} {f3} {vcm + opp2/2}
+ {f3 + t_edge} {vcm + dc_in3/2} {f3 + t_hold} {vcm + dc_in3/2} {f3 + t_hold + t_edge} {vcm + opp3/2} {f4} {vcm + opp3/2}
+ {f4 + t_edge} {vcm + dc_in4/2} {f4 + t_hold} {vcm + dc_in4/2} {f4 + t_hold + t_edge} {vcm + opp4/2} {f5} {vcm + opp4/2}
+ {f5 + t_edge} {vcm + dc_in5/2} {f5 + t_hold} {vcm + dc_in5/2} {f5 + t_hold + t_edge} {vcm + opp5/2} {f6} {vcm + opp5/2}
+ {f6 + t_edge} {vcm + dc_in6/2} {f6 + t_hold} {vcm + dc_in6/2} {f6 + t_hold + t_edge} {vcm + opp6/2} {f7} {vcm + opp6/2}
+ {f7 + t_edge} {vcm + dc_in7/2} {f7 + t_hold} {vcm + dc_in7/2} {f7 + t_hold + t_edge} {vcm + opp7/2})
rinp vinp_s vinp 50

vinn_src vinn_s 0 pwl(0 {vcm} {f0} {vcm}
+ {f0 + t_edge} {vcm - dc_in0/2} {f0 + t_hold} {vcm - dc_in0/2} {f0 + t_hold + t_edge} {vcm - opp0/2} {f1} {vcm - opp0/2}
+ {f1 + t_edge} {vcm - dc_in1/2} {f1 + t_hold} {vcm - dc_in1/2} {f1 + t_hold + t_edge} {vcm - opp1/2} {f2} {vcm - opp1/2}
+ {f2 + t_edge} {vcm - dc_in2/2} {f2 + t_hold} {vcm - dc_in2/2} {f2 + t_hold + t_edge} {vcm - opp2/2} {f3} {vcm - opp2/2}
+ {f3 + t_edge} {vcm - dc_in3/2} {f3 + t_hold} {vcm - dc_in3/2} {f3 + t_hold + t_edge} {vcm - opp3/2} {f4} {vcm - opp3/2}
+ {f4 + t_edge} {vcm - dc_in4/2} {f4 + t_hold} {vcm - dc_in4/2} {f4 + t_hold + t_edge} {vcm - opp4/2} {f5} {vcm - opp4/2}
+ {f5 + t_edge} {vcm - dc_in5/2} {f5 + t_hold} {vcm - dc_in5/2} {f5 + t_hold + t_edge} {vcm - opp5/2} {f6} {vcm - opp5/2}
+ {f6 + t_edge} {vcm - dc_in6/2} {f6 + t_hold} {vcm - dc_in6/2} {f6 + t_hold + t_edge} {vcm - opp6/2} {f7} {vcm - opp6/2}
+ {f7 + t_edge} {vcm - dc_in7/2} {f7 + t_hold} {vcm - dc_in7/2} {f7 + t_hold + t_edge} {vcm - opp7/2})
rinn vinn_s vinn 50

xanalog vinp vinn vrefp vrefn clk sample cal comp_en trim5 trim4 trim3 trim2 trim1 trim0
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 outp outn vdd 0 lonca_analog
xlogic clk rst_n outp outn sample cal comp_en hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd 0 lonca_logic

* reltol=3e-4 gave the codes, fit and power of 1e-4 at tt and ss_cold in 70% of the time
.option method=gear reltol=3e-4

* the top plates have no dc path before the logic first closes the samplers
.ic v(xanalog.topp)={vcm} v(xanalog.topn)={vcm}
.tran 0.1n {t_stop}
.save v(vinp_s) v(vinn_s) v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vdd_src) i(vrefp_src)

.control
* with XSPICE devices ngspice cuts trtol to 1 unless told otherwise, which made this run about 1.7 times as long
set xtrtol=7
run
let qdd = integ(-i(vdd_src))
let qref = integ(-i(vrefp_src))
let vd = v(vinp_s) - v(vinn_s)
linearize vd v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) qdd qref
set wr_singlescale
set wr_vecnames
wrdata adc_dc.dat vd v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) qdd qref
.endc
.end
