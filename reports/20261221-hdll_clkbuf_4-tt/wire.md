# busladder wire run 20261221-hdll_clkbuf_4-tt

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__clkbuf_4 --corner tt_025C_1v80 --name 20261221-hdll_clkbuf_4-tt` as run 20261221-hdll_clkbuf_4-tt.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 10.02 | sky130_fd_sc_hdll__clkbuf_4 | 128 | 0.024 | 3 | 4 | 12 | 4 | -0.38 | +0.06 | 1 | +0.02 | -0.01 | met4_w5p5_hdll_clkbuf_4.sp, met4_w5p5_hdll_clkbuf_4.loops.sp, met4_w5p5_hdll_clkbuf_4_2p3mm.sp |
