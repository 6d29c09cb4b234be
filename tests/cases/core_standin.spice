* Stand-in blocks whose core has G = 1/R - 2e-4*TAILG and its pair's source at 1 - TAILG
.subckt addquen_bias VDD VSS IREF NCAS PB PC VREST
RIREF IREF VSS 10k
RNCAS NCAS VSS 100k
RPB PB VSS 100k
RPC PC VSS 100k
RVREST VREST VSS 100k
.ends addquen_bias

.subckt addquen_preamp VDD VSS INP INN PO PON NB NCAS PB
RPO VDD PO 10k
RPON VDD PON 10k
.ends addquen_preamp

.subckt addquen_core VDD VSS PO PON CO CON TAILG NB
R1 VDD CO 10k
R2 VDD CON 10k
BX1 CO VSS I = 2e-4 * v(tailg) * (v(con) - v(co)) / 2
BX2 CON VSS I = 2e-4 * v(tailg) * (v(co) - v(con)) / 2
BCT CT VSS V = 1 - v(tailg)
RCT CT VSS 1meg
C1 CO VSS 10f
C2 CON VSS 10f
.ends addquen_core

.subckt addquen_ramp VDD VSS CLK TAILG STROBE PB PC VREST NB
RSTROBE STROBE VSS 1meg
.ends addquen_ramp

.subckt addquen_latch VDD VSS CO CON STROBE OUT
ROUT OUT VSS 1meg
.ends addquen_latch
