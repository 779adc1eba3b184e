# busladder wire run 20261221-hd_buf_8

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hd__buf_8 --name 20261221-hd_buf_8` as run 20261221-hd_buf_8.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 14.94 | sky130_fd_sc_hd__buf_8 | 128 | 0.043 | 3 | 4 | 12 | 5 | -0.47 | +0.13 | 1 | +0.07 | -0.06 | met4_w5p5_hd_buf_8.sp, met4_w5p5_hd_buf_8.loops.sp, met4_w5p5_hd_buf_8_2p3mm.sp |
| ss_n40C_1v44 | 5.68 | sky130_fd_sc_hd__buf_8 | 128 | 0.019 | 2 | 4 | 8 | 2 | -0.75 | -0.16 | 1 | +0.01 | -0.01 | met4_w5p5_hd_buf_8.sp, met4_w5p5_hd_buf_8.loops.sp, met4_w5p5_hd_buf_8_2p3mm.sp |
| ff_100C_1v95 | 18.34 | sky130_fd_sc_hd__buf_8 | 128 | 0.042 | 3 | 4 | 12 | 6 | -0.47 | +0.12 | 1 | +0.07 | -0.05 | met4_w5p5_hd_buf_8.sp, met4_w5p5_hd_buf_8.loops.sp, met4_w5p5_hd_buf_8_2p3mm.sp |
