* Addquen latch block testbench, on the analog top
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

* test currents, about 300 mV and 10 mV at the strobe at tt
.param ilarge=12.5u ismall=170n

* inputs at the common mode, no differential
VSP SP 0 {vcm}
VSN SN 0 {vcm}

* differential pattern
* These sources are a measurement fixture, not part of the IP. Each sinks a
* current from one core node for a whole cycle, changing in the clock's low
* half, so the core starts its ramp from that differential and keeps
* regenerating after the strobe. ICON sets CO above CON and ICO below. CO - CON
* at the strobe in mV, one value per cycle from the first edge:
* +300 -300 +300 -10 +10 +10 -10 -10 +300 -10 -300 +10 0 +10 -10 +300
ICON xdut.con VSS PWL(0 {ilarge} 12.5n {ilarge} 12.6n 0
+ 32.5n 0 32.6n {ilarge} 52.5n {ilarge} 52.6n 0
+ 72.5n 0 72.6n {ismall} 112.5n {ismall} 112.6n 0
+ 152.5n 0 152.6n {ilarge} 172.5n {ilarge} 172.6n 0
+ 212.5n 0 212.6n {ismall} 232.5n {ismall} 232.6n 0
+ 252.5n 0 252.6n {ismall} 272.5n {ismall} 272.6n 0
+ 292.5n 0 292.6n {ilarge} 312.5n {ilarge} 312.6n 0
+ )
ICO xdut.co VSS PWL(0 0 12.5n 0 12.6n {ilarge} 32.5n {ilarge} 32.6n 0
+ 52.5n 0 52.6n {ismall} 72.5n {ismall} 72.6n 0
+ 112.5n 0 112.6n {ismall} 152.5n {ismall} 152.6n 0
+ 172.5n 0 172.6n {ismall} 192.5n {ismall} 192.6n {ilarge} 212.5n {ilarge} 212.6n 0
+ 272.5n 0 272.6n {ismall} 292.5n {ismall} 292.6n 0
+ )

* Start the SR latch low, so the operating point is not metastable.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.control
save v(vdd) v(clk) v(out) v(xdut.co) v(xdut.con) v(xdut.strobe)
+ v(xdut.xlatch.q) v(xdut.xlatch.qb)
tran 5p 323n 0 20p

let half = v(vdd)[0]/2
let dco = v(xdut.co) - v(xdut.con)
meas tran edge_first when v(clk)=$&half rise=1
compose expected values 1 0 1 0 1 1 0 0 1 0 0 1 2 1 0 1
compose size values 300 300 300 10 10 10 10 10 300 10 300 10 0 10 10 300

* decisions, sampled just before the next rising edge
let latch_wrong = 0
let latch_input_small_mv = 1
let latch_input_large_mv = 1
let k = 0
while k lt 16
  let edge = edge_first + k*20e-9
  let t_sample = edge + 19.5e-9
  meas tran out_c$&k find v(out) at=$&t_sample
  meas tran input_c$&k find dco when v(xdut.strobe)=$&half rise=1 td=$&edge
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
let since = time - edge_first
let phase = since - 20e-9*floor(since/20e-9)
let inside = ((phase ge 3e-9) + (phase le 1e-9)) * (since ge 3e-9)
let high = v(out) gt half
let toggles = abs(high[1,npoints-1] - high[0,npoints-2]) * inside[1,npoints-1]
let latch_out_changes = mean(toggles)*(npoints - 1)

* Q and QB both low
let low_both = (v(xdut.xlatch.q) lt half) * (v(xdut.xlatch.qb) lt half)
let latch_both_low = mean(low_both)*npoints

* strobe to OUT at 50 %, on the cycles where OUT toggles
let k = 0
while k lt 16
  let edge = edge_first + k*20e-9
  if (k eq 0) + (k eq 2) + (k eq 4) + (k eq 8) + (k eq 11) + (k eq 15)
    meas tran delay_c$&k trig v(xdut.strobe) val=$&half rise=1 td=$&edge targ v(out) val=$&half rise=1 td=$&edge
  end
  if (k eq 1) + (k eq 3) + (k eq 6) + (k eq 9) + (k eq 14)
    meas tran delay_c$&k trig v(xdut.strobe) val=$&half rise=1 td=$&edge targ v(out) val=$&half fall=1 td=$&edge
  end
  let k = k + 1
end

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
