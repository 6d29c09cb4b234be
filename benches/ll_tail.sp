* Addquen core input tail and ramp start in both clock ranges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.include benches/core_load.inc
.param vcm=0.3 small=5m
.param ll=0 period=20n

* Edges 1 to 5 see +5, -5, +5, -5 and 0 mV. Each input is set half a
* nanosecond after the falling edge before its rising edge.
.param change={2n+period/2+0.5n}
VSP SP 0 PWL(0 {vcm+small/2}
+ {change} {vcm+small/2} {change+0.1n} {vcm-small/2}
+ {change+period} {vcm-small/2} {change+period+0.1n} {vcm+small/2}
+ {change+2*period} {vcm+small/2} {change+2*period+0.1n} {vcm-small/2}
+ {change+3*period} {vcm-small/2} {change+3*period+0.1n} {vcm}
+ )
VSN SN 0 PWL(0 {vcm-small/2}
+ {change} {vcm-small/2} {change+0.1n} {vcm+small/2}
+ {change+period} {vcm+small/2} {change+period+0.1n} {vcm-small/2}
+ {change+2*period} {vcm-small/2} {change+2*period+0.1n} {vcm+small/2}
+ {change+3*period} {vcm+small/2} {change+3*period+0.1n} {vcm}
+ )

* The light-load run has no maximum step, so ngspice lengthens its step
* between decisions.
.option reltol=1e-4
.control
save v(vdd) v(clk) v(out) v(xdut.po) v(xdut.pon) v(xdut.co) v(xdut.con) v(xdut.xramp.runb) v(xdut.strobe) i(vrt)

* Each range leaves its figures in variables, because a vector belongs to its
* own transient's plot.
foreach pass 0 1
  if $pass eq 0
    set range = fast
    tran 10p 92n 0 20p
  else
    set range = light
    alterparam ll=1
    alterparam period=200n
    reset
    tran 1n 842n 0 1n
  end
  let rail = v(vdd)[0]
  let half = rail / 2
  let preamp = v(xdut.po) - v(xdut.pon)
  let core = v(xdut.co) - v(xdut.con)
  let loads = v(xdut.co) + v(xdut.con)
  let load_ohm = 0.2 / (abs(i(vrt)[0]) / 2)

  * edges, ramp starts and the core at each ramp start
  let ramp_delay = 0
  let strobe_sum = 0
  let k = 1
  while k le 5
    meas tran edge_$&k when v(clk)=$&half rise=$&k
    let edge = edge_$&k
    meas tran start_$&k when v(xdut.xramp.runb)=$&half fall=1 td=$&edge
    let start = start_$&k
    if start - edge gt ramp_delay
      let ramp_delay = start - edge
    end
    meas tran strobe_$&k when v(xdut.strobe)=$&half rise=1 td=$&start
    let strobe_sum = strobe_sum + strobe_$&k - start
    meas tran core_$&k find core at=$&start
    meas tran load_$&k find loads at=$&start
    meas tran preamp_$&k find preamp at=$&start
    let before = edge - 1n
    meas tran settled_$&k find preamp at=$&before
    meas tran rest_$&k find loads at=$&before
    let k = k + 1
  end

  * decision delay at 5 mV, OUT rising on edge 3 and falling on edge 4
  let edge3 = edge_3
  let edge4 = edge_4
  meas tran out_rise when v(out)=$&half rise=1 td=$&edge3
  meas tran out_fall when v(out)=$&half fall=1 td=$&edge4
  let rise = out_rise - edge3
  let fall = out_fall - edge4
  let delay = 1e9 * (rise + fall + abs(rise - fall)) / 2

  * core differential at the ramp start, 5 mV from edges 3 and 4, 0 V at edge 5
  let core_5mv = 1e3 * abs(core_3 - core_4) / 2
  let core_0v = 1e3 * core_5

  * preamp differential at the ramp start against its value 1 ns before the edge
  let kick_0v = 1e3 * (preamp_5 - settled_5)
  let kick_5mv = 100 * (preamp_3 - preamp_4) / (settled_3 - settled_4)

  * current in both loads at the ramp start and before the edge, edge 5 (0 V)
  let load_ua = 1e6 * (2 * rail - load_5) / load_ohm
  let before_ua = 1e6 * (2 * rail - rest_5) / load_ohm

  let strobe_time = 1e9 * strobe_sum / 5
  set delay_$range = $&delay
  set strobe_time_$range = $&strobe_time
  set ramp_delay_$range = $&ramp_delay
  set core_5mv_$range = $&core_5mv
  set core_0v_$range = $&core_0v
  set kick_0v_$range = $&kick_0v
  set kick_5mv_$range = $&kick_5mv
  set load_ua_$range = $&load_ua
  set before_ua_$range = $&before_ua
end

* The input tail is the load current at the ramp start less the ramped tail's
* rest current, read in the light-load range before the edge, where the input
* tail is off.
let rest_ua = $before_ua_light
let tail_ua = $load_ua_fast - rest_ua
let tail_ll_ua = $load_ua_light - rest_ua
let tail_ll_pct = 100 * tail_ll_ua / tail_ua

let ramp_delay_ns = 1e9 * $ramp_delay_light
let ramp_delay_fast_ns = 1e9 * $ramp_delay_fast
let strobe_ns = $strobe_time_fast
let strobe_ll_ns = $strobe_time_light
let strobe_ll_pct = 100 * strobe_ll_ns / strobe_ns
let ll_delay_ns = $delay_light
let delay_ns = $delay_fast
let core_5mv_mv = $core_5mv_fast
let core_5mv_ll_mv = $core_5mv_light
let core_5mv_ll_pct = 100 * core_5mv_ll_mv / core_5mv_mv
let core_0v_mv = $core_0v_fast
let core_0v_ll_mv = $core_0v_light
let kick_0v_ll_mv = $kick_0v_light
let kick_5mv_ll_pct = $kick_5mv_light
print tail_ua tail_ll_ua tail_ll_pct rest_ua ramp_delay_ns ramp_delay_fast_ns ll_delay_ns delay_ns
print strobe_ns strobe_ll_ns strobe_ll_pct
print core_5mv_mv core_5mv_ll_mv core_5mv_ll_pct core_0v_mv core_0v_ll_mv kick_0v_ll_mv kick_5mv_ll_pct
.endc
.end
