* Addquen preamplifier
.subckt addquen_preamp VDD VSS INP INN PO PON NB NCAS PB LL

* tail
* Fingers near 10 um keep the tail close to the reference's 8 um fingers. A single
* wide finger sits 4 mV lower in threshold and loses 3% of its current.
XPT TAIL PB VDD VDD sky130_fd_pr__pfet_01v8 w=39.6 l=2 nf=4 ad=5.74 as=8.61 pd=1.16 ps=22.7 ; 24 uA, 3% over the ratio for its low V_SD, no cascode for headroom

* input pair, n-well on VDD
XP1 FN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 ; lvt for 0.5 V common mode at ss cold, area for offset
XP2 FP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 ; matched to XP1

* sinks
XNS1 FN NB VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=4 nf=2 ad=2.78 as=5.57 pd=0.58 ps=20.4 ; 32 uA, at least 1.25x the tail at every corner, long for matching
XNS2 FP NB VSS VSS sky130_fd_pr__nfet_01v8 w=19.2 l=4 nf=2 ad=2.78 as=5.57 pd=0.58 ps=20.4 ; matched to XNS1

* common-gate devices
XNC1 PON NCAS FN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; min L, low fold-node pole
XNC2 PO NCAS FP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matched to XNC1

* loads
XR1 TOPN PON VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; 18 kOhm, gain near 3.3
XR2 TOPP PO VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; matched to XR1

* light-load segments, nine units like XR1 per side
* With LL high the tail and the sinks fall by about 9, and the loads grow by 10
* to hold the gain and the output common mode.
XRN1 LN1 TOPN VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; unit of XR1
XRN2 LN2 LN1 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN3 LN3 LN2 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN4 LN4 LN3 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN5 LN5 LN4 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN6 LN6 LN5 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN7 LN7 LN6 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN8 LN8 LN7 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRN9 VDD LN8 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP1 LP1 TOPP VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP2 LP2 LP1 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP3 LP3 LP2 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP4 LP4 LP3 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP5 LP5 LP4 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP6 LP6 LP5 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP7 LP7 LP6 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP8 LP8 LP7 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XRP9 VDD LP8 VSS sky130_fd_pr__res_high_po w=0.69 l=37 ; as XRN1
XSN TOPN LL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; shorts the segments with LL low, 2% of the load
XSP TOPP LL VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matched to XSN

.ends addquen_preamp
