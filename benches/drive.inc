* supplies, the bench's own apart from the IP's
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH BENCH 0 {vdd}

* clock through a kit inverter, first rising edge near 2 ns
.param period=20n ll=0 ll_change=1
VCK CKS 0 PULSE({vdd} 0 2n 100p 100p {period/2-100p} {period})
XCKD CKS VSS VSS BENCH BENCH CLK sky130_fd_sc_hd__inv_4

* light-load select through a kit inverter, low unless a deck sets ll, and
* turned over at ll_change
VLLS LLS 0 PWL(0 {vdd*(1-ll)} {ll_change} {vdd*(1-ll)} {ll_change+100p} {vdd*ll})
XLLD LLS VSS VSS BENCH BENCH LL sky130_fd_sc_hd__inv_2

* reference current into the pin
IREF BENCH IREF 10u

* inputs through the source impedance
RP SP INP 1k
RN SN INN 1k

XDUT VDD VSS INP INN CLK LL IREF OUT addquen
COUT OUT VSS 20f
