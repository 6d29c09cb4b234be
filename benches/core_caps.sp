* Addquen capacitance on CO by device, at the operating point with the tail full
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/addquen.spice
.include benches/drive.inc

VSP SP 0 0.3
VSN SN 0 0.3

* Gate devices count their whole gate capacitance. Drain devices count their
* junction and their drain's coupling to the gate, which the cross pair's
* opposite swing doubles. The load resistor puts half its poly-to-substrate
* capacitance at each end (0.106 fF/um2 over 0.69 um by 22.08 um in the kit's
* model), and the wire loads are the schematic's estimates.
.control
* clock source at 0 V for the operating point, so CLK is high, the tail full and STROBE high
alter vck dc = 0
op
let gate_xnx2_ff = 1e15*@m.xdut.xcore.xnx2.msky130_fd_pr__nfet_01v8[cgg]
let drain_xnx1_ff = 1e15*(@m.xdut.xcore.xnx1.msky130_fd_pr__nfet_01v8[capbd] + 2*abs(@m.xdut.xcore.xnx1.msky130_fd_pr__nfet_01v8[cdg]))
let drain_xni2_ff = 1e15*(@m.xdut.xcore.xni2.msky130_fd_pr__nfet_01v8[capbd] + abs(@m.xdut.xcore.xni2.msky130_fd_pr__nfet_01v8[cdg]))
let gate_xminp_ff = 1e15*@m.xdut.xlatch.xminp.msky130_fd_pr__nfet_01v8[cgg]
let resistor_xr1_ff = 0.5*0.106*0.69*22.08
let wires_ff = 1.5 + 0.5
let total_co_ff = gate_xnx2_ff + drain_xnx1_ff + drain_xni2_ff + gate_xminp_ff + resistor_xr1_ff + wires_ff
print gate_xnx2_ff drain_xnx1_ff drain_xni2_ff gate_xminp_ff resistor_xr1_ff wires_ff total_co_ff
.endc
.end
