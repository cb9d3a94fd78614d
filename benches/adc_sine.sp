lonca adc_sine: calibration from reset, then a coherent sine at 10 MS/s
.include $ROOT/design/lonca_analog.spice
.include $ROOT/design/lonca_logic.spice
.include sine_stimulus.spice

* timing
* clock edges rise at tclk_start + n tclk; t_first is the first converted frame's cycle 0
.param tclk=6.25n tframe={16*tclk} tclk_start=1n
.param t_first={tclk_start + 45*tclk}
.param t_stop={t_first + frames*tframe + 2*tclk}
.csparam t_stop={t_stop}
.csparam t_first={t_first}
.csparam tframe={tframe}
.csparam frames={frames}
.csparam half={vdd/2}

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

* differential sine from time zero, sine_amplitude peak across the pair
vinp_src vinp_s 0 sin({vcm} {sine_amplitude/2} {sine_hz} 0 0 {sine_phase_deg})
rinp vinp_s vinp 50
vinn_src vinn_s 0 sin({vcm} {sine_amplitude/2} {sine_hz} 0 0 {sine_phase_deg + 180})
rinn vinn_s vinn 50

xanalog vinp vinn vrefp vrefn clk sample cal comp_en trim5 trim4 trim3 trim2 trim1 trim0
+ hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 outp outn vdd 0 lonca_analog
xlogic clk rst_n outp outn sample cal comp_en hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd 0 lonca_logic

.option method=gear reltol=3e-4

* the top plates have no dc path before the logic first closes the samplers
.ic v(xanalog.topp)={vcm} v(xanalog.topn)={vcm}
.tran 0.1n {t_stop}
.save v(vinp_s) v(vinn_s) v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5)
+ v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xlogic.a_sample)

.control
set xtrtol=7
run
let vd = v(vinp_s) - v(vinn_s)

* the logic's sample line at the kit buffer's input, where the model's track run drives it, in each frame
let frame = 0
while frame < frames
  let from = t_first + frame*tframe
  let fall = -1
  meas tran fall when v(xlogic.a_sample)=$&half fall=1 from=$&from
  echo "sample_fall $&frame $&fall"
  let frame = frame + 1
end

linearize vd v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
set wr_singlescale
set wr_vecnames
wrdata adc_sine.dat vd v(sample) v(valid) v(cal_done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
