* Addquen function: +-5, +-25 and +-300 mV, a 1 us hold at +300 mV, then -5 mV
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 small=5m medium=25m large=300m

* Inputs change half a nanosecond after each falling clock edge, so every
* rising edge sees a settled input. Edge k (k = 1 to 66) decides the input
* set at 20k - 27.5 ns. A change right on the clock edge stalls ngspice's
* time step.
VSP SP 0 PWL(0 {vcm+small/2}
+ 12.5n {vcm+small/2} 12.6n {vcm-small/2}
+ 32.5n {vcm-small/2} 32.6n {vcm+medium/2}
+ 52.5n {vcm+medium/2} 52.6n {vcm-medium/2}
+ 72.5n {vcm-medium/2} 72.6n {vcm+large/2}
+ 92.5n {vcm+large/2} 92.6n {vcm-large/2}
+ 112.5n {vcm-large/2} 112.6n {vcm+small/2}
+ 132.5n {vcm+small/2} 132.6n {vcm-medium/2}
+ 152.5n {vcm-medium/2} 152.6n {vcm+medium/2}
+ 172.5n {vcm+medium/2} 172.6n {vcm-small/2}
+ 192.5n {vcm-small/2} 192.6n {vcm+large/2}
+ 1192.5n {vcm+large/2} 1192.6n {vcm-small/2}
+ 1212.5n {vcm-small/2} 1212.6n {vcm+small/2}
+ 1232.5n {vcm+small/2} 1232.6n {vcm-large/2}
+ 1252.5n {vcm-large/2} 1252.6n {vcm+small/2}
+ 1272.5n {vcm+small/2} 1272.6n {vcm-small/2}
+ 1292.5n {vcm-small/2} 1292.6n {vcm+medium/2}
+ )
VSN SN 0 PWL(0 {vcm-small/2}
+ 12.5n {vcm-small/2} 12.6n {vcm+small/2}
+ 32.5n {vcm+small/2} 32.6n {vcm-medium/2}
+ 52.5n {vcm-medium/2} 52.6n {vcm+medium/2}
+ 72.5n {vcm+medium/2} 72.6n {vcm-large/2}
+ 92.5n {vcm-large/2} 92.6n {vcm+large/2}
+ 112.5n {vcm+large/2} 112.6n {vcm-small/2}
+ 132.5n {vcm-small/2} 132.6n {vcm+medium/2}
+ 152.5n {vcm+medium/2} 152.6n {vcm-medium/2}
+ 172.5n {vcm-medium/2} 172.6n {vcm+small/2}
+ 192.5n {vcm+small/2} 192.6n {vcm-large/2}
+ 1192.5n {vcm-large/2} 1192.6n {vcm+small/2}
+ 1212.5n {vcm+small/2} 1212.6n {vcm-small/2}
+ 1232.5n {vcm-small/2} 1232.6n {vcm+large/2}
+ 1252.5n {vcm+large/2} 1252.6n {vcm-small/2}
+ 1272.5n {vcm-small/2} 1272.6n {vcm+small/2}
+ 1292.5n {vcm+small/2} 1292.6n {vcm-medium/2}
+ )

.control
save v(vdd) v(clk) v(out) v(sp) v(sn)
tran 10p 1314n 0 20p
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

* OUT 9 ns after each edge, within 20% of the rail that the input calls for
* A measure that fails keeps the zero set before it, so that edge counts
* as unmeasured.
let decisions = 0
let wrong_decisions = 0
let zero_inputs = 0
let unmeasured = 0
let k = 1
while k le edges
  let edge_$&k = 0
  meas tran edge_$&k when v(clk)=$&half rise=$&k
  let edge = edge_$&k
  let unmeasured = unmeasured + (edge le 0)
  let sample = edge + 9e-9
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
if stop lt 1313.9e-9
  echo "error: transient stopped early"
end
if decisions eq 0
  echo "error: no rising clock edge with OUT read 9 ns after it"
end
if zero_inputs gt 0
  echo "error: an input of exactly zero at a clock edge has no right decision"
end
if unmeasured gt 0
  echo "error: a clock edge was counted but not measured"
end
if (stop ge 1313.9e-9) * (decisions gt 0) * (zero_inputs eq 0) * (unmeasured eq 0)
  print wrong_decisions decisions
end
.endc
.end
