* an enabled inverter reduced to its pin capacitances, so that its output off holds 6 fF at either input level
.subckt sky130_fd_sc_hd__einvp_4 A TE VGND VNB VPB VPWR Z
cout Z VGND 6f
cinput A VGND 2f
centry TE VGND 1.5f
.ends
