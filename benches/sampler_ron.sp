sampler on-resistance from 0 to 0.8 V

.csparam supply={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* gate drive through the kit buffers
vsample sample_source 0 pulse(0 {vdd} 15n 100p 100p 100n 200n)
rsample sample_source sample_in 50
xbuffer_sample sample sample_in vdd vss sg13g2_buf_2
vcal cal_source 0 dc 0
rcal cal_source cal_in 50
xbuffer_cal cal cal_in vdd vss sg13g2_buf_2

* inputs and plates are held 10 mV apart, each through 50 ohm
vinp_source inp_source 0 dc 0.405
rinp inp_source vinp 50
vinn_source inn_source 0 dc 0.395
rinn inn_source vinn 50
vtopp_source topp_source 0 dc 0.395
rtopp topp_source topp_sense 50
vsense_p topp_sense topp 0
vtopn_source topn_source 0 dc 0.405
rtopn topn_source topn_sense 50
vsense_n topn_sense topn 0

xdut vinp vinn topp topn sample cal vdd vss sampler

.option method=gear reltol=1e-4
.save v(vinp) v(vinn) v(topp) v(topn) i(vsense_p) i(vsense_n)

.control
let delta = 10m
let steps = 17
let ron_p = vector(steps)
let ron_n = vector(steps)
let ron_s = vector(steps)
let failed = 0

* sampling gates after 40 ns of tracking
let k = 0
while k < steps
  let level = 0.05 * k
  let high = level + delta / 2
  let low = level - delta / 2
  alter vinp_source dc = $&high
  alter vtopp_source dc = $&low
  alter vinn_source dc = $&low
  alter vtopn_source dc = $&high
  tran 50p 55n
  let last = length(time) - 1
  if time[last] < 54.9n
    let failed = failed + 1
  end
  let current_p = abs(i(vsense_p)[last])
  let current_n = abs(i(vsense_n)[last])
  if current_p < 1n
    let failed = failed + 1
    let current_p = 1n
  end
  if current_n < 1n
    let failed = failed + 1
    let current_n = 1n
  end
  let ron_p[k] = abs(v(vinp)[last] - v(topp)[last]) / current_p
  let ron_n[k] = abs(v(vinn)[last] - v(topn)[last]) / current_n
  destroy all
  let k = k + 1
end

* calibration short, samplers open
alter vcal dc = $&supply
let k = 0
while k < steps
  let level = 0.05 * k
  let high = level + delta / 2
  let low = level - delta / 2
  alter vtopp_source dc = $&high
  alter vtopn_source dc = $&low
  op
  let current_s = abs(i(vsense_n))
  if current_s < 1n
    let failed = failed + 1
    let current_s = 1n
  end
  let ron_s[k] = abs(v(topp) - v(topn)) / current_s
  destroy all
  let k = k + 1
end

* symmetric sum over the differential swing
let sums = vector(9)
let k = 0
while k < 9
  let sums[k] = ron_p[8 + k] + ron_p[8 - k]
  let k = k + 1
end

if failed > 0
  echo "error: $&failed sampler_ron points did not run or found an open switch"
  quit 1
end

let spread_p = vecmax(ron_p) - vecmin(ron_p)
let spread_n = vecmax(ron_n) - vecmin(ron_n)
let ron_max_ohm = (vecmax(ron_p) + vecmax(ron_n) + abs(vecmax(ron_p) - vecmax(ron_n))) / 2
let ron_min_ohm = (vecmin(ron_p) + vecmin(ron_n) - abs(vecmin(ron_p) - vecmin(ron_n))) / 2
let ron_spread_ohm = (spread_p + spread_n + abs(spread_p - spread_n)) / 2
let ron_sum_spread_ohm = vecmax(sums) - vecmin(sums)
let ron_short_max_ohm = vecmax(ron_s)
let ron_short_at_400mv = ron_s[8]
let worst = (ron_p + ron_n + abs(ron_p - ron_n)) / 2
let ron_at_0mv = worst[0]
let ron_at_200mv = worst[4]
let ron_at_400mv = worst[8]
let ron_at_500mv = worst[10]
let ron_at_600mv = worst[12]
let ron_at_800mv = worst[16]
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "ron_sum_spread_ohm = $&ron_sum_spread_ohm"
echo "ron_short_max_ohm = $&ron_short_max_ohm"
echo "ron_short_at_400mv = $&ron_short_at_400mv"
echo "ron_at_0mv = $&ron_at_0mv"
echo "ron_at_200mv = $&ron_at_200mv"
echo "ron_at_400mv = $&ron_at_400mv"
echo "ron_at_500mv = $&ron_at_500mv"
echo "ron_at_600mv = $&ron_at_600mv"
echo "ron_at_800mv = $&ron_at_800mv"
.endc
.end
