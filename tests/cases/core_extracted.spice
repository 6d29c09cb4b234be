* Core as a layout extraction would give it, with renumbered devices
.SUBCKT addquen_core VDD VSS PO PON CO CON TAILG NB TEN
X0 CO CON a_410_120# VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.4
X1 CON CO a_410_120# VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.4
X2 a_410_120# TAILG VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 CON PO a_212_300# VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X4 CO PON a_212_300# VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 a_212_300# NB VSS VSS sky130_fd_pr__nfet_01v8 ad=2.78 pd=20.2 as=2.78 ps=20.2 w=9.6 l=4
X6 VDD CO VSS sky130_fd_pr__res_high_po w=0.69 l=20
X7 VDD CON VSS sky130_fd_pr__res_high_po w=0.69 l=20
C0 CO VSS 1.62f
C1 CON VSS 1.58f
C2 TAILG VSS 0.91f
.ENDS
