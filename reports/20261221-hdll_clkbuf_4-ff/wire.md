# busladder wire run 20261221-hdll_clkbuf_4-ff

Produced by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hdll__clkbuf_4 --corner ff_100C_1v95 --name 20261221-hdll_clkbuf_4-ff` as run 20261221-hdll_clkbuf_4-ff.

met4, 5.5 um wide and 2.3 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | set by | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | 11.69 | sky130_fd_sc_hdll__clkbuf_4 | 128 | 0.022 | 2 | 4 | 8 | 4 | -1.13 | +0.21 | 1 | +0.03 | -0.01 | met4_w5p5_hdll_clkbuf_4.sp, met4_w5p5_hdll_clkbuf_4.loops.sp, met4_w5p5_hdll_clkbuf_4_2p3mm.sp |
