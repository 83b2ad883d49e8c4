* pin order of the sky130_fd_sc_hd cells that the register uses, typed from the kit's
* .subckt lines; device lines are left out
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nor2b_1 A B_N VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S
+ VGND VNB VPB VPWR X
.ends
