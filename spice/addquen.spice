* Addquen analog top
.subckt addquen VDD VSS INP INN CLK IREF OUT
XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
.ends addquen
