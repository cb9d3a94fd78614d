power_blocks: supply and reference power of each block, calibration then five conversions of one dc input

* the blocks of lonca_analog are wired here one by one, because its single vdd port leaves no place for a
* sensing source in each block's supply
.include $ROOT/design/lonca_logic.spice

* timing
.param tclk=6.25n tframe={16*tclk} tclk_start=1n
.param t_stop={tclk_start + 44*tclk + 5*tframe + 4*tclk}
.param dc_in=0.29
.csparam t_stop={t_stop}
.csparam tframe={tframe}
.csparam vdd_v={vdd}
.csparam vref_v={vref}
.csparam half={vdd/2}

* supplies and references
vdd_src vdd 0 {vdd}
vrefp_src vrefp_s 0 {vref}
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 10

* one sensing source a block
vsense_sampler vdd vdd_sampler 0
vsense_cdacp vdd vdd_cdacp 0
vsense_cdacn vdd vdd_cdacn 0
vsense_core vdd vdd_core 0
vsense_logic vdd vdd_logic 0
vsense_refp vrefp vrefp_p 0
vsense_refn vrefp vrefp_n 0

* clock and reset
vclk clk_s 0 pulse(0 {vdd} {tclk_start} 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {tclk_start + 2*tclk + 2n} 0 {tclk_start + 2*tclk + 2.1n} {vdd})
rrst rst_s rst_n 50

* input
vinp_src vinp_s 0 {vcm + dc_in/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {vcm - dc_in/2}
rinn vinn_s vinn 50

* lonca_analog
xsampler vinp vinn topp topn sample cal vdd_sampler 0 sampler
xcdacp topp hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp_p vrefn vdd_cdacp 0 cdac
xcdacn topn lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp_n vrefn vdd_cdacn 0 cdac
xcore topp topn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd_core 0 core
cw_topp topp 0 12f
cw_topn topn 0 12f

xlogic clk rst_n outp outn sample cal comp_en hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 trim5 trim4 trim3 trim2 trim1 trim0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done vdd_logic 0 lonca_logic

.option method=gear reltol=3e-4
.ic v(topp)={vcm} v(topn)={vcm}
.tran 0.1n {t_stop}
.save v(sample) v(valid) v(cal_done) v(clk_s) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3)
+ v(data2) v(data1) v(data0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vdd_src) i(vrefp_src) i(vclk) i(vsense_sampler) i(vsense_cdacp) i(vsense_cdacn) i(vsense_core)
+ i(vsense_logic) i(vsense_refp) i(vsense_refn)

.control
set xtrtol=7
run

* whole frames from the first conversion's cycle 0, which follows cal_done
meas tran t_cal when v(cal_done)=$&half rise=1
let before = t_cal - 1n
meas tran t_start when v(sample)=$&half rise=1 from=$&before
let t_end = t_start + 5*tframe
if t_end gt t_stop
  echo "error: the run ends before five whole frames"
  quit 1
end

meas tran i_sampler avg i(vsense_sampler) from=$&t_start to=$&t_end
meas tran i_cdacp avg i(vsense_cdacp) from=$&t_start to=$&t_end
meas tran i_cdacn avg i(vsense_cdacn) from=$&t_start to=$&t_end
meas tran i_core avg i(vsense_core) from=$&t_start to=$&t_end
meas tran i_logic avg i(vsense_logic) from=$&t_start to=$&t_end
meas tran i_refp avg i(vsense_refp) from=$&t_start to=$&t_end
meas tran i_refn avg i(vsense_refn) from=$&t_start to=$&t_end
meas tran i_supply avg i(vdd_src) from=$&t_start to=$&t_end
meas tran i_reference avg i(vrefp_src) from=$&t_start to=$&t_end
let clock_power = -v(clk_s)*i(vclk)
meas tran p_clock avg clock_power from=$&t_start to=$&t_end

* the reference is charged at vref less the 10 ohm drop, and counted at vref as adc_dc counts it
let sampler_mw = vdd_v*i_sampler*1e3
let cdacp_mw = vdd_v*i_cdacp*1e3
let cdacn_mw = vdd_v*i_cdacn*1e3
let core_mw = vdd_v*i_core*1e3
let logic_buffers_mw = vdd_v*i_logic*1e3
let reference_p_mw = vref_v*i_refp*1e3
let reference_n_mw = vref_v*i_refn*1e3
let block_sum_mw = sampler_mw + cdacp_mw + cdacn_mw + core_mw + logic_buffers_mw + reference_p_mw + reference_n_mw
let supply_mw = -vdd_v*i_supply*1e3
let reference_mw = -vref_v*i_reference*1e3
let total_mw = supply_mw + reference_mw
let clock_source_mw = p_clock*1e3
let start_ns = t_start*1e9
let cal_done_ns = t_cal*1e9

* the last word written, from the fifth conversion
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  let level = v(data$bit)[length(time)-1]
  if level gt half
    let code = code + weight
  end
  let weight = weight/2
end

echo "cal_done_ns = $&cal_done_ns"
echo "frames_start_ns = $&start_ns"
echo "sampler_mw = $&sampler_mw"
echo "cdacp_mw = $&cdacp_mw"
echo "cdacn_mw = $&cdacn_mw"
echo "core_mw = $&core_mw"
echo "logic_buffers_mw = $&logic_buffers_mw"
echo "reference_p_mw = $&reference_p_mw"
echo "reference_n_mw = $&reference_n_mw"
echo "block_sum_mw = $&block_sum_mw"
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "total_mw = $&total_mw"
echo "clock_source_mw = $&clock_source_mw"
echo "last_code = $&code"
.endc
.end
