# busladder wire run 20261220h

Produced by `bin/busladder wire --metal met3 --width 25.997um --length 25mm` as run 20261220h.

met3, 25.997 um wide and 25 mm long. The errors are the worst over the held-out frequencies of each file, solved as written at 1 mm and 3.7 mm. The mesh change is that of the reference on refining its mesh by 1.5.

| corner | f_top (GHz) | reference branches | mesh change (%) | m | N | branches | sections | ladder R (%) | ladder L (%) | loops | loop model R (%) | loop model L (%) | files written |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 17.62 | 128 | 0.277 | 3 | 4 | 12 | 59 | +0.30 | +0.39 | 2 | +0.19 | -0.03 | met3_w25p997.sp, met3_w25p997.loops.sp, met3_w25p997_25mm.sp |
| ss_n40C_1v44 | 8.20 | 128 | 0.123 | 3 | 4 | 12 | 28 | -0.14 | +0.35 | 1 | -0.40 | -0.25 | met3_w25p997.sp, met3_w25p997.loops.sp, met3_w25p997_25mm.sp |
| ff_100C_1v95 | 18.38 | 128 | 0.206 | 3 | 4 | 12 | 62 | +0.21 | +0.37 | 1 | -1.48 | -0.35 | met3_w25p997.sp, met3_w25p997.loops.sp, met3_w25p997_25mm.sp |
