* Addquen bias bank
.subckt addquen_bias VDD VSS IREF LL NCAS PB PC VREST NBP PBP

* light-load select
XLP LLB LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter for the switches
XLN LLB LL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; inverter for the switches

* NMOS reference
XN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; L=4 with the sinks, Vov near 0.2 V

* Full-speed lines
* Each leg and its diode is eight identical fingers. With LL high seven of
* each are switched off together, so the current falls by 8 and the density,
* and with it the line, stays. The switches sit in series with the drains, so
* the fingers' gates stay on their lines in both ranges and are never recharged
* from a rail at a mode change. Finger A has an always-on twin of the switch.
* Finger sizes are fitted to the old single devices across the four corners,
* since a narrow finger of the old length sits tens of mV away.

* PMOS reference
XN1A1 N1ON IREF N1AM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; 0.79 uA, stack of two, leg 6.3 uA
XN1A2 N1AM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; lower half of the stack
XN1B1 N1SW IREF N1BM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1B2 N1BM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1C1 N1SW IREF N1CM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1C2 N1CM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1D1 N1SW IREF N1DM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1D2 N1DM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1E1 N1SW IREF N1EM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1E2 N1EM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1F1 N1SW IREF N1FM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1F2 N1FM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1G1 N1SW IREF N1GM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1G2 N1GM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1H1 N1SW IREF N1HM VSS sky130_fd_pr__nfet_01v8 w=3.97 l=15.08 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A1
XN1H2 N1HM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.97 l=17.25 ad=1.151 as=1.151 pd=8.52 ps=8.52 ; as XN1A2
XN1K N1ON VDD PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XN1S N1SW LLB PB VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XN1K
XP0A P0ON PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; PB within 1.3 mV of the old w=8 l=2 diode
XP0B P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0C P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0D P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0E P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0F P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0G P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0H P0SW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=5.41 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; as XP0A
XP0K P0ON VDD PB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XP0S P0SW LLB PB VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XP0K

* wide-swing cascode gate, PMOS
XN2A1 N2ON IREF N2AM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; 1/8 of the old w=1.5 l=4 leg, stack of two
XN2A2 N2AM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; lower half of the stack
XN2B1 N2SW IREF N2BM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2B2 N2BM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2C1 N2SW IREF N2CM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2C2 N2CM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2D1 N2SW IREF N2DM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2D2 N2DM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2E1 N2SW IREF N2EM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2E2 N2EM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2F1 N2SW IREF N2FM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2F2 N2FM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2G1 N2SW IREF N2GM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2G2 N2GM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2H1 N2SW IREF N2HM VSS sky130_fd_pr__nfet_01v8 w=1.43 l=14.55 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A1
XN2H2 N2HM IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=19.28 ad=0.415 as=0.415 pd=3.44 ps=3.44 ; as XN2A2
XN2K N2ON VDD PC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XN2S N2SW LLB PC VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XN2K
XPCA1 PCON PC PCAM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; 1/8 of the old w=0.5 l=4 diode, stack of two
XPCA2 PCAM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; lower half of the stack
XPCB1 PCSW PC PCBM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCB2 PCBM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCC1 PCSW PC PCCM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCC2 PCCM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCD1 PCSW PC PCDM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCD2 PCDM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCE1 PCSW PC PCEM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCE2 PCEM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCF1 PCSW PC PCFM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCF2 PCFM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCG1 PCSW PC PCGM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCG2 PCGM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCH1 PCSW PC PCHM VDD sky130_fd_pr__pfet_01v8 w=0.45 l=16.56 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA1
XPCH2 PCHM PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=13.78 ad=0.131 as=0.131 pd=1.48 ps=1.48 ; as XPCA2
XPCK PCON VDD PC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XPCS PCSW LLB PC VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XPCK

* tail rest level
XPRA PRON PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; 0.55 uA, leg 4.4 uA
XPRB PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRC PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRD PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRE PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRF PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRG PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRH PRSW PB VDD VDD sky130_fd_pr__pfet_01v8 w=3.39 l=8.0 ad=0.983 as=0.983 pd=7.36 ps=7.36 ; as XPRA
XPRK PRON VDD VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XPRS PRSW LLB VREST VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XPRK
* The ramp's clamp diode sits on VREST whenever the ramp rests, and it is not
* divided, so an always-on leg of its own feeds it at the line's density.
XFEED FEEDK PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.15 l=8.0 ad=0.333 as=0.333 pd=2.88 ps=2.88 ; the clamp's share, in both ranges
XFEEDK FEEDK VDD VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XPRK
XNRA NRON VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; L of the core tail, fitted with the clamp to the old diode
XNRB NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRC NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRD NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRE NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRF NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRG NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRH NRSW VREST VSS VSS sky130_fd_pr__nfet_01v8 w=1.79 l=0.5 ad=0.519 as=0.519 pd=4.16 ps=4.16 ; as XNRA
XNRK NRON VDD VREST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always on, gives finger A the others' drain voltage
XNRS NRSW LLB VREST VSS sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; seven switches in one, same drop as XNRK

* Preamp lines
* With LL low PBP and NBP are joined to PB and IREF, so the tail and the sinks
* mirror the old lines exactly and cost no current of their own. With LL high
* the joins open, each line runs on its own whole diode, and the tail and the
* sinks fall by about 9. PBH and NBH copy PBP and IREF with LL high and rest at
* the rails with LL low, and PBL copies PB with LL low.
* The joins are long, so with the preamp's own gates they filter the ramp
* sources' kicks off PB and the core tail's off IREF, some 100 ns, and the
* preamp sees each line's mean under the clock as it sees its DC value.

* gate copies
XHN PBP LL PBH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, PBP to PBH
XHP PBP LLB PBH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, PBP to PBH
XHU PBH LL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds PBH at VDD with LL low
XGN IREF LL NBH VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, IREF to NBH
XGP IREF LLB NBH VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, IREF to NBH
XGD NBH LLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds NBH at VSS with LL low
XLLN PB LLB PBL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, PB to PBL
XLLP PB LL PBL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pass, PB to PBL
XLLU PBL LLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds PBL at VDD with LL high

* cascode gate of the preamp fold
XPCAS NCAS PBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 uA with LL low
XPCASL NCAS PBH VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.30 uA with LL high, from PBP, so the fold follows the tail
XNCAS NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=9 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; long diode, fold node near 0.35 V

* preamp tail line
XJPN PB LLB PBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; joins PBP to PB with LL low, long for the filter
XJPP PB LL PBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; joins PBP to PB with LL low, long for the filter
* At w=0.42 the kit's NMOS finds no operating point at ss_cold from l=19.5, so
* XN3 stops at l=18.
XN3 PBP NBH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.13 uA with LL high
XP3 PBPD PBP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; tail about 2.7 uA with LL high, long to save leg current
XP3S PBPD LL PBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with LL low, keeps XP3 off PB

* preamp sink line
XJNN IREF LLB NBP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; joins NBP to IREF with LL low, long for the filter
XJNP IREF LL NBP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; joins NBP to IREF with LL low, long for the filter
XP4 NBP PBH VDD VDD sky130_fd_pr__pfet_01v8 w=3.4 l=4 ad=0.986 as=0.986 pd=7.38 ps=7.38 ; 0.14 uA with LL high, from PBP, like XP3
XN4 NBPD NBP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sinks about 3.7 uA with LL high, 1.4 times the tail
XN4S NBPD LL NBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off with LL low, keeps XN4 off IREF

* estimated wire loads
cw_nb IREF VSS 5f
cw_pb PB VSS 5f
cw_ncas NCAS VSS 3f
.ends addquen_bias
