* Addquen yield: +25 mV then -25 mV on a mismatch sample
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3

VSP SP 0 PWL(0 {vcm+0.0125} 12.5n {vcm+0.0125} 12.6n {vcm-0.0125})
VSN SN 0 PWL(0 {vcm-0.0125} 12.5n {vcm-0.0125} 12.6n {vcm+0.0125})

* The core's differential 1 ns into the second decision differs from sample
* to sample, so the run shows that the samples differ.
.control
save v(clk) v(out) v(sp) v(sn) v(xdut.co) v(xdut.con)
tran 10p 34n 0 20p
let input = v(sp) - v(sn)
wrdata decisions.txt v(clk) v(out) input
let core = v(xdut.co) - v(xdut.con)
meas tran core_second find core at=23n
let core_mv = 1000 * core_second
print core_mv
.endc
.end
