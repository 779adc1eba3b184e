# busladder wire run 20261221-hdll_einvp_4

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__einvp_4 --name 20261221-hdll_einvp_4` as run 20261221-hdll_einvp_4.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 18.18 | sky130_fd_sc_hdll__einvp_4 | 128 | 0.056 | 3 | 4 | 12 | 6 | -0.45 | +0.15 | 1 | +0.06 | -0.09 | met4_w5p5_hdll_einvp_4.sp, met4_w5p5_hdll_einvp_4.loops.sp, met4_w5p5_hdll_einvp_4_2p3mm.sp |
| ss_n40C_1v44 | 10.48 | sky130_fd_sc_hdll__einvp_4 | 128 | 0.038 | 3 | 4 | 12 | 4 | -0.46 | +0.11 | 1 | +0.06 | -0.03 | met4_w5p5_hdll_einvp_4.sp, met4_w5p5_hdll_einvp_4.loops.sp, met4_w5p5_hdll_einvp_4_2p3mm.sp |
| ff_100C_1v95 | 20.82 | sky130_fd_sc_hdll__einvp_4 | 128 | 0.049 | 3 | 4 | 12 | 7 | -0.46 | +0.14 | 1 | +0.07 | -0.06 | met4_w5p5_hdll_einvp_4.sp, met4_w5p5_hdll_einvp_4.loops.sp, met4_w5p5_hdll_einvp_4_2p3mm.sp |
