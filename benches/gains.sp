* Addquen preamplifier and core gains at DC, clock low
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3
.param ll=0

* VTEN is a measurement fixture, not part of the IP. With LL high the core's
* input tail is on only from the clock edge to the decision, and VTEN holds it
* on here, with the clock low.
VTEN xdut.ten 0 {vdd}

* differential input at the common mode
VCM CM 0 {vcm}
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC 0.5 180

* VTAILG is a measurement fixture, not part of the IP. It holds the
* cross-coupled pair off, so the core's gain is its input pair's gm over the
* load conductance alone.
VTAILG xdut.tailg 0 0

.control
save v(inp) v(inn) v(xdut.po) v(xdut.pon) v(xdut.co) v(xdut.con)
ac lin 1 1k 1k
let preamp_gain = mag((v(xdut.po) - v(xdut.pon))/(v(inp) - v(inn)))
let core_gain = mag((v(xdut.co) - v(xdut.con))/(v(xdut.po) - v(xdut.pon)))
print preamp_gain core_gain
.endc
.end
