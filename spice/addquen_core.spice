* Addquen regenerative core
.subckt addquen_core VDD VSS PO PON CO CON TAILG NB TEN

* loads
XR1 VDD CO VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; 10 kOhm, R of tau0 = R*C
XR2 VDD CON VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; matched to XR1

* input pair on its own constant tail
XNI1 CON PO CS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate, preamp output pole
XNI2 CO PON CS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matched to XNI1
XNEN CS TEN TD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail switch, 15 mV at 16 uA
XNIT TD NB VSS VSS sky130_fd_pr__nfet_01v8 w=9.6 l=4 ad=2.78 as=2.78 pd=20.2 ps=20.2 ; 16 uA, what the power limit leaves

* cross-coupled pair on the ramped tail
XNX1 CO CON CT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; gm 2/R at 15 uA
XNX2 CON CO CT VSS sky130_fd_pr__nfet_01v8 w=3 l=0.4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matched to XNX1
XNT CT TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4x the ramp's clamp diode, 30 uA full

.ends addquen_core
