* Addquen core net conductance against the tail gate, clock low
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 tailg_low=0 tailg_high=1 steps=120
.csparam tailg_low={tailg_low}
.csparam tailg_high={tailg_high}
.csparam steps={steps}

* inputs at the common mode
VSP SP 0 {vcm}
VSN SN 0 {vcm}

* Measurement fixture, not part of the IP: VTAILG holds the tail gate in place
* of the ramp, and ITEST drives 1 A (AC) into CO and out of CON.
VTAILG xdut.tailg 0 0
ITEST xdut.con xdut.co DC 0 AC 1

* Where G is negative the balanced operating point is unstable, and an extracted
* core's small asymmetry let the solver land on a latched one. LBAL ties CO to
* CON at DC only. At the 1 kHz test frequency it is 6 GOhm against a core of
* about 10 kOhm.
LBAL xdut.co xdut.con 1e6

.control
set appendwrite
let step = 0
while step <= steps
  let level = tailg_low + step * (tailg_high - tailg_low) / steps
  alter vtailg dc = $&level
  op
  wrdata core_sweep_op.txt v(xdut.tailg) v(xdut.co) v(xdut.con) v(xdut.xcore.ct)
  ac lin 1 1k 1k
  wrdata core_sweep_ac.txt v(xdut.co,xdut.con)
  let step = step + 1
end
let core_g_high_us = 2e6 * real(1 / (v(xdut.co) - v(xdut.con)))
print core_g_high_us
.endc
.end
