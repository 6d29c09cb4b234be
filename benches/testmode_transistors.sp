* Addquen test mode on transistors: the analog top with the test-mode logic in Icarus
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3 offset=0

* Input about the sample's own DC offset, changed half a nanosecond after a
* falling clock edge. Rising edges 0 to 13 see offset +-5 mV in turn, through
* both TM changes. The four frames after TM rises again then see offset -0.75,
* -0.25, +0.25 and +0.75 mV, each changed right after the previous frame's
* start bit.
VCMP CMP 0 {vcm+offset/2}
VCMN CMN 0 {vcm-offset/2}
VSP NOMINAL CMP PWL(0 2.5m
+ 12.5n 2.5m 12.6n -2.5m 32.5n -2.5m 32.6n 2.5m 52.5n 2.5m 52.6n -2.5m
+ 72.5n -2.5m 72.6n 2.5m 92.5n 2.5m 92.6n -2.5m 112.5n -2.5m 112.6n 2.5m
+ 132.5n 2.5m 132.6n -2.5m 152.5n -2.5m 152.6n 2.5m 172.5n 2.5m 172.6n -2.5m
+ 192.5n -2.5m 192.6n 2.5m 212.5n 2.5m 212.6n -2.5m 232.5n -2.5m 232.6n 2.5m
+ 252.5n 2.5m 252.6n -2.5m 272.5n -2.5m 272.6n -0.375m
+ 1552.5n -0.375m 1552.6n -0.125m 2992.5n -0.125m 2992.6n 0.125m
+ 4432.5n 0.125m 4432.6n 0.375m)
VSN SN CMN PWL(0 -2.5m
+ 12.5n -2.5m 12.6n 2.5m 32.5n 2.5m 32.6n -2.5m 52.5n -2.5m 52.6n 2.5m
+ 72.5n 2.5m 72.6n -2.5m 92.5n -2.5m 92.6n 2.5m 112.5n 2.5m 112.6n -2.5m
+ 132.5n -2.5m 132.6n 2.5m 152.5n 2.5m 152.6n -2.5m 172.5n -2.5m 172.6n 2.5m
+ 192.5n 2.5m 192.6n -2.5m 212.5n -2.5m 212.6n 2.5m 232.5n 2.5m 232.6n -2.5m
+ 252.5n -2.5m 252.6n 2.5m 272.5n 2.5m 272.6n 0.375m
+ 1552.5n 0.375m 1552.6n 0.125m 2992.5n 0.125m 2992.6n -0.125m
+ 4432.5n -0.125m 4432.6n -0.375m)

* Gaussian dither of 0.5 mV rms, near the comparator's noise at tt, so the
* frames count fractions of 64 as production test sees them. It changes half a
* nanosecond after every falling clock edge, so each decision sees a value of
* its own, and it repeats under the header's seed. The frames are read against
* the nominal input at NOMINAL, without it. Its steps fall between the input's
* breakpoints at 12.5 and 12.6 ns, because on the same breakpoint the transient
* stopped with a timestep too small.
VDITHER SP NOMINAL trrandom(2 20n 12.55n 0.5m 0)

* TM through a kit buffer. It is low over the first falling edge, which clears
* the logic, rises 5 ns after that edge, falls after seven counted decisions
* and rises again after two more falling edges. The buffer must stay after the
* analog top (drive.inc), because a kit cell placed ahead of it changes every
* sample's mismatch draw, and the offset search would then see another sample.
VTMS TMS 0 PWL(0 0 17n 0 17.1n {vdd} 197n {vdd} 197.1n 0 237n 0 237.1n {vdd})
XTM TMS VSS VSS BENCH BENCH TM sky130_fd_sc_hd__buf_2
CTM TM VSS 2f

* Test-mode logic. The bridges switch at VDD/2 within tens of picoseconds,
* because XSPICE's default of 1 ns would shift every sample.
ATOLOGIC [CLK TM OUT] [CLK_D TM_D OUT_D] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ALOGIC [CLK_D TM_D OUT_D] [SDO_D] testmode
.model testmode d_cosim simulation="ivlng" sim_args=["testmode.vvp"] delay=10p
AFROMLOGIC [SDO_D] [SDO] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
CSDO SDO VSS 10f

.control
save v(clk) v(tm) v(out) v(sdo) v(sp) v(sn) v(nominal)
tran 50p 6025n 0 50p
let input = v(nominal) - v(sn)
let dither = v(sp) - v(nominal)
wrdata testmode.txt v(clk) v(tm) v(out) v(sdo) input dither
.endc
.end
