* Addquen supply current by block, in each half of the clock
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vcm=0.3

* one supply per block, all at vdd
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH BENCH 0 {vdd}
VBIAS VDD_BIAS 0 {vdd}
VPRE VDD_PRE 0 {vdd}
VCORE VDD_CORE 0 {vdd}
VRAMP VDD_RAMP 0 {vdd}
VLATCH VDD_LATCH 0 {vdd}

* clock, reference and inputs as in the whole-circuit benches
VCK CKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
XCKD CKS VSS VSS BENCH BENCH CLK sky130_fd_sc_hd__inv_4
VLLS LLS 0 {vdd}
XLLD LLS VSS VSS BENCH BENCH LL sky130_fd_sc_hd__inv_2
IREF BENCH IREF 10u
VSP SP 0 PULSE({vcm-0.0025} {vcm+0.0025} 12.5n 100p 100p 19.9n 40n)
VSN SN 0 PULSE({vcm+0.0025} {vcm-0.0025} 12.5n 100p 100p 19.9n 40n)
RP SP INP 1k
RN SN INN 1k

* Blocks wired as in the analog top, with its estimated wire loads. This deck
* wires them itself because each block needs a supply of its own, and ngspice
* reads no supply current inside an instance (.probe reaches top-level pins only).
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

* Five whole cycles after the first two. CLK is high from 2 ns to 12 ns of
* each 20 ns period, give or take the driver's delay.
.control
save v(vdd) v(clk) i(vbias) i(vpre) i(vcore) i(vramp) i(vlatch)
tran 10p 142n 0 20p
foreach block bias pre core ramp latch
  let high_sum = 0
  let low_sum = 0
  let k = 0
  while k lt 5
    let high_start = 42e-9 + k*20e-9
    let high_stop = high_start + 10e-9
    let low_stop = high_stop + 10e-9
    meas tran high_$block$&k avg i(v$block) from=$&high_start to=$&high_stop
    meas tran low_$block$&k avg i(v$block) from=$&high_stop to=$&low_stop
    let high_sum = high_sum + high_$block$&k
    let low_sum = low_sum + low_$block$&k
    let k = k + 1
  end
  let high_ua_$block = -1e6*high_sum/5
  let low_ua_$block = -1e6*low_sum/5
  let mean_ua_$block = (high_ua_$block + low_ua_$block)/2
  print high_ua_$block low_ua_$block mean_ua_$block
end
let total_ua = mean_ua_bias + mean_ua_pre + mean_ua_core + mean_ua_ramp + mean_ua_latch
let total_uw = total_ua*v(vdd)[0]
print total_ua total_uw
.endc
.end
