* supplies, the bench's own apart from the IP's
VDD VDD 0 {vdd}
VSS VSS 0 0
VBENCH BENCH 0 {vdd}

* clock, 50 MHz through a kit inverter, first rising edge near 2 ns
VCK CKS 0 PULSE({vdd} 0 2n 100p 100p 9.9n 20n)
XCKD CKS VSS VSS BENCH BENCH CLK sky130_fd_sc_hd__inv_4

* reference current into the pin
IREF BENCH IREF 10u

* inputs through the source impedance
RP SP INP 1k
RN SN INN 1k

XDUT VDD VSS INP INN CLK IREF OUT addquen
COUT OUT VSS 20f
