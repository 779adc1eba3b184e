# busladder wire run 20261221-hd_inv_6

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hd__inv_6 --name 20261221-hd_inv_6` as run 20261221-hd_inv_6.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 43.39 | sky130_fd_sc_hd__inv_6 | 128 | 0.161 | 3 | 4 | 12 | 14 | -0.52 | +0.23 | 2 | +0.10 | -0.00 | met4_w5p5_hd_inv_6.sp, met4_w5p5_hd_inv_6.loops.sp, met4_w5p5_hd_inv_6_2p3mm.sp |
| ss_n40C_1v44 | 25.29 | sky130_fd_sc_hd__inv_6 | 128 | 0.115 | 3 | 4 | 12 | 8 | -0.48 | +0.20 | 1 | -0.57 | -0.22 | met4_w5p5_hd_inv_6.sp, met4_w5p5_hd_inv_6.loops.sp, met4_w5p5_hd_inv_6_2p3mm.sp |
| ff_100C_1v95 | 47.85 | sky130_fd_sc_hd__inv_6 | 128 | 0.138 | 3 | 4 | 12 | 15 | -0.50 | +0.22 | 1 | -1.58 | -0.29 | met4_w5p5_hd_inv_6.sp, met4_w5p5_hd_inv_6.loops.sp, met4_w5p5_hd_inv_6_2p3mm.sp |
