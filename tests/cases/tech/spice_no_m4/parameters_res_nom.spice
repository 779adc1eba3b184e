* nominal metal sheet resistances, cut down to the five routing metals
.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m2_rs = {0.124+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0}
