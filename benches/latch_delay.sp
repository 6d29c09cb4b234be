* Addquen latch delay against CO - CON at the strobe, on the analog top
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

* test currents, about 3 mV to 380 mV at the strobe at tt
.param i0=50n i1=100n i2=200n i3=400n i4=800n i5=1.5u
+ i6=3u i7=5u i8=8u i9=12u i10=20u

* inputs at the common mode, no differential
VSP SP 0 {vcm}
VSN SN 0 {vcm}

* state of the core
* These sources are a measurement fixture, not part of the IP. Each sinks its
* level from one core node for a whole cycle, so the core starts its ramp from
* that differential and regenerates from it after the strobe as in operation.
* ICON sets CO above CON and ICO below, and levels change in the clock's low
* half. Cycles 0 and 1 settle at level 0, then level k is taken positive on
* cycle 2k + 2 and negative on cycle 2k + 3, so OUT moves on every edge.
ICON xdut.con VSS PWL(0 {i0} 12.5n {i0} 12.6n 0
+ 32.5n 0 32.6n {i0} 52.5n {i0} 52.6n 0
+ 72.5n 0 72.6n {i1} 92.5n {i1} 92.6n 0
+ 112.5n 0 112.6n {i2} 132.5n {i2} 132.6n 0
+ 152.5n 0 152.6n {i3} 172.5n {i3} 172.6n 0
+ 192.5n 0 192.6n {i4} 212.5n {i4} 212.6n 0
+ 232.5n 0 232.6n {i5} 252.5n {i5} 252.6n 0
+ 272.5n 0 272.6n {i6} 292.5n {i6} 292.6n 0
+ 312.5n 0 312.6n {i7} 332.5n {i7} 332.6n 0
+ 352.5n 0 352.6n {i8} 372.5n {i8} 372.6n 0
+ 392.5n 0 392.6n {i9} 412.5n {i9} 412.6n 0
+ 432.5n 0 432.6n {i10} 452.5n {i10} 452.6n 0
+ )
ICO xdut.co VSS PWL(0 0 12.5n 0 12.6n {i0} 32.5n {i0} 32.6n 0
+ 52.5n 0 52.6n {i0} 72.5n {i0} 72.6n 0
+ 92.5n 0 92.6n {i1} 112.5n {i1} 112.6n 0
+ 132.5n 0 132.6n {i2} 152.5n {i2} 152.6n 0
+ 172.5n 0 172.6n {i3} 192.5n {i3} 192.6n 0
+ 212.5n 0 212.6n {i4} 232.5n {i4} 232.6n 0
+ 252.5n 0 252.6n {i5} 272.5n {i5} 272.6n 0
+ 292.5n 0 292.6n {i6} 312.5n {i6} 312.6n 0
+ 332.5n 0 332.6n {i7} 352.5n {i7} 352.6n 0
+ 372.5n 0 372.6n {i8} 392.5n {i8} 392.6n 0
+ 412.5n 0 412.6n {i9} 432.5n {i9} 432.6n 0
+ 452.5n 0 452.6n {i10} 472.5n {i10} 472.6n 0
+ )

* Start the SR latch low, so the operating point is not metastable.
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.qb)={vdd}

.control
save v(vdd) v(clk) v(out) v(xdut.co) v(xdut.con) v(xdut.strobe)
tran 5p 483n 0 20p

let half = v(vdd)[0]/2
let dco = v(xdut.co) - v(xdut.con)
let npoints = length(time)
let latch_levels = 11

* each level, positive then negative
* OUT is sampled before the next edge and a wrong decision is counted, because
* the delay measure would then find OUT moving a cycle late.
meas tran edge_first when v(clk)=$&half rise=1
let latch_wrong = 0
let k = 0
while k lt latch_levels
  let edge_rise = edge_first + (2*k + 2)*20e-9
  let edge_fall = edge_rise + 20e-9
  let sample_rise = edge_rise + 19e-9
  let sample_fall = edge_fall + 19e-9
  meas tran out_r$&k find v(out) at=$&sample_rise
  meas tran out_f$&k find v(out) at=$&sample_fall
  if out_r$&k lt half
    let latch_wrong = latch_wrong + 1
  end
  if out_f$&k gt half
    let latch_wrong = latch_wrong + 1
  end

  meas tran core_r$&k find dco when v(xdut.strobe)=$&half rise=1 td=$&edge_rise
  meas tran core_f$&k find dco when v(xdut.strobe)=$&half rise=1 td=$&edge_fall
  meas tran delay_r$&k trig v(xdut.strobe) val=$&half rise=1 td=$&edge_rise targ v(out) val=$&half rise=1 td=$&edge_rise
  meas tran delay_f$&k trig v(xdut.strobe) val=$&half rise=1 td=$&edge_fall targ v(out) val=$&half fall=1 td=$&edge_fall
  let latch_rise_input_mv_$&k = 1e3*core_r$&k
  let latch_rise_delay_ns_$&k = 1e9*delay_r$&k
  let latch_fall_input_mv_$&k = 1e3*core_f$&k
  let latch_fall_delay_ns_$&k = 1e9*delay_f$&k
  let k = k + 1
end

* A transient that stopped early prints no figure.
if time[npoints-1] gt 482.9e-9
  print latch_levels latch_wrong
  let k = 0
  while k lt latch_levels
    print latch_rise_input_mv_$&k latch_rise_delay_ns_$&k
    print latch_fall_input_mv_$&k latch_fall_delay_ns_$&k
    let k = k + 1
  end
else
  echo "error: transient stopped early, no figures"
end
.endc

.end
