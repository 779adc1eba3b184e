# busladder wire run 20261220f

Produced by `bin/busladder wire --metal met5 --width 7.5um --length 4.2mm --corner tt_025C_1v80` as run 20261220f.

met5, 7.5 um wide and 4.2 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 17.62 | 128 | 0.149 | 3 | 4 | 12 | 10 | -0.53 | +0.21 | 1 | -1.42 | -0.30 | met5_w7p5.sp, met5_w7p5.loops.sp, met5_w7p5_4p2mm.sp |
