Addquen preamplifier operating point across the input common mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vcm=0.3 ll=0

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* reference current into the bias bank
IREF VDD IREF 10u

* inputs through the source impedance
VCM CM 0 {vcm}
RP CM INP 1k
RN CM INN 1k

* bias, preamp and the core as its load
* The core's tail gate sits on the bias bank's rest level, as the ramp holds it
* with the clock low. The core draws no DC current from PO and PON.
* light-load select through a kit inverter, as from the controller
VBENCH BENCH 0 {vdd}
VLLS LLS 0 {vdd*(1-ll)}
XLLD LLS VSS VSS BENCH BENCH LL sky130_fd_sc_hd__inv_2

XBIAS VDD VSS IREF LL NCAS PB PC VREST NBP PBP addquen_bias
XPRE VDD VSS INP INN PO PON NBP NCAS PBP LL addquen_preamp
XCORE VDD VSS PO PON CO CON VREST IREF VDD addquen_core

.control
set num_threads=1
save v(inp) v(xpre.tail) v(xpre.fn) v(xpre.fp) v(po) v(pon) v(vdd) v(ll) v(ncas)
save @m.xpre.xpt.msky130_fd_pr__pfet_01v8[id] @m.xpre.xpt.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xpre.xns1.msky130_fd_pr__nfet_01v8[id] @m.xpre.xns2.msky130_fd_pr__nfet_01v8[id]
save @m.xpre.xns1.msky130_fd_pr__nfet_01v8[vdsat] @m.xpre.xns1.msky130_fd_pr__nfet_01v8[vds]
save @m.xpre.xnc1.msky130_fd_pr__nfet_01v8[vds] @m.xpre.xnc1.msky130_fd_pr__nfet_01v8[vdsat]
dc VCM 0 0.5 0.1

let tail_sd = v(vdd) - v(xpre.tail)
let tail_vdsat = abs(@m.xpre.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let tail_current = abs(@m.xpre.xpt.msky130_fd_pr__pfet_01v8[id])
* design values, 24 uA with LL low and 2.7 uA with LL high
let tail_nominal = 24e-6
if v(ll)[0] gt v(vdd)[0]/2
  let tail_nominal = 2.7e-6
end
let sink_current = (abs(@m.xpre.xns1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xpre.xns2.msky130_fd_pr__nfet_01v8[id]))/2
let sink_vdsat = @m.xpre.xns1.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = @m.xpre.xnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xpre.xnc1.msky130_fd_pr__nfet_01v8[vdsat]

* one set of figures per common-mode point, 0 to 0.5 V in 0.1 V steps
let tail_margin_worst = tail_sd[0] - tail_vdsat[0]
let tail_error_worst = 0
let sink_margin_worst = 1
let sink_ratio_worst = 10
let k = 0
while k lt length(tail_sd)
  let tail_sd_v_vcm0p$&k = tail_sd[k]
  let tail_vdsat_v_vcm0p$&k = tail_vdsat[k]
  let tail_margin_v_vcm0p$&k = tail_sd[k] - tail_vdsat[k]
  let tail_current_ua_vcm0p$&k = 1e6*tail_current[k]
  let tail_error_pct_vcm0p$&k = 100*(tail_current[k]/tail_nominal - 1)
  let sink_ratio_vcm0p$&k = sink_current[k]/tail_current[k]
  let fold_n_v_vcm0p$&k = v(xpre.fn)[k]
  let fold_p_v_vcm0p$&k = v(xpre.fp)[k]
  let sink_margin_v_vcm0p$&k = v(xpre.fn)[k] - sink_vdsat[k]
  let cascode_margin_v_vcm0p$&k = cascode_margin[k]
  let output_cm_v_vcm0p$&k = (v(po)[k] + v(pon)[k])/2
  print tail_sd_v_vcm0p$&k tail_vdsat_v_vcm0p$&k tail_margin_v_vcm0p$&k
  print tail_current_ua_vcm0p$&k tail_error_pct_vcm0p$&k
  print sink_ratio_vcm0p$&k sink_margin_v_vcm0p$&k cascode_margin_v_vcm0p$&k
  print fold_n_v_vcm0p$&k fold_p_v_vcm0p$&k output_cm_v_vcm0p$&k
  if tail_margin_v_vcm0p$&k lt tail_margin_worst
    let tail_margin_worst = tail_margin_v_vcm0p$&k
  end
  if sink_margin_v_vcm0p$&k lt sink_margin_worst
    let sink_margin_worst = sink_margin_v_vcm0p$&k
  end
  if sink_ratio_vcm0p$&k lt sink_ratio_worst
    let sink_ratio_worst = sink_ratio_vcm0p$&k
  end
  if abs(tail_error_pct_vcm0p$&k) gt tail_error_worst
    let tail_error_worst = abs(tail_error_pct_vcm0p$&k)
  end
  let k = k + 1
end

let tail_margin_min_v = tail_margin_worst
let tail_error_max_pct = tail_error_worst
let sink_margin_min_v = sink_margin_worst
let sink_ratio_min = sink_ratio_worst
let ncas_v = v(ncas)[0]
print tail_margin_min_v tail_error_max_pct sink_margin_min_v sink_ratio_min ncas_v
.endc

.end
