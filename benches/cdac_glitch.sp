cdac glitch: hi8 rising with and without a lo8 pulse at the same edge

.csparam ref={vref}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source refp_source 0 {vref}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 0
rrefn refn_source vrefn 10

vinp_source inp_source 0 {vcm}
rinp inp_source vinp 50
vinn_source inn_source 0 {vcm}
rinn inn_source vinn 50

* hold 10 ns to charge the bootstrap, track 30 ns, then hi8 rises at 45 ns.
* the second pair's lo8 pulses for 0.3 ns from the same instant, the glitch that
* lo = moved & ~hi can make when both flops of a line take a 1
vsample sample_source 0 pulse(0 {vdd} 10n 100p 100p 30n 200n)
rsample sample_source sample_in 50
xbuffer_sample sample sample_in vdd vss sg13g2_buf_2
vhi8 hi8_source 0 pulse(0 {vdd} 45n 100p 100p 15n 200n)
rhi8 hi8_source hi8_in 50
xbuffer_hi8 hi8 hi8_in vdd vss sg13g2_buf_2
vlow low 0 0
xbuffer_lo8 lo8 low vdd vss sg13g2_buf_2
vglitch glitch_source 0 pulse(0 {vdd} 45n 100p 100p 0.2n 200n)
rglitch glitch_source glitch_in 50
xbuffer_glitch lo8g glitch_in vdd vss sg13g2_buf_2

* lines at rest
xbuffer_cal cal low vdd vss sg13g2_buf_2
xbuffer_hi7 hi7 low vdd vss sg13g2_buf_2
xbuffer_hi6 hi6 low vdd vss sg13g2_buf_2
xbuffer_hi5 hi5 low vdd vss sg13g2_buf_2
xbuffer_hi4 hi4 low vdd vss sg13g2_buf_2
xbuffer_hi3 hi3 low vdd vss sg13g2_buf_2
xbuffer_hi2 hi2 low vdd vss sg13g2_buf_2
xbuffer_hi1 hi1 low vdd vss sg13g2_buf_2
xbuffer_hi0 hi0 low vdd vss sg13g2_buf_2
xbuffer_lo7 lo7 low vdd vss sg13g2_buf_2
xbuffer_lo6 lo6 low vdd vss sg13g2_buf_2
xbuffer_lo5 lo5 low vdd vss sg13g2_buf_2
xbuffer_lo4 lo4 low vdd vss sg13g2_buf_2
xbuffer_lo3 lo3 low vdd vss sg13g2_buf_2
xbuffer_lo2 lo2 low vdd vss sg13g2_buf_2
xbuffer_lo1 lo1 low vdd vss sg13g2_buf_2
xbuffer_lo0 lo0 low vdd vss sg13g2_buf_2


xsampler vinp vinn topp topn sample cal vdd vss sampler
xcdacp topp hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp vrefn vdd vss cdac
xcdacn topn lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp vrefn vdd vss cdac
cgate_p topp vss 10f
cgate_n topn vss 10f
cw_topp topp vss 12f
cw_topn topn vss 12f

xsampler_g vinp vinn toppg topng sample cal vdd vss sampler
xcdacp_g toppg hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8g lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp vrefn vdd vss cdac
xcdacn_g topng lo8g lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp vrefn vdd vss cdac
cgate_pg toppg vss 10f
cgate_ng topng vss 10f
cw_toppg toppg vss 12f
cw_topng topng vss 12f

.option method=gear reltol=1e-4 gmin=1e-15
.ic v(topp)=0.4 v(topn)=0.4 v(toppg)=0.4 v(topng)=0.4
.save v(topp) v(topn) v(toppg) v(topng) v(lo8g) v(xcdacp_g.plate_b8)

.control
tran 5p 60n
linearize v(topp) v(topn) v(toppg) v(topng) v(lo8g) v(xcdacp_g.plate_b8)

* the dac's budget ends 2.8 ns after the edge (0.8 ns to the plates, 2.0 ns of settling)
let lsb = ref / 512
let step = 5p
let edge = floor(45n / step)
let budget = floor(47.8n / step)
if time[length(time) - 1] < 59.9n
  echo "error: cdac_glitch stopped early"
  quit 1
end

let clean = v(topp) - v(topn)
let glitched = v(toppg) - v(topng)
let error_lsb = abs(glitched[budget] - clean[budget]) / lsb
let glitch_v = vecmax(v(lo8g))
let plate_v = vecmax(v(xcdacp_g.plate_b8))
let kick_lsb = vecmax(abs(glitched - clean)) / lsb
if glitch_v < 0.1
  echo "error: the pulse did not reach the lo8 line"
  quit 1
end

echo "glitch_line_v = $&glitch_v"
echo "glitch_plate_v = $&plate_v"
echo "glitch_kick_lsb = $&kick_lsb"
echo "glitch_error_lsb = $&error_lsb"
.endc
.end
