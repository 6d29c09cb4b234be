* Addquen core timing on one clock edge, at rest and with small test charges
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.include benches/core_load.inc
.include benches/core_charge.inc
.param vcm=0.3 charge=0 position=100n

* inputs at the common mode
VSP SP 0 {vcm}
VSN SN 0 {vcm}

* VDEC is a measurement fixture, not part of the IP. It holds the done latch
* clear, so the tail stays full after the sense stage decides and the core
* grows far enough for its growth fit, as it did before the done latch.
VDEC xdut.dec 0 0

.control
save v(vdd) v(rt) v(clk) v(xdut.strobe) v(xdut.co) v(xdut.con) v(xdut.xlatch.dp) v(xdut.xlatch.dn) v(xdut.tailg) v(xdut.xcore.ct) i(vrt)
compose charges values 1e-18 1e-19 1e-20
let run = 0

* at rest
tran 1p 7n 0 5p
wrdata core_timing_rest.txt v(clk) v(xdut.strobe) v(xdut.co) v(xdut.con) v(xdut.tailg) v(xdut.xcore.ct)
* the core's own load, one resistor's drop and current
let last = length(i(vrt)) - 1
let load_volts = v(vdd)[last] - v(rt)[last]
let load_current = abs(i(vrt)[last]) / 2
print load_volts load_current

* growth runs, each charge at 2.6 ns, ahead of the crossing of G
alterparam position=2.6n
while run < 3
  let value = charges[run]
  alterparam charge = $&value
  let growth_charge_$&run = value
  print growth_charge_$&run
  reset
  tran 1p 7n 0 5p
  wrdata core_timing_growth_$&run v(xdut.co) v(xdut.con) v(xdut.xlatch.dp) v(xdut.xlatch.dn)
  let run = run + 1
end
.endc
.end
