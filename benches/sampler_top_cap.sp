sampler top-plate capacitance while holding

* the other plate and both inputs are held at the common mode, and a current step into the measured plate
* ramps it; runs with opposite currents cancel the leakage

vsupply vdd 0 {vdd}
vground vss 0 0

vlow low 0 0
xbuffer_sample sample low vdd vss sg13g2_buf_2
xbuffer_cal cal low vdd vss sg13g2_buf_2

vinp_source inp_source 0 dc {vcm}
rinp inp_source vinp 50
vinn_source inn_source 0 dc {vcm}
rinn inn_source vinn 50

* the held plate gets the current, the other is held by its source
vtopp_hold topp_hold 0 dc {vcm}
rtopp topp_hold topp 1e12
itopp 0 topp dc 0
vtopn_hold topn_hold 0 dc {vcm}
rtopn topn_hold topn 1e12
itopn 0 topn dc 0

xdut vinp vinn topp topn sample cal vdd vss sampler

.option method=gear reltol=1e-4
.ic v(topp)={vcm} v(topn)={vcm}
.save v(topp) v(topn)

.control
let current = 1u
let early = 0.2n
let late = 1.2n
let caps = vector(2)
let failed = 0

* each plate in turn, its partner tied to the common mode through 0 ohm
let side = 0
while side < 2
  if side = 0
    alter rtopn = 1e-3
    alter rtopp = 1e12
  else
    alter rtopp = 1e-3
    alter rtopn = 1e12
  end
  let slopes = vector(2)
  let sign = 0
  while sign < 2
    let drive = current * (1 - 2 * sign)
    let zero = 0
    if side = 0
      alter itopp pulse = [ 0 $&drive 10p 10p 10p 10n 20n ]
      alter itopn dc = $&zero
    else
      alter itopn pulse = [ 0 $&drive 10p 10p 10p 10n 20n ]
      alter itopp dc = $&zero
    end
    tran 5p 1.3n
    if time[length(time) - 1] < 1.29n
      let failed = failed + 1
    end
    if side = 0
      meas tran first find v(topp) at=$&early
      meas tran second find v(topp) at=$&late
    else
      meas tran first find v(topn) at=$&early
      meas tran second find v(topn) at=$&late
    end
    let slopes[sign] = (second - first) / (late - early)
    destroy all
    let sign = sign + 1
  end
  if slopes[0] le 0 or slopes[1] ge 0
    let failed = failed + 1
  end
  let caps[side] = 2 * current / (slopes[0] - slopes[1])
  let side = side + 1
end

if failed > 0
  echo "error: sampler_top_cap did not run or did not ramp ($&failed)"
  quit 1
end

let topp_cap_ff = 1e15 * caps[0]
let topn_cap_ff = 1e15 * caps[1]
let top_cap_ff = (topp_cap_ff + topn_cap_ff + abs(topp_cap_ff - topn_cap_ff)) / 2
echo "top_cap_ff = $&top_cap_ff"
echo "topp_cap_ff = $&topp_cap_ff"
echo "topn_cap_ff = $&topn_cap_ff"
.endc
.end
