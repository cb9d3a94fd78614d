core_idle: core supply current in reset with comp_en low, clock held low and held high

* the core has its own supply, so the drivers' current stays out of the figure
vsup vdd 0 {vdd}
vcore vcore 0 {vdd}

* clock low for 60 ns, then high
vclk clkin 0 pulse(0 {vdd} 60n 100p 100p 1u 2u)
rclk clkin clk 50
vhigh high 0 {vdd}
vlow low 0 0
xbuf_en comp_en low vdd 0 sg13g2_buf_2

* trim code 32, cal low
xbuf_t5 trim5 high vdd 0 sg13g2_buf_2
xbuf_t4 trim4 low vdd 0 sg13g2_buf_2
xbuf_t3 trim3 low vdd 0 sg13g2_buf_2
xbuf_t2 trim2 low vdd 0 sg13g2_buf_2
xbuf_t1 trim1 low vdd 0 sg13g2_buf_2
xbuf_t0 trim0 low vdd 0 sg13g2_buf_2
xbuf_cal cal low vdd 0 sg13g2_buf_2

* inputs at the common mode through the array's source impedance
vinp srcp 0 {vcm}
vinn srcn 0 {vcm}
rinp srcp inp 50
rinn srcn inn 50
cdacp inp 0 1.9p
cdacn inn 0 1.9p
xdut inp inn clk comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp outn vcore 0 core
xloadp ncp outp vdd 0 sg13g2_buf_2
xloadn ncn outn vdd 0 sg13g2_buf_2

.option method=gear reltol=1e-4
.save v(clk) i(vcore)
.tran 20p 120n

.control
run

* the last 20 ns of each half, after 40 ns of settling
meas tran core_low avg i(vcore) from=40n to=60n
meas tran core_high avg i(vcore) from=100n to=120n
let low_ua = -core_low*1e6
let high_ua = -core_high*1e6
let worst = max(low_ua, high_ua)
echo "idle_clk_low_ua = $&low_ua"
echo "idle_clk_high_ua = $&high_ua"
echo "idle_ua = $&worst"
.endc
.end
