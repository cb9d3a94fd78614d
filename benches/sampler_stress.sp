sampler stress: device voltages through tracking and hold at both ends of the input range

.csparam top={vref}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source refp_source 0 {vref}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 0
rrefn refn_source vrefn 10

* vinp at the top and vinn at the bottom of the range, swapped 1 ns after each hold starts, so every
* plate is held against the far end and then tracks from one end of the range to the other
vinp_source inp_source 0 pwl(0 {vref} 51.1n {vref} 51.2n 0 151.1n 0 151.2n {vref})
rinp inp_source vinp 50
vinn_source inn_source 0 pwl(0 0 51.1n 0 51.2n {vref} 151.1n {vref} 151.2n 0)
rinn inn_source vinn 50

* two clocks of hold to charge the bootstrap, then six of tracking and ten of hold, twice, and a third tracking
vclk clk_source 0 pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
rclk clk_source clk_in 50
xbuffer_clk clk clk_in vdd vss sg13g2_buf_2
vsample sample_source 0 pwl(0 0 12.6n 0 12.7n {vdd} 50.1n {vdd} 50.2n 0 112.6n 0 112.7n {vdd} 150.1n {vdd} 150.2n 0
+ 212.6n 0 212.7n {vdd} 250.1n {vdd} 250.2n 0)
rsample sample_source sample_in 50
xbuffer_sample sample sample_in vdd vss sg13g2_buf_2
vcomp_en comp_en_source 0 pwl(0 0 50.1n 0 50.2n {vdd} 112.6n {vdd} 112.7n 0 150.1n 0 150.2n {vdd}
+ 212.6n {vdd} 212.7n 0 250.1n 0 250.2n {vdd})
rcomp_en comp_en_source comp_en_in 50
xbuffer_comp_en comp_en comp_en_in vdd vss sg13g2_buf_2

* lines at rest, trim at its balanced code
vhigh high 0 {vdd}
vlow low 0 0
xbuffer_cal cal low vdd vss sg13g2_buf_2
xbuffer_trim5 trim5 high vdd vss sg13g2_buf_2
xbuffer_trim4 trim4 low vdd vss sg13g2_buf_2
xbuffer_trim3 trim3 low vdd vss sg13g2_buf_2
xbuffer_trim2 trim2 low vdd vss sg13g2_buf_2
xbuffer_trim1 trim1 low vdd vss sg13g2_buf_2
xbuffer_trim0 trim0 low vdd vss sg13g2_buf_2
xbuffer_hi8 hi8 low vdd vss sg13g2_buf_2
xbuffer_hi7 hi7 low vdd vss sg13g2_buf_2
xbuffer_hi6 hi6 low vdd vss sg13g2_buf_2
xbuffer_hi5 hi5 low vdd vss sg13g2_buf_2
xbuffer_hi4 hi4 low vdd vss sg13g2_buf_2
xbuffer_hi3 hi3 low vdd vss sg13g2_buf_2
xbuffer_hi2 hi2 low vdd vss sg13g2_buf_2
xbuffer_hi1 hi1 low vdd vss sg13g2_buf_2
xbuffer_hi0 hi0 low vdd vss sg13g2_buf_2
xbuffer_lo8 lo8 low vdd vss sg13g2_buf_2
xbuffer_lo7 lo7 low vdd vss sg13g2_buf_2
xbuffer_lo6 lo6 low vdd vss sg13g2_buf_2
xbuffer_lo5 lo5 low vdd vss sg13g2_buf_2
xbuffer_lo4 lo4 low vdd vss sg13g2_buf_2
xbuffer_lo3 lo3 low vdd vss sg13g2_buf_2
xbuffer_lo2 lo2 low vdd vss sg13g2_buf_2
xbuffer_lo1 lo1 low vdd vss sg13g2_buf_2
xbuffer_lo0 lo0 low vdd vss sg13g2_buf_2

xsampler vinp vinn topp topn sample cal vdd vss sampler

* next stage: both arrays, the comparator core and the logic's input buffers
xcdacp topp hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp vrefn vdd vss cdac
xcdacn topn lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp vrefn vdd vss cdac
xcore topp topn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss core
xload_p load_p outp vdd vss sg13g2_buf_2
xload_n load_n outn vdd vss sg13g2_buf_2
cw_topp topp vss 12f
cw_topn topn vss 12f

.option method=gear reltol=1e-4
* the plates float until the samplers first close
.ic v(topp)={vcm} v(topn)={vcm}

* every sampler net, for the post script
.save v(vinp) v(vinn) v(topp) v(topn) v(sample) v(cal) v(vdd) v(vss)
+ v(xsampler.hold) v(xsampler.track) v(xsampler.short_off) v(xsampler.short_on) v(xsampler.short_mid)
+ v(xsampler.well_p) v(xsampler.gate_p) v(xsampler.boost_p) v(xsampler.base_p) v(xsampler.link_p) v(xsampler.guard_p)
+ v(xsampler.well_n) v(xsampler.gate_n) v(xsampler.boost_n) v(xsampler.base_n) v(xsampler.link_n) v(xsampler.guard_n)

.control
tran 10p 262n
let failed = 0
if time[length(time) - 1] < 261.9n
  echo "error: sampler_stress stopped at $&time[length(time) - 1]"
  quit 1
end

* the stress only counts if both polarities were tracked and then held against the far end
meas tran tracked_p1 find v(topp) at=49.9n
meas tran tracked_n1 find v(topn) at=49.9n
meas tran tracked_p2 find v(topp) at=149.9n
meas tran tracked_n2 find v(topn) at=149.9n
meas tran tracked_p3 find v(topp) at=249.9n
meas tran tracked_n3 find v(topn) at=249.9n
meas tran input_p1 find v(vinp) at=110n
meas tran input_p2 find v(vinp) at=210n
if abs(tracked_p1 - top) > 0.01
  let failed = failed + 1
end
if abs(tracked_n1) > 0.01
  let failed = failed + 1
end
if abs(tracked_p2) > 0.01
  let failed = failed + 1
end
if abs(tracked_n2 - top) > 0.01
  let failed = failed + 1
end
if abs(tracked_p3 - top) > 0.01
  let failed = failed + 1
end
if abs(tracked_n3) > 0.01
  let failed = failed + 1
end
if abs(input_p1) > 0.01
  let failed = failed + 1
end
if abs(input_p2 - top) > 0.01
  let failed = failed + 1
end
if failed > 0
  echo "error: sampler_stress did not track or hold both ends of the range ($&failed)"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata sampler_stress.dat v(vinp) v(vinn) v(topp) v(topn) v(sample) v(cal) v(vdd) v(vss)
+ v(xsampler.hold) v(xsampler.track) v(xsampler.short_off) v(xsampler.short_on) v(xsampler.short_mid)
+ v(xsampler.well_p) v(xsampler.gate_p) v(xsampler.boost_p) v(xsampler.base_p) v(xsampler.link_p) v(xsampler.guard_p)
+ v(xsampler.well_n) v(xsampler.gate_n) v(xsampler.boost_n) v(xsampler.base_n) v(xsampler.link_n) v(xsampler.guard_n)
.endc
.end
