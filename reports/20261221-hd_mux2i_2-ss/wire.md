# busladder wire run 20261221-hd_mux2i_2-ss

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hd__mux2i_2 --corner ss_n40C_1v44 --name 20261221-hd_mux2i_2-ss` as run 20261221-hd_mux2i_2-ss.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v44 | 4.16 | sky130_fd_sc_hd__mux2i_2 | 128 | 0.019 | 2 | 4 | 8 | 2 | -0.40 | -0.14 | 1 | +0.00 | -0.00 | met4_w5p5_hd_mux2i_2.sp, met4_w5p5_hd_mux2i_2.loops.sp, met4_w5p5_hd_mux2i_2_2p3mm.sp |
