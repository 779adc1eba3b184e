# busladder wire run 20261221-hdll_inv_6

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__inv_6 --name 20261221-hdll_inv_6` as run 20261221-hdll_inv_6.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 42.06 | sky130_fd_sc_hdll__inv_6 | 128 | 0.155 | 3 | 4 | 12 | 13 | -0.52 | +0.23 | 2 | +0.08 | -0.00 | met4_w5p5_hdll_inv_6.sp, met4_w5p5_hdll_inv_6.loops.sp, met4_w5p5_hdll_inv_6_2p3mm.sp |
| ss_n40C_1v44 | 24.62 | sky130_fd_sc_hdll__inv_6 | 128 | 0.112 | 3 | 4 | 12 | 8 | -0.48 | +0.20 | 1 | -0.86 | -0.25 | met4_w5p5_hdll_inv_6.sp, met4_w5p5_hdll_inv_6.loops.sp, met4_w5p5_hdll_inv_6_2p3mm.sp |
| ff_100C_1v95 | 48.06 | sky130_fd_sc_hdll__inv_6 | 128 | 0.139 | 3 | 4 | 12 | 15 | -0.50 | +0.22 | 1 | -1.62 | -0.29 | met4_w5p5_hdll_inv_6.sp, met4_w5p5_hdll_inv_6.loops.sp, met4_w5p5_hdll_inv_6_2p3mm.sp |
