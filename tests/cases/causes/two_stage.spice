* a two-stage buffer in the form of an extracted resistor network, with four output fingers of one width
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 VPWR__t1 A__t1 mid__t0 VPB__t1 sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.265 ps=2.53 w=1 l=0.15
X1 VGND__t1 A__t0 mid__t1 VNB__t1 sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.75 as=0.11 ps=1.37 w=0.42 l=0.15
X2 X__t1 mid__t2 VGND__t2 VNB__t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 X__t2 mid__t3 VGND__t3 VNB__t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 VGND__t2 mid__t4 X__t3 VNB__t2 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 X__t4 mid__t5 VGND__t3 VNB__t3 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 X__t1 mid__t6 VPWR__t2 VPB__t2 sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X7 VPWR__t3 mid__t7 X__t2 VPB__t3 sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.14 ps=1.28 w=1 l=0.15
R0 mid__t0 mid__n0 304.067
R1 mid__n0 mid__t2 1k
R2 mid__n0 mid__t3 25.6
R3 mid__n0 mid__t4 25.6
R4 mid__n0 mid__t5 25.6
R5 mid__n0 mid__t6 49.07
R6 mid__n0 mid__t7 49.07
R7 mid__t1 mid__n0 17.5
R8 A A__t0 154.012
R9 A A__t1 203.244
R10 X X__t1 2.7
R11 X X__t2 2.7
R12 X X__t3 2.7
R13 X X__t4 2.7
R14 VGND VGND__t1 0.1
R15 VGND VGND__t2 0.1
R16 VGND VGND__t3 0.1
R17 VPWR VPWR__t1 0.1
R18 VPWR VPWR__t2 0.1
R19 VPWR VPWR__t3 0.1
C0 mid__n0 VGND 1.5f
C1 X VGND 2.1f
C2 A mid__t0 0.3f
.ends
