* Addquen ramp shaper and strobe
.subckt addquen_ramp VDD VSS CLK TAILG STROBE PB PC VREST NB

* clock buffer
XBP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock input stage
XBN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock input stage
XBP2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the strobe gate
XBN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the strobe gate

* ramp, current-starved inverter
* The source current is steered into a dummy diode while CLK is low. Left
* floating, its drain would charge to VDD and dump a step onto TAILG.
XPS1 RS1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA
XPK1 RK1 PC RS1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, ramp slope free of VDD
XPI1 TAILG CLKB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the ramp on the rising edge
XPD1 DUMP1 CLKD RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steers the current away in the low half
XNU1 DUMP1 DUMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds RK1 near the ramp's end level
XNI1 TAILG CLKB VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; back to the rest level in the low half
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
XTH TH CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; header, off in the low half
XTP1 TRIPB TRIP TH VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; strong, threshold above the follower's VSG
XTN1 TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak
XTR TRIPB CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; TRIPB low in the low half, no strobe glitch at the edge

* follower holds TRIP near the inverter threshold until the trip
* Its drain opens in the low half, so TRIP rests high there. Resting at the
* follower's VSG instead, below the inverter threshold, TRIP read as tripped
* when the inverter powered up and STROBE fired at the clock edge at fs, 125 C.
XFP FD TRIPB TRIP VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sinks the source's excess, wide for a low VSG
XFF FD CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; open in the low half

* STROBE = TRIPB and CLK
XGP1 STRN TRIPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
XGP2 STRN CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
XGN1 STRN TRIPB GN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
XGN2 GN CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
XOP STROBE STRN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the sense-stage tail
XON STROBE STRN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the sense-stage tail

* rest level hold
XC3 VREST VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, absorbs the ramp charge each cycle

* estimated wire loads
cw_clkb CLKB VSS 2f
cw_trip TRIP VSS 1f
cw_strobe STROBE VSS 3f
.ends addquen_ramp
