* two small cells, the second with its ports continued on a second line
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A Y 0.0112f
.ends

.SUBCKT sky130_fd_sc_hd__buf_1 A VGND VNB VPB
+ VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u
+ l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
D0 VNB VPWR sky130_fd_pr__diode_pw2nd_05v5 area=0.4
R0 X a_27_47# 1k
.ENDS sky130_fd_sc_hd__buf_1
