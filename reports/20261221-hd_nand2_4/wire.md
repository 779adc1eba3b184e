# busladder wire run 20261221-hd_nand2_4

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hd__nand2_4 --name 20261221-hd_nand2_4` as run 20261221-hd_nand2_4.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 16.16 | sky130_fd_sc_hd__nand2_4 | 128 | 0.048 | 3 | 4 | 12 | 5 | -0.46 | +0.14 | 1 | +0.07 | -0.05 | met4_w5p5_hd_nand2_4.sp, met4_w5p5_hd_nand2_4.loops.sp, met4_w5p5_hd_nand2_4_2p3mm.sp |
| ss_n40C_1v44 | 8.67 | sky130_fd_sc_hd__nand2_4 | 128 | 0.029 | 3 | 4 | 12 | 3 | -0.42 | +0.08 | 1 | +0.04 | -0.02 | met4_w5p5_hd_nand2_4.sp, met4_w5p5_hd_nand2_4.loops.sp, met4_w5p5_hd_nand2_4_2p3mm.sp |
| ff_100C_1v95 | 19.01 | sky130_fd_sc_hd__nand2_4 | 128 | 0.044 | 3 | 4 | 12 | 6 | -0.47 | +0.13 | 1 | +0.07 | -0.06 | met4_w5p5_hd_nand2_4.sp, met4_w5p5_hd_nand2_4.loops.sp, met4_w5p5_hd_nand2_4_2p3mm.sp |
