* Addquen sensitivity window: a test charge stepped across the clock edge at the core's inputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.include benches/core_charge.inc
.param vcm=0.3 charge=0 position=100n
.param first_position=1n final_position=2n positions=30 check_position=2.6n strobe_time=3n stop=4n test_charge=1e-19
.csparam first_position={first_position}
.csparam final_position={final_position}
.csparam positions={positions}
.csparam check_position={check_position}
.csparam strobe_time={strobe_time}
.csparam stop={stop}
.csparam test_charge={test_charge}

* inputs at the common mode
VSP SP 0 {vcm}
VSN SN 0 {vcm}

* CO - CON at the strobe at rest, for each position, and for the check position
.control
save v(xdut.co) v(xdut.con)
let step = 0
tran 1p $&stop 0 5p
let core = v(xdut.co) - v(xdut.con)
meas tran window_rest find core at=$&strobe_time

alterparam charge = $&test_charge
while step < positions
  let place = first_position + step * (final_position - first_position) / (positions - 1)
  alterparam position = $&place
  let window_position_$&step = place
  print window_position_$&step
  reset
  tran 1p $&stop 0 5p
  let core = v(xdut.co) - v(xdut.con)
  meas tran window_response_$&step find core at=$&strobe_time
  let step = step + 1
end

alterparam position = $&check_position
reset
tran 1p $&stop 0 5p
let core = v(xdut.co) - v(xdut.con)
meas tran window_check find core at=$&strobe_time
.endc
.end
