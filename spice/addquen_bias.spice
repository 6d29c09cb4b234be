* Addquen bias bank
.subckt addquen_bias VDD VSS IREF LL NCAS PB PC VREST NBP PBP

* NMOS reference
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; L=4 with the sinks, Vov near 0.2 V

* PMOS reference
XN1 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 5 uA, half of XN0 by length, since a narrow copy reads 9% low
XP0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA, one finger as wide as the mirrors, low density keeps PB above XN1's Vdsat at ss_cold

* wide-swing cascode gate, PMOS
XN2 PC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 2.5 uA
XPC PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; quarter density squared, leaves the source a Vdsat

* cascode gate of the preamp fold
XPCAS NCAS PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA
XNCAS NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=9 ad=0.17 as=0.17 pd=1.78 ps=1.78 ; long diode, fold node near 0.35 V

* tail rest level
XPRST VREST PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA
XNRST VREST VREST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the tail density, tail rests near 1 uA

* preamp tail line
XN3 PBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; as XN1
XP3 PBP PBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as XP0

* preamp sink line
XP4 NBP PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA
XN4 NBP NBP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half of XN0 at half its current

* estimated wire loads
cw_nb IREF VSS 5f
cw_pb PB VSS 5f
cw_ncas NCAS VSS 3f
.ends addquen_bias
