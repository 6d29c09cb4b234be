* Addquen capacitance on CO by device, at the operating point with the tail full
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* clock held high by a kit inverter, so the tail is full and STROBE is high
XCKD VSS VSS VSS VDD VDD CLK sky130_fd_sc_hd__inv_4

VSP SP 0 0.3
VSN SN 0 0.3
RP SP INP 1k
RN SN INN 1k

XBIAS VDD VSS IREF NCAS PB PC VREST addquen_bias
XPRE VDD VSS INP INN PO PON IREF NCAS PB addquen_preamp
XCORE VDD VSS PO PON CO CON TAILG IREF addquen_core
XRAMP VDD VSS CLK TAILG STROBE PB PC VREST IREF addquen_ramp
XLATCH VDD VSS CO CON STROBE OUT addquen_latch
COUT OUT VSS 20f

* Gate devices count their whole gate capacitance. Drain devices count their
* junction and their drain's coupling to the gate, which the cross pair's
* opposite swing doubles. The load resistor puts half its poly-to-substrate
* capacitance at each end (0.106 fF/um2 over 0.69 um by 22.08 um in the kit's
* model), and the wire loads are the schematic's estimates.
.control
op
let gate_xnx2_ff = 1e15*@m.xcore.xnx2.msky130_fd_pr__nfet_01v8[cgg]
let drain_xnx1_ff = 1e15*(@m.xcore.xnx1.msky130_fd_pr__nfet_01v8[capbd] + 2*abs(@m.xcore.xnx1.msky130_fd_pr__nfet_01v8[cdg]))
let drain_xni2_ff = 1e15*(@m.xcore.xni2.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xcore.xni2.msky130_fd_pr__nfet_01v8[cdg]))
let gate_xminp_ff = 1e15*@m.xlatch.xminp.msky130_fd_pr__nfet_01v8[cgg]
let resistor_xr1_ff = 0.5*0.106*0.69*22.08
let wires_ff = 1.5 + 0.5
let total_co_ff = gate_xnx2_ff + drain_xnx1_ff + drain_xni2_ff + gate_xminp_ff + resistor_xr1_ff + wires_ff
print gate_xnx2_ff drain_xnx1_ff drain_xni2_ff gate_xminp_ff resistor_xr1_ff wires_ff total_co_ff
.endc
.end
