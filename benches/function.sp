* Addquen function: +-5, +-25 and +-300 mV, a 1 us hold at +300 mV, then -5 mV
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 small=5m medium=25m large=300m
.param ll=0 period=20n hold=1u
.param change={2n+period/2+0.5n} after={change+hold-period}
.csparam tstop={after+16*period}
.csparam period={period}
.csparam ll={ll}

* One input per period, with the +300 mV input held for 1 us. Inputs change
* half a nanosecond after each falling clock edge, so every rising edge sees a
* settled input. A change right on the clock edge stalls ngspice's time step.
VSP SP 0 PWL(0 {vcm+small/2}
+ {change+0*period} {vcm+small/2} {change+0*period+0.1n} {vcm-small/2}
+ {change+1*period} {vcm-small/2} {change+1*period+0.1n} {vcm+medium/2}
+ {change+2*period} {vcm+medium/2} {change+2*period+0.1n} {vcm-medium/2}
+ {change+3*period} {vcm-medium/2} {change+3*period+0.1n} {vcm+large/2}
+ {change+4*period} {vcm+large/2} {change+4*period+0.1n} {vcm-large/2}
+ {change+5*period} {vcm-large/2} {change+5*period+0.1n} {vcm+small/2}
+ {change+6*period} {vcm+small/2} {change+6*period+0.1n} {vcm-medium/2}
+ {change+7*period} {vcm-medium/2} {change+7*period+0.1n} {vcm+medium/2}
+ {change+8*period} {vcm+medium/2} {change+8*period+0.1n} {vcm-small/2}
+ {change+9*period} {vcm-small/2} {change+9*period+0.1n} {vcm+large/2}
+ {after+10*period} {vcm+large/2} {after+10*period+0.1n} {vcm-small/2}
+ {after+11*period} {vcm-small/2} {after+11*period+0.1n} {vcm+small/2}
+ {after+12*period} {vcm+small/2} {after+12*period+0.1n} {vcm-large/2}
+ {after+13*period} {vcm-large/2} {after+13*period+0.1n} {vcm+small/2}
+ {after+14*period} {vcm+small/2} {after+14*period+0.1n} {vcm-small/2}
+ {after+15*period} {vcm-small/2} {after+15*period+0.1n} {vcm+medium/2}
+ )
VSN SN 0 PWL(0 {vcm-small/2}
+ {change+0*period} {vcm-small/2} {change+0*period+0.1n} {vcm+small/2}
+ {change+1*period} {vcm+small/2} {change+1*period+0.1n} {vcm-medium/2}
+ {change+2*period} {vcm-medium/2} {change+2*period+0.1n} {vcm+medium/2}
+ {change+3*period} {vcm+medium/2} {change+3*period+0.1n} {vcm-large/2}
+ {change+4*period} {vcm-large/2} {change+4*period+0.1n} {vcm+large/2}
+ {change+5*period} {vcm+large/2} {change+5*period+0.1n} {vcm-small/2}
+ {change+6*period} {vcm-small/2} {change+6*period+0.1n} {vcm+medium/2}
+ {change+7*period} {vcm+medium/2} {change+7*period+0.1n} {vcm-medium/2}
+ {change+8*period} {vcm-medium/2} {change+8*period+0.1n} {vcm+small/2}
+ {change+9*period} {vcm+small/2} {change+9*period+0.1n} {vcm-large/2}
+ {after+10*period} {vcm-large/2} {after+10*period+0.1n} {vcm+small/2}
+ {after+11*period} {vcm+small/2} {after+11*period+0.1n} {vcm-small/2}
+ {after+12*period} {vcm-small/2} {after+12*period+0.1n} {vcm+large/2}
+ {after+13*period} {vcm+large/2} {after+13*period+0.1n} {vcm-small/2}
+ {after+14*period} {vcm-small/2} {after+14*period+0.1n} {vcm+small/2}
+ {after+15*period} {vcm+small/2} {after+15*period+0.1n} {vcm-medium/2}
+ )

* At 1 and 5 MHz ngspice may lengthen its step to 1 ns between decisions,
* which holds the decisions only with the tighter reltol.
.control
save v(vdd) v(clk) v(out) v(sp) v(sn)
if ll gt 0
  option reltol=1e-4
  tran 1n $&tstop 0 1n
else
  tran 10p $&tstop 0 20p
end
let input = v(sp) - v(sn)
wrdata decisions.txt v(clk) v(out) input

* rising clock edges
let rail = v(vdd)[0]
let half = rail / 2
let npoints = length(time)
let stop = time[npoints-1]
let clock = v(clk)
let rising = (clock[1,npoints-1] ge half) * (clock[0,npoints-2] lt half)
let edges = floor(mean(rising) * (npoints - 1) + 0.5)

* OUT transitions in each period, from one rising edge to the next. The first
* period is left out, because OUT may leave its power-up level there too.
let high = v(out) ge half
let toggles = abs(high[1,npoints-1] - high[0,npoints-2])
let later = time[1,npoints-1]

* OUT at 45% of the period after each edge, within 20% of the rail that the
* input calls for. A measure that fails keeps the zero set before it, so that
* edge counts as unmeasured.
let decisions = 0
let wrong_decisions = 0
let zero_inputs = 0
let unmeasured = 0
let out_transitions_max = 0
let k = 1
while k le edges
  let edge_$&k = 0
  meas tran edge_$&k when v(clk)=$&half rise=$&k
  let edge = edge_$&k
  let unmeasured = unmeasured + (edge le 0)
  let sample = edge + 0.45 * period
  let next = edge + period
  let inside = (later gt edge) * (later le next)
  let transitions = floor(mean(toggles * inside) * (npoints - 1) + 0.5)
  if (transitions gt out_transitions_max) * (k gt 1)
    let out_transitions_max = transitions
  end
  if sample le stop
    meas tran input_$&k find input at=$&edge
    meas tran out_$&k find v(out) at=$&sample
    let sign = input_$&k
    let level = out_$&k
    let right = (sign gt 0) * (level gt 0.8 * rail) + (sign lt 0) * (level lt 0.2 * rail)
    let decisions = decisions + 1
    let wrong_decisions = wrong_decisions + (right eq 0)
    let zero_inputs = zero_inputs + (sign eq 0)
  end
  let k = k + 1
end

* A short transient, or an input of exactly zero at an edge, prints no figure.
if stop lt tstop - 1e-10
  echo "error: transient stopped early"
end
if decisions lt 17
  echo "error: fewer than 17 rising clock edges with OUT read after them"
end
if zero_inputs gt 0
  echo "error: an input of exactly zero at a clock edge has no right decision"
end
if unmeasured gt 0
  echo "error: a clock edge was counted but not measured"
end
if (stop ge tstop - 1e-10) * (decisions ge 17) * (zero_inputs eq 0) * (unmeasured eq 0)
  print wrong_decisions decisions out_transitions_max
end
.endc
.end
