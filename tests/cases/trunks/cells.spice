* a driver that copies its input through {resistance} ohms and a receiver of 10 fF, with the ports of the kit's cells
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
ecopy drive VGND A VGND 1
rdrive drive X {resistance}
.ends sky130_fd_sc_hd__buf_8

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
cinput A VGND 10f
rquiet X VGND 1e6
.ends sky130_fd_sc_hd__clkbuf_4
