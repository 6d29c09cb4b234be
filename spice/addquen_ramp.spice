* Addquen ramp shaper and strobe
.subckt addquen_ramp VDD VSS CLK TAILG STROBE PB PC VREST

* clock buffer
XBP1 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clock input stage
XBN1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock input stage
XBP2 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the strobe gate
XBN2 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the strobe gate

* main ramp, current-starved inverter
* The source current is steered into a dummy diode while CLK is low. Left
* floating, its drain would charge to VDD and dump a step onto TAILG.
XPS1 RS1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; 7.5 uA
XPK1 RK1 PC RS1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cascode, ramp slope free of VDD
XPI1 TAILG CLKB RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the ramp on the rising edge
XPD1 DUMP1 CLKD RK1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steers the current away in the low half
XNU1 DUMP1 DUMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds RK1 near the ramp's end level
XNI1 TAILG CLKB VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; back to the rest level in the low half
XNF1 TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp, ramp ends at the 7.5 uA gate level
XC1 TAILG VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; sets t_f with the tail gate

* replica ramp
XPS2 RS2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=0.58 ps=13.16 ; same as XPS1
XPK2 RK2 PC RS2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as XPK1
XPI2 TREP CLKB RK2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XPI1
XPD2 DUMP2 CLKD RK2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XPD1
XNU2 DUMP2 DUMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XNU1
XNI2 TREP CLKB VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XNI1
XNF2 TREP TREP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XNF1
XC2 TREP VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 ; same MIM unit as XC1
XNR TRIP TREP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; replica tail, half the core's, saves 16 uW
XND1 VSS TREP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy, TREP sees the core tail's gate load

* trip at a set share of the full tail
* The replica current crosses the source at about 40% of full, where it still
* rises fast. Near the end the ramp flattens and the trip would take over 1 ns.
XPR RR PB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=2 nf=2 ad=1.6 as=3.19 pd=0.58 ps=12.16 ; 6.9 uA
XPRK TRIP PC RR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cascode, keeps the big drain off TRIP
XTP1 TRIPB TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; small, it idles at its threshold
XTN1 TRIPB TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; small, it idles at its threshold

* followers hold TRIP near the inverter threshold
* TRIP then moves a tenth of a volt to flip TRIPB, so its capacitance costs
* little of the net current. TRIPB must still cross the followers' dead zone
* (Vtn + |Vtp|), which is most of the supply at 1.6 V and -40 C with regular
* devices, so the followers are lvt. An lvt inverter would be faster again but
* draws 15 uA more while it idles at its threshold.
XFN VDD TRIPB TRIP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sources the replica's excess after the trip
XFP VSS TRIPB TRIP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sinks the source's excess before it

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
cw_trep TREP VSS 1f
cw_strobe STROBE VSS 3f
.ends addquen_ramp
