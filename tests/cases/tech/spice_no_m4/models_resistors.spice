* metal resistor models, cut down to the five routing metals

.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3
.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7
.param   tc1sky130_fd_pr__res_generic_m2=   3.161e-3
.param   tc2sky130_fd_pr__res_generic_m2=  -7.272e-7
.param   tc1sky130_fd_pr__res_generic_m3=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m3=  -7.739e-7
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3
.param   tc2sky130_fd_pr__res_generic_m5=  -7.500e-7

.model sky130_fd_pr__res_generic_m1 r tc1 = {tc1sky130_fd_pr__res_generic_m1} tc2 = {tc2sky130_fd_pr__res_generic_m1} rsh = {sw_sky130_fd_pr__res_generic_m1_rs} tref = 30
.model sky130_fd_pr__res_generic_m2 r tc1 = {tc1sky130_fd_pr__res_generic_m2} tc2 = {tc2sky130_fd_pr__res_generic_m2} rsh = {sw_sky130_fd_pr__res_generic_m2_rs} tref = 30
.model sky130_fd_pr__res_generic_m3 r tc1 = {tc1sky130_fd_pr__res_generic_m3} tc2 = {tc2sky130_fd_pr__res_generic_m3} rsh = {sw_sky130_fd_pr__res_generic_m3_rs} tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = {tc1sky130_fd_pr__res_generic_m4} tc2 = {tc2sky130_fd_pr__res_generic_m4} rsh = {sw_sky130_fd_pr__res_generic_m4_rs} tref = 30
.model sky130_fd_pr__res_generic_m5 r tc1 = {tc1sky130_fd_pr__res_generic_m5} tc2 = {tc2sky130_fd_pr__res_generic_m5} rsh = {sw_sky130_fd_pr__res_generic_m5_rs} tref = 30
