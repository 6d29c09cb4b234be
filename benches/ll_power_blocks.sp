* Addquen supply current by block at 5 MHz in the light-load range
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vcm=0.3 period=200n
.csparam period={period}

* one supply per block, all at vdd
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH BENCH 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}
VPRE VDD_PRE 0 {vdd}
VCORE VDD_CORE 0 {vdd}
VRAMP VDD_RAMP 0 {vdd}
VLATCH VDD_LATCH 0 {vdd}

* clock, reference and inputs as in the whole-circuit benches, LL high
VCK CKS 0 PULSE({vdd} 0 2n 100p 100p {period/2-100p} {period})
XCKD CKS VSS VSS BENCH BENCH CLK sky130_fd_sc_hd__inv_4
VLLS LLS 0 0
XLLD LLS VSS VSS BENCH BENCH LL sky130_fd_sc_hd__inv_2
IREF BENCH IREF 10u
VSP SP 0 PULSE({vcm-0.0025} {vcm+0.0025} {2n+period/2+0.5n} 100p 100p {period-100p} {2*period})
VSN SN 0 PULSE({vcm+0.0025} {vcm-0.0025} {2n+period/2+0.5n} 100p 100p {period-100p} {2*period})
RP SP INP 1k
RN SN INN 1k

* Blocks wired as in the analog top, with its estimated wire loads, each on a
* supply of its own (ngspice reads no supply current inside an instance).
XBIAS VDD_BIAS VSS IREF LL NCAS PB PC VREST NBP PBP addquen_bias
XPRE VDD_PRE VSS INP INN PO PON NBP NCAS PBP LL addquen_preamp
XCORE VDD_CORE VSS PO PON CO CON TAILG IREF TEN addquen_core
XRAMP VDD_RAMP VSS CLK LL DEC TAILG STROBE TEN PB PC VREST IREF addquen_ramp
XLATCH VDD_LATCH VSS CO CON STROBE OUT DEC addquen_latch
CWPO PO VSS 2f
CWPON PON VSS 2f
CWCO CO VSS 2f
CWCON CON VSS 2f
CWTAILG TAILG VSS 2f
CWDEC DEC VSS 2f
CWTEN TEN VSS 2f
CWLL LL VSS 5f
COUT OUT VSS 20f

* Two whole periods after the first two, each from just before a rising edge.
* No maximum step, so ngspice lengthens its step between decisions.
.option reltol=1e-4
.control
save v(vdd) i(vbias) i(vpre) i(vcore) i(vramp) i(vlatch)
let start = 1.5e-9 + 2*period
let stop = start + 2*period
tran 1n $&stop 0 1n
foreach block bias pre core ramp latch
  meas tran average_$block avg i(v$block) from=$&start to=$&stop
  let mean_ua_$block = -1e6*average_$block
  print mean_ua_$block
end
let fast_blocks_ua = mean_ua_core + mean_ua_ramp + mean_ua_latch
let total_ua = mean_ua_bias + mean_ua_pre + fast_blocks_ua
let total_uw = total_ua*v(vdd)[0]
print fast_blocks_ua total_ua total_uw
.endc
.end
