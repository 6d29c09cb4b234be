* Addquen input offset by bisection, one rising edge per step
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 vin=0 vos=0 ll=0

* With LL high the ramp starts some 5 ns after the edge, so OUT is read later.
.csparam read={5.9n+ll*8n}
.csparam stop={6n+ll*8n}
.csparam halvings={14-ll*4}

* vos adds a known offset at the input, to show a search that runs out of range
VSP SP 0 {vcm+(vin+vos)/2}
VSN SN 0 {vcm-(vin+vos)/2}

* Every step starts from an operating point with CLK low, where the quenched
* core holds no memory, and runs through the first rising edge only. Fourteen
* halvings of +-20 mV leave 2.4 uV, and the ten of the light-load range 39 uV.
.control
save v(out) v(vdd)
let low = -0.02
let high = 0.02
let step = 0
while step < halvings
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 5p $&stop 0 20p
  meas tran level find v(out) at=$&read
  if level > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

* A search that stayed against either end found no crossing inside the range,
* so it prints no offset and the row fails.
let final_step = 0.04 / 2^halvings
if (low lt -0.02 + final_step) | (high gt 0.02 - final_step)
  echo "offset beyond the +-20 mV search range, no offset_mv"
else
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
end
.endc
.end
