# busladder wire run 20261221-hdll_mux2i_2

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__mux2i_2 --name 20261221-hdll_mux2i_2` as run 20261221-hdll_mux2i_2.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 6.89 | sky130_fd_sc_hdll__mux2i_2 | 128 | 0.019 | 2 | 4 | 8 | 3 | -0.66 | -0.15 | 1 | +0.01 | -0.00 | met4_w5p5_hdll_mux2i_2.sp, met4_w5p5_hdll_mux2i_2.loops.sp, met4_w5p5_hdll_mux2i_2_2p3mm.sp |
| ss_n40C_1v44 | 4.06 | sky130_fd_sc_hdll__mux2i_2 | 128 | 0.019 | 2 | 4 | 8 | 2 | -0.38 | -0.14 | 1 | +0.00 | -0.00 | met4_w5p5_hdll_mux2i_2.sp, met4_w5p5_hdll_mux2i_2.loops.sp, met4_w5p5_hdll_mux2i_2_2p3mm.sp |
| ff_100C_1v95 | 7.77 | sky130_fd_sc_hdll__mux2i_2 | 128 | 0.019 | 2 | 4 | 8 | 3 | -0.53 | -0.15 | 1 | +0.01 | -0.00 | met4_w5p5_hdll_mux2i_2.sp, met4_w5p5_hdll_mux2i_2.loops.sp, met4_w5p5_hdll_mux2i_2_2p3mm.sp |
