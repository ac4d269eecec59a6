* Three test cells: an inverter, a flip-flop over two lines, a filler

.subckt test_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt test_dff CLK D VGND VNB VPB VPWR
+ Q
X0 VGND CLK a_1# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR CLK a_1# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 VGND D Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt test_fill VGND VNB VPB VPWR
.ends
