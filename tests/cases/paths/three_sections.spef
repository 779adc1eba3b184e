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
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET trunk 120

*CONN
*I driver:Y O *D sky130_fd_sc_hd__inv_6
*I far:A I *D sky130_fd_sc_hd__clkbuf_4

*CAP
1 driver:Y 20
2 trunk:1 40
3 trunk:2 40
4 far:A 20

*RES
1 driver:Y trunk:1 2.5
2 trunk:1 trunk:2 2.5
3 trunk:2 far:A 2.5
*END
