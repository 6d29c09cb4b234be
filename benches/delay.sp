* Addquen decision delay at 5 mV and 2 mV overdrive, both signs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param vcm=0.3
.param ll=0 period=20n
.param change={2n+period/2+0.5n}
.csparam tstop={2n+8*period}
.csparam ll={ll}

* Signs alternate every cycle, so OUT moves at every edge. Edges 2 and 3 are
* read at 5 mV, edges 6 and 7 at 2 mV, each after a cycle of the same size.
VSP SP 0 PWL(0 {vcm+0.0025}
+ {change+0*period} {vcm+0.0025} {change+0*period+0.1n} {vcm-0.0025}
+ {change+1*period} {vcm-0.0025} {change+1*period+0.1n} {vcm+0.0025}
+ {change+2*period} {vcm+0.0025} {change+2*period+0.1n} {vcm-0.0025}
+ {change+3*period} {vcm-0.0025} {change+3*period+0.1n} {vcm+0.001}
+ {change+4*period} {vcm+0.001} {change+4*period+0.1n} {vcm-0.001}
+ {change+5*period} {vcm-0.001} {change+5*period+0.1n} {vcm+0.001}
+ {change+6*period} {vcm+0.001} {change+6*period+0.1n} {vcm-0.001}
+ )
VSN SN 0 PWL(0 {vcm-0.0025}
+ {change+0*period} {vcm-0.0025} {change+0*period+0.1n} {vcm+0.0025}
+ {change+1*period} {vcm+0.0025} {change+1*period+0.1n} {vcm-0.0025}
+ {change+2*period} {vcm-0.0025} {change+2*period+0.1n} {vcm+0.0025}
+ {change+3*period} {vcm+0.0025} {change+3*period+0.1n} {vcm-0.001}
+ {change+4*period} {vcm-0.001} {change+4*period+0.1n} {vcm+0.001}
+ {change+5*period} {vcm+0.001} {change+5*period+0.1n} {vcm-0.001}
+ {change+6*period} {vcm-0.001} {change+6*period+0.1n} {vcm+0.001}
+ )

.control
save v(clk) v(out) v(vdd) v(xdut.co) v(xdut.con) v(xdut.strobe)
if ll gt 0
  option reltol=1e-4
  tran 1n $&tstop 0 1n
else
  tran 5p $&tstop 0 20p
end
let half = v(vdd)[0] / 2
meas tran clock2 when v(clk)=$&half rise=3
meas tran clock3 when v(clk)=$&half rise=4
meas tran clock6 when v(clk)=$&half rise=7
meas tran clock7 when v(clk)=$&half rise=8
meas tran out2 when v(out)=$&half rise=1 td=$&clock2
meas tran out3 when v(out)=$&half fall=1 td=$&clock3
meas tran out6 when v(out)=$&half rise=1 td=$&clock6
meas tran out7 when v(out)=$&half fall=1 td=$&clock7
let rise5 = out2 - clock2
let fall5 = out3 - clock3
let rise2 = out6 - clock6
let fall2 = out7 - clock7
let delay_ns = 1e9 * (rise5 + fall5 + abs(rise5 - fall5)) / 2
let delay_2mv_ns = 1e9 * (rise2 + fall2 + abs(rise2 - fall2)) / 2
print delay_ns delay_2mv_ns

* CO - CON where STROBE rises on the 2 mV edges, +2 mV on edge 6 and -2 mV on 7
let core = v(xdut.co) - v(xdut.con)
meas tran core_strobe6 find core when v(xdut.strobe)=$&half rise=1 td=$&clock6
meas tran core_strobe7 find core when v(xdut.strobe)=$&half rise=1 td=$&clock7
let strobe_2mv_rise_mv = 1e3 * core_strobe6
let strobe_2mv_fall_mv = 1e3 * core_strobe7
print strobe_2mv_rise_mv strobe_2mv_fall_mv
.endc
.end
