* Addquen supply power, inputs alternating +-5 mV
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3
.param ll=0 period=20n
.param change={2n+period/2+0.5n}
.csparam ll={ll}
.csparam from={2n+2*period}
.csparam to={2n+7*period}

VSP SP 0 PULSE({vcm-0.0025} {vcm+0.0025} {change} 100p 100p {period-0.1n} {2*period})
VSN SN 0 PULSE({vcm+0.0025} {vcm-0.0025} {change} 100p 100p {period-0.1n} {2*period})

* The clock driver and the reference current have their own supply, so
* i(VDD) is the IP alone. Five whole cycles after the first two.
.control
save v(vdd) i(vdd)
if ll gt 0
  option reltol=1e-4
  tran 1n $&to 0 1n
else
  tran 10p $&to 0 20p
end
meas tran supply_current avg i(vdd) from=$&from to=$&to
let power_uw = -1e6 * supply_current * v(vdd)[0]
print power_uw
.endc
.end
