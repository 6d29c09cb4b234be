Addquen latch block testbench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Each differential current is half of CO - CON over the 10 kOhm load.
.param rload=9.95k
.param g={0.5/rload}

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* device under test
XDUT VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

* core loads
XRCO VDD CO VSS sky130_fd_pr__res_high_po w=0.69 l=20
XRCON VDD CON VSS sky130_fd_pr__res_high_po w=0.69 l=20
CCO CO VSS 8f
CCON CON VSS 8f

* core currents
* The common part steps from the quenched 10 uA to 25 uA over the ramp and back
* at the falling clock edge, as the core's tails do.
ICMCO CO VSS PULSE(10u 25u 2n 1n 100p 8.9n 20n)
ICMCON CON VSS PULSE(10u 25u 2n 1n 100p 8.9n 20n)

* differential pattern
* CO - CON in mV, one value per cycle from 2 ns:
* +300 -300 +300 -10 +10 +10 -10 -10 +300 -10 -300 +10 0 +10 -10 +300
IDCO CO VSS PWL(
+ 0 0 2.2n 0 2.3n {-300m*g} 12n {-300m*g} 12.1n 0 22.2n 0
+ 22.3n {300m*g} 32n {300m*g} 32.1n 0 42.2n 0 42.3n {-300m*g} 52n {-300m*g}
+ 52.1n 0 62.2n 0 62.3n {10m*g} 72n {10m*g} 72.1n 0 82.2n 0
+ 82.3n {-10m*g} 92n {-10m*g} 92.1n 0 102.2n 0 102.3n {-10m*g} 112n {-10m*g}
+ 112.1n 0 122.2n 0 122.3n {10m*g} 132n {10m*g} 132.1n 0 142.2n 0
+ 142.3n {10m*g} 152n {10m*g} 152.1n 0 162.2n 0 162.3n {-300m*g} 172n {-300m*g}
+ 172.1n 0 182.2n 0 182.3n {10m*g} 192n {10m*g} 192.1n 0 202.2n 0
+ 202.3n {300m*g} 212n {300m*g} 212.1n 0 222.2n 0 222.3n {-10m*g} 232n {-10m*g}
+ 232.1n 0 262.2n 0 262.3n {-10m*g} 272n {-10m*g} 272.1n 0 282.2n 0
+ 282.3n {10m*g} 292n {10m*g} 292.1n 0 302.2n 0 302.3n {-300m*g} 312n {-300m*g}
+ 312.1n 0 )
IDCON CON VSS PWL(
+ 0 0 2.2n 0 2.3n {300m*g} 12n {300m*g} 12.1n 0 22.2n 0
+ 22.3n {-300m*g} 32n {-300m*g} 32.1n 0 42.2n 0 42.3n {300m*g} 52n {300m*g}
+ 52.1n 0 62.2n 0 62.3n {-10m*g} 72n {-10m*g} 72.1n 0 82.2n 0
+ 82.3n {10m*g} 92n {10m*g} 92.1n 0 102.2n 0 102.3n {10m*g} 112n {10m*g}
+ 112.1n 0 122.2n 0 122.3n {-10m*g} 132n {-10m*g} 132.1n 0 142.2n 0
+ 142.3n {-10m*g} 152n {-10m*g} 152.1n 0 162.2n 0 162.3n {300m*g} 172n {300m*g}
+ 172.1n 0 182.2n 0 182.3n {-10m*g} 192n {-10m*g} 192.1n 0 202.2n 0
+ 202.3n {-300m*g} 212n {-300m*g} 212.1n 0 222.2n 0 222.3n {10m*g} 232n {10m*g}
+ 232.1n 0 262.2n 0 262.3n {10m*g} 272n {10m*g} 272.1n 0 282.2n 0
+ 282.3n {-10m*g} 292n {-10m*g} 292.1n 0 302.2n 0 302.3n {300m*g} 312n {300m*g}
+ 312.1n 0 )

* strobe, 1.3 ns after the clock edge, falling with it
VSTB STBIN 0 PULSE({vdd} 0 3.25n 100p 100p 8.65n 20n)
XSTB STBIN VSS VSS VDD VDD STROBE sky130_fd_sc_hd__inv_2

* Start the SR latch low, so the operating point is not metastable.
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(co) v(con) v(strobe) v(out) v(xdut.q) v(xdut.qb)
tran 5p 323n 0 10p

let half = v(vdd)[0]/2
let dco = v(co) - v(con)
compose expected values 1 0 1 0 1 1 0 0 1 0 0 1 2 1 0 1
compose size values 300 300 300 10 10 10 10 10 300 10 300 10 0 10 10 300

* decisions, sampled just before the next rising edge
let latch_wrong = 0
let latch_input_small_mv = 1
let latch_input_large_mv = 1
let k = 0
while k lt 16
  let edge = 2e-9 + k*20e-9
  let t_sample = edge + 19.5e-9
  let t_strobe = edge + 1.3e-9
  meas tran out_c$&k find v(out) at=$&t_sample
  meas tran input_c$&k find dco at=$&t_strobe
  let decided = out_c$&k gt half
  if expected[k] lt 2
    if decided ne expected[k]
      let latch_wrong = latch_wrong + 1
    end
  end
  let magnitude = abs(input_c$&k)
  if size[k] eq 10
    if magnitude lt latch_input_small_mv
      let latch_input_small_mv = magnitude
    end
  end
  if size[k] eq 300
    if magnitude lt latch_input_large_mv
      let latch_input_large_mv = magnitude
    end
  end
  let k = k + 1
end
let latch_input_small_mv = 1e3*latch_input_small_mv
let latch_input_large_mv = 1e3*latch_input_large_mv

* OUT changes outside the decision
* Each window runs from 3 ns after a clock edge to 1 ns after the next.
let npoints = length(time)
let phase = time - 2e-9 - 20e-9*floor((time - 2e-9)/20e-9)
let inside = ((phase ge 3e-9) + (phase le 1e-9)) * (time ge 5e-9)
let high = v(out) gt half
let toggles = abs(high[1,npoints-1] - high[0,npoints-2]) * inside[1,npoints-1]
let latch_out_changes = mean(toggles)*(npoints - 1)

* Q and QB both low
let low_both = (v(xdut.q) lt half) * (v(xdut.qb) lt half)
let latch_both_low = mean(low_both)*npoints

* strobe to OUT at 50 %
meas tran delay_c0 trig v(strobe) val=$&half rise=1 td=2n targ v(out) val=$&half rise=1 td=2n
meas tran delay_c1 trig v(strobe) val=$&half rise=1 td=22n targ v(out) val=$&half fall=1 td=22n
meas tran delay_c2 trig v(strobe) val=$&half rise=1 td=42n targ v(out) val=$&half rise=1 td=42n
meas tran delay_c3 trig v(strobe) val=$&half rise=1 td=62n targ v(out) val=$&half fall=1 td=62n
meas tran delay_c4 trig v(strobe) val=$&half rise=1 td=82n targ v(out) val=$&half rise=1 td=82n
meas tran delay_c6 trig v(strobe) val=$&half rise=1 td=122n targ v(out) val=$&half fall=1 td=122n
meas tran delay_c8 trig v(strobe) val=$&half rise=1 td=162n targ v(out) val=$&half rise=1 td=162n
meas tran delay_c9 trig v(strobe) val=$&half rise=1 td=182n targ v(out) val=$&half fall=1 td=182n
meas tran delay_c11 trig v(strobe) val=$&half rise=1 td=222n targ v(out) val=$&half rise=1 td=222n
meas tran delay_c14 trig v(strobe) val=$&half rise=1 td=282n targ v(out) val=$&half fall=1 td=282n
meas tran delay_c15 trig v(strobe) val=$&half rise=1 td=302n targ v(out) val=$&half rise=1 td=302n

* worst of each kind
* A measure that found no edge leaves its vector undefined, so the figure below
* is not printed.
let rise_large = (delay_c0 + delay_c2 + abs(delay_c0 - delay_c2))/2
let rise_large = (rise_large + delay_c8 + abs(rise_large - delay_c8))/2
let rise_large = (rise_large + delay_c15 + abs(rise_large - delay_c15))/2
let rise_small = (delay_c4 + delay_c11 + abs(delay_c4 - delay_c11))/2
let fall_small = (delay_c3 + delay_c6 + abs(delay_c3 - delay_c6))/2
let fall_small = (fall_small + delay_c9 + abs(fall_small - delay_c9))/2
let fall_small = (fall_small + delay_c14 + abs(fall_small - delay_c14))/2
let latch_delay_ns_large_rise = 1e9*rise_large
let latch_delay_ns_large_fall = 1e9*delay_c1
let latch_delay_ns_small_rise = 1e9*rise_small
let latch_delay_ns_small_fall = 1e9*fall_small

* A transient that stopped early prints no figure.
if time[npoints-1] gt 322.9e-9
  print latch_wrong latch_both_low latch_out_changes
  print latch_delay_ns_large_rise latch_delay_ns_large_fall
  print latch_delay_ns_small_rise latch_delay_ns_small_fall
  print latch_input_small_mv latch_input_large_mv
else
  echo "error: transient stopped early, no figures"
end
.endc

.end
