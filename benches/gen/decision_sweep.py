"""Write benches/decision_sweep.sp, whose 18 cores differ only in their input difference."""
import sys
from pathlib import Path

DIFFERENCES = ["10u", "31.6u", "100u", "316u", "1m", "3.16m", "10m", "31.6m", "100m"]

HEADER = """decision_sweep: core decision time against input difference, both signs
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
"""

CORE = """vinp_{k} srcp_{k} 0 {{vcm{plus}{d}/2}}
vinn_{k} srcn_{k} 0 {{vcm{minus}{d}/2}}
rinp_{k} srcp_{k} inp_{k} 50
rinn_{k} srcn_{k} inn_{k} 50
cdacp_{k} inp_{k} 0 1.9p
cdacn_{k} inn_{k} 0 1.9p
rclk_{k} clkin clk_{k} 50
xd{k} inp_{k} inn_{k} clk_{k} comp_en cal trim5 trim4 trim3 trim2 trim1 trim0 outp_{k} outn_{k} vdd 0 core
xloadp_{k} nlp_{k} outp_{k} vdd 0 sg13g2_buf_2
xloadn_{k} nln_{k} outn_{k} vdd 0 sg13g2_buf_2
"""

CONTROL = """* falling edge, capturing edge and first output to rise, searched until 2 ns after the capturing edge
* so that the next comparison is not read; a core that has not decided by then prints sign 0
foreach k {names}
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
"""


def deck():
    positive = ["p%d" % (index + 1) for index in range(len(DIFFERENCES))]
    negative = ["n%d" % (index + 1) for index in range(len(DIFFERENCES))]
    parts = [HEADER, "\n* inp above inn, 10 uV to 100 mV in half decades\n"]
    parts.append("\n".join(CORE.format(k=k, d=d, plus="+", minus="-") for k, d in zip(positive, DIFFERENCES)))
    parts.append("\n* inp below inn, 10 uV to 100 mV in half decades\n")
    parts.append("\n".join(CORE.format(k=k, d=d, plus="-", minus="+") for k, d in zip(negative, DIFFERENCES)))
    names = positive + negative
    parts.append("\n.option method=gear reltol=1e-4\n")
    parts.append(".save " + " ".join("v(xd%s.amp)" % k for k in names) + "\n")
    for group in (positive, negative):
        parts.append("+ " + " ".join("v(clk_{0}) v(outp_{0}) v(outn_{0}) v(srcp_{0}) v(srcn_{0})".format(k)
                                      for k in group) + "\n")
    parts.append(".tran 5p 21.5n\n\n.control\nrun\n\n* the third decision, as in comparator_delay\n")
    parts.append("".join("meas tran start_{0} when v(xd{0}.amp)=$&half rise=3\n".format(k) for k in names))
    parts.append("\n")
    parts.append(CONTROL.format(names=" ".join(names)))
    return "".join(parts)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "decision_sweep.sp"
    target.write_text(deck())
