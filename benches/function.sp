* Addquen function: +-5, +-25 and +-300 mV, a 1 us hold at +300 mV, then -5 mV
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

* Inputs change half a nanosecond after each falling clock edge, so every
* rising edge sees a settled input. Edge k (k = 0 to 65) decides the input
* set at 20k - 7.5 ns. A change right on the clock edge stalls ngspice's
* time step.
VSP SP 0 PWL(0 {vcm+0.0025}
+ 12.5n {vcm+0.0025} 12.6n {vcm-0.0025}
+ 32.5n {vcm-0.0025} 32.6n {vcm+0.0125}
+ 52.5n {vcm+0.0125} 52.6n {vcm-0.0125}
+ 72.5n {vcm-0.0125} 72.6n {vcm+0.15}
+ 92.5n {vcm+0.15} 92.6n {vcm-0.15}
+ 112.5n {vcm-0.15} 112.6n {vcm+0.0025}
+ 132.5n {vcm+0.0025} 132.6n {vcm-0.0125}
+ 152.5n {vcm-0.0125} 152.6n {vcm+0.0125}
+ 172.5n {vcm+0.0125} 172.6n {vcm-0.0025}
+ 192.5n {vcm-0.0025} 192.6n {vcm+0.15}
+ 1192.5n {vcm+0.15} 1192.6n {vcm-0.0025}
+ 1212.5n {vcm-0.0025} 1212.6n {vcm+0.0025}
+ 1232.5n {vcm+0.0025} 1232.6n {vcm-0.15}
+ 1252.5n {vcm-0.15} 1252.6n {vcm+0.0025}
+ 1272.5n {vcm+0.0025} 1272.6n {vcm-0.0025}
+ 1292.5n {vcm-0.0025} 1292.6n {vcm+0.0125}
+ )
VSN SN 0 PWL(0 {vcm-0.0025}
+ 12.5n {vcm-0.0025} 12.6n {vcm+0.0025}
+ 32.5n {vcm+0.0025} 32.6n {vcm-0.0125}
+ 52.5n {vcm-0.0125} 52.6n {vcm+0.0125}
+ 72.5n {vcm+0.0125} 72.6n {vcm-0.15}
+ 92.5n {vcm-0.15} 92.6n {vcm+0.15}
+ 112.5n {vcm+0.15} 112.6n {vcm-0.0025}
+ 132.5n {vcm-0.0025} 132.6n {vcm+0.0125}
+ 152.5n {vcm+0.0125} 152.6n {vcm-0.0125}
+ 172.5n {vcm-0.0125} 172.6n {vcm+0.0025}
+ 192.5n {vcm+0.0025} 192.6n {vcm-0.15}
+ 1192.5n {vcm-0.15} 1192.6n {vcm+0.0025}
+ 1212.5n {vcm+0.0025} 1212.6n {vcm-0.0025}
+ 1232.5n {vcm-0.0025} 1232.6n {vcm+0.15}
+ 1252.5n {vcm+0.15} 1252.6n {vcm-0.0025}
+ 1272.5n {vcm-0.0025} 1272.6n {vcm+0.0025}
+ 1292.5n {vcm+0.0025} 1292.6n {vcm-0.0125}
+ )

.control
save v(clk) v(out) v(sp) v(sn)
tran 10p 1314n 0 20p
let input = v(sp) - v(sn)
wrdata decisions.txt v(clk) v(out) input
.endc
.end
