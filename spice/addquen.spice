* Addquen analog top
.subckt addquen VDD VSS INP INN CLK LL IREF OUT
XBIAS VDD VSS IREF LL NCAS PB PC VREST NBP PBP addquen_bias
XPRE VDD VSS INP INN PO PON NBP NCAS PBP LL addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF TEN addquen_core
XRAMP VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT DEC addquen_latch

* estimated loads of the wires between blocks
cw_po PO VSS 2f
cw_pon PON VSS 2f
cw_co CO VSS 2f
cw_con CON VSS 2f
cw_tailg TAILG VSS 2f
cw_dec DEC VSS 2f
cw_ten TEN VSS 2f
cw_ll LL VSS 5f
.ends addquen
