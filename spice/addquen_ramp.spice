* Addquen ramp shaper and strobe
.subckt addquen_ramp VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST NB

* clock buffer
XBP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock input stage
XBN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock input stage
XBP2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the strobe gate
XBN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the strobe gate

* light-load select
XLP LLB LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, drives four gates
XLN LLB LL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, static

* done latch, set by the sense stage's decision and cleared while CLK is low
* Once set it rests the ramp and holds STROBE, so the sense stage keeps its
* state and the ramp cannot start a second decision in the same high half.
XDP1 DONEX CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor of CLKB and DONEB
XDP2 DONE DONEB DONEX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pull-up, as XDP1
XDN1 DONE CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; clears DONE at the falling edge
XDN2 DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the latch
XDP3 DONEBX DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor of DEC and DONE
XDP4 DONEB DONE DONEBX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pull-up, as XDP3
XDN3 DONEB DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; sets the latch within 0.1 ns of DEC
XDN4 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, holds the latch

* active phase, CLK high and no decision yet
XEP1 ENB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand
XEP2 ENB DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XEN1 ENB CLKD ENX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XEN2 ENX DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XEP3 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; balanced with XEN3
XEN3 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic

* core input tail enable, always on with LL low
XTP1E TEN LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand of LL and ENB
XTP2E TEN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the input tail on within 0.1 ns of the edge
XTN1E TEN LL TENX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, as fast as XTP2E
XTN2E TENX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XTN1E

* reference-line charge balance for the switched tail
* The core's input tail (XNIT on NB) leaves triode when TEN turns it on and
* gives back about a third of its channel charge to NB, which lifts NB by
* some 30 mV for tens of ns. XNDM, a third of its area with source and drain
* on TENB, takes the same charge back at the same moment.
XNDI TENB TEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XPDI TENB TEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts XNDM's channel in under 0.3 ns
XNDM TENB NB TENB VSS sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=7 ps=7 ; a third of XNIT's area

* ramp start delay with LL high
* The core's input tail switches on at the edge and kicks PO and PON, which
* the slow light-load preamp takes a few ns to settle, so the ramp waits.
XYP1 DLYN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge in the low half
XYP2 DLYN LL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; held high with LL low
XYN1 DLYN CLKD DLY1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, small drop at 3.3 uA
XYN2 DLY1 LL DLY2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch, small drop at 3.3 uA
XYN3 DLY2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3.3 uA from the reference line
XYC DLYN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 5 ns with XYN3

XYP4 LATE DLYN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; threshold near VDD/2 with XYN4
XYN4 LATE DLYN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, weak against XYP4
XYF DLY1 LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; snaps DLYN down once LATE moves, only while CLK is high

* ramp run, CLK and DONEB and (LLB or LATE), one gate from CLK
XRP1 RUNB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; falling edge only matters without a decision, small load on CLK
XRP2 RUNB DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; rests the ramp within 0.3 ns of the decision
XRP3 RUNX LLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static with LL low
XRP4 RUNB LATE RUNX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only holds RUNB before the ramp start
XRN1 RUNB CLK RN1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series, as fast as the old clock inverter
XRN2 RN1 DONEB RN2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XRN1
XRN3 RN2 LLB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XRN1
XRN4 RN2 LATE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; as XRN1, starts the ramp with LL high
XRP5 RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives XFF
XRN5 RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XRP6 RESTING RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, RUNB two gates late for XTR
XRN6 RESTING RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic

* dump enable, low while the ramp rests and the source may run
* With LL high the source runs only between the edge and the ramp start, so
* it draws no current for the rest of the period.
XMP1 DMPB RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand of RUNB and (LLB or EN)
XMP2 DMPX LLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XMP3 DMPB EN DMPX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XMN1 DMPB RUNB DM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; two in series, releases the dump with the run
XMN2 DM1 LLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMN1
XMN3 DM1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as XMN1

* rest tie, open with LL high from the decision to the falling edge
* TAILG then floats down through the clamp and the core's ramped tail stops
* drawing its rest current. Tied back to VREST at the falling edge, it pulls
* VREST down less than dumping the end level into it would push it up.
XKP1 TIE LL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand of LL and DONE
XKP2 TIE DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XKN1 TIE LL TIEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XKN2 TIEN DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic

* source charge balance with LL high
* Cut after the ramp start, the source falls into triode with RS1 at VDD.
* When it restarts at the next edge its channel charge pulls PB down by about
* 8 mV for longer than the start delay, and the ramp runs 3% fast. XPDM, a
* third of XPS1, turns on as the source restarts and gives that charge back.
XSP1 RUNS LL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand of LL, RUNB and DMPB
XSP2 RUNS RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XSP3 RUNS DMPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XSN1 RUNS LL RUNS1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XSN2 RUNS1 RUNB RUNS2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XSN3 RUNS2 DMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XPDM RUNS PB RUNS VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a third of XPS1

* ramp, current-starved inverter
* The source current is steered into a dummy diode while the ramp rests.
* Left floating, its drain would charge to VDD and dump a step onto TAILG.
XPS1 RS1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA
XPK1 RK1 PC RS1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, ramp slope free of VDD
XPI1 TAILG RUNB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the ramp
XPD1 DUMP1 DMPB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steers the current away while the ramp rests
XNU1 DUMP1 DUMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds RK1 near the ramp's end level
XNI1 TAILG RUNB TIEX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; back to the rest level while the ramp rests
XNIS TIEX TIE VREST VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice XNI1, so the rest path is barely slower
XNF1 TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, ramp ends at the 7.5 uA gate level
XC1 TAILG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; sets t_f with the core and replica tail gates

* replica tail on TAILG itself
* It sees the very ramp that the core's tail sees, so no second ramp is needed.
XNRS TRIP REPLICA TRIPD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; on the drain side, so the replica's source sees no drop
XNR TRIPD TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the core's tail

* replica enable, always on with LL low
* With LL high the replica would draw its rest current from the trip source
* all through the low half. It is switched on at the rising edge, well ahead
* of the ramp start, because TRIPD jumps and kicks TAILG through the gate.
XQP1 REPLICA LL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand of LL and CLKB
XQP2 REPLICA CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XQN1 REPLICA LL REPLICAN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic
XQN2 REPLICAN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum, logic

* trip source
XPR RR PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA, replica passes it just after G crosses zero
XPRK TRIP PC RR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, keeps the big drain off TRIP

* trip inverter, powered while the ramp runs
* A regular inverter has almost no overdrive at its threshold at 1.6 V and
* -40 C, so the trip took 0.7 ns there. The lvt inverter is fast but draws
* over 20 uA at its threshold, so its header opens only from the ramp start
* to the decision. XTR pulls TRIPB low two gates after the header closes,
* because the two together would draw a crowbar current while RUNB rises.
XTH TH RUNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; header, off while the ramp rests
XTP1 TRIPB TRIP TH VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; strong, threshold above the follower's VSG
XTN1 TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak
XTR TRIPB RESTING VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TRIPB low while the ramp rests, no strobe glitch at the edge

* follower holds TRIP near the inverter threshold until the trip
* Its drain opens while the ramp rests, so TRIP rests high. Resting at the
* follower's VSG instead, below the inverter threshold, TRIP read as tripped
* when the inverter powered up and STROBE fired at the clock edge at fs, 125 C.
XFP FD TRIPB TRIP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sinks the source's excess, wide for a low VSG
XFF FD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; open while the ramp rests

* STROBE = CLK and (TRIPB or DONE)
XGP1 GP TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; oai21, this pull-up only holds STRN before the trip
XGP3 STRN DONE GP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small drain on STRN
XGP2 STRN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drops STROBE at the falling edge
XGN1 STRN TRIPB GN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the strobe edge, wide for speed
XGN3 STRN DONE GN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds STRN once STROBE is up, small drain
XGN2 GN CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; in series with XGN1, as wide
XOP STROBE STRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the sense-stage tail
XON STROBE STRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the sense-stage tail

* rest level hold
XC3 VREST VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, absorbs the ramp charge each cycle

* estimated wire loads
cw_clkb CLKB VSS 2f
cw_trip TRIP VSS 1f
cw_strobe STROBE VSS 3f
cw_dlyn DLYN VSS 1f
cw_runb RUNB VSS 2f
.ends addquen_ramp
