comparator_delay: core decision time at 1 mV, both signs

.csparam half={vdd/2}

vsup vdd 0 {vdd}

* clock and enable
vclk clkin 0 pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
rclk clkin clk 50
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en comp_en high vdd 0 sg13g2_buf_2

* trim code 32, cal low
xbuf_t5 trim5 high vdd 0 sg13g2_buf_2
xbuf_t4 trim4 low vdd 0 sg13g2_buf_2
xbuf_t3 trim3 low vdd 0 sg13g2_buf_2
xbuf_t2 trim2 low vdd 0 sg13g2_buf_2
xbuf_t1 trim1 low vdd 0 sg13g2_buf_2
xbuf_t0 trim0 low vdd 0 sg13g2_buf_2
xbuf_cal cal low vdd 0 sg13g2_buf_2

* inp above inn by 1 mV
vinp1 srcp1 0 {vcm+0.5m}
vinn1 srcn1 0 {vcm-0.5m}
rinp1 srcp1 inp1 50
rinn1 srcn1 inn1 50
cdacp1 inp1 0 1.9p
cdacn1 inn1 0 1.9p
xdut inp1 inn1 clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp1 outn1 vdd 0 core
xloadp1 nc1 outp1 vdd 0 sg13g2_buf_2
xloadn1 nc2 outn1 vdd 0 sg13g2_buf_2

* inp below inn by 1 mV
vinp2 srcp2 0 {vcm-0.5m}
vinn2 srcn2 0 {vcm+0.5m}
rinp2 srcp2 inp2 50
rinn2 srcn2 inn2 50
cdacp2 inp2 0 1.9p
cdacn2 inn2 0 1.9p
xdut2 inp2 inn2 clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp2 outn2 vdd 0 core
xloadp2 nc3 outp2 vdd 0 sg13g2_buf_2
xloadn2 nc4 outn2 vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(clk) v(outp1) v(outn1) v(outp2) v(outn2) v(xdut.amp) v(xdut.lat) v(xdut.ip) v(xdut.in)
+ v(xdut2.amp) v(xdut2.lat) v(xdut2.ip) v(xdut2.in)
.tran 5p 24.5n

.control
run

* the third decision is measured, after the bias and hold stage have seen two cycles
meas tran start_pos when v(xdut.amp)=$&half rise=3
meas tran start_neg when v(xdut2.amp)=$&half rise=3
meas tran done_pos when v(outp1)=$&half rise=1 from=start_pos
meas tran done_neg when v(outn2)=$&half rise=1 from=start_neg
meas tran wrong_pos max v(outn1) from=start_pos to=18.7n
meas tran wrong_neg max v(outp2) from=start_neg to=18.7n

meas tran release_pos when v(xdut.lat)=$&half rise=1 from=start_pos
meas tran release_neg when v(xdut2.lat)=$&half rise=1 from=start_neg
meas tran ip_pos find v(xdut.ip) at=release_pos
meas tran in_pos find v(xdut.in) at=release_pos
meas tran ip_neg find v(xdut2.ip) at=release_neg
meas tran in_neg find v(xdut2.in) at=release_neg

* the decision must outlive the rising edge that registers it, and clear before the next release
meas tran edge_pos when v(clk)=$&half rise=1 from=done_pos
meas tran edge_neg when v(clk)=$&half rise=1 from=done_neg
meas tran clear_pos when v(outp1)=$&half fall=1 from=edge_pos
meas tran clear_neg when v(outn2)=$&half fall=1 from=edge_neg
meas tran next_pos when v(xdut.lat)=$&half rise=1 from=edge_pos
meas tran next_neg when v(xdut2.lat)=$&half rise=1 from=edge_neg
let hold = min(clear_pos - edge_pos, clear_neg - edge_neg)*1e9
let margin = min(next_pos - clear_pos, next_neg - clear_neg)*1e9

* the comparator's outputs against the clock's falling edge, for the logic's input delays
meas tran fall_pos when v(clk)=$&half fall=3
meas tran fall_neg when v(clk)=$&half fall=3
let lead_pos = (start_pos - fall_pos)*1e9
let lead_neg = (start_neg - fall_neg)*1e9
let arrival = max(done_pos - fall_pos, done_neg - fall_neg)*1e9

let delay_pos = (done_pos - start_pos)*1e9
let delay_neg = (done_neg - start_neg)*1e9
let worst = max(delay_pos, delay_neg)
let cm = max((ip_pos + in_pos)/2, (ip_neg + in_neg)/2)
let window = (release_pos - start_pos)*1e9

* amplification must start in the low half that is measured
if lead_pos < 0 | lead_pos > 3 | lead_neg < 0 | lead_neg > 3
  echo "error: amplification did not start after the third falling edge"
  quit 1
end

* a wrong output would otherwise pass as a fast decision
if wrong_pos > $&half
  echo "error: outn rose with inp above inn"
  quit 1
end
if wrong_neg > $&half
  echo "error: outp rose with inp below inn"
  quit 1
end
echo "t_decision_pos_ns = $&delay_pos"
echo "t_decision_neg_ns = $&delay_neg"
echo "t_decision_ns = $&worst"
echo "cm_release_v = $&cm"
echo "t_window_ns = $&window"
echo "amplify_start_ns = $&lead_pos"
echo "arrival_after_fall_ns = $&arrival"
echo "output_hold_ns = $&hold"
echo "clear_margin_ns = $&margin"
.endc
.end
