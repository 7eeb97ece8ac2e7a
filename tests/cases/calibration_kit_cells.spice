* three cells in the kit's standard-cell library form

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A net1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 VPWR A net1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X2 X net1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X net1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65
+ l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND B net1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 net1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
