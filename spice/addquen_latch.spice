* Addquen latch: strobed sense stage, NMOS set/reset latch, output buffer

.subckt addquen_latch VDD VSS CO CON STROBE OUT DEC

* sense stage
XMINP xp CO tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.6 um2 for offset, about 2 fF gate
XMINN xn CON tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMINP
XMTAIL tail STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; min L, fast start
XMNCP dp dn xp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt and min L, regenerates fast at 1.6 V cold
XMNCN dn dp xn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XMNCP
XMPCP dp dn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt, so both cross pairs conduct together at 1.6 V cold
XMPCN dn dp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMPCP
XMPRP dp STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge in 10 ns, small load
XMPRN dn STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XMPRP

* set and reset drivers
* The pull-ups see the sense nodes only through setb and resetb, because their
* gate capacitance depends on the stored state and would tilt the next decision.
XMSETN set dp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; trips below the level where dp and dn balance
XMSETP set dp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 4 fF of set
XMRSTN reset dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSETN
XMRSTP reset dn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSETP
XMSETBN setb set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls 5 fF of pull-up gate low fast
XMSETBP setb set VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; releases the pull-up in precharge
XMRSTBN resetb reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSETBN
XMRSTBP resetb reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches XMSETBP

* decided, set or reset active, for the ramp's done latch
XMDP1 DEC setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand, small load on setb
XMDP2 DEC resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; matches XMDP1
XMDN1 DEC setb DD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand
XMDN2 DD resetb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand

* SR latch
* The falling side is pulled down only through a device gated by the rising
* side, so Q and QB are never low together, even while the sense stage resolves.
XMSQ q setb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lifts q first, overpowers XMLQN
XMSQB qb set sqb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; set pull-down of qb
XMSQBG sqb q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; acts once q is high
XMRQB qb resetb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches XMSQ
XMRQ q reset rq VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSQB
XMRQG rq qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMSQBG
XMLQN q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, yields to XMSQ
XMLQP q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, keeper
XMLQBN qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, yields to XMRQB
XMLQBP qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, keeper

* output buffer
XMBN OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 25 fF in about 40 ps
XMBP OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balanced edges

* wire loads
cw_co CO VSS 0.5f
cw_con CON VSS 0.5f
cw_strobe STROBE VSS 3f
cw_dp dp VSS 0.5f
cw_dn dn VSS 0.5f
cw_set set VSS 0.5f
cw_reset reset VSS 0.5f
cw_setb setb VSS 0.5f
cw_resetb resetb VSS 0.5f
cw_q q VSS 0.5f
cw_qb qb VSS 0.5f
cw_out OUT VSS 5f

.ends addquen_latch
