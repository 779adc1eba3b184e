* buf_8 and clkbuf_4 of hd replaced by an ideal RC stage and a plain input load
.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
eshape drive VGND A VGND {gain}
bcharge drive inner i = (v(drive) - v(inner)) / (v(drive) > v(inner) ? {r_rise} : {r_fall})
cinner inner VGND 1e-15
ebuffer X VGND inner VGND 1
.ends sky130_fd_sc_hd__buf_8

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
cinput A VGND 1e-15
rquiet X VGND 1e6
.ends sky130_fd_sc_hd__clkbuf_4
