# busladder wire run 20261220g

Produced by `bin/busladder wire --metal met5 --width 3.2um --length 3.7mm --driver sky130_fd_sc_hdll__buf_8` as run 20261220g.

met5, 3.2 um wide and 3.7 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 16.26 | 120 | 0.060 | 4 | 4 | 16 | 9 | -1.00 | +0.05 | 1 | +0.07 | -0.02 | met5_w3p2_hdll_buf_8.sp, met5_w3p2_hdll_buf_8.loops.sp, met5_w3p2_hdll_buf_8_3p7mm.sp |
| ss_n40C_1v44 | 7.17 | 120 | 0.027 | 2 | 4 | 8 | 4 | -0.87 | +0.10 | 1 | +0.02 | -0.00 | met5_w3p2_hdll_buf_8.sp, met5_w3p2_hdll_buf_8.loops.sp, met5_w3p2_hdll_buf_8_3p7mm.sp |
| ff_100C_1v95 | 18.38 | 120 | 0.052 | 3 | 4 | 12 | 10 | -0.96 | +0.08 | 1 | +0.06 | -0.02 | met5_w3p2_hdll_buf_8.sp, met5_w3p2_hdll_buf_8.loops.sp, met5_w3p2_hdll_buf_8_3p7mm.sp |
