* Addquen light-load range at 1 MHz: +-5 mV reversed in the middle of each high half
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 small=5m
.param ll=1 period=1u
.csparam period={period}
.csparam tstop={2n+5*period}

* The input changes sign 250 ns after every rising edge, so each decision
* sees the sign set one period earlier and must hold OUT through the
* opposite sign for the rest of its high half.
.param flip={2n+period/4}
VSP SP 0 PWL(0 {vcm-small/2}
+ {flip} {vcm-small/2} {flip+0.1n} {vcm+small/2}
+ {flip+period} {vcm+small/2} {flip+period+0.1n} {vcm-small/2}
+ {flip+2*period} {vcm-small/2} {flip+2*period+0.1n} {vcm+small/2}
+ {flip+3*period} {vcm+small/2} {flip+3*period+0.1n} {vcm-small/2}
+ {flip+4*period} {vcm-small/2} {flip+4*period+0.1n} {vcm+small/2}
+ )
VSN SN 0 PWL(0 {vcm+small/2}
+ {flip} {vcm+small/2} {flip+0.1n} {vcm-small/2}
+ {flip+period} {vcm-small/2} {flip+period+0.1n} {vcm+small/2}
+ {flip+2*period} {vcm+small/2} {flip+2*period+0.1n} {vcm-small/2}
+ {flip+3*period} {vcm-small/2} {flip+3*period+0.1n} {vcm+small/2}
+ {flip+4*period} {vcm+small/2} {flip+4*period+0.1n} {vcm-small/2}
+ )

* No maximum step, so ngspice lengthens its step between decisions.
.option reltol=1e-4
.control
save v(vdd) v(clk) v(out) v(sp) v(sn) v(xdut.strobe)
tran 1n $&tstop 0 1n
let input = v(sp) - v(sn)
let rail = v(vdd)[0]
let half = rail / 2
let npoints = length(time)
let stop = time[npoints-1]
let later = time[1,npoints-1]

* OUT and STROBE crossings of half the rail
let out_high = v(out) ge half
let out_toggles = abs(out_high[1,npoints-1] - out_high[0,npoints-2])
let strobe_high = v(xdut.strobe) ge half
let strobe_rises = (strobe_high[1,npoints-1] - strobe_high[0,npoints-2]) gt 0

* Edge 1 has no input of its own before it, so edges 2 to 5 are read. OUT is
* read 30 ns after the edge, the light-load delay limit. Every OUT transition
* from then to the next edge counts as a second decision.
let wrong_decisions = 0
let reversal_transitions = 0
let out_transitions_max = 0
let strobe_rises_max = 0
let strobe_low_min = rail
let unmeasured = 0
let k = 2
while k le 5
  let edge_$&k = 0
  meas tran edge_$&k when v(clk)=$&half rise=$&k
  let edge = edge_$&k
  let unmeasured = unmeasured + (edge le 0)
  let sample = edge + 30n
  let next = edge + period
  let high_end = edge + period / 2

  meas tran input_$&k find input at=$&edge
  meas tran out_$&k find v(out) at=$&sample
  let sign = input_$&k
  let level = out_$&k
  let right = (sign gt 0) * (level gt 0.8 * rail) + (sign lt 0) * (level lt 0.2 * rail)
  let wrong_decisions = wrong_decisions + (right eq 0)

  let after = (later gt sample) * (later le next)
  let reversal_transitions = reversal_transitions + floor(mean(out_toggles * after) * (npoints - 1) + 0.5)
  let inside = (later gt edge) * (later le next)
  let transitions = floor(mean(out_toggles * inside) * (npoints - 1) + 0.5)
  if transitions gt out_transitions_max
    let out_transitions_max = transitions
  end
  let rises = floor(mean(strobe_rises * inside) * (npoints - 1) + 0.5)
  if rises gt strobe_rises_max
    let strobe_rises_max = rises
  end

  * STROBE held from 30 ns after the edge to just before the falling edge
  let held_end = high_end - 1n
  meas tran held_$&k min v(xdut.strobe) from=$&sample to=$&held_end
  if held_$&k lt strobe_low_min
    let strobe_low_min = held_$&k
  end
  let k = k + 1
end

if stop lt tstop - 1e-10
  echo "error: transient stopped early"
end
if unmeasured gt 0
  echo "error: a clock edge was not found"
end
if (stop ge tstop - 1e-10) * (unmeasured eq 0)
  print wrong_decisions reversal_transitions out_transitions_max strobe_rises_max strobe_low_min
end
.endc
.end
