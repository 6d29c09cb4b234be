* Addquen core and latch: +-5 mV repeated and alternating, and 0 V, at the strobe
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

* Inputs change half a nanosecond after each falling clock edge, so every
* rising edge sees a settled input. Edge k (k = 0 to 13) decides, in mV,
* +5 +5 +5 -5 -5 -5 +5 -5 +5 -5 0 +5 0 -5.
VSP SP 0 PWL(0 {vcm+0.0025}
+ 12.5n {vcm+0.0025} 12.6n {vcm+0.0025}
+ 32.5n {vcm+0.0025} 32.6n {vcm+0.0025}
+ 52.5n {vcm+0.0025} 52.6n {vcm-0.0025}
+ 72.5n {vcm-0.0025} 72.6n {vcm-0.0025}
+ 92.5n {vcm-0.0025} 92.6n {vcm-0.0025}
+ 112.5n {vcm-0.0025} 112.6n {vcm+0.0025}
+ 132.5n {vcm+0.0025} 132.6n {vcm-0.0025}
+ 152.5n {vcm-0.0025} 152.6n {vcm+0.0025}
+ 172.5n {vcm+0.0025} 172.6n {vcm-0.0025}
+ 192.5n {vcm-0.0025} 192.6n {vcm}
+ 212.5n {vcm} 212.6n {vcm+0.0025}
+ 232.5n {vcm+0.0025} 232.6n {vcm}
+ 252.5n {vcm} 252.6n {vcm-0.0025}
+ )
VSN SN 0 PWL(0 {vcm-0.0025}
+ 12.5n {vcm-0.0025} 12.6n {vcm-0.0025}
+ 32.5n {vcm-0.0025} 32.6n {vcm-0.0025}
+ 52.5n {vcm-0.0025} 52.6n {vcm+0.0025}
+ 72.5n {vcm+0.0025} 72.6n {vcm+0.0025}
+ 92.5n {vcm+0.0025} 92.6n {vcm+0.0025}
+ 112.5n {vcm+0.0025} 112.6n {vcm-0.0025}
+ 132.5n {vcm-0.0025} 132.6n {vcm+0.0025}
+ 152.5n {vcm+0.0025} 152.6n {vcm-0.0025}
+ 172.5n {vcm-0.0025} 172.6n {vcm+0.0025}
+ 192.5n {vcm+0.0025} 192.6n {vcm}
+ 212.5n {vcm} 212.6n {vcm-0.0025}
+ 232.5n {vcm-0.0025} 232.6n {vcm}
+ 252.5n {vcm} 252.6n {vcm+0.0025}
+ )

* Start the SR latch low, so the operating point is not metastable.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(clk) v(out) v(xdut.xlatch.q) v(xdut.xlatch.qb) v(xdut.xlatch.dp) v(xdut.xlatch.dn)
+ v(xdut.co) v(xdut.con) v(xdut.strobe)
tran 10p 284n 0 20p

let half = v(vdd)[0]/2
let dco = v(xdut.co) - v(xdut.con)
meas tran edge_first when v(clk)=$&half rise=1
compose expected values 1 1 1 0 0 0 1 0 1 0 2 1 2 0

* decisions and core differential at the strobe
let wrong_decisions = 0
let core_strobe_mv_min = 1
let k = 0
while k lt 14
  let edge = edge_first + k*20e-9
  let t_sample = edge + 19e-9
  meas tran out_c$&k find v(out) at=$&t_sample
  meas tran core_c$&k find dco when v(xdut.strobe)=$&half rise=1 td=$&edge
  let decided = out_c$&k gt half
  if expected[k] lt 2
    if decided ne expected[k]
      let wrong_decisions = wrong_decisions + 1
    end
    if abs(core_c$&k) lt core_strobe_mv_min
      let core_strobe_mv_min = abs(core_c$&k)
    end
  end
  let k = k + 1
end
let core_strobe_mv_min = 1e3*core_strobe_mv_min

* OUT changes outside the decision
* Each window runs from 3 ns after a rising clock edge to 1 ns after the next.
let npoints = length(time)
let since = time - edge_first
let phase = since - 20e-9*floor(since/20e-9)
let inside = ((phase ge 3e-9) + (phase le 1e-9)) * (since ge 3e-9)
let high = v(out) gt half
let toggles = abs(high[1,npoints-1] - high[0,npoints-2]) * inside[1,npoints-1]
let out_changes = mean(toggles)*(npoints - 1)

* Q and QB both low, samples from the first clock edge
let low_both = (v(xdut.xlatch.q) lt half) * (v(xdut.xlatch.qb) lt half) * (since ge 0)
let both_low = mean(low_both)*npoints

* clock to OUT where OUT toggles
meas tran decision_c0 trig v(clk) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran decision_c3 trig v(clk) val=$&half rise=4 targ v(out) val=$&half fall=1
meas tran decision_c6 trig v(clk) val=$&half rise=7 targ v(out) val=$&half rise=2
meas tran decision_c7 trig v(clk) val=$&half rise=8 targ v(out) val=$&half fall=2
meas tran decision_c8 trig v(clk) val=$&half rise=9 targ v(out) val=$&half rise=3
meas tran decision_c9 trig v(clk) val=$&half rise=10 targ v(out) val=$&half fall=3
let worst = (decision_c0 + decision_c3 + abs(decision_c0 - decision_c3))/2
let worst = (worst + decision_c6 + abs(worst - decision_c6))/2
let worst = (worst + decision_c7 + abs(worst - decision_c7))/2
let worst = (worst + decision_c8 + abs(worst - decision_c8))/2
let worst = (worst + decision_c9 + abs(worst - decision_c9))/2
let decision_ns_worst = 1e9*worst

* sense stage resolved at 0 V
* With no input the tie is broken only by a residue far below a microvolt, so
* this is the slowest decision the noiseless simulation can show.
let sense = abs(v(xdut.xlatch.dp) - v(xdut.xlatch.dn))
meas tran zero_c10 trig v(clk) val=$&half rise=11 targ sense val=$&half rise=1 td=200n
meas tran zero_c12 trig v(clk) val=$&half rise=13 targ sense val=$&half rise=1 td=240n
let zero_sense_ns_worst = 1e9*(zero_c10 + zero_c12 + abs(zero_c10 - zero_c12))/2

* A transient that stopped early prints no figure.
let finished = time[npoints-1] gt 283.9e-9

if finished
  print both_low out_changes wrong_decisions
  print decision_ns_worst zero_sense_ns_worst core_strobe_mv_min
else
  echo "error: transient stopped early, no figures"
end
.endc

.end
