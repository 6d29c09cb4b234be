Addquen preamplifier differential gain into the core, at low frequency
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/addquen_bias.spice

.param vcm=0.3 ll=0

* supplies and the bias bank's reference
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* differential input through the source impedance
VCM CM 0 {vcm}
VSP SP CM DC 0 AC 0.5
VSN SN CM DC 0 AC 0.5 180
RP SP INP 1k
RN SN INN 1k

* The core's tail gate sits on the bias bank's rest level, as the ramp holds it
* with the clock low.
* light-load select through a kit inverter, as from the controller
VBENCH BENCH 0 {vdd}
VLLS LLS 0 {vdd*(1-ll)}
XLLD LLS VSS VSS BENCH BENCH LL sky130_fd_sc_hd__inv_2

XBIAS VDD VSS IREF LL NCAS PB PC VREST NBP PBP addquen_bias
XPRE VDD VSS INP INN PO PON NBP NCAS PBP LL addquen_preamp
XCORE VDD VSS PO PON CO CON VREST IREF VDD addquen_core

.control
set num_threads=1
save v(inp) v(inn) v(po) v(pon)
let worst = 1e9
foreach tenths 1 5
  alterparam vcm = 0.$tenths
  reset
  ac dec 5 1e3 1e5
  let gain_vcm0p$tenths = mag((v(po) - v(pon))/(v(inp) - v(inn)))[0]
  print gain_vcm0p$tenths
  if gain_vcm0p$tenths lt worst
    let worst = gain_vcm0p$tenths
  end
end
let gain = worst
print gain
.endc

.end
