* Addquen analog top
.subckt addquen VDD VSS INP INN CLK IREF OUT
XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch

* estimated loads of the wires between blocks
cw_po PO VSS 2f
cw_pon PON VSS 2f
cw_co CO VSS 2f
cw_con CON VSS 2f
cw_tailg TAILG VSS 2f
.ends addquen
