* Addquen clock edge to STROBE at rest, on the first rising edge
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3
.param ll=0
.csparam stop={8n+ll*12n}

VSP SP 0 {vcm}
VSN SN 0 {vcm}

.control
save v(vdd) v(clk) v(xdut.strobe) v(xdut.tailg)
tran 5p $&stop 0 20p
let half = v(vdd)[0] / 2
let rest = v(xdut.tailg)[0]
let moved = rest + 0.05
meas tran clock_edge when v(clk)=$&half rise=1
meas tran strobe_edge when v(xdut.strobe)=$&half rise=1
meas tran ramp_edge when v(xdut.tailg)=$&moved rise=1
let strobe_ns = 1e9 * (strobe_edge - clock_edge)
let ramp_start_ns = 1e9 * (ramp_edge - clock_edge)
print strobe_ns ramp_start_ns
.endc
.end
