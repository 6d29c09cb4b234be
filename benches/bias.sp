* Addquen bias bank: bias lines and reference currents, loaded by every block
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* clock held low by a kit inverter, so the ramp rests
XCKD VDD VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4

VSP SP 0 0.3
VSN SN 0 0.3
RP SP INP 1k
RN SN INN 1k

XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

.control
save v(iref) v(pb) v(pc) v(ncas) v(vrest) @m.xbias.xp0.msky130_fd_pr__pfet_01v8[id] @m.xpre.xpt.msky130_fd_pr__pfet_01v8[id]
op
let nb_v = v(iref)
let pb_v = v(pb)
let pc_v = v(pc)
let ncas_v = v(ncas)
let vrest_v = v(vrest)
let reference_ua = 1e6 * abs(@m.xbias.xp0.msky130_fd_pr__pfet_01v8[id])
let preamp_tail_ua = 1e6 * abs(@m.xpre.xpt.msky130_fd_pr__pfet_01v8[id])
print nb_v pb_v pc_v ncas_v vrest_v reference_ua preamp_tail_ua
.endc
.end
