comparator_noise: input-referred noise of the pre-amplifier during amplification

* The result is an estimate. ngspice has no periodic noise analysis, so the pair's drain-current
* noise is taken from .noise at the bias found halfway through the window and referred to the input by gm.

.include $ROOT/design/comparator_loads.spice

.csparam half={vdd/2}
.csparam cm={vcm}

vsup vdd 0 {vdd}

* transient: core at balance gives the window and the bias of ip and in
vclk clkin 0 pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
rclk clkin clk 50
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en comp_en high vdd 0 sg13g2_buf_2
xbuf_t5 trim5 high vdd 0 sg13g2_buf_2
xbuf_t4 trim4 low vdd 0 sg13g2_buf_2
xbuf_t3 trim3 low vdd 0 sg13g2_buf_2
xbuf_t2 trim2 low vdd 0 sg13g2_buf_2
xbuf_t1 trim1 low vdd 0 sg13g2_buf_2
xbuf_t0 trim0 low vdd 0 sg13g2_buf_2
xbuf_cal cal low vdd 0 sg13g2_buf_2
vin src 0 {vcm}
rinp src inp 50
rinn src inn 50
cdacp inp 0 1.9p
cdacn inn 0 1.9p
xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd 0 core
xloadp nc1 outp vdd 0 sg13g2_buf_2
xloadn nc2 outn vdd 0 sg13g2_buf_2

* noise: comparator held in amplify, ip and in pinned through 0 V sensing sources
vnp nsrcp 0 dc {vcm} ac 1
vnn nsrcn 0 {vcm}
rnp nsrcp ninp 50
rnn nsrcn ninn 50
vamp namp 0 {vdd}
vampb nampb 0 0
vlat nlat 0 0
vclrb nclrb 0 {vdd}
vpinp pinp 0 0.3
vpinn pinn 0 0.3
vsensep pinp nip 0
vsensen pinn nin 0
xnoise ninp ninn nip nin namp nampb nlat nclrb ntg noutp noutn vdd 0 comparator
xnoise_wires nip nin ntg noutp noutn 0 comparator_loads

* differential drain current as a voltage for .noise, bench instrument only
hdiff ndiff 0 poly(2) vsensep vsensen 0 1 -1
rdiff ndiff 0 1meg

.option method=gear reltol=1e-4 sparse
.tran 5p 18.7n

.control
run
meas tran start when v(xdut.amp)=$&half rise=3
meas tran release when v(xdut.lat)=$&half rise=1 from=start
let middle = (start + release)/2
meas tran vip find v(xdut.ip) at=middle
meas tran vin find v(xdut.in) at=middle
meas tran vip_release find v(xdut.ip) at=release
meas tran vin_release find v(xdut.in) at=release
let t_amp = release - start
let t_amp_ns = t_amp*1e9
let bandwidth = 1/(2*t_amp)
set vip_v = "$&vip"
set vin_v = "$&vin"
set vip_release_v = "$&vip_release"
set vin_release_v = "$&vin_release"
set t_amp_v = "$&t_amp_ns"
set bandwidth_v = "$&bandwidth"

alter vpinp dc = $vip_v
alter vpinn dc = $vin_v

* gm of the pair from a 1 mV differential step, gds from a 10 mV step on ip
alter vnp dc = $&cm + 0.5m
op
let current = v(ndiff)
set iplus_v = "$&current"
alter vnp dc = $&cm - 0.5m
op
let current = v(ndiff)
set iminus_v = "$&current"
alter vnp dc = $&cm
alter vpinp dc = $vip_v + 10m
op
let current = i(vsensep)
set ihigh_v = "$&current"
alter vpinp dc = $vip_v
op
let current = i(vsensep)
let gm = abs($iplus_v - $iminus_v)/1m
let gds = abs($ihigh_v - current)/10m
let vsd = v(xnoise.cs) - $vip_v
let intrinsic = gm/gds
let gm_us = gm*1e6

echo "t_amp_ns = $t_amp_v"
echo "gm_us = $&gm_us"
echo "pair_vsd_v = $&vsd"
echo "pair_gm_gds = $&intrinsic"

* a pair out of saturation has no gain, so no figure is printed then
if intrinsic < 10
  echo "error: input pair not saturated halfway through the window"
  quit 1
end

set gm_v = "$&gm"

* the same gain test with ip and in where the latch is released
alter vpinp dc = $vip_release_v
alter vpinn dc = $vin_release_v
op
let current = i(vsensep)
set irelease_v = "$&current"
let vsd = v(xnoise.cs) - max($vip_release_v, $vin_release_v)
set vsd_release_v = "$&vsd"
alter vpinp dc = $vip_release_v + 10m
op
let current = i(vsensep)
let gds = abs(current - $irelease_v)/10m
set gds_release_v = "$&gds"
alter vpinp dc = $vip_release_v
alter vnp dc = $&cm + 0.5m
op
let current = v(ndiff)
set iplus_v = "$&current"
alter vnp dc = $&cm - 0.5m
op
let intrinsic = abs($iplus_v - v(ndiff))/1m/$gds_release_v
echo "pair_vsd_release_v = $vsd_release_v"
echo "pair_gm_gds_release = $&intrinsic"
alter vnp dc = $&cm
alter vpinp dc = $vip_v
alter vpinn dc = $vin_v

* flicker below 100 kHz acts as slow offset drift and is left out
noise v(ndiff) vnp dec 50 100k $bandwidth_v
* the integrated plot is current after noise, and onoise_total is already rms
let noise_mv = onoise_total/$gm_v*1e3
echo "noise_mv_rms = $&noise_mv"
.endc
.end
