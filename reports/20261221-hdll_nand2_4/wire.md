# busladder wire run 20261221-hdll_nand2_4

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__nand2_4 --name 20261221-hdll_nand2_4` as run 20261221-hdll_nand2_4.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 15.78 | sky130_fd_sc_hdll__nand2_4 | 128 | 0.046 | 3 | 4 | 12 | 5 | -0.47 | +0.14 | 1 | +0.07 | -0.07 | met4_w5p5_hdll_nand2_4.sp, met4_w5p5_hdll_nand2_4.loops.sp, met4_w5p5_hdll_nand2_4_2p3mm.sp |
| ss_n40C_1v44 | 8.50 | sky130_fd_sc_hdll__nand2_4 | 128 | 0.028 | 3 | 4 | 12 | 3 | -0.41 | +0.08 | 1 | +0.04 | -0.02 | met4_w5p5_hdll_nand2_4.sp, met4_w5p5_hdll_nand2_4.loops.sp, met4_w5p5_hdll_nand2_4_2p3mm.sp |
| ff_100C_1v95 | 18.50 | sky130_fd_sc_hdll__nand2_4 | 128 | 0.042 | 3 | 4 | 12 | 6 | -0.47 | +0.12 | 1 | +0.07 | -0.05 | met4_w5p5_hdll_nand2_4.sp, met4_w5p5_hdll_nand2_4.loops.sp, met4_w5p5_hdll_nand2_4_2p3mm.sp |
