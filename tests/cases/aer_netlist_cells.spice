* Two cells in the kit's port order

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 VPWR CLK Q VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB
+ VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
