* Stand-in blocks whose core has G = 1/R - 2e-4*TAILG and its pair's source at 1 - TAILG
.subckt addquen_bias VDD VSS IREF LL NCAS PB PC VREST NBP PBP
RNBP NBP VSS 100k
RPBP PBP VSS 100k
RIREF IREF VSS 10k
RNCAS NCAS VSS 100k
RPB PB VSS 100k
RPC PC VSS 100k
RVREST VREST VSS 100k
.ends addquen_bias

.subckt addquen_preamp VDD VSS INP INN PO PON NB NCAS PB LL
RPO VDD PO 10k
RPON VDD PON 10k
.ends addquen_preamp

.subckt addquen_core VDD VSS PO PON CO CON TAILG NB TEN
R1 VDD CO 10k
R2 VDD CON 10k
BX1 CO VSS I = 2e-4 * v(tailg) * (v(con) - v(co)) / 2
BX2 CON VSS I = 2e-4 * v(tailg) * (v(co) - v(con)) / 2
BCT CT VSS V = 1 - v(tailg)
RCT CT VSS 1meg
C1 CO VSS 10f
C2 CON VSS 10f
.ends addquen_core

.subckt addquen_ramp VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST NB
RTEN TEN VSS 100k
RSTROBE STROBE VSS 1meg
.ends addquen_ramp

.subckt addquen_latch VDD VSS CO CON STROBE OUT DEC
RDEC DEC VSS 100k
ROUT OUT VSS 1meg
.ends addquen_latch
