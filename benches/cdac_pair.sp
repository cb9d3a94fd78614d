cdac pair: bit 8 steps after a zero sample, the arrays alone

.csparam ref={vref}

vsupply vdd 0 {vdd}
vground vss 0 0
vrefp_source refp_source 0 {vref}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 0
rrefn refn_source vrefn 10

* the top plates start at vcm with no difference, as the samplers leave them, and float from there, so no
* ideal switch stands in for the sampler; hi8 and lo8 then each rise once
vhi8 hi8_source 0 pulse(0 {vdd} 45n 100p 100p 15n 200n)
rhi8 hi8_source hi8_in 50
xbuffer_hi8 hi8 hi8_in vdd vss sg13g2_buf_2
vlo8 lo8_source 0 pulse(0 {vdd} 70n 100p 100p 15n 200n)
rlo8 lo8_source lo8_in 50
xbuffer_lo8 lo8 lo8_in vdd vss sg13g2_buf_2

* lines at rest
vlow low 0 0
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

xcdacp topp hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 vrefp vrefn vdd vss cdac
xcdacn topn lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 vrefp vrefn vdd vss cdac

* the top-plate loads that the arrays do not hold, fixed: the sampler's budget of 2% of Cdac (1.85 pF),
* the comparator's input gates (10 fF) and the top-plate route to the comparator (12 fF)
csampler_p topp vss 37f
csampler_n topn vss 37f
cgate_p topp vss 10f
cgate_n topn vss 10f
cw_topp topp vss 12f
cw_topn topn vss 12f

.option method=gear reltol=1e-4 gmin=1e-15
* the plates float, so the operating point takes their start value
.ic v(topp)={vcm} v(topn)={vcm}
.save v(topp) v(topn) v(xcdacp.plate_a8) v(xcdacp.plate_b8)

.control
tran 5p 80n
linearize v(topp) v(topn) v(xcdacp.plate_a8) v(xcdacp.plate_b8)

let difference = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
let band = ref / 1024 / 4
let step = 5p
let failed = 0
if time[length(time) - 1] < 79.9n
  let failed = failed + 1
end

* samples just before each move and after it has settled
let before_hi = floor(44.5n / step)
let after_hi = floor(58n / step)
let before_lo = floor(69.5n / step)
let after_lo = floor(79.5n / step)
let step_hi_v = difference[after_hi] - difference[before_hi]
let step_lo_v = difference[after_lo] - difference[before_lo]
let cm_hi_mv = 1000 * (common[after_hi] - common[before_hi])
let cm_lo_mv = 1000 * (common[after_lo] - common[before_lo])
let alpha = (abs(step_hi_v) + abs(step_lo_v)) / ref
let zero_sample_mv = 1000 * difference[before_hi]

* settling from a 10% move of the bottom plate to a quarter LSB on topp, with the band
* halved because both plates carry the differential error
let window_hi = (time gt 44n) * (time lt 58n)
let moved_hi = window_hi * (v(xcdacp.plate_a8) lt 0.9 * ref)
let start_hi = vecmin(time + (1 - moved_hi))
let outside_hi = window_hi * (abs(v(topp) - v(topp)[after_hi]) gt band)
let end_hi = vecmax(time * outside_hi)
let settle_hi_ns = 1e9 * (end_hi - start_hi)

let window_lo = (time gt 69n) * (time lt 79.5n)
let moved_lo = window_lo * (v(xcdacp.plate_b8) gt 0.1 * ref)
let start_lo = vecmin(time + (1 - moved_lo))
let outside_lo = window_lo * (abs(v(topp) - v(topp)[after_lo]) gt band)
let end_lo = vecmax(time * outside_lo)
let settle_lo_ns = 1e9 * (end_lo - start_lo)

if start_hi > 58n
  let failed = failed + 1
end
if start_lo > 79.5n
  let failed = failed + 1
end
if end_hi < start_hi
  let failed = failed + 1
end
if end_lo < start_lo
  let failed = failed + 1
end
if failed > 0
  echo "error: cdac_pair found no bottom-plate move or no settling edge ($&failed)"
  quit 1
end

let settle_ns = (settle_hi_ns + settle_lo_ns + abs(settle_hi_ns - settle_lo_ns)) / 2
echo "step_hi_v = $&step_hi_v"
echo "step_lo_v = $&step_lo_v"
echo "cm_hi_mv = $&cm_hi_mv"
echo "cm_lo_mv = $&cm_lo_mv"
echo "alpha = $&alpha"
echo "settle_ns = $&settle_ns"
echo "settle_hi_ns = $&settle_hi_ns"
echo "settle_lo_ns = $&settle_lo_ns"
echo "zero_sample_mv = $&zero_sample_mv"
.endc
.end
