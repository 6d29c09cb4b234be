* Addquen bias bank: bias lines and reference currents, loaded by every block
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc

* inputs at 0.3 V, and the clock low at the operating point, so the ramp rests
VSP SP 0 0.3
VSN SN 0 0.3

.control
save v(iref) v(xdut.pb) v(xdut.pc) v(xdut.ncas) v(xdut.vrest) @m.xdut.xbias.xp0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xpt.msky130_fd_pr__pfet_01v8[id]
op
let nb_v = v(iref)
let pb_v = v(xdut.pb)
let pc_v = v(xdut.pc)
let ncas_v = v(xdut.ncas)
let vrest_v = v(xdut.vrest)
let reference_ua = 1e6 * abs(@m.xdut.xbias.xp0.msky130_fd_pr__pfet_01v8[id])
let preamp_tail_ua = 1e6 * abs(@m.xdut.xpre.xpt.msky130_fd_pr__pfet_01v8[id])
print nb_v pb_v pc_v ncas_v vrest_v reference_ua preamp_tail_ua
.endc
.end
