* Addquen bias bank: every line in both ranges, loaded by every block
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc
.param ll=0

* inputs at 0.3 V, and the clock low at the operating point, so the ramp rests
VSP SP 0 0.3
VSN SN 0 0.3

* block currents
* ngspice reads no supply current inside an instance, so a second bias bank
* and preamp, on supplies of their own and with their own reference, give the
* currents. They share LL and the inputs with the circuit above.
VBIAS VDD_BIAS 0 {vdd}
VPRE VDD_PRE 0 {vdd}
IREF_BLOCKS BENCH IREF_BLOCKS 10u
XBIAS_BLOCKS VDD_BIAS VSS IREF_BLOCKS LL NCAS_BLOCKS PB_BLOCKS PC_BLOCKS VREST_BLOCKS NBP_BLOCKS PBP_BLOCKS addquen_bias
XPRE_BLOCKS VDD_PRE VSS INP INN PO_BLOCKS PON_BLOCKS NBP_BLOCKS NCAS_BLOCKS PBP_BLOCKS LL addquen_preamp

.control
save v(iref) v(xdut.pb) v(xdut.pc) v(xdut.vrest) v(xdut.ncas) v(xdut.pbp) v(xdut.nbp) v(ll)
save i(vbias) i(vpre)
save @m.xdut.xpre.xpt.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xns1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xn1k.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xn1s.msky130_fd_pr__nfet_01v8[id]

* LL low, then LL high
op
alterparam ll=1
reset
op

* the figures, all in the second plot
let ll_v = v(ll)
let ll_low_v = op1.v(ll)
let nb_v = op1.v(iref)
let nb_ll_v = v(iref)
let pb_v = op1.v(xdut.pb)
let pb_ll_v = v(xdut.pb)
let pc_v = op1.v(xdut.pc)
let pc_ll_v = v(xdut.pc)
let vrest_v = op1.v(xdut.vrest)
let vrest_ll_v = v(xdut.vrest)
let pbp_v = op1.v(xdut.pbp)
let pbp_ll_v = v(xdut.pbp)
let nbp_v = op1.v(xdut.nbp)
let nbp_ll_v = v(xdut.nbp)
let ncas_v = op1.v(xdut.ncas)
let ncas_ll_v = v(xdut.ncas)
let nb_ll_shift_mv = 1000*(nb_ll_v - nb_v)
let pb_ll_shift_mv = 1000*(pb_ll_v - pb_v)
let pc_ll_shift_mv = 1000*(pc_ll_v - pc_v)
let vrest_ll_shift_mv = 1000*(vrest_ll_v - vrest_v)
let pbp_ll_shift_mv = 1000*(pbp_ll_v - pbp_v)
let nbp_ll_shift_mv = 1000*(nbp_ll_v - nbp_v)
let ncas_ll_shift_mv = 1000*(ncas_ll_v - ncas_v)

* largest shift of a full-speed line
let full_speed_shift_max_mv = abs(nb_ll_shift_mv)
if abs(pb_ll_shift_mv) gt full_speed_shift_max_mv
  let full_speed_shift_max_mv = abs(pb_ll_shift_mv)
end
if abs(pc_ll_shift_mv) gt full_speed_shift_max_mv
  let full_speed_shift_max_mv = abs(pc_ll_shift_mv)
end
if abs(vrest_ll_shift_mv) gt full_speed_shift_max_mv
  let full_speed_shift_max_mv = abs(vrest_ll_shift_mv)
end

let pb_leg_ua = 1e6*(op1.@m.xdut.xbias.xn1k.msky130_fd_pr__nfet_01v8[id] + op1.@m.xdut.xbias.xn1s.msky130_fd_pr__nfet_01v8[id])
let pb_leg_ll_ua = 1e6*(@m.xdut.xbias.xn1k.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xn1s.msky130_fd_pr__nfet_01v8[id])
let preamp_tail_ua = 1e6*abs(op1.@m.xdut.xpre.xpt.msky130_fd_pr__pfet_01v8[id])
let preamp_tail_ll_ua = 1e6*abs(@m.xdut.xpre.xpt.msky130_fd_pr__pfet_01v8[id])
let preamp_sink_ua = 1e6*abs(op1.@m.xdut.xpre.xns1.msky130_fd_pr__nfet_01v8[id])
let preamp_sink_ll_ua = 1e6*abs(@m.xdut.xpre.xns1.msky130_fd_pr__nfet_01v8[id])
let bias_ua = -1e6*op1.i(vbias)
let bias_ll_ua = -1e6*i(vbias)
let preamp_ua = -1e6*op1.i(vpre)
let preamp_ll_ua = -1e6*i(vpre)

print ll_low_v ll_v
print nb_v nb_ll_v nb_ll_shift_mv pb_v pb_ll_v pb_ll_shift_mv
print pc_v pc_ll_v pc_ll_shift_mv vrest_v vrest_ll_v vrest_ll_shift_mv
print full_speed_shift_max_mv
print pbp_v pbp_ll_v pbp_ll_shift_mv nbp_v nbp_ll_v nbp_ll_shift_mv
print ncas_v ncas_ll_v ncas_ll_shift_mv
print pb_leg_ua pb_leg_ll_ua preamp_tail_ua preamp_tail_ll_ua preamp_sink_ua preamp_sink_ll_ua
print bias_ua bias_ll_ua preamp_ua preamp_ll_ua
.endc
.end
