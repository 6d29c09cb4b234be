* Stand-in blocks for the overdrive deck, wired by the analog top. CO - CON =
* 10 (INP - INN), so OUT rails at every overdrive of the sweep. OUT follows
* the sign of CO - CON through one of three delay lines, so it crosses half
* the supply 6 ns after edges 1 and 2, 2 ns after edges 3 and 4, 3 ns after
* edges 5 and 6 and 6 ns after edge 7.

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
BCO CO VSS V = 1.2 + (v(PO) - v(PON))
BCON CON VSS V = 1.2 - (v(PO) - v(PON))
RTAILG TAILG VSS 100k
.ends addquen_core

.subckt addquen_ramp VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST NB
RTEN TEN VSS 100k
RSTROBE STROBE VSS 1k
.ends addquen_ramp

* The input changes 9.5 ns before the edge that decides it.
.subckt addquen_latch VDD VSS CO CON STROBE OUT DEC
RDEC DEC VSS 100k
BSIGN SIGN VSS V = v(VDD) * (0.5 + 0.5 * tanh((v(CO) - v(CON)) / 1e-3))
TSHORT SIGN VSS SHORT VSS Z0=1k TD=11.5n
RSHORT SHORT VSS 1k
TLONG SIGN VSS LONG VSS Z0=1k TD=12.5n
RLONG LONG VSS 1k
TSLOW SIGN VSS SLOW VSS Z0=1k TD=15.5n
RSLOW SLOW VSS 1k
BOUT OUT VSS V = time < 30n ? v(SLOW) : time < 70n ? v(SHORT) : time < 110n ? v(LONG) : v(SLOW)
.ends addquen_latch
