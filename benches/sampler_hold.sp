sampler hold: input jumps to the far end of the range right after sampling

vsupply vdd 0 {vdd}
vground vss 0 0

* 0.8 V and 0 V sampled, then swapped 1 ns after the samplers open
vinp_source inp_source 0 pwl(0 0.8 41n 0.8 41.1n 0)
rinp inp_source vinp 50
vinn_source inn_source 0 pwl(0 0 41n 0 41.1n 0.8)
rinn inn_source vinn 50

vsample sample_source 0 pulse(0 {vdd} 10n 100p 100p 30n 200n)
rsample sample_source sample_in 50
xbuffer_sample sample sample_in vdd vss sg13g2_buf_2
vlow low 0 0
xbuffer_cal cal low vdd vss sg13g2_buf_2

xsampler vinp vinn topp topn sample cal vdd vss sampler

* array, comparator gates (10 fF estimate) and top-plate routing
* four quarters a side, because one cap_cmim with m=512 on a floating plate stops the operating point
xarray_p1 topp vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_p2 topp vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_p3 topp vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_p4 topp vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_n1 topn vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_n2 topn vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_n3 topn vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
xarray_n4 topn vss cap_cmim w=1.5e-6 l=1.5e-6 m=128
cgate_p topp vss 10f
cgate_n topn vss 10f
cw_topp topp vss 12f
cw_topn topn vss 12f

.option method=gear reltol=1e-4
* the plates float in hold, and at ss_cold the operating point fails without a start value
.ic v(topp)=0.8 v(topn)=0
.save v(topp) v(topn) v(vinp) v(vinn)

.control
tran 10p 101n
linearize v(topp) v(topn) v(vinp) v(vinn)
let step = 10p
let failed = 0
if time[length(time) - 1] < 100.9n
  let failed = failed + 1
end

let difference = v(topp) - v(topn)
let start = floor(40.9n / step)
let finish = length(time) - 1
let sampled_v = difference[start]
let hold = time ge 40.9n
let hold_droop_mv = 1000 * vecmax(hold * abs(difference - sampled_v))
let hold_end_droop_mv = 1000 * abs(difference[finish] - sampled_v)

* the bench only means something if the full swing was sampled and the inputs really swapped
if abs(sampled_v - 0.8) > 0.01
  let failed = failed + 1
end
if v(vinp)[finish] > 0.01
  let failed = failed + 1
end
if v(vinn)[finish] < 0.79
  let failed = failed + 1
end
if failed > 0
  echo "error: sampler_hold did not sample 0.8 V or swap its inputs ($&failed)"
  quit 1
end

echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_end_droop_mv = $&hold_end_droop_mv"
echo "sampled_v = $&sampled_v"
.endc
.end
