* Stand-in blocks for the whole-circuit decks (delay, function, yield), wired
* by the analog top. STROBE is CLK 1.6 ns late, TAILG follows STROBE, and
* CO - CON = 10 (INP - INN)
* (1 + TAILG/VDD) (1 + t/100 ns), so where STROBE crosses half the supply
* CO - CON is 15 (INP - INN) (1 + t/100 ns). OUT follows the sign of CO - CON
* 11.5 ns late, 2 ns after the clock edge that follows an input change.

.subckt addquen_bias VDD VSS IREF LL NCAS PB PC VREST NBP PBP
RNBP NBP VSS 100k
RPBP PBP VSS 100k
RIREF IREF VSS 100k
RNCAS NCAS VSS 100k
RPB PB VSS 100k
RPC PC VSS 100k
RVREST VREST VSS 100k
.ends addquen_bias

.subckt addquen_preamp VDD VSS INP INN PO PON NB NCAS PB LL
BPO PO VSS V = 1.2 + 2.5 * (v(INP) - v(INN))
BPON PON VSS V = 1.2 - 2.5 * (v(INP) - v(INN))
.ends addquen_preamp

.subckt addquen_core VDD VSS PO PON CO CON TAILG NB TEN
BCO CO VSS V = 1.2 + (v(PO) - v(PON)) * (1 + v(TAILG) / v(VDD)) * (1 + time / 1e-7)
BCON CON VSS V = 1.2 - (v(PO) - v(PON)) * (1 + v(TAILG) / v(VDD)) * (1 + time / 1e-7)
.ends addquen_core

.subckt addquen_ramp VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST NB
RTEN TEN VSS 100k
TLATE CLK VSS STROBE VSS Z0=1k TD=1.6n
RSTROBE STROBE VSS 1k
BTAILG TAILG VSS V = v(STROBE)
.ends addquen_ramp

.subckt addquen_latch VDD VSS CO CON STROBE OUT DEC
RDEC DEC VSS 100k
BSIGN SIGN VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(CO) - v(CON)) / 1e-3))
TLATE SIGN VSS LATE VSS Z0=1k TD=11.5n
RLATE LATE VSS 1k
BOUT OUT VSS V = v(LATE)
.ends addquen_latch
