# busladder run 20261221c

Written by `bin/busladder report --name 20261221c` from the work files of run 20261221c, which `bin/busladder run --jobs 6 --name 20261221c` made, on the main sample at every corner of the specification. This summary gives the choice between the twins, what missed, the timed paths' stages and late derate, the inductance cost map, the sample buses and the run times. Every other table, those of each length and of each path among them, is in `work/20261221c/report/details.md` with every figure in `work/20261221c/report/figures.csv`, and neither is committed.

## hd against hdll

Each row sets a driver against its twin on one sample wire at one corner, both on the ladder wire as written and driven by one physical ramp of 166.7 ps (100 ps from 20 to 80 percent) into the receiver of its own library. The length is the trunk length where the twins' worse far-end delays differ most, and the delays and slews there are the rise and the fall at the receiver's input in ps, 20 to 80 percent without derate. The last column is hdll's worse delay less hd's, over hd's. The faster twin is named where it is faster at every length that both ran.

| corner | driver | wire | receiver | faster | length (mm) | hd delay | hdll delay | hd slew | hdll slew | hdll against hd (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | buf_8 | met3_w0p3 | clkbuf_4 | hd | 3 | 385.2 / 296.2 | 420.6 / 317.1 | 412.8 / 197.5 | 453.7 / 205.8 | +9.19 |
| tt_025C_1v80 | buf_8 | met3_w10 | clkbuf_4 | hd | 5 | 1116.1 / 601.2 | 1242.7 / 634.5 | 1478.9 / 624.1 | 1636.1 / 650.4 | +11.34 |
| tt_025C_1v80 | buf_8 | met3_w2 | clkbuf_4 | hd | 5 | 641.2 / 399.4 | 709.5 / 424.9 | 787.8 / 339.8 | 870.7 / 354.6 | +10.64 |
| tt_025C_1v80 | buf_8 | met4_w0p3 | clkbuf_4 | hd | 0.75 | 160.6 / 177.3 | 173.2 / 193.7 | 101.1 / 55.8 | 112.9 / 59.6 | +9.26 |
| tt_025C_1v80 | buf_8 | met4_w10 | clkbuf_4 | hd | 5 | 879.3 / 497.6 | 977.6 / 527.0 | 1136.8 / 480.1 | 1257.7 / 501.0 | +11.19 |
| tt_025C_1v80 | buf_8 | met4_w2 | clkbuf_4 | hd | 5 | 558.1 / 362.2 | 616.7 / 386.3 | 668.5 / 288.7 | 739.2 / 301.6 | +10.50 |
| tt_025C_1v80 | buf_8 | met5_w10 | clkbuf_4 | hd | 5 | 796.3 / 460.3 | 884.9 / 488.7 | 1016.6 / 429.0 | 1127.0 / 447.7 | +11.13 |
| tt_025C_1v80 | buf_8 | met5_w1p6 | clkbuf_4 | hd | 5 | 543.5 / 354.1 | 600.8 / 378.1 | 647.9 / 278.2 | 718.0 / 291.0 | +10.55 |
| tt_025C_1v80 | buf_8 | met5_w2 | clkbuf_4 | hd | 5 | 554.2 / 358.0 | 613.0 / 382.1 | 664.5 / 284.2 | 736.5 / 297.3 | +10.62 |
| tt_025C_1v80 | buf_8 | met5_w3p2 | clkbuf_4 | hd | 5 | 588.8 / 371.9 | 652.2 / 396.5 | 717.8 / 304.7 | 792.4 / 318.7 | +10.76 |
| tt_025C_1v80 | clkbuf_4 | met3_w0p3 | clkbuf_4 | hd | 3 | 696.2 / 556.6 | 752.1 / 577.2 | 800.6 / 496.8 | 864.9 / 498.5 | +8.03 |
| tt_025C_1v80 | clkbuf_4 | met3_w10 | clkbuf_4 | hd | 5 | 2237.7 / 1566.7 | 2442.7 / 1588.2 | 3025.0 / 1857.6 | 3275.8 / 1860.6 | +9.16 |
| tt_025C_1v80 | clkbuf_4 | met3_w2 | clkbuf_4 | hd | 5 | 1243.1 / 913.4 | 1352.6 / 934.3 | 1591.7 / 979.2 | 1723.0 / 981.0 | +8.81 |
| tt_025C_1v80 | clkbuf_4 | met4_w0p3 | clkbuf_4 | hd | 3 | 633.3 / 514.4 | 683.7 / 534.9 | 711.6 / 441.9 | 768.9 / 443.6 | +7.95 |
| tt_025C_1v80 | clkbuf_4 | met4_w10 | clkbuf_4 | hd | 5 | 1747.8 / 1243.5 | 1906.5 / 1264.6 | 2321.6 / 1426.1 | 2514.4 / 1428.4 | +9.08 |
| tt_025C_1v80 | clkbuf_4 | met4_w2 | clkbuf_4 | hd | 5 | 1073.2 / 800.9 | 1166.8 / 821.6 | 1348.6 / 829.6 | 1460.1 / 831.5 | +8.73 |
| tt_025C_1v80 | clkbuf_4 | met5_w10 | clkbuf_4 | hd | 5 | 1577.7 / 1130.9 | 1720.4 / 1151.9 | 2077.9 / 1276.5 | 2250.8 / 1278.5 | +9.05 |
| tt_025C_1v80 | clkbuf_4 | met5_w1p6 | clkbuf_4 | hd | 5 | 1046.1 / 782.3 | 1137.6 / 803.0 | 1311.1 / 806.2 | 1419.8 / 808.1 | +8.74 |
| tt_025C_1v80 | clkbuf_4 | met5_w2 | clkbuf_4 | hd | 5 | 1070.2 / 797.7 | 1164.1 / 818.4 | 1346.3 / 827.7 | 1458.2 / 829.6 | +8.78 |
| tt_025C_1v80 | clkbuf_4 | met5_w3p2 | clkbuf_4 | hd | 5 | 1144.6 / 846.2 | 1246.0 / 866.9 | 1454.5 / 894.0 | 1575.5 / 895.8 | +8.85 |
| tt_025C_1v80 | einvp_4 | met3_w0p3 | clkbuf_4 | hd | 0.75 | 370.4 / 153.6 | 406.3 / 154.2 | 436.8 / 153.8 | 474.1 / 154.4 | +9.70 |
| tt_025C_1v80 | einvp_4 | met3_w10 | clkbuf_4 | hd | 0.75 | 768.7 / 292.6 | 843.4 / 293.5 | 978.7 / 347.4 | 1060.2 / 348.8 | +9.71 |
| tt_025C_1v80 | einvp_4 | met3_w2 | clkbuf_4 | hd | 0.75 | 439.5 / 176.8 | 482.3 / 177.4 | 531.2 / 187.0 | 576.3 / 187.7 | +9.74 |
| tt_025C_1v80 | einvp_4 | met4_w0p3 | clkbuf_4 | hd | 0.75 | 337.2 / 141.9 | 370.0 / 142.5 | 392.0 / 137.7 | 425.7 / 138.2 | +9.71 |
| tt_025C_1v80 | einvp_4 | met4_w10 | clkbuf_4 | hd | 0.75 | 608.6 / 236.2 | 667.8 / 236.9 | 761.0 / 269.2 | 824.7 / 270.3 | +9.72 |
| tt_025C_1v80 | einvp_4 | met4_w2 | clkbuf_4 | hd | 0.75 | 384.1 / 157.3 | 421.5 / 158.0 | 455.9 / 159.8 | 495.0 / 160.4 | +9.75 |
| tt_025C_1v80 | einvp_4 | met5_w10 | clkbuf_4 | hd | 0.75 | 553.3 / 216.6 | 607.1 / 217.3 | 685.7 / 242.4 | 743.6 / 243.3 | +9.73 |
| tt_025C_1v80 | einvp_4 | met5_w1p6 | clkbuf_4 | hd | 0.75 | 376.1 / 154.5 | 412.7 / 155.2 | 444.9 / 155.8 | 483.2 / 156.4 | +9.76 |
| tt_025C_1v80 | einvp_4 | met5_w2 | clkbuf_4 | hd | 0.75 | 384.5 / 157.4 | 422.0 / 158.0 | 456.5 / 160.0 | 495.7 / 160.6 | +9.76 |
| tt_025C_1v80 | einvp_4 | met5_w3p2 | clkbuf_4 | hd | 0.75 | 409.9 / 166.3 | 449.8 / 167.0 | 490.9 / 172.4 | 532.9 / 173.1 | +9.75 |
| tt_025C_1v80 | inv_6 | met3_w0p3 | clkbuf_4 | hd | 1.5 | 242.9 / 126.8 | 263.8 / 127.4 | 263.6 / 115.2 | 286.0 / 116.0 | +8.61 |
| tt_025C_1v80 | inv_6 | met3_w10 | clkbuf_4 | hd | 5 | 1423.2 / 637.4 | 1557.2 / 639.9 | 1942.9 / 820.5 | 2106.7 / 825.9 | +9.41 |
| tt_025C_1v80 | inv_6 | met3_w2 | clkbuf_4 | hd | 5 | 782.4 / 364.0 | 854.1 / 365.5 | 1027.0 / 438.5 | 1112.8 / 441.6 | +9.15 |
| tt_025C_1v80 | inv_6 | met4_w0p3 | clkbuf_4 | hd | 1.5 | 222.7 / 117.7 | 241.7 / 118.2 | 235.2 / 103.4 | 255.4 / 104.1 | +8.57 |
| tt_025C_1v80 | inv_6 | met4_w10 | clkbuf_4 | hd | 5 | 1105.8 / 499.1 | 1209.5 / 501.1 | 1491.7 / 629.1 | 1617.5 / 633.3 | +9.39 |
| tt_025C_1v80 | inv_6 | met4_w2 | clkbuf_4 | hd | 5 | 671.7 / 314.9 | 733.0 / 316.2 | 870.4 / 371.6 | 943.2 / 374.1 | +9.13 |
| tt_025C_1v80 | inv_6 | met5_w10 | clkbuf_4 | hd | 5 | 995.0 / 450.1 | 1088.5 / 451.9 | 1334.9 / 563.9 | 1448.0 / 567.6 | +9.39 |
| tt_025C_1v80 | inv_6 | met5_w1p6 | clkbuf_4 | hd | 5 | 653.2 / 305.4 | 713.1 / 306.6 | 845.4 / 359.3 | 916.3 / 361.9 | +9.18 |
| tt_025C_1v80 | inv_6 | met5_w2 | clkbuf_4 | hd | 5 | 668.2 / 311.1 | 729.7 / 312.4 | 867.5 / 367.7 | 940.4 / 370.3 | +9.21 |
| tt_025C_1v80 | inv_6 | met5_w3p2 | clkbuf_4 | hd | 5 | 715.6 / 330.3 | 782.0 / 331.6 | 935.6 / 394.3 | 1015.6 / 397.0 | +9.28 |
| tt_025C_1v80 | mux2i_2 | met3_w0p3 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met3_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met3_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met4_w0p3 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met4_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met4_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met5_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met5_w1p6 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met5_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | mux2i_2 | met5_w3p2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| tt_025C_1v80 | nand2_4 | met3_w0p3 | clkbuf_4 | hd | 1.5 | 326.1 / 245.5 | 355.6 / 246.9 | 379.2 / 280.3 | 411.4 / 282.1 | +9.06 |
| tt_025C_1v80 | nand2_4 | met3_w10 | clkbuf_4 | hd | 5 | 2042.3 / 1545.3 | 2238.4 / 1552.2 | 2818.2 / 2069.5 | 3054.2 / 2080.2 | +9.60 |
| tt_025C_1v80 | nand2_4 | met3_w2 | clkbuf_4 | hd | 3 | 690.4 / 521.0 | 755.6 / 523.5 | 897.4 / 659.9 | 973.0 / 663.8 | +9.43 |
| tt_025C_1v80 | nand2_4 | met4_w0p3 | clkbuf_4 | hd | 1.5 | 297.0 / 223.5 | 323.9 / 224.7 | 338.4 / 250.1 | 367.4 / 251.7 | +9.03 |
| tt_025C_1v80 | nand2_4 | met4_w10 | clkbuf_4 | hd | 5 | 1581.3 / 1195.8 | 1732.9 / 1201.2 | 2163.5 / 1589.1 | 2345.0 / 1597.3 | +9.59 |
| tt_025C_1v80 | nand2_4 | met4_w2 | clkbuf_4 | hd | 5 | 946.8 / 716.2 | 1035.9 / 719.5 | 1258.1 / 926.2 | 1363.1 / 931.0 | +9.41 |
| tt_025C_1v80 | nand2_4 | met5_w10 | clkbuf_4 | hd | 5 | 1421.1 / 1074.2 | 1557.4 / 1079.0 | 1936.7 / 1422.3 | 2099.3 / 1429.7 | +9.59 |
| tt_025C_1v80 | nand2_4 | met5_w1p6 | clkbuf_4 | hd | 5 | 921.2 / 696.4 | 1008.2 / 699.6 | 1223.1 / 899.8 | 1325.6 / 904.5 | +9.44 |
| tt_025C_1v80 | nand2_4 | met5_w2 | clkbuf_4 | hd | 5 | 943.8 / 713.2 | 1033.1 / 716.5 | 1255.8 / 923.4 | 1361.3 / 928.3 | +9.47 |
| tt_025C_1v80 | nand2_4 | met5_w3p2 | clkbuf_4 | hd | 5 | 1013.8 / 765.9 | 1110.2 / 769.4 | 1356.7 / 996.7 | 1470.5 / 1001.9 | +9.52 |
| ss_n40C_1v44 | buf_8 | met3_w0p3 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met3_w10 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met3_w2 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met4_w0p3 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met4_w10 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met4_w2 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met5_w10 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met5_w1p6 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met5_w2 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | buf_8 | met5_w3p2 | inv_6 | only hd ran | - | - | - | - | - | - |
| ss_n40C_1v44 | einvp_4 | met3_w0p3 | inv_6 | hdll | 5 | 8089.7 / 1546.9 | 7706.9 / 1550.1 | 10203.4 / 1900.2 | 9562.7 / 1903.0 | -4.73 |
| ss_n40C_1v44 | einvp_4 | met3_w10 | inv_6 | hdll | 5 | 18706.7 / 3429.1 | 17799.6 / 3435.7 | 23841.5 / 4370.5 | 22334.6 / 4379.0 | -4.85 |
| ss_n40C_1v44 | einvp_4 | met3_w2 | inv_6 | hdll | 5 | 9916.5 / 1842.2 | 9443.4 / 1845.9 | 12579.9 / 2306.6 | 11789.6 / 2310.6 | -4.77 |
| ss_n40C_1v44 | einvp_4 | met4_w0p3 | inv_6 | hdll | 5 | 7211.2 / 1383.2 | 6871.8 / 1386.1 | 9084.6 / 1690.7 | 8515.3 / 1693.0 | -4.71 |
| ss_n40C_1v44 | einvp_4 | met4_w10 | inv_6 | hdll | 5 | 14422.8 / 2652.5 | 13727.1 / 2657.8 | 18356.0 / 3363.1 | 17198.3 / 3369.3 | -4.82 |
| ss_n40C_1v44 | einvp_4 | met4_w2 | inv_6 | hdll | 5 | 8444.7 / 1574.5 | 8044.2 / 1577.8 | 10697.1 / 1959.8 | 10026.7 / 1963.0 | -4.74 |
| ss_n40C_1v44 | einvp_4 | met5_w10 | inv_6 | hdll | 5 | 12946.5 / 2384.1 | 12323.8 / 2388.9 | 16466.8 / 3015.5 | 15429.4 / 3020.9 | -4.81 |
| ss_n40C_1v44 | einvp_4 | met5_w1p6 | inv_6 | hdll | 5 | 8232.1 / 1534.3 | 7842.1 / 1537.5 | 10426.9 / 1908.8 | 9773.7 / 1911.9 | -4.74 |
| ss_n40C_1v44 | einvp_4 | met5_w2 | inv_6 | hdll | 5 | 8455.7 / 1573.8 | 8054.7 / 1577.1 | 10714.2 / 1960.9 | 10042.8 / 1964.1 | -4.74 |
| ss_n40C_1v44 | einvp_4 | met5_w3p2 | inv_6 | hdll | 5 | 9128.4 / 1694.3 | 8694.2 / 1697.8 | 11576.6 / 2118.3 | 10850.4 / 2121.9 | -4.76 |
| ss_n40C_1v44 | inv_6 | met3_w0p3 | inv_6 | neither at every length | 0.75 | 476.7 / 148.2 | 481.1 / 149.1 | 539.1 / 113.4 | 530.4 / 114.0 | +0.90 |
| ss_n40C_1v44 | inv_6 | met3_w10 | inv_6 | neither at every length | 0.75 | 897.2 / 239.2 | 900.5 / 240.4 | 1100.2 / 235.7 | 1078.5 / 236.8 | +0.36 |
| ss_n40C_1v44 | inv_6 | met3_w2 | inv_6 | neither at every length | 0.75 | 549.6 / 163.1 | 553.8 / 164.0 | 636.6 / 133.9 | 625.7 / 134.6 | +0.76 |
| ss_n40C_1v44 | inv_6 | met4_w0p3 | inv_6 | neither at every length | 0.75 | 441.9 / 140.5 | 446.3 / 141.3 | 493.2 / 103.2 | 485.5 / 103.7 | +1.00 |
| ss_n40C_1v44 | inv_6 | met4_w10 | inv_6 | neither at every length | 0.75 | 728.0 / 202.1 | 731.7 / 203.1 | 874.3 / 186.1 | 857.8 / 187.0 | +0.51 |
| ss_n40C_1v44 | inv_6 | met4_w2 | inv_6 | neither at every length | 0.75 | 491.2 / 150.3 | 495.5 / 151.2 | 559.2 / 117.1 | 550.1 / 117.7 | +0.88 |
| ss_n40C_1v44 | inv_6 | met5_w10 | inv_6 | neither at every length | 0.75 | 669.6 / 189.2 | 673.5 / 190.3 | 796.5 / 169.1 | 781.8 / 169.9 | +0.58 |
| ss_n40C_1v44 | inv_6 | met5_w1p6 | inv_6 | neither at every length | 0.75 | 482.7 / 148.4 | 487.1 / 149.2 | 548.1 / 114.6 | 539.2 / 115.2 | +0.91 |
| ss_n40C_1v44 | inv_6 | met5_w2 | inv_6 | neither at every length | 0.75 | 491.6 / 150.4 | 496.0 / 151.2 | 559.9 / 117.2 | 550.7 / 117.8 | +0.88 |
| ss_n40C_1v44 | inv_6 | met5_w3p2 | inv_6 | neither at every length | 0.75 | 518.3 / 156.0 | 522.6 / 156.9 | 595.3 / 124.8 | 585.3 / 125.5 | +0.83 |
| ss_n40C_1v44 | mux2i_2 | met3_w0p3 | inv_6 | hd | 0.75 | 2948.3 / 581.5 | 2980.2 / 586.4 | 3772.4 / 661.4 | 3741.6 / 663.8 | +1.08 |
| ss_n40C_1v44 | mux2i_2 | met3_w10 | inv_6 | hd | 0.75 | 6064.5 / 1136.1 | 6104.4 / 1143.2 | 7777.7 / 1387.7 | 7691.4 / 1392.0 | +0.66 |
| ss_n40C_1v44 | mux2i_2 | met3_w2 | inv_6 | hd | 0.75 | 3493.8 / 677.6 | 3527.2 / 682.9 | 4474.1 / 788.1 | 4433.6 / 790.9 | +0.95 |
| ss_n40C_1v44 | mux2i_2 | met4_w0p3 | inv_6 | hd | 0.75 | 2692.7 / 535.7 | 2724.0 / 540.4 | 3444.7 / 601.7 | 3418.4 / 604.1 | +1.16 |
| ss_n40C_1v44 | mux2i_2 | met4_w10 | inv_6 | hd | 0.75 | 4813.0 / 912.9 | 4849.7 / 919.1 | 6169.6 / 1095.8 | 6105.5 / 1099.3 | +0.76 |
| ss_n40C_1v44 | mux2i_2 | met4_w2 | inv_6 | hd | 0.75 | 3063.7 / 600.8 | 3095.9 / 605.7 | 3921.8 / 687.8 | 3888.9 / 690.4 | +1.05 |
| ss_n40C_1v44 | mux2i_2 | met5_w10 | inv_6 | hd | 0.75 | 4381.9 / 835.9 | 4417.5 / 841.8 | 5615.5 / 995.2 | 5559.1 / 998.5 | +0.81 |
| ss_n40C_1v44 | mux2i_2 | met5_w1p6 | inv_6 | hd | 0.75 | 3002.0 / 589.7 | 3034.1 / 594.6 | 3842.7 / 673.4 | 3810.9 / 675.9 | +1.07 |
| ss_n40C_1v44 | mux2i_2 | met5_w2 | inv_6 | hd | 0.75 | 3067.7 / 601.4 | 3100.0 / 606.4 | 3927.1 / 688.7 | 3894.2 / 691.3 | +1.05 |
| ss_n40C_1v44 | mux2i_2 | met5_w3p2 | inv_6 | hd | 0.75 | 3264.9 / 636.6 | 3297.7 / 641.7 | 4180.3 / 734.7 | 4143.9 / 737.4 | +1.00 |
| ss_n40C_1v44 | nand2_4 | met3_w0p3 | inv_6 | neither at every length | 0.75 | 660.9 / 314.2 | 665.7 / 316.0 | 793.3 / 325.6 | 779.4 / 327.1 | +0.72 |
| ss_n40C_1v44 | nand2_4 | met3_w10 | inv_6 | neither at every length | 5 | 7291.6 / 3252.8 | 7271.8 / 3264.6 | 9698.3 / 4140.7 | 9467.8 / 4154.9 | -0.27 |
| ss_n40C_1v44 | nand2_4 | met3_w2 | inv_6 | neither at every length | 0.75 | 768.6 / 361.1 | 773.0 / 363.1 | 937.7 / 387.4 | 920.4 / 389.2 | +0.58 |
| ss_n40C_1v44 | nand2_4 | met4_w0p3 | inv_6 | neither at every length | 0.75 | 609.8 / 291.5 | 614.7 / 293.3 | 725.5 / 296.3 | 713.3 / 297.7 | +0.81 |
| ss_n40C_1v44 | nand2_4 | met4_w10 | inv_6 | neither at every length | 0.75 | 1031.0 / 477.1 | 1034.6 / 479.6 | 1288.7 / 538.3 | 1262.8 / 540.6 | +0.34 |
| ss_n40C_1v44 | nand2_4 | met4_w2 | inv_6 | neither at every length | 0.75 | 682.8 / 323.1 | 687.5 / 325.0 | 823.5 / 338.1 | 808.9 / 339.7 | +0.70 |
| ss_n40C_1v44 | nand2_4 | met5_w10 | inv_6 | neither at every length | 0.75 | 945.2 / 439.1 | 949.0 / 441.4 | 1173.9 / 489.0 | 1150.8 / 491.1 | +0.41 |
| ss_n40C_1v44 | nand2_4 | met5_w1p6 | inv_6 | neither at every length | 0.75 | 670.4 / 317.6 | 675.2 / 319.5 | 807.1 / 331.1 | 792.9 / 332.6 | +0.72 |
| ss_n40C_1v44 | nand2_4 | met5_w2 | inv_6 | neither at every length | 0.75 | 683.5 / 323.4 | 688.3 / 325.3 | 824.5 / 338.5 | 810.0 / 340.1 | +0.70 |
| ss_n40C_1v44 | nand2_4 | met5_w3p2 | inv_6 | neither at every length | 0.75 | 722.7 / 340.7 | 727.4 / 342.7 | 876.9 / 361.1 | 861.0 / 362.7 | +0.64 |
| ff_100C_1v95 | buf_8 | met3_w0p3 | clkbuf_4 | hd | 3 | 280.4 / 239.4 | 312.9 / 258.0 | 317.7 / 190.2 | 361.4 / 197.7 | +11.62 |
| ff_100C_1v95 | buf_8 | met3_w10 | clkbuf_4 | hd | 5 | 745.7 / 489.7 | 865.3 / 518.2 | 1044.2 / 548.4 | 1215.2 / 571.5 | +16.04 |
| ff_100C_1v95 | buf_8 | met3_w2 | clkbuf_4 | hd | 5 | 438.0 / 320.4 | 502.1 / 342.6 | 565.8 / 303.1 | 655.8 / 316.0 | +14.63 |
| ff_100C_1v95 | buf_8 | met4_w0p3 | clkbuf_4 | hd | 0.75 | 111.1 / 126.0 | 122.0 / 140.5 | 73.4 / 47.3 | 85.3 / 51.2 | +11.51 |
| ff_100C_1v95 | buf_8 | met4_w10 | clkbuf_4 | hd | 5 | 588.2 / 400.2 | 680.9 / 425.6 | 802.5 / 422.1 | 934.1 / 439.5 | +15.77 |
| ff_100C_1v95 | buf_8 | met4_w2 | clkbuf_4 | hd | 5 | 381.5 / 287.5 | 436.4 / 308.7 | 479.9 / 257.1 | 556.6 / 268.3 | +14.39 |
| ff_100C_1v95 | buf_8 | met5_w10 | clkbuf_4 | hd | 5 | 531.8 / 367.8 | 615.5 / 392.1 | 718.1 / 377.2 | 834.2 / 392.8 | +15.75 |
| ff_100C_1v95 | buf_8 | met5_w1p6 | clkbuf_4 | hd | 5 | 369.6 / 279.4 | 423.3 / 300.4 | 463.2 / 246.5 | 538.4 / 257.2 | +14.52 |
| ff_100C_1v95 | buf_8 | met5_w2 | clkbuf_4 | hd | 5 | 375.6 / 281.9 | 430.6 / 303.0 | 473.7 / 250.6 | 550.6 / 261.6 | +14.67 |
| ff_100C_1v95 | buf_8 | met5_w3p2 | clkbuf_4 | hd | 5 | 396.7 / 292.4 | 456.2 / 314.2 | 509.0 / 266.4 | 589.8 / 278.7 | +15.01 |
| ff_100C_1v95 | clkbuf_4 | met3_w0p3 | clkbuf_4 | hd | 3 | 493.6 / 450.7 | 548.4 / 469.9 | 586.6 / 440.5 | 660.8 / 441.6 | +11.11 |
| ff_100C_1v95 | clkbuf_4 | met3_w10 | clkbuf_4 | hd | 5 | 1497.7 / 1297.2 | 1701.8 / 1317.0 | 2126.8 / 1602.1 | 2418.3 / 1604.9 | +13.63 |
| ff_100C_1v95 | clkbuf_4 | met3_w2 | clkbuf_4 | hd | 5 | 845.3 / 747.2 | 953.9 / 766.5 | 1128.5 / 848.6 | 1280.9 / 850.7 | +12.84 |
| ff_100C_1v95 | clkbuf_4 | met4_w0p3 | clkbuf_4 | hd | 3 | 449.7 / 413.6 | 498.9 / 432.7 | 521.3 / 391.3 | 587.4 / 392.5 | +10.94 |
| ff_100C_1v95 | clkbuf_4 | met4_w10 | clkbuf_4 | hd | 5 | 1172.5 / 1022.7 | 1330.2 / 1042.3 | 1632.2 / 1229.7 | 1856.1 / 1232.2 | +13.45 |
| ff_100C_1v95 | clkbuf_4 | met4_w2 | clkbuf_4 | hd | 5 | 731.3 / 650.9 | 824.0 / 670.2 | 956.0 / 719.0 | 1085.3 / 720.9 | +12.67 |
| ff_100C_1v95 | clkbuf_4 | met5_w10 | clkbuf_4 | hd | 5 | 1058.6 / 926.4 | 1200.3 / 945.9 | 1459.7 / 1100.2 | 1660.2 / 1102.3 | +13.39 |
| ff_100C_1v95 | clkbuf_4 | met5_w1p6 | clkbuf_4 | hd | 5 | 711.4 / 633.9 | 801.9 / 653.2 | 927.2 / 697.7 | 1053.2 / 699.5 | +12.72 |
| ff_100C_1v95 | clkbuf_4 | met5_w2 | clkbuf_4 | hd | 5 | 726.2 / 646.3 | 819.1 / 665.6 | 950.5 / 715.6 | 1080.2 / 717.3 | +12.80 |
| ff_100C_1v95 | clkbuf_4 | met5_w3p2 | clkbuf_4 | hd | 5 | 773.8 / 686.3 | 874.1 / 705.6 | 1024.6 / 771.5 | 1164.7 / 773.4 | +12.96 |
| ff_100C_1v95 | einvp_4 | met3_w0p3 | clkbuf_4 | hd | 1.5 | 416.1 / 208.2 | 480.5 / 209.0 | 554.0 / 253.4 | 635.6 / 254.6 | +15.48 |
| ff_100C_1v95 | einvp_4 | met3_w10 | clkbuf_4 | hd | 3 | 1732.6 / 810.4 | 2010.9 / 813.0 | 2481.4 / 1123.5 | 2847.9 / 1128.4 | +16.07 |
| ff_100C_1v95 | einvp_4 | met3_w2 | clkbuf_4 | hd | 3 | 933.0 / 444.5 | 1081.7 / 446.0 | 1309.8 / 595.4 | 1503.2 / 598.0 | +15.93 |
| ff_100C_1v95 | einvp_4 | met4_w0p3 | clkbuf_4 | hd | 1.5 | 375.2 / 189.0 | 433.1 / 189.7 | 494.7 / 225.6 | 567.8 / 226.6 | +15.45 |
| ff_100C_1v95 | einvp_4 | met4_w10 | clkbuf_4 | hd | 3 | 1340.8 / 629.8 | 1556.2 / 631.9 | 1908.2 / 863.8 | 2190.4 / 867.7 | +16.06 |
| ff_100C_1v95 | einvp_4 | met4_w2 | clkbuf_4 | hd | 3 | 797.7 / 381.8 | 924.7 / 383.1 | 1112.3 / 505.1 | 1276.8 / 507.1 | +15.91 |
| ff_100C_1v95 | einvp_4 | met5_w10 | clkbuf_4 | hd | 5 | 1969.5 / 919.7 | 2285.9 / 922.5 | 2828.0 / 1280.3 | 3245.4 / 1285.7 | +16.07 |
| ff_100C_1v95 | einvp_4 | met5_w1p6 | clkbuf_4 | hd | 3 | 777.2 / 371.6 | 901.1 / 372.9 | 1082.6 / 491.2 | 1243.1 / 493.1 | +15.94 |
| ff_100C_1v95 | einvp_4 | met5_w2 | clkbuf_4 | hd | 3 | 797.0 / 380.4 | 924.2 / 381.6 | 1111.9 / 503.7 | 1276.8 / 505.7 | +15.97 |
| ff_100C_1v95 | einvp_4 | met5_w3p2 | clkbuf_4 | hd | 3 | 857.5 / 407.6 | 994.8 / 409.0 | 1200.7 / 543.1 | 1378.9 / 545.4 | +16.01 |
| ff_100C_1v95 | inv_6 | met3_w0p3 | clkbuf_4 | hd | 1.5 | 170.0 / 106.1 | 190.8 / 106.4 | 188.1 / 108.5 | 214.3 / 109.4 | +12.24 |
| ff_100C_1v95 | inv_6 | met3_w10 | clkbuf_4 | hd | 5 | 943.1 / 542.7 | 1077.8 / 544.9 | 1348.3 / 721.5 | 1539.2 / 726.9 | +14.29 |
| ff_100C_1v95 | inv_6 | met3_w2 | clkbuf_4 | hd | 3 | 332.3 / 196.8 | 377.6 / 197.6 | 433.0 / 232.0 | 494.0 / 233.9 | +13.65 |
| ff_100C_1v95 | inv_6 | met4_w0p3 | clkbuf_4 | hd | 1.5 | 156.2 / 98.1 | 175.1 / 98.4 | 167.9 / 98.4 | 191.1 / 99.2 | +12.13 |
| ff_100C_1v95 | inv_6 | met4_w10 | clkbuf_4 | hd | 5 | 733.7 / 423.6 | 838.1 / 425.3 | 1034.9 / 554.1 | 1181.8 / 558.3 | +14.23 |
| ff_100C_1v95 | inv_6 | met4_w2 | clkbuf_4 | hd | 5 | 454.3 / 269.1 | 515.9 / 270.1 | 611.8 / 332.3 | 696.7 / 334.8 | +13.58 |
| ff_100C_1v95 | inv_6 | met5_w10 | clkbuf_4 | hd | 5 | 659.7 / 380.7 | 753.7 / 382.3 | 925.1 / 493.4 | 1056.8 / 497.0 | +14.24 |
| ff_100C_1v95 | inv_6 | met5_w1p6 | clkbuf_4 | hd | 5 | 440.1 / 259.7 | 500.3 / 260.7 | 592.1 / 319.7 | 674.7 / 322.3 | +13.70 |
| ff_100C_1v95 | inv_6 | met5_w2 | clkbuf_4 | hd | 5 | 448.8 / 263.9 | 510.7 / 264.9 | 606.3 / 326.7 | 690.8 / 329.2 | +13.79 |
| ff_100C_1v95 | inv_6 | met5_w3p2 | clkbuf_4 | hd | 5 | 478.2 / 279.1 | 545.0 / 280.3 | 651.9 / 350.6 | 743.0 / 353.3 | +13.96 |
| ff_100C_1v95 | mux2i_2 | met3_w0p3 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met3_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met3_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met4_w0p3 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met4_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met4_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met5_w10 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met5_w1p6 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met5_w2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | mux2i_2 | met5_w3p2 | clkbuf_4 | only hdll ran | - | - | - | - | - | - |
| ff_100C_1v95 | nand2_4 | met3_w0p3 | clkbuf_4 | hd | 1.5 | 223.3 / 196.9 | 252.9 / 197.9 | 265.9 / 237.0 | 303.3 / 238.7 | +13.24 |
| ff_100C_1v95 | nand2_4 | met3_w10 | clkbuf_4 | hd | 5 | 1343.3 / 1235.1 | 1540.3 / 1240.6 | 1937.4 / 1723.2 | 2212.3 / 1732.7 | +14.67 |
| ff_100C_1v95 | nand2_4 | met3_w2 | clkbuf_4 | hd | 3 | 459.7 / 415.9 | 525.2 / 417.9 | 619.6 / 552.1 | 707.4 / 555.3 | +14.24 |
| ff_100C_1v95 | nand2_4 | met4_w0p3 | clkbuf_4 | hd | 1.5 | 203.9 / 179.0 | 230.7 / 179.9 | 237.3 / 211.4 | 270.7 / 212.9 | +13.15 |
| ff_100C_1v95 | nand2_4 | met4_w10 | clkbuf_4 | hd | 5 | 1041.2 / 955.0 | 1193.5 / 959.3 | 1487.2 / 1323.2 | 1698.6 / 1330.8 | +14.63 |
| ff_100C_1v95 | nand2_4 | met4_w2 | clkbuf_4 | hd | 5 | 632.0 / 575.4 | 721.6 / 578.0 | 872.3 / 777.2 | 994.6 / 781.9 | +14.18 |
| ff_100C_1v95 | nand2_4 | met5_w10 | clkbuf_4 | hd | 5 | 935.2 / 856.9 | 1072.2 / 860.8 | 1330.1 / 1183.4 | 1519.5 / 1190.2 | +14.65 |
| ff_100C_1v95 | nand2_4 | met5_w1p6 | clkbuf_4 | hd | 5 | 613.3 / 558.1 | 700.8 / 560.7 | 845.9 / 753.5 | 965.2 / 758.0 | +14.26 |
| ff_100C_1v95 | nand2_4 | met5_w2 | clkbuf_4 | hd | 5 | 626.9 / 570.8 | 716.8 / 573.5 | 867.1 / 772.1 | 989.7 / 776.8 | +14.34 |
| ff_100C_1v95 | nand2_4 | met5_w3p2 | clkbuf_4 | hd | 5 | 671.0 / 611.7 | 767.9 / 614.6 | 934.5 / 831.9 | 1066.7 / 837.0 | +14.45 |

## Misses

### Drivers

| corner | cell | median (%) | worst table | missed |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_2 | 2.81 | cell_rise | cell_rise median 12.08 % |
| ss_n40C_1v44 | sky130_fd_sc_hd__clkbuf_4 | 6.06 | cell_fall | cell_fall median 12.93 %, fall_transition median 10.71 % |
| ss_n40C_1v44 | sky130_fd_sc_hdll__clkbuf_4 | 5.89 | cell_fall | cell_fall median 12.47 %, fall_transition median 10.62 % |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | 3.13 | fall_transition | fall_transition median 11.25 % |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_2 | 1.99 | cell_fall | cell_fall median 11.33 % |

A driver that missed is left out of the band, the trunks and the paths at that corner.

### Wires

Every ladder and loop model of the sample was written at every corner.

### Timed paths past the arrival bound

A timed path whose arrival error exceeds 10 percent on any output or edge misses, and its SPEF stays in the work folder. Each row gives a driver's count of missed paths and the worst of them, with the stage that carries it and the parts of its receiver stage.

| corner | driver | missed | worst path | error (%) | stage and parts |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 1 | met4_w0p3 0.75 mm, quarter fall | -10.07 | receiver stage -30.6 ps of -46.4 ps, receiver parts slew -2.0, cell -14.4 and waveform -14.2 ps |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 6 | met4_w0p3 5 mm, quarter fall | -12.05 | receiver stage -70.3 ps of -68.6 ps, receiver parts slew -15.2, cell -27.2 and waveform -27.8 ps |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 1 | met4_w0p3 0.75 mm, quarter fall | -10.11 | receiver stage -37.3 ps of -35.0 ps, receiver parts slew -0.9, cell -14.6 and waveform -21.8 ps |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 3 | met4_w0p3 5 mm, quarter fall | -11.96 | receiver stage -87.4 ps of -80.2 ps, receiver parts slew -19.0, cell -23.1 and waveform -45.3 ps |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 4 | met4_w0p3 0.75 mm, quarter fall | -10.35 | receiver stage -34.0 ps of -51.9 ps, receiver parts slew -2.2, cell -15.8 and waveform -16.1 ps |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 6 | met4_w0p3 5 mm, quarter fall | -12.96 | receiver stage -84.6 ps of -79.1 ps, receiver parts slew -18.5, cell -25.4 and waveform -40.6 ps |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 5 | met4_w0p3 0.75 mm, quarter fall | -10.71 | receiver stage -42.2 ps of -39.6 ps, receiver parts slew -0.6, cell -15.8 and waveform -25.8 ps |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 11 | met4_w0p3 0.75 mm, far rise | -11.88 | receiver stage -40.6 ps of -40.1 ps, receiver parts slew -0.7, cell -3.6 and waveform -36.3 ps |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 12 | met4_w0p3 0.75 mm, far rise | -12.04 | receiver stage -43.7 ps of -41.8 ps, receiver parts slew +0.8, cell -3.8 and waveform -40.7 ps |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 1 | met4_w0p3 0.75 mm, far rise | -10.39 | receiver stage -70.2 ps of -71.6 ps, receiver parts slew -1.4, cell -7.0 and waveform -61.9 ps |

### Trunks and paths not run

A trunk that needs more than 40 sections is not run, and neither is a path outside its limits, where OpenSTA would extrapolate the kit's tables. The work folder lists each with its section count or its load.

| corner | driver | not run or failed |
|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 1 path outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 5 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | 22 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 2 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 5 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 3 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 13 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | 25 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 4 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | 37 paths outside the limits |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 13 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 1 path outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | 23 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 2 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | 33 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | 5 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | 26 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 4 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | 39 paths outside the limits |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 13 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 2 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | 13 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | 2 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 1 path outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 7 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | 22 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | 2 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | 33 paths outside the limits |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | 6 paths outside the limits |

## Timed paths

### Stages

Each output of a timed path is split at the driver's output pin and at its receiver's input pin, where OpenSTA reports its arrival and slew per pin to six digits and ngspice measures the RC wire's nodes. The driver stage runs from the input to the driver's output, the wire stage on to the tap, and the receiver stage on to the output. Each column gives the error of OpenSTA against ngspice largest in magnitude over the driver's timed outputs, signed, negative where OpenSTA is early. Slews are 20 to 80 percent times without derate. On a path past the arrival bound the receiver stage is split once more with the receiver alone, on a linear ramp of ngspice's tap slew and on a copy of the tap's own waveform: the slew part is the receiver's table at OpenSTA's tap slew less the table at ngspice's, the cell part the table less the linear-ramp run, and the waveform part the linear-ramp run less the tap-waveform run. The parts must add up to the stage error within 1 ps.

| corner | driver | outputs | worst arrival error (%) | driver stage (ps) | wire stage (ps) | receiver stage (ps) | driver slew (ps) | tap slew (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 156 | 9.45 | +65.9 | -17.1 | -70.9 | +78.0 | +78.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 140 | 10.07 | -17.2 | -10.5 | -56.4 | -85.8 | -86.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | 72 | 8.62 | +10.2 | -0.2 | -41.0 | +13.7 | +13.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 152 | 12.05 | +8.9 | -17.7 | -74.1 | -57.9 | -61.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 140 | 10.11 | +16.7 | -9.7 | -66.6 | -40.7 | -41.3 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 148 | 11.96 | +51.4 | -17.8 | -91.3 | +60.9 | +60.9 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 108 | 10.35 | -18.3 | -1.9 | -47.1 | -33.5 | -33.6 |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | 60 | 9.25 | +12.3 | -0.2 | -50.0 | +26.1 | +26.2 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 144 | 12.96 | +12.9 | -18.5 | -86.9 | -58.4 | -60.8 |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | 12 | 8.41 | -31.9 | -0.1 | -51.2 | -61.5 | -61.5 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 108 | 10.71 | +14.2 | -1.8 | -58.5 | +17.1 | +17.1 |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 156 | 7.79 | +248.8 | -9.3 | -81.3 | +338.0 | +338.1 |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | 68 | 6.65 | -22.5 | +0.3 | -75.0 | -139.2 | -139.2 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 152 | 11.88 | -73.8 | -8.0 | -92.3 | -83.0 | -83.0 |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | 28 | 6.63 | -190.5 | +0.1 | -139.5 | -560.4 | -560.4 |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | 140 | 9.75 | -2.9 | -1.4 | -79.8 | -64.9 | -64.8 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | 56 | 7.32 | +16.2 | +0.3 | -70.6 | -112.3 | -112.3 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 144 | 12.04 | -101.4 | -7.8 | -106.7 | -94.6 | -94.6 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | 4 | 7.40 | -211.4 | +0.2 | -93.9 | -412.4 | -412.3 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 108 | 10.39 | +21.3 | +0.6 | -89.6 | -48.5 | -48.5 |
| ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 160 | 8.78 | +68.0 | -40.3 | -35.0 | +67.1 | -87.9 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 152 | 7.12 | +8.9 | -22.8 | -37.4 | -114.3 | -123.9 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | 108 | 4.49 | +27.9 | -4.1 | -26.2 | +24.7 | -24.9 |
| ff_100C_1v95 | sky130_fd_sc_hd__inv_6 | 160 | 7.74 | +19.6 | -33.1 | -37.2 | -72.0 | -104.8 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | 152 | 5.68 | +34.2 | -23.6 | -38.1 | -70.1 | -89.0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 156 | 7.01 | +47.6 | -37.4 | -47.5 | -55.9 | -92.4 |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 132 | 7.74 | +11.4 | -19.5 | -34.8 | -114.2 | -119.5 |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | 72 | 5.81 | +22.4 | -0.5 | -21.9 | +23.9 | +23.9 |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | 152 | 8.84 | +16.0 | -30.2 | -46.3 | -79.5 | -104.4 |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | 28 | 4.64 | -11.5 | -0.2 | -23.5 | -41.1 | -41.1 |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | 136 | 6.86 | +35.2 | -22.8 | -43.7 | -70.4 | -89.9 |

### Late derate

The smallest late cell-delay derate, in steps of 0.01, with which OpenSTA's arrival is at least ngspice's on every timed output and edge of the library's drivers at the corner. It is the margin that a user of the kit's Liberty needs on such trunks. The ratio of an output is ngspice's arrival less OpenSTA's wire delay over OpenSTA's cell delays, since the derate scales the delays of both cells and leaves the wire's. OpenSTA timed every path again with the factor, and the last column gives the outputs that it covered.

| corner | library | factor | set by | paths | outputs | covered |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | hd | 1.16 | sky130_fd_sc_hd__inv_6, met3_w0p3, 5 mm, quarter fall, ratio 1.1565 | 165 | 660 | every one |
| tt_025C_1v80 | hdll | 1.17 | sky130_fd_sc_hdll__inv_6, met4_w0p3, 5 mm, quarter fall, ratio 1.1684 | 145 | 580 | every one |
| ss_n40C_1v44 | hd | 1.14 | sky130_fd_sc_hd__inv_6, met4_w0p3, 0.75 mm, far rise, ratio 1.1366 | 136 | 544 | every one |
| ss_n40C_1v44 | hdll | 1.14 | sky130_fd_sc_hdll__inv_6, met4_w0p3, 0.75 mm, far rise, ratio 1.1386 | 78 | 312 | every one |
| ff_100C_1v95 | hd | 1.11 | sky130_fd_sc_hd__inv_6, met4_w0p3, 5 mm, far fall, ratio 1.1053 | 183 | 732 | every one |
| ff_100C_1v95 | hdll | 1.13 | sky130_fd_sc_hdll__inv_6, met4_w0p3, 5 mm, quarter fall, ratio 1.1212 | 169 | 676 | every one |

### Delay calculators

The paths of the sign-off sample timed under every delay calculator that OpenSTA lists, each the worst arrival error in percent over both outputs and edges. dmp_ceff_elmore is OpenSTA's default and busladder's. A calculator whose run warned is marked so and not compared.

| corner | driver | path | dmp_ceff_elmore | arnoldi | ccs_ceff | dmp_ceff_two_pole | lumped_cap | prima | unit |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met5_w3p2, 5 mm | -5.98 | -6.08 | -5.98 | -5.99 | -6.81 | -5.98 | +210.27 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met5_w3p2, 5 mm | -5.54 | -5.37 | -5.54 | -5.54 | -6.30 | -5.54 | +192.55 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w3p2, 5 mm | -5.20 | -4.95 | -5.20 | -5.20 | -5.90 | -5.20 | +72.14 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w3p2, 5 mm | -5.03 | -4.81 | -5.03 | -5.04 | -5.76 | -5.03 | +67.70 |
| ff_100C_1v95 | sky130_fd_sc_hd__inv_6 | met5_w3p2, 5 mm | -3.28 | -3.38 | -3.28 | -3.29 | -4.71 | -3.28 | +340.09 |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | met5_w3p2, 5 mm | -2.72 | -2.61 | -2.72 | -2.73 | -4.06 | -2.72 | +310.86 |

### Inductance cost map

The inductance cost exceeds 10 percent on no timed path of any driver, metal, length or corner. The largest is -0.250 percent (sky130_fd_sc_hd__buf_8, met4_w0p3, 3 mm, far output, fall edge, at tt_025C_1v80).

## Buses

Each sample bus is solved at its corner's band on its filament mesh by ngspice's S-parameter analysis, or by an AC sweep where it has one signal, over the ideal plane at the substrate surface or over a substrate of the given thickness and resistivity. The filament counts are those of the accepted mesh, of its refinement by 1.5 and of the mesh at twice the substrate width. A change is the largest move of any R or L entry at a held-out frequency under that check, a mutual relative to the geometric mean of its self entries, and a bus is accepted when every change is under 1 percent. The hand column is the worst error of the inductance at 1 MHz against the bar GMDs and the image, signed, with its entry. The Z tables of every bus are in `work/20261221c/report/details.md`.

| corner | bus | return | f_top (GHz) | filaments, accepted / refined / widened | mesh change (%) | width change (%) | accepted | L at 1 MHz against hand (%) | solve time (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | met5_w3p2_s3p2_SS_plane | ideal plane | 43.39 | 480 / 1088 / - | 0.409 | - | yes | -0.007 (L11) | 160 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | 300 µm of 0.01 Ω cm | 43.39 | 780 / 1542 / 828 | 0.134 | 0.048 | yes | -0.001 (L22) | 628 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p1ohmcm | 300 µm of 0.1 Ω cm | 43.39 | 780 / 1542 / 828 | 0.159 | 0.085 | yes | -0.001 (L22) | 630 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_1ohmcm | 300 µm of 1 Ω cm | 43.39 | 780 / 1542 / 828 | 0.506 | 0.190 | yes | -0.001 (L11) | 626 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_10ohmcm | 300 µm of 10 Ω cm | 43.39 | 780 / 1542 / 828 | 0.468 | 0.214 | yes | -0.001 (L22) | 565 |
| tt_025C_1v80 | met5_w3p2_s3p2_GSG_plane | ideal plane | 43.39 | 660 / 1344 / - | 0.257 | - | yes | -0.005 (L11) | 514 |
| tt_025C_1v80 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 300 µm of 10 Ω cm | 43.39 | 792 / 1586 / 840 | 0.286 | 0.002 | yes | -0.001 (L11) | 949 |
| tt_025C_1v80 | met4_w2_s2_SSSS_plane | ideal plane | 43.39 | 800 / 1568 / - | 0.103 | - | yes | -0.004 (L33) | 509 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | 300 µm of 0.01 Ω cm | 43.39 | 624 / 1377 / 672 | 0.135 | 0.048 | yes | -0.001 (L11) | 538 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p1ohmcm | 300 µm of 0.1 Ω cm | 43.39 | 624 / 1377 / 672 | 0.136 | 0.085 | yes | -0.001 (L11) | 536 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_1ohmcm | 300 µm of 1 Ω cm | 43.39 | 624 / 1377 / 672 | 0.561 | 0.193 | yes | -0.001 (L11) | 498 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_10ohmcm | 300 µm of 10 Ω cm | 43.39 | 624 / 1377 / 672 | 0.690 | 0.225 | yes | -0.001 (L11) | 511 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_plane | ideal plane | 43.39 | 240 / 544 / - | 0.417 | - | yes | -0.007 (L11) | 52 |
| ss_n40C_1v44 | met5_w3p2_s3p2_SS_plane | ideal plane | 25.29 | 480 / 1088 / - | 0.300 | - | yes | -0.007 (L11) | 157 |
| ss_n40C_1v44 | met5_w3p2_s3p2_GSG_plane | ideal plane | 25.29 | 660 / 1344 / - | 0.198 | - | yes | -0.005 (L11) | 1136 |
| ss_n40C_1v44 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 300 µm of 10 Ω cm | 25.29 | 792 / 1586 / 840 | 0.256 | 0.001 | yes | -0.001 (L11) | 1124 |
| ss_n40C_1v44 | met4_w2_s2_SSSS_plane | ideal plane | 25.29 | 800 / 1568 / - | 0.072 | - | yes | -0.004 (L33) | 494 |
| ff_100C_1v95 | met5_w3p2_s3p2_SS_plane | ideal plane | 48.06 | 480 / 1088 / - | 0.352 | - | yes | -0.007 (L11) | 149 |
| ff_100C_1v95 | met5_w3p2_s3p2_GSG_plane | ideal plane | 48.06 | 660 / 1344 / - | 0.227 | - | yes | -0.005 (L11) | 1154 |
| ff_100C_1v95 | met5_w3p2_s3p2_GSG_sub300um_10ohmcm | 300 µm of 10 Ω cm | 48.06 | 792 / 1586 / 840 | 0.272 | 0.002 | yes | -0.001 (L11) | 2121 |
| ff_100C_1v95 | met4_w2_s2_SSSS_plane | ideal plane | 48.06 | 800 / 1568 / - | 0.088 | - | yes | -0.004 (L33) | 512 |

Every sample bus was solved and accepted at every corner.

### Substrate against the ideal plane

R11 and L11 of the met5 pair and of the single met5 wire over each substrate, each beside the same bus over the ideal plane at the same corner (met5_w3p2_s3p2_SS_plane and met5_w3p2_s3p2_S_plane) and as the ratio of the two, substrate over plane.

| corner | bus | entry | 1 GHz | plane | ratio | 10 GHz | plane | ratio | f_top | plane | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | R11 (Ω/mm) | 9.88 | 8.911 | 1.1087 | 17.94 | 9.521 | 1.8839 | 44.97 | 13.72 | 3.2767 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p01ohmcm | L11 (nH/mm) | 1.084 | 0.4984 | 2.1745 | 0.8646 | 0.4948 | 1.7472 | 0.7286 | 0.4787 | 1.5221 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p1ohmcm | R11 (Ω/mm) | 9.225 | 8.911 | 1.0352 | 19.28 | 9.521 | 2.0245 | 52 | 13.72 | 3.7891 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_0p1ohmcm | L11 (nH/mm) | 1.275 | 0.4984 | 2.5578 | 1.079 | 0.4948 | 2.1810 | 0.9211 | 0.4787 | 1.9241 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_1ohmcm | R11 (Ω/mm) | 8.945 | 8.911 | 1.0038 | 12.73 | 9.521 | 1.3370 | 52.03 | 13.72 | 3.7911 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_1ohmcm | L11 (nH/mm) | 1.284 | 0.4984 | 2.5754 | 1.27 | 0.4948 | 2.5671 | 1.163 | 0.4787 | 2.4297 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_10ohmcm | R11 (Ω/mm) | 8.916 | 8.911 | 1.0005 | 9.928 | 9.521 | 1.0428 | 19.98 | 13.72 | 1.4559 |
| tt_025C_1v80 | met5_w3p2_s3p2_SS_sub300um_10ohmcm | L11 (nH/mm) | 1.284 | 0.4984 | 2.5756 | 1.279 | 0.4948 | 2.5849 | 1.26 | 0.4787 | 2.6319 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | R11 (Ω/mm) | 9.876 | 8.909 | 1.1085 | 17.68 | 9.345 | 1.8916 | 44.1 | 13.01 | 3.3896 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p01ohmcm | L11 (nH/mm) | 1.084 | 0.4985 | 2.1746 | 0.8675 | 0.4966 | 1.7468 | 0.7366 | 0.4841 | 1.5216 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p1ohmcm | R11 (Ω/mm) | 9.221 | 8.909 | 1.0351 | 19.01 | 9.345 | 2.0345 | 51.05 | 13.01 | 3.9238 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_0p1ohmcm | L11 (nH/mm) | 1.275 | 0.4985 | 2.5577 | 1.082 | 0.4966 | 2.1790 | 0.9291 | 0.4841 | 1.9191 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_1ohmcm | R11 (Ω/mm) | 8.941 | 8.909 | 1.0036 | 12.47 | 9.345 | 1.3340 | 51.06 | 13.01 | 3.9246 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_1ohmcm | L11 (nH/mm) | 1.284 | 0.4985 | 2.5754 | 1.273 | 0.4966 | 2.5635 | 1.171 | 0.4841 | 2.4190 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_10ohmcm | R11 (Ω/mm) | 8.912 | 8.909 | 1.0004 | 9.666 | 9.345 | 1.0343 | 19.01 | 13.01 | 1.4615 |
| tt_025C_1v80 | met5_w3p2_s3p2_S_sub300um_10ohmcm | L11 (nH/mm) | 1.284 | 0.4985 | 2.5755 | 1.282 | 0.4966 | 2.5812 | 1.268 | 0.4841 | 2.6189 |

L11 over each substrate is at least L11 over the ideal plane at every frequency of the table, so there the ideal plane is the least inductive return.

## Run times

Seconds of each corner's benches and tasks, single-thread, with every stage and wire in the work folder.

| corner | tech | ladder | drivers | causes | wirefit | trunks | receivers and speed | paths | derate | buses | all |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 1 | 419 | 188 | 355 | 5 | 8191 | 71 | 1856 | 165 | 6717 | 17969 |
| ss_n40C_1v44 | 0 | 390 | 249 | 954 | 5 | 16425 | 104 | 3376 | 111 | 2910 | 24523 |
| ff_100C_1v95 | 1 | 418 | 172 | 301 | 6 | 6096 | 67 | 1756 | 187 | 3937 | 12941 |

The slab and loops benches took 2.6 s, every bench and task 55435 s single-thread, and the run 8841 s of wall time.
