* Stand-in for the kit's inverters: Y = VPWR - A, so the edges keep their shape
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
BY Y VGND V = v(VPWR) - v(A)
.ends sky130_fd_sc_hd__inv_4

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
BY Y VGND V = v(VPWR) - v(A)
.ends sky130_fd_sc_hd__inv_2
