* Addquen supply power at 50 MHz, inputs alternating +-5 mV
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

VSP SP 0 PULSE({vcm-0.0025} {vcm+0.0025} 12.5n 100p 100p 19.9n 40n)
VSN SN 0 PULSE({vcm+0.0025} {vcm-0.0025} 12.5n 100p 100p 19.9n 40n)

* The clock driver and the reference current have their own supply, so
* i(VDD) is the IP alone. Five whole cycles after the first two.
.control
save v(vdd) i(vdd)
tran 10p 142n 0 20p
meas tran supply_current avg i(vdd) from=42n to=142n
let power_uw = -1e6 * supply_current * v(vdd)[0]
print power_uw
.endc
.end
