*SPEF "IEEE 1481-1998"
*DESIGN "path"
*DATE "none"
*VENDOR "busladder"
*PROGRAM "busladder"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// a branch to the quarter tap at the first node, and the far end two resistors on
*D_NET trunk 0.06

*CONN
*I driver:Y O *D sky130_fd_sc_hd__inv_6
*I quarter:A I *D sky130_fd_sc_hd__clkbuf_4
*I far:A I *D sky130_fd_sc_hd__clkbuf_4

*CAP
1 driver:Y 0.01
2 trunk:1 0.02
3 quarter:A 0.01
4 trunk:2 0.01
5 far:A 0.01

*RES
1 driver:Y trunk:1 0.002
2 trunk:1 trunk:2 0.003
3 trunk:2 far:A 0.005
4 trunk:1 quarter:A 0.0005
*END
