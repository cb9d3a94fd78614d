decision_sweep: core decision time against input difference, both signs
* written by benches/gen/decision_sweep.py

.csparam half={vdd/2}

vsup vdd 0 {vdd}

* clock, each core behind its own 50 ohm as in comparator_delay
vclk clkin 0 pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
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

* inp above inn, 10 uV to 100 mV in half decades
vinp_p1 srcp_p1 0 {vcm+10u/2}
vinn_p1 srcn_p1 0 {vcm-10u/2}
rinp_p1 srcp_p1 inp_p1 50
rinn_p1 srcn_p1 inn_p1 50
cdacp_p1 inp_p1 0 1.9p
cdacn_p1 inn_p1 0 1.9p
rclk_p1 clkin clk_p1 50
xdp1 inp_p1 inn_p1 clk_p1 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p1 outn_p1 vdd 0 core
xloadp_p1 nlp_p1 outp_p1 vdd 0 sg13g2_buf_2
xloadn_p1 nln_p1 outn_p1 vdd 0 sg13g2_buf_2

vinp_p2 srcp_p2 0 {vcm+31.6u/2}
vinn_p2 srcn_p2 0 {vcm-31.6u/2}
rinp_p2 srcp_p2 inp_p2 50
rinn_p2 srcn_p2 inn_p2 50
cdacp_p2 inp_p2 0 1.9p
cdacn_p2 inn_p2 0 1.9p
rclk_p2 clkin clk_p2 50
xdp2 inp_p2 inn_p2 clk_p2 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p2 outn_p2 vdd 0 core
xloadp_p2 nlp_p2 outp_p2 vdd 0 sg13g2_buf_2
xloadn_p2 nln_p2 outn_p2 vdd 0 sg13g2_buf_2

vinp_p3 srcp_p3 0 {vcm+100u/2}
vinn_p3 srcn_p3 0 {vcm-100u/2}
rinp_p3 srcp_p3 inp_p3 50
rinn_p3 srcn_p3 inn_p3 50
cdacp_p3 inp_p3 0 1.9p
cdacn_p3 inn_p3 0 1.9p
rclk_p3 clkin clk_p3 50
xdp3 inp_p3 inn_p3 clk_p3 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p3 outn_p3 vdd 0 core
xloadp_p3 nlp_p3 outp_p3 vdd 0 sg13g2_buf_2
xloadn_p3 nln_p3 outn_p3 vdd 0 sg13g2_buf_2

vinp_p4 srcp_p4 0 {vcm+316u/2}
vinn_p4 srcn_p4 0 {vcm-316u/2}
rinp_p4 srcp_p4 inp_p4 50
rinn_p4 srcn_p4 inn_p4 50
cdacp_p4 inp_p4 0 1.9p
cdacn_p4 inn_p4 0 1.9p
rclk_p4 clkin clk_p4 50
xdp4 inp_p4 inn_p4 clk_p4 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p4 outn_p4 vdd 0 core
xloadp_p4 nlp_p4 outp_p4 vdd 0 sg13g2_buf_2
xloadn_p4 nln_p4 outn_p4 vdd 0 sg13g2_buf_2

vinp_p5 srcp_p5 0 {vcm+1m/2}
vinn_p5 srcn_p5 0 {vcm-1m/2}
rinp_p5 srcp_p5 inp_p5 50
rinn_p5 srcn_p5 inn_p5 50
cdacp_p5 inp_p5 0 1.9p
cdacn_p5 inn_p5 0 1.9p
rclk_p5 clkin clk_p5 50
xdp5 inp_p5 inn_p5 clk_p5 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p5 outn_p5 vdd 0 core
xloadp_p5 nlp_p5 outp_p5 vdd 0 sg13g2_buf_2
xloadn_p5 nln_p5 outn_p5 vdd 0 sg13g2_buf_2

vinp_p6 srcp_p6 0 {vcm+3.16m/2}
vinn_p6 srcn_p6 0 {vcm-3.16m/2}
rinp_p6 srcp_p6 inp_p6 50
rinn_p6 srcn_p6 inn_p6 50
cdacp_p6 inp_p6 0 1.9p
cdacn_p6 inn_p6 0 1.9p
rclk_p6 clkin clk_p6 50
xdp6 inp_p6 inn_p6 clk_p6 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p6 outn_p6 vdd 0 core
xloadp_p6 nlp_p6 outp_p6 vdd 0 sg13g2_buf_2
xloadn_p6 nln_p6 outn_p6 vdd 0 sg13g2_buf_2

vinp_p7 srcp_p7 0 {vcm+10m/2}
vinn_p7 srcn_p7 0 {vcm-10m/2}
rinp_p7 srcp_p7 inp_p7 50
rinn_p7 srcn_p7 inn_p7 50
cdacp_p7 inp_p7 0 1.9p
cdacn_p7 inn_p7 0 1.9p
rclk_p7 clkin clk_p7 50
xdp7 inp_p7 inn_p7 clk_p7 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p7 outn_p7 vdd 0 core
xloadp_p7 nlp_p7 outp_p7 vdd 0 sg13g2_buf_2
xloadn_p7 nln_p7 outn_p7 vdd 0 sg13g2_buf_2

vinp_p8 srcp_p8 0 {vcm+31.6m/2}
vinn_p8 srcn_p8 0 {vcm-31.6m/2}
rinp_p8 srcp_p8 inp_p8 50
rinn_p8 srcn_p8 inn_p8 50
cdacp_p8 inp_p8 0 1.9p
cdacn_p8 inn_p8 0 1.9p
rclk_p8 clkin clk_p8 50
xdp8 inp_p8 inn_p8 clk_p8 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p8 outn_p8 vdd 0 core
xloadp_p8 nlp_p8 outp_p8 vdd 0 sg13g2_buf_2
xloadn_p8 nln_p8 outn_p8 vdd 0 sg13g2_buf_2

vinp_p9 srcp_p9 0 {vcm+100m/2}
vinn_p9 srcn_p9 0 {vcm-100m/2}
rinp_p9 srcp_p9 inp_p9 50
rinn_p9 srcn_p9 inn_p9 50
cdacp_p9 inp_p9 0 1.9p
cdacn_p9 inn_p9 0 1.9p
rclk_p9 clkin clk_p9 50
xdp9 inp_p9 inn_p9 clk_p9 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_p9 outn_p9 vdd 0 core
xloadp_p9 nlp_p9 outp_p9 vdd 0 sg13g2_buf_2
xloadn_p9 nln_p9 outn_p9 vdd 0 sg13g2_buf_2

* inp below inn, 10 uV to 100 mV in half decades
vinp_n1 srcp_n1 0 {vcm-10u/2}
vinn_n1 srcn_n1 0 {vcm+10u/2}
rinp_n1 srcp_n1 inp_n1 50
rinn_n1 srcn_n1 inn_n1 50
cdacp_n1 inp_n1 0 1.9p
cdacn_n1 inn_n1 0 1.9p
rclk_n1 clkin clk_n1 50
xdn1 inp_n1 inn_n1 clk_n1 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n1 outn_n1 vdd 0 core
xloadp_n1 nlp_n1 outp_n1 vdd 0 sg13g2_buf_2
xloadn_n1 nln_n1 outn_n1 vdd 0 sg13g2_buf_2

vinp_n2 srcp_n2 0 {vcm-31.6u/2}
vinn_n2 srcn_n2 0 {vcm+31.6u/2}
rinp_n2 srcp_n2 inp_n2 50
rinn_n2 srcn_n2 inn_n2 50
cdacp_n2 inp_n2 0 1.9p
cdacn_n2 inn_n2 0 1.9p
rclk_n2 clkin clk_n2 50
xdn2 inp_n2 inn_n2 clk_n2 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n2 outn_n2 vdd 0 core
xloadp_n2 nlp_n2 outp_n2 vdd 0 sg13g2_buf_2
xloadn_n2 nln_n2 outn_n2 vdd 0 sg13g2_buf_2

vinp_n3 srcp_n3 0 {vcm-100u/2}
vinn_n3 srcn_n3 0 {vcm+100u/2}
rinp_n3 srcp_n3 inp_n3 50
rinn_n3 srcn_n3 inn_n3 50
cdacp_n3 inp_n3 0 1.9p
cdacn_n3 inn_n3 0 1.9p
rclk_n3 clkin clk_n3 50
xdn3 inp_n3 inn_n3 clk_n3 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n3 outn_n3 vdd 0 core
xloadp_n3 nlp_n3 outp_n3 vdd 0 sg13g2_buf_2
xloadn_n3 nln_n3 outn_n3 vdd 0 sg13g2_buf_2

vinp_n4 srcp_n4 0 {vcm-316u/2}
vinn_n4 srcn_n4 0 {vcm+316u/2}
rinp_n4 srcp_n4 inp_n4 50
rinn_n4 srcn_n4 inn_n4 50
cdacp_n4 inp_n4 0 1.9p
cdacn_n4 inn_n4 0 1.9p
rclk_n4 clkin clk_n4 50
xdn4 inp_n4 inn_n4 clk_n4 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n4 outn_n4 vdd 0 core
xloadp_n4 nlp_n4 outp_n4 vdd 0 sg13g2_buf_2
xloadn_n4 nln_n4 outn_n4 vdd 0 sg13g2_buf_2

vinp_n5 srcp_n5 0 {vcm-1m/2}
vinn_n5 srcn_n5 0 {vcm+1m/2}
rinp_n5 srcp_n5 inp_n5 50
rinn_n5 srcn_n5 inn_n5 50
cdacp_n5 inp_n5 0 1.9p
cdacn_n5 inn_n5 0 1.9p
rclk_n5 clkin clk_n5 50
xdn5 inp_n5 inn_n5 clk_n5 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n5 outn_n5 vdd 0 core
xloadp_n5 nlp_n5 outp_n5 vdd 0 sg13g2_buf_2
xloadn_n5 nln_n5 outn_n5 vdd 0 sg13g2_buf_2

vinp_n6 srcp_n6 0 {vcm-3.16m/2}
vinn_n6 srcn_n6 0 {vcm+3.16m/2}
rinp_n6 srcp_n6 inp_n6 50
rinn_n6 srcn_n6 inn_n6 50
cdacp_n6 inp_n6 0 1.9p
cdacn_n6 inn_n6 0 1.9p
rclk_n6 clkin clk_n6 50
xdn6 inp_n6 inn_n6 clk_n6 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n6 outn_n6 vdd 0 core
xloadp_n6 nlp_n6 outp_n6 vdd 0 sg13g2_buf_2
xloadn_n6 nln_n6 outn_n6 vdd 0 sg13g2_buf_2

vinp_n7 srcp_n7 0 {vcm-10m/2}
vinn_n7 srcn_n7 0 {vcm+10m/2}
rinp_n7 srcp_n7 inp_n7 50
rinn_n7 srcn_n7 inn_n7 50
cdacp_n7 inp_n7 0 1.9p
cdacn_n7 inn_n7 0 1.9p
rclk_n7 clkin clk_n7 50
xdn7 inp_n7 inn_n7 clk_n7 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n7 outn_n7 vdd 0 core
xloadp_n7 nlp_n7 outp_n7 vdd 0 sg13g2_buf_2
xloadn_n7 nln_n7 outn_n7 vdd 0 sg13g2_buf_2

vinp_n8 srcp_n8 0 {vcm-31.6m/2}
vinn_n8 srcn_n8 0 {vcm+31.6m/2}
rinp_n8 srcp_n8 inp_n8 50
rinn_n8 srcn_n8 inn_n8 50
cdacp_n8 inp_n8 0 1.9p
cdacn_n8 inn_n8 0 1.9p
rclk_n8 clkin clk_n8 50
xdn8 inp_n8 inn_n8 clk_n8 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n8 outn_n8 vdd 0 core
xloadp_n8 nlp_n8 outp_n8 vdd 0 sg13g2_buf_2
xloadn_n8 nln_n8 outn_n8 vdd 0 sg13g2_buf_2

vinp_n9 srcp_n9 0 {vcm-100m/2}
vinn_n9 srcn_n9 0 {vcm+100m/2}
rinp_n9 srcp_n9 inp_n9 50
rinn_n9 srcn_n9 inn_n9 50
cdacp_n9 inp_n9 0 1.9p
cdacn_n9 inn_n9 0 1.9p
rclk_n9 clkin clk_n9 50
xdn9 inp_n9 inn_n9 clk_n9 comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_n9 outn_n9 vdd 0 core
xloadp_n9 nlp_n9 outp_n9 vdd 0 sg13g2_buf_2
xloadn_n9 nln_n9 outn_n9 vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(xdp1.amp) v(xdp2.amp) v(xdp3.amp) v(xdp4.amp) v(xdp5.amp) v(xdp6.amp) v(xdp7.amp) v(xdp8.amp) v(xdp9.amp) v(xdn1.amp) v(xdn2.amp) v(xdn3.amp) v(xdn4.amp) v(xdn5.amp) v(xdn6.amp) v(xdn7.amp) v(xdn8.amp) v(xdn9.amp)
+ v(clk_p1) v(outp_p1) v(outn_p1) v(srcp_p1) v(srcn_p1) v(clk_p2) v(outp_p2) v(outn_p2) v(srcp_p2) v(srcn_p2) v(clk_p3) v(outp_p3) v(outn_p3) v(srcp_p3) v(srcn_p3) v(clk_p4) v(outp_p4) v(outn_p4) v(srcp_p4) v(srcn_p4) v(clk_p5) v(outp_p5) v(outn_p5) v(srcp_p5) v(srcn_p5) v(clk_p6) v(outp_p6) v(outn_p6) v(srcp_p6) v(srcn_p6) v(clk_p7) v(outp_p7) v(outn_p7) v(srcp_p7) v(srcn_p7) v(clk_p8) v(outp_p8) v(outn_p8) v(srcp_p8) v(srcn_p8) v(clk_p9) v(outp_p9) v(outn_p9) v(srcp_p9) v(srcn_p9)
+ v(clk_n1) v(outp_n1) v(outn_n1) v(srcp_n1) v(srcn_n1) v(clk_n2) v(outp_n2) v(outn_n2) v(srcp_n2) v(srcn_n2) v(clk_n3) v(outp_n3) v(outn_n3) v(srcp_n3) v(srcn_n3) v(clk_n4) v(outp_n4) v(outn_n4) v(srcp_n4) v(srcn_n4) v(clk_n5) v(outp_n5) v(outn_n5) v(srcp_n5) v(srcn_n5) v(clk_n6) v(outp_n6) v(outn_n6) v(srcp_n6) v(srcn_n6) v(clk_n7) v(outp_n7) v(outn_n7) v(srcp_n7) v(srcn_n7) v(clk_n8) v(outp_n8) v(outn_n8) v(srcp_n8) v(srcn_n8) v(clk_n9) v(outp_n9) v(outn_n9) v(srcp_n9) v(srcn_n9)
.tran 5p 21.5n

.control
run

* the third decision, as in comparator_delay
meas tran start_p1 when v(xdp1.amp)=$&half rise=3
meas tran start_p2 when v(xdp2.amp)=$&half rise=3
meas tran start_p3 when v(xdp3.amp)=$&half rise=3
meas tran start_p4 when v(xdp4.amp)=$&half rise=3
meas tran start_p5 when v(xdp5.amp)=$&half rise=3
meas tran start_p6 when v(xdp6.amp)=$&half rise=3
meas tran start_p7 when v(xdp7.amp)=$&half rise=3
meas tran start_p8 when v(xdp8.amp)=$&half rise=3
meas tran start_p9 when v(xdp9.amp)=$&half rise=3
meas tran start_n1 when v(xdn1.amp)=$&half rise=3
meas tran start_n2 when v(xdn2.amp)=$&half rise=3
meas tran start_n3 when v(xdn3.amp)=$&half rise=3
meas tran start_n4 when v(xdn4.amp)=$&half rise=3
meas tran start_n5 when v(xdn5.amp)=$&half rise=3
meas tran start_n6 when v(xdn6.amp)=$&half rise=3
meas tran start_n7 when v(xdn7.amp)=$&half rise=3
meas tran start_n8 when v(xdn8.amp)=$&half rise=3
meas tran start_n9 when v(xdn9.amp)=$&half rise=3

* falling edge, capturing edge and first output to rise, searched until 2 ns after the capturing edge
* so that the next comparison is not read; a core that has not decided by then prints sign 0
foreach k p1 p2 p3 p4 p5 p6 p7 p8 p9 n1 n2 n3 n4 n5 n6 n7 n8 n9
  let start = start_$k
  let before = start - 1n
  meas tran fall when v(clk_$k)=$&half fall=1 from=$&before
  meas tran edge when v(clk_$k)=$&half rise=1 from=$&start
  let inside = (time gt start) * (time lt edge + 2n)
  let first_p = vecmin(time + 1 - inside * (v(outp_$k) gt half))
  let first_n = vecmin(time + 1 - inside * (v(outn_$k) gt half))
  let input_uv = mean(v(srcp_$k) - v(srcn_$k))*1e6
  let first = first_p
  let sign = 1
  if first_n lt first_p
    let first = first_n
    let sign = -1
  end
  if first gt 0.5
    let sign = 0
  end
  let from_amp = (first - start)*1e9
  let from_fall = (first - fall)*1e9
  let edge_amp = (edge - start)*1e9
  let edge_fall = (edge - fall)*1e9
  echo "input_uv_$k = $&input_uv"
  echo "sign_$k = $&sign"
  if sign ne 0
    echo "from_amp_ns_$k = $&from_amp"
    echo "from_fall_ns_$k = $&from_fall"
  end
  echo "edge_from_amp_ns_$k = $&edge_amp"
  echo "edge_from_fall_ns_$k = $&edge_fall"
end
.endc
.end
