* Addquen input offset by bisection, three clock cycles per step
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 vin=0 vos=0
.param ll=0 period=20n
.csparam ll={ll}
.csparam read={2n+2.4*period-0.1n}
.csparam stop={2n+2.4*period}

* vos adds a known offset at the input, to show a search that runs out of range
VSP SP 0 {vcm+(vin+vos)/2}
VSN SN 0 {vcm-(vin+vos)/2}

* The plain search that the one-edge search is checked against: every step
* runs three decisions at the same input and keeps the last.
.control
save v(out) v(vdd)
let low = -0.02
let high = 0.02
let step = 0
while step < 14
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  if ll gt 0
    option reltol=1e-4
    tran 1n $&stop 0 1n
  else
    tran 5p $&stop 0 20p
  end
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
let final_step = 0.04 / 2^14
if (low lt -0.02 + final_step) | (high gt 0.02 - final_step)
  echo "offset beyond the +-20 mV search range, no offset_mv"
else
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
end
.endc
.end
