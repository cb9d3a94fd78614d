lonca_logic co-simulation smoke test with a stand-in comparator

.include $ROOT/design/lonca_logic.spice

.param period=6.25n
.csparam half={vdd/2}
.csparam period={period}

vsupply vdd 0 {vdd}
vground vss 0 0

* clock and reset behind 50 ohm, clock edge k at 6.25k ns + 50 ps
vclock clk_source 0 pulse(0 {vdd} 0 100p 100p 3.025n {period})
rclock clk_source clk 50
vreset rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset rst_source rst_n 50

* stand-in comparator, switching at falling edges.
* calibration: outn wins trim bits 5, 3 and 1, outp wins bits 4, 2 and 0 (code 42).
* conversion: outp at odd edges after cal_done, outn at even ones (code 682).
vcal_p outp_cal 0 pwl(0 0 96.925n 0 97.025n {vdd} 134.425n {vdd} 134.525n 0
+ 171.925n 0 172.025n {vdd} 209.425n {vdd} 209.525n 0 246.925n 0 247.025n {vdd} 284.425n {vdd} 284.525n 0)
vconvert_p outp_source outp_cal pulse(0 {vdd} 290.675n 100p 100p 6.15n {2*period})
routp outp_source outp 1k
vcal_n outn_cal 0 pwl(0 0 59.425n 0 59.525n {vdd} 96.925n {vdd} 97.025n 0 134.425n 0 134.525n {vdd}
+ 171.925n {vdd} 172.025n 0 209.425n 0 209.525n {vdd} 246.925n {vdd} 247.025n 0)
vconvert_n outn_source outn_cal pulse(0 {vdd} 296.925n 100p 100p 6.15n {2*period})
routn outn_source outn 1k

xlogic clk rst_n outp outn sample cal comp_en hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd vss lonca_logic

* driver gates and routing of the analog blocks, estimate
cload_sample sample 0 20f
cload_cal cal 0 20f
cload_comp_en comp_en 0 20f
cload_hi8 hi8 0 10f
cload_hi7 hi7 0 10f
cload_hi6 hi6 0 10f
cload_hi5 hi5 0 10f
cload_hi4 hi4 0 10f
cload_hi3 hi3 0 10f
cload_hi2 hi2 0 10f
cload_hi1 hi1 0 10f
cload_hi0 hi0 0 10f
cload_lo8 lo8 0 10f
cload_lo7 lo7 0 10f
cload_lo6 lo6 0 10f
cload_lo5 lo5 0 10f
cload_lo4 lo4 0 10f
cload_lo3 lo3 0 10f
cload_lo2 lo2 0 10f
cload_lo1 lo1 0 10f
cload_lo0 lo0 0 10f
cload_trim5 trim5 0 10f
cload_trim4 trim4 0 10f
cload_trim3 trim3 0 10f
cload_trim2 trim2 0 10f
cload_trim1 trim1 0 10f
cload_trim0 trim0 0 10f

.control
save clk rst_n sample cal_done valid trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
tran 20p 600n

* calibration
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_cal_done when v(cal_done)=$&half rise=1
let cal_clocks = floor((t_cal_done - 50p) / $&period) - floor((t_release - 50p) / $&period)
let t_trim = t_cal_done + 1n
meas tran v_trim5 find v(trim5) at=$&t_trim
meas tran v_trim4 find v(trim4) at=$&t_trim
meas tran v_trim3 find v(trim3) at=$&t_trim
meas tran v_trim2 find v(trim2) at=$&t_trim
meas tran v_trim1 find v(trim1) at=$&t_trim
meas tran v_trim0 find v(trim0) at=$&t_trim
let trim_code = 32*(v_trim5 gt $&half) + 16*(v_trim4 gt $&half) + 8*(v_trim3 gt $&half)
+ + 4*(v_trim2 gt $&half) + 2*(v_trim1 gt $&half) + (v_trim0 gt $&half)

* path from the clock edge at cal_done to the buffered sample
let t_search = t_cal_done - 2n
meas tran t_edge when v(clk)=$&half rise=1 td=$&t_search
meas tran t_sample when v(sample)=$&half rise=1 td=$&t_search
let clk_to_sample_ns = (t_sample - t_edge) * 1e9
let clk_to_cal_done_ns = (t_cal_done - t_edge) * 1e9

* words
meas tran t_valid1 when v(valid)=$&half rise=1
meas tran t_valid2 when v(valid)=$&half rise=2
meas tran t_valid3 when v(valid)=$&half rise=3
let first_valid_clocks = floor((t_valid1 - t_cal_done) / $&period + 0.5)
let valid_period_clocks = floor((t_valid3 - t_valid2) / $&period + 0.5)
let t_word = t_valid2 + 1n
meas tran v_data9 find v(data9) at=$&t_word
meas tran v_data8 find v(data8) at=$&t_word
meas tran v_data7 find v(data7) at=$&t_word
meas tran v_data6 find v(data6) at=$&t_word
meas tran v_data5 find v(data5) at=$&t_word
meas tran v_data4 find v(data4) at=$&t_word
meas tran v_data3 find v(data3) at=$&t_word
meas tran v_data2 find v(data2) at=$&t_word
meas tran v_data1 find v(data1) at=$&t_word
meas tran v_data0 find v(data0) at=$&t_word
let code = 512*(v_data9 gt $&half) + 256*(v_data8 gt $&half) + 128*(v_data7 gt $&half)
+ + 64*(v_data6 gt $&half) + 32*(v_data5 gt $&half) + 16*(v_data4 gt $&half) + 8*(v_data3 gt $&half)
+ + 4*(v_data2 gt $&half) + 2*(v_data1 gt $&half) + (v_data0 gt $&half)

let failures = (cal_clocks ne 43) + (trim_code ne 42) + (first_valid_clocks ne 16)
+ + (valid_period_clocks ne 16) + (code ne 682)

echo "cal_clocks = $&cal_clocks"
echo "trim_code = $&trim_code"
echo "first_valid_clocks = $&first_valid_clocks"
echo "valid_period_clocks = $&valid_period_clocks"
echo "code = $&code"
echo "clk_to_sample_ns = $&clk_to_sample_ns"
echo "clk_to_cal_done_ns = $&clk_to_cal_done_ns"
echo "smoke_failures = $&failures"
.endc
.end
