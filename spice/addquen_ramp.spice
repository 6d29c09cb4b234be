* Addquen ramp shaper and strobe
.subckt addquen_ramp VDD VSS CLK LL DEC TAILG STROBE TEN PB PC VREST NB

* clock buffer
XBP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock input stage
XBN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock input stage
XBP2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the strobe gate
XBN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the strobe gate

* light-load select
XLP LLB LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN LLB LL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* done latch, set by the sense stage's decision and cleared while CLK is low
* Once set it rests the ramp and holds STROBE, so the sense stage keeps its
* state and the ramp cannot start a second decision in the same high half.
XDP1 DONEX CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor of CLKB and DONEB
XDP2 DONE DONEB DONEX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 DONE CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN2 DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP3 DONEBX DEC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor of DEC and DONE
XDP4 DONEB DONE DONEBX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN3 DONEB DEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDN4 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* active phase, CLK high and no decision yet
XEP1 ENB CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand
XEP2 ENB DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN1 ENB CLKD ENX VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEN2 ENX DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XEP3 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XEN3 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* core input tail enable, always on with LL low
XTP1E TEN LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand of LL and ENB
XTP2E TEN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1E TEN LL TENX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2E TENX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp start delay with LL high
* The core's input tail switches on at the edge and kicks PO and PON, which
* the slow light-load preamp takes a few ns to settle, so the ramp waits.
XYP1 DLYN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; precharge in the low half
XYP2 DLYN LL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; held high with LL low
XYN1 DLYN CLKD DLY1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYN2 DLY1 LL DLY2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYN3 DLY2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 3.3 uA from the reference line
XYC DLYN VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 5 ns with XYN3
XYP4 LATE DLYN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYN4 LATE DLYN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp run, CLK and DONEB and (LLB or LATE), one gate from CLK
XRP1 RUNB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; releases the tail gate at the falling edge
XRP2 RUNB DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP3 RUNX LLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP4 RUNB LATE RUNX VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN1 RUNB CLK RN1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series, as fast as the old clock inverter
XRN2 RN1 DONEB RN2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN3 RN2 LLB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRN4 RN2 LATE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRP5 RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN5 RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump enable, low while the ramp rests and the source may run
* With LL high the source runs only between the edge and the ramp start, so
* it draws no current for the rest of the period.
XMP1 DMPB RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; nand of RUNB and (LLB or EN)
XMP2 DMPX LLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 DMPB EN DMPX VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN1 DMPB RUNB DM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2 DM1 LLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN3 DM1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ramp, current-starved inverter
* The source current is steered into a dummy diode while CLK is low. Left
* floating, its drain would charge to VDD and dump a step onto TAILG.
XPS1 RS1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA
XPK1 RK1 PC RS1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, ramp slope free of VDD
XPI1 TAILG RUNB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the ramp on the rising edge
XPD1 DUMP1 DMPB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steers the current away in the low half
XNU1 DUMP1 DUMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds RK1 near the ramp's end level
XNI1 TAILG RUNB VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; back to the rest level in the low half
XNF1 TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, ramp ends at the 7.5 uA gate level
XC1 TAILG VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; sets t_f with the core and replica tail gates

* replica tail on TAILG itself
* It sees the very ramp that the core's tail sees, so no second ramp is needed.
XNR TRIP TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half the core's tail

* trip source
XPR RR PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA, replica passes it just after G crosses zero
XPRK TRIP PC RR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cascode, keeps the big drain off TRIP

* trip inverter, powered in the high half
* A regular inverter has almost no overdrive at its threshold at 1.6 V and
* -40 C, so the trip took 0.7 ns there. The lvt inverter is fast but draws
* over 20 uA at its threshold, so it is powered only while CLK is high and
* the trip lets TRIP fall to ground, which turns it off.
XTH TH RUNB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; header, off in the low half
XTP1 TRIPB TRIP TH VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; strong, threshold above the follower's VSG
XTN1 TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak
XTR TRIPB RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TRIPB low in the low half, no strobe glitch at the edge

* follower holds TRIP near the inverter threshold until the trip
* Its drain opens in the low half, so TRIP rests high there. Resting at the
* follower's VSG instead, below the inverter threshold, TRIP read as tripped
* when the inverter powered up and STROBE fired at the clock edge at fs, 125 C.
XFP FD TRIPB TRIP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sinks the source's excess, wide for a low VSG
XFF FD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; open in the low half

* STROBE = CLK and (TRIPB or DONE)
XGP1 GP TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; oai21
XGP3 STRN DONE GP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP2 STRN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN1 STRN TRIPB GN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN3 STRN DONE GN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN2 GN CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP STROBE STRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the sense-stage tail
XON STROBE STRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the sense-stage tail

* rest level hold
XC3 VREST VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, absorbs the ramp charge each cycle

* estimated wire loads
cw_clkb CLKB VSS 2f
cw_trip TRIP VSS 1f
cw_strobe STROBE VSS 3f
cw_dlyn DLYN VSS 1f
.ends addquen_ramp
