# busladder run 20261221

Written by `bin/busladder report --name 20261221` from the work files of run 20261221, which `bin/busladder run --jobs 6 --name 20261221` made, on the main sample at every corner of the specification. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A written model's errors are those of its file, solved as written at 1 mm and at 3.7 mm. A wire whose ladder misses 5 percent is not written.

## Drivers

Every driver is simulated from the kit's layout extracted as a resistor network carrying the capacitors of the extraction with capacitance only, on the kit's ngspice models of the corner's process, and compared with the kit's tables at a 3 x 3 grid inside each table and one point off the grid. The medians are of the absolute errors in percent, and each table's signed median stands beside it in brackets, positive where ngspice is slower than the table. A driver whose median, or the median of any one of its four tables, misses 10 percent, or whose output does not settle, is left out of the corner's band. The output stage gives the summed widths of the NMOS and PMOS on the output net. A three-state output is also switched off and its capacitance measured by charge over swing, with the input low and high, the least and greatest of those four values standing beside the Liberty's pin capacitance.

### tt_025C_1v80

Median over every delay and transition of the drivers 2.02 percent, of the rise transitions 2.19 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | output off / Liberty (fF) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 3.76 | 1.55 (+1.55) | 9.00 (+9.00) | 3.69 (+3.69) | 6.20 (+6.20) | cell_fall | 1.68 / 4.00 | - | 10.78 | passed |
| sky130_fd_sc_hdll__clkbuf_4 | 3.55 | 1.56 (+1.56) | 8.07 (+8.07) | 3.36 (+3.36) | 7.03 (+7.03) | cell_fall | 1.68 / 4.00 | - | 10.02 | passed |
| sky130_fd_sc_hd__buf_8 | 3.43 | 2.58 (-1.29) | 1.76 (+1.02) | 4.83 (-3.73) | 6.55 (+0.09) | fall_transition | 5.20 / 8.00 | - | 14.94 | passed |
| sky130_fd_sc_hdll__buf_8 | 1.85 | 2.15 (-2.15) | 0.69 (+0.46) | 2.07 (-1.69) | 3.87 (+3.87) | fall_transition | 5.20 / 8.00 | - | 13.45 | passed |
| sky130_fd_sc_hd__inv_6 | 1.10 | 0.90 (+0.60) | 1.23 (-0.49) | 1.30 (-0.34) | 1.48 (+0.54) | fall_transition | 3.90 / 6.00 | - | 43.39 | passed |
| sky130_fd_sc_hdll__inv_6 | 1.68 | 1.34 (+1.01) | 1.88 (-1.88) | 0.96 (+0.34) | 2.49 (-1.06) | fall_transition | 3.90 / 6.00 | - | 42.06 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.65 | 1.14 (+0.03) | 1.92 (-0.48) | 1.83 (+0.44) | 0.98 (-0.49) | cell_fall | 2.60 / 8.00 | - | 16.16 | passed |
| sky130_fd_sc_hdll__nand2_4 | 1.31 | 1.13 (-0.99) | 1.78 (-1.49) | 0.94 (-0.81) | 1.26 (-0.86) | cell_fall | 2.60 / 8.00 | - | 15.78 | passed |
| sky130_fd_sc_hd__mux2i_2 | 2.81 | 12.08 (-12.08) | 2.01 (-2.01) | 9.99 (+9.99) | 0.77 (+0.06) | cell_rise | 2.60 / 4.00 | - | 7.06 | missed: cell_rise median 12.08 % |
| sky130_fd_sc_hdll__mux2i_2 | 2.08 | 3.25 (+3.25) | 1.99 (-1.99) | 2.24 (-0.75) | 0.61 (+0.43) | cell_rise | 2.60 / 4.00 | - | 6.89 | passed |
| sky130_fd_sc_hd__einvp_4 | 1.81 | 1.44 (-0.98) | 3.97 (-3.97) | 1.51 (-1.51) | 1.79 (-1.20) | cell_fall | 2.60 / 4.00 | 7.82 to 9.78 / 4.89 | 18.49 | passed |
| sky130_fd_sc_hdll__einvp_4 | 2.73 | 1.38 (-1.38) | 4.31 (-4.31) | 1.96 (-1.96) | 2.89 (-2.50) | cell_fall | 2.60 / 4.00 | 8.06 to 10.00 / 5.13 | 18.18 | passed |

Three-state outputs switched off, their capacitance in fF by charge over swing of a 100 ps ramp held 4 ns, with the input low and high, beside the Liberty's pin capacitance.

| cell | side inputs | input low, rise | input low, fall | input high, rise | input high, fall | Liberty |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_4 | TE 0 | 9.781 | 9.008 | 7.825 | 7.816 | 4.894 |
| sky130_fd_sc_hdll__einvp_4 | TE 0 | 9.999 | 9.288 | 8.072 | 8.063 | 5.130 |

Every twin is present in Liberty and netlist at this corner.

### ss_n40C_1v44

Median over every delay and transition of the drivers 2.35 percent, of the rise transitions 3.68 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | output off / Liberty (fF) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 6.06 | 2.30 (+2.30) | 12.93 (+12.93) | 5.57 (+5.57) | 10.71 (+10.71) | cell_fall | 1.68 / 4.00 | - | 4.50 | missed: cell_fall median 12.93 %, fall_transition median 10.71 % |
| sky130_fd_sc_hdll__clkbuf_4 | 5.89 | 2.45 (+2.45) | 12.47 (+12.47) | 4.98 (+4.98) | 10.62 (+10.62) | cell_fall | 1.68 / 4.00 | - | 4.53 | missed: cell_fall median 12.47 %, fall_transition median 10.62 % |
| sky130_fd_sc_hd__buf_8 | 5.29 | 1.97 (-1.58) | 3.08 (+3.07) | 7.40 (-5.29) | 5.69 (+5.20) | rise_transition | 5.20 / 8.00 | - | 5.68 | passed |
| sky130_fd_sc_hdll__buf_8 | 3.13 | 1.13 (-0.73) | 2.41 (+2.41) | 4.52 (-2.22) | 11.25 (+11.25) | fall_transition | 5.20 / 8.00 | - | 5.60 | missed: fall_transition median 11.25 % |
| sky130_fd_sc_hd__inv_6 | 2.00 | 2.06 (+2.06) | 1.47 (+0.03) | 3.08 (+2.98) | 1.27 (+0.81) | rise_transition | 3.90 / 6.00 | - | 25.29 | passed |
| sky130_fd_sc_hdll__inv_6 | 2.69 | 2.78 (+2.78) | 1.16 (-0.51) | 3.81 (+3.70) | 2.01 (-1.91) | rise_transition | 3.90 / 6.00 | - | 24.62 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.60 | 2.16 (+2.16) | 1.36 (+0.44) | 2.11 (+2.11) | 1.53 (+0.70) | cell_rise | 2.60 / 8.00 | - | 8.67 | passed |
| sky130_fd_sc_hdll__nand2_4 | 0.84 | 0.67 (+0.27) | 1.13 (-0.29) | 1.21 (+0.21) | 0.57 (-0.19) | rise_transition | 2.60 / 8.00 | - | 8.50 | passed |
| sky130_fd_sc_hd__mux2i_2 | 2.09 | 5.07 (-5.07) | 1.74 (-1.74) | 2.62 (+2.62) | 1.43 (-0.47) | cell_rise | 2.60 / 4.00 | - | 4.16 | passed |
| sky130_fd_sc_hdll__mux2i_2 | 4.09 | 6.73 (+6.73) | 1.58 (-1.58) | 7.45 (+7.45) | 0.66 (+0.06) | rise_transition | 2.60 / 4.00 | - | 4.06 | passed |
| sky130_fd_sc_hd__einvp_4 | 1.50 | 0.74 (+0.62) | 1.69 (-1.69) | 1.05 (+0.98) | 2.50 (-1.92) | fall_transition | 2.60 / 4.00 | 7.09 to 8.09 / 4.18 | 10.60 | passed |
| sky130_fd_sc_hdll__einvp_4 | 1.26 | 0.74 (-0.41) | 2.91 (-2.91) | 0.96 (+0.04) | 2.63 (-2.46) | cell_fall | 2.60 / 4.00 | 7.32 to 8.27 / 4.49 | 10.48 | passed |

Three-state outputs switched off, their capacitance in fF by charge over swing of a 100 ps ramp held 4 ns, with the input low and high, beside the Liberty's pin capacitance.

| cell | side inputs | input low, rise | input low, fall | input high, rise | input high, fall | Liberty |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_4 | TE 0 | 8.090 | 7.118 | 7.092 | 7.087 | 4.183 |
| sky130_fd_sc_hdll__einvp_4 | TE 0 | 8.267 | 7.427 | 7.329 | 7.324 | 4.485 |

Every twin is present in Liberty and netlist at this corner.

### ff_100C_1v95

Median over every delay and transition of the drivers 2.26 percent, of the rise transitions 2.23 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | output off / Liberty (fF) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 2.49 | 1.48 (+0.63) | 7.20 (+7.20) | 1.62 (+1.62) | 3.57 (+3.57) | cell_fall | 1.68 / 4.00 | - | 13.08 | passed |
| sky130_fd_sc_hdll__clkbuf_4 | 2.65 | 1.26 (+0.78) | 7.52 (+7.52) | 1.72 (+1.72) | 5.03 (+5.03) | cell_fall | 1.68 / 4.00 | - | 11.69 | passed |
| sky130_fd_sc_hd__buf_8 | 3.56 | 3.47 (-2.56) | 2.02 (+0.38) | 5.52 (-4.81) | 6.38 (-1.41) | fall_transition | 5.20 / 8.00 | - | 18.34 | passed |
| sky130_fd_sc_hdll__buf_8 | 3.03 | 2.97 (-2.63) | 0.85 (-0.32) | 3.47 (-3.44) | 3.28 (+0.84) | rise_transition | 5.20 / 8.00 | - | 16.04 | passed |
| sky130_fd_sc_hd__inv_6 | 1.79 | 1.71 (-0.14) | 1.70 (-1.63) | 2.13 (-0.95) | 1.86 (-0.68) | rise_transition | 3.90 / 6.00 | - | 47.85 | passed |
| sky130_fd_sc_hdll__inv_6 | 2.18 | 1.57 (+0.13) | 3.44 (-3.44) | 1.97 (-1.68) | 2.39 (-1.54) | cell_fall | 3.90 / 6.00 | - | 48.06 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.89 | 2.09 (-0.67) | 1.76 (-0.95) | 2.15 (-0.77) | 1.36 (-0.37) | rise_transition | 2.60 / 8.00 | - | 19.01 | passed |
| sky130_fd_sc_hdll__nand2_4 | 2.04 | 1.43 (-1.43) | 2.25 (-2.15) | 2.74 (-2.74) | 1.31 (-1.31) | rise_transition | 2.60 / 8.00 | - | 18.50 | passed |
| sky130_fd_sc_hd__mux2i_2 | 1.99 | 1.24 (+0.98) | 11.33 (+11.33) | 0.80 (-0.23) | 3.92 (-3.92) | cell_fall | 2.60 / 4.00 | - | 7.99 | missed: cell_fall median 11.33 % |
| sky130_fd_sc_hdll__mux2i_2 | 1.23 | 1.12 (+0.82) | 2.64 (-2.64) | 1.08 (-1.08) | 0.58 (+0.09) | cell_fall | 2.60 / 4.00 | - | 7.77 | passed |
| sky130_fd_sc_hd__einvp_4 | 2.71 | 1.93 (-1.00) | 4.01 (-4.01) | 2.74 (-2.74) | 2.04 (-1.82) | cell_fall | 2.60 / 4.00 | 8.09 to 10.20 / 5.31 | 21.23 | passed |
| sky130_fd_sc_hdll__einvp_4 | 3.07 | 2.55 (-2.36) | 4.55 (-4.55) | 3.07 (-3.07) | 2.35 (-2.35) | cell_fall | 2.60 / 4.00 | 8.33 to 10.64 / 5.46 | 20.82 | passed |

Three-state outputs switched off, their capacitance in fF by charge over swing of a 100 ps ramp held 4 ns, with the input low and high, beside the Liberty's pin capacitance.

| cell | side inputs | input low, rise | input low, fall | input high, rise | input high, fall | Liberty |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__einvp_4 | TE 0 | 10.195 | 9.845 | 8.101 | 8.090 | 5.311 |
| sky130_fd_sc_hdll__einvp_4 | TE 0 | 10.640 | 10.127 | 8.337 | 8.327 | 5.460 |

Every twin is present in Liberty and netlist at this corner.

### hd against hdll

hd and hdll are driven by one physical input ramp, a full swing of 166.7 ps (100 ps from 20 to 80 percent), into 50 fF. Delays in ps are at 50 percent. Transitions in ps are the output's 20 to 80 percent time without derate, and hdll's table value stands beside each of its own in brackets.

| corner | cell | hd delay rise | hd transition rise | hd delay fall | hd transition fall | hd f_top (GHz) | hd median (%) | hdll delay rise | hdll transition rise | hdll delay fall | hdll transition fall | hdll f_top (GHz) | hdll median (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | buf_8 | 149.5 | 87.0 | 170.4 | 50.1 | 14.94 | 3.43 | 160.9 | 97.2 (129.6) | 186.5 | 53.6 (71.4) | 13.45 | 1.85 |
| tt_025C_1v80 | clkbuf_4 | 242.3 | 162.4 | 248.1 | 109.3 | 10.78 | 3.76 | 258.4 | 176.6 (235.5) | 267.3 | 112.0 (149.4) | 10.02 | 3.55 |
| tt_025C_1v80 | einvp_4 | 272.4 | 303.9 | 119.0 | 107.3 | 18.49 | 1.81 | 297.4 | 328.5 (438.0) | 119.2 | 107.1 (142.8) | 18.18 | 2.73 |
| tt_025C_1v80 | inv_6 | 128.6 | 105.5 | 73.2 | 53.7 | 43.39 | 1.10 | 139.2 | 115.1 (153.5) | 73.7 | 53.9 (71.9) | 42.06 | 1.68 |
| tt_025C_1v80 | mux2i_2 | 577.1 | 752.7 | 218.2 | 237.1 | 7.06 | 2.81 | 641.3 | 828.1 (1104.1) | 220.3 | 239.3 (319.0) | 6.89 | 2.08 |
| tt_025C_1v80 | nand2_4 | 163.2 | 152.7 | 122.1 | 113.5 | 16.16 | 1.65 | 177.5 | 166.6 (222.1) | 123.0 | 114.3 (152.4) | 15.78 | 1.31 |
| ss_n40C_1v44 | buf_8 | 385.3 | 282.7 | 472.9 | 110.9 | 5.68 | 5.29 | 396.6 | 284.4 (379.2) | 484.5 | 112.6 (150.2) | 5.60 | 3.13 |
| ss_n40C_1v44 | clkbuf_4 | 647.9 | 525.8 | 666.4 | 222.5 | 4.50 | 6.06 | 658.5 | 519.4 (692.5) | 675.8 | 222.1 (296.1) | 4.53 | 5.89 |
| ss_n40C_1v44 | einvp_4 | 1010.8 | 1137.4 | 224.5 | 210.4 | 10.60 | 1.50 | 965.6 | 1063.1 (1417.5) | 224.1 | 210.0 (280.0) | 10.48 | 1.26 |
| ss_n40C_1v44 | inv_6 | 353.6 | 352.5 | 120.7 | 77.9 | 25.29 | 2.00 | 356.6 | 346.6 (462.1) | 121.4 | 78.5 (104.7) | 24.62 | 2.69 |
| ss_n40C_1v44 | mux2i_2 | 2034.6 | 2475.2 | 420.9 | 454.0 | 4.16 | 2.09 | 2050.5 | 2450.5 (3267.3) | 424.9 | 458.1 (610.8) | 4.06 | 4.09 |
| ss_n40C_1v44 | nand2_4 | 479.8 | 519.9 | 234.8 | 224.3 | 8.67 | 1.60 | 482.8 | 510.3 (680.4) | 236.3 | 226.3 (301.7) | 8.50 | 0.84 |
| ff_100C_1v95 | buf_8 | 102.2 | 62.5 | 119.2 | 41.8 | 18.34 | 3.56 | 112.1 | 72.6 (96.8) | 133.4 | 45.4 (60.5) | 16.04 | 3.03 |
| ff_100C_1v95 | clkbuf_4 | 172.6 | 115.5 | 178.0 | 92.0 | 13.08 | 2.49 | 187.4 | 131.1 (174.8) | 195.8 | 95.2 (127.0) | 11.69 | 2.65 |
| ff_100C_1v95 | einvp_4 | 171.6 | 200.0 | 92.6 | 93.6 | 21.23 | 2.71 | 196.9 | 230.4 (307.2) | 93.0 | 93.6 (124.8) | 20.82 | 3.07 |
| ff_100C_1v95 | inv_6 | 90.4 | 79.3 | 53.7 | 54.5 | 47.85 | 1.79 | 100.6 | 87.8 (117.1) | 53.9 | 54.8 (73.0) | 48.06 | 2.18 |
| ff_100C_1v95 | mux2i_2 | 376.4 | 526.2 | 172.2 | 199.9 | 7.99 | 1.99 | 432.6 | 603.3 (804.3) | 174.0 | 201.5 (268.7) | 7.77 | 1.23 |
| ff_100C_1v95 | nand2_4 | 112.2 | 107.1 | 95.0 | 98.9 | 19.01 | 1.89 | 126.2 | 121.1 (161.5) | 95.6 | 99.4 (132.6) | 18.50 | 2.04 |

### Causes

Every driver whose median or any table's median is above 5 percent at a corner is run again once for each candidate cause, one change at a time, against the same points of the kit's tables. Each table column is the signed median of that table, positive where ngspice is slower than the table. The nearest to the kit is the run whose largest signed table median, in magnitude, is least, and it is none where no candidate improves on the cell as compared. A stage step widens one group of transistors, those with their gate on one net, by 1.25, with their junctions. A bin candidate joins that group's fingers in pairs of equal width, so that the total width stays and the model takes the bin of the wider transistor. A flavour candidate gives a high-threshold group the standard-threshold model.

#### sky130_fd_sc_hd__clkbuf_4 at tt_025C_1v80

Above the aim: cell_fall 9.00 % (signed +9.00 %), fall_transition 6.20 % (signed +6.20 %). The nearest to the kit on every table is stage_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 3.76 | +1.55 | +9.00 | +3.69 | +6.20 | the cell as compared |
| stage_A_p | 1.48 | +2.17 | -0.16 | +3.81 | +0.01 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 2.54 | +1.31 | -8.44 | +3.21 | +0.83 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_a_27_47_n | 6.04 | +4.56 | +6.45 | +5.98 | -3.66 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 3.72 | +1.79 | +9.15 | +3.67 | +7.72 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_a_27_47_p | 8.23 | +2.37 | +15.98 | -4.21 | +10.48 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 7.87 | -8.66 | +7.50 | -9.26 | +5.23 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 5.82 | +2.94 | +8.57 | +6.87 | +6.83 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| stage_A_n | 6.51 | -10.83 | +9.61 | -1.28 | +6.51 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| ramp_exponential | 9.33 | +6.32 | +16.93 | +5.51 | +12.89 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 6.57 | -6.70 | +1.05 | -16.59 | -7.14 | extracted resistance scaled by 0.01 |
| capacitance | 5.06 | -10.47 | -2.71 | -5.55 | -6.32 | extracted capacitors removed |

#### sky130_fd_sc_hdll__clkbuf_4 at tt_025C_1v80

Above the aim: cell_fall 8.07 % (signed +8.07 %), fall_transition 7.03 % (signed +7.03 %). The nearest to the kit on every table is stage_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 3.55 | +1.56 | +8.07 | +3.36 | +7.03 | the cell as compared |
| stage_a_27_47_n | 6.06 | +5.18 | +6.18 | +6.06 | -1.56 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 3.65 | +1.30 | +8.15 | +3.51 | +7.06 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_A_p | 1.40 | +2.39 | -0.66 | +3.42 | -0.21 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 2.07 | +1.45 | -1.68 | +3.14 | +3.45 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_A_n | 7.10 | -11.26 | +8.60 | -1.51 | +7.37 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| stage_a_27_47_p | 8.18 | +3.68 | +15.35 | -3.69 | +11.66 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 5.73 | -3.41 | +8.72 | -4.49 | +6.63 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 7.23 | +4.83 | +7.23 | +13.68 | +7.83 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| ramp_exponential | 8.90 | +5.88 | +19.09 | +5.55 | +10.80 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 6.50 | -6.99 | +1.23 | -16.24 | -6.71 | extracted resistance scaled by 0.01 |
| capacitance | 5.94 | -10.89 | -3.70 | -6.17 | -7.74 | extracted capacitors removed |

#### sky130_fd_sc_hd__buf_8 at tt_025C_1v80

Above the aim: fall_transition 6.55 % (signed +0.09 %). The nearest to the kit on every table is bin_a_27_47_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 3.43 | -1.29 | +1.02 | -3.73 | +0.09 | the cell as compared |
| stage_a_27_47_n | 6.09 | +3.92 | +2.36 | -2.27 | -1.09 | NMOS with the gate on a_27_47 (8 of 5.20 um) widened by 1.25 |
| bin_a_27_47_n | 3.65 | -1.39 | +2.39 | -3.54 | +4.79 | NMOS with the gate on a_27_47 (8 of 5.20 um) in fingers of twice the width |
| stage_a_27_47_p | 7.21 | -1.58 | +7.05 | -13.38 | +2.54 | PMOS with the gate on a_27_47 (8 of 8.00 um) widened by 1.25 |
| flavour_a_27_47_p | 6.85 | -12.74 | -0.42 | -18.23 | -0.09 | PMOS with the gate on a_27_47 (8 of 8.00 um) as pfet_01v8 |
| bin_a_27_47_p | 3.34 | -1.27 | +0.98 | -3.07 | +0.06 | PMOS with the gate on a_27_47 (8 of 8.00 um) in fingers of twice the width |
| stage_A_p | 5.14 | -0.12 | -5.16 | -3.79 | -5.24 | PMOS with the gate on A (3 of 3.00 um) widened by 1.25 |
| flavour_A_p | 6.56 | -1.47 | -16.38 | -3.64 | -3.34 | PMOS with the gate on A (3 of 3.00 um) as pfet_01v8 |
| stage_A_n | 4.26 | -5.32 | +1.79 | -4.62 | +0.40 | NMOS with the gate on A (3 of 1.95 um) widened by 1.25 |
| ramp_exponential | 6.75 | +2.46 | +5.66 | -3.92 | +10.35 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 15.47 | -14.02 | -8.62 | -23.88 | -20.39 | extracted resistance scaled by 0.01 |
| capacitance | 8.12 | -9.22 | -5.64 | -8.20 | -6.86 | extracted capacitors removed |

#### sky130_fd_sc_hd__mux2i_2 at tt_025C_1v80

Above the aim: cell_rise 12.08 % (signed -12.08 %), rise_transition 9.99 % (signed +9.99 %). The nearest to the kit on every table is stage_A0_n.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 2.81 | -12.08 | -2.01 | +9.99 | +0.06 | the cell as compared |
| stage_A0_n | 5.21 | -10.29 | -4.55 | +11.41 | -2.80 | NMOS with the gate on A0 (2 of 1.30 um) widened by 1.25 |
| bin_A0_n | 4.91 | -12.28 | +0.97 | +9.87 | +4.51 | NMOS with the gate on A0 (2 of 1.30 um) in fingers of twice the width |
| stage_A0_p | 2.65 | -14.64 | -0.06 | +5.86 | +1.04 | PMOS with the gate on A0 (2 of 2.00 um) widened by 1.25 |
| flavour_A0_p | 2.78 | -30.54 | -2.03 | -2.10 | -0.17 | PMOS with the gate on A0 (2 of 2.00 um) as pfet_01v8 |
| bin_A0_p | 4.44 | -12.73 | -2.79 | +9.74 | -0.41 | PMOS with the gate on A0 (2 of 2.00 um) in fingers of twice the width |
| stage_a_27_47_p | 2.63 | -12.10 | -1.63 | +10.73 | +0.66 | PMOS with the gate on a_27_47 (2 of 2.00 um) widened by 1.25 |
| flavour_a_27_47_p | 2.96 | -12.08 | -2.08 | +9.73 | -0.08 | PMOS with the gate on a_27_47 (2 of 2.00 um) as pfet_01v8 |
| stage_a_27_47_n | 5.00 | -12.11 | -4.31 | +9.97 | -3.01 | NMOS with the gate on a_27_47 (2 of 1.30 um) widened by 1.25 |
| side_S0_A11 | 4.94 | +3.53 | -16.35 | +4.65 | +4.83 | side inputs at S 0, A1 1 |
| ramp_exponential | 6.95 | -1.34 | +5.56 | +19.87 | +6.77 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 21.82 | -27.71 | -20.18 | -21.47 | -22.83 | extracted resistance scaled by 0.01 |
| capacitance | 5.44 | -18.19 | -6.78 | +2.76 | -4.41 | extracted capacitors removed |

#### sky130_fd_sc_hd__clkbuf_4 at ss_n40C_1v44

Above the aim: median 6.06 %, cell_fall 12.93 % (signed +12.93 %), rise_transition 5.57 % (signed +5.57 %), fall_transition 10.71 % (signed +10.71 %). The nearest to the kit on every table is stage_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 6.06 | +2.30 | +12.93 | +5.57 | +10.71 | the cell as compared |
| stage_A_p | 2.94 | +3.22 | +2.51 | +5.62 | +0.41 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 4.66 | +2.02 | -12.94 | +5.56 | -2.83 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_a_27_47_n | 7.49 | +4.80 | +11.86 | +7.67 | +4.21 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 5.52 | +3.21 | +9.97 | +5.95 | +5.03 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_a_27_47_p | 10.61 | +0.81 | +21.05 | -8.81 | +16.86 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 15.22 | -14.04 | +12.49 | -27.14 | +10.22 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 4.60 | -0.43 | +13.25 | +1.38 | +12.00 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| stage_A_n | 7.60 | -7.37 | +13.62 | +3.74 | +11.10 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| ramp_exponential | 13.00 | +10.83 | +39.81 | +6.76 | +14.68 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 5.93 | -4.92 | +8.33 | -5.93 | +1.57 | extracted resistance scaled by 0.01 |
| capacitance | 2.92 | -7.65 | +0.49 | -2.05 | -4.78 | extracted capacitors removed |

#### sky130_fd_sc_hdll__clkbuf_4 at ss_n40C_1v44

Above the aim: median 5.89 %, cell_fall 12.47 % (signed +12.47 %), fall_transition 10.62 % (signed +10.62 %). The nearest to the kit on every table is flavour_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 5.89 | +2.45 | +12.47 | +4.98 | +10.62 | the cell as compared |
| stage_a_27_47_n | 7.40 | +4.86 | +11.74 | +7.40 | +4.80 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 5.24 | +2.74 | +9.59 | +5.40 | +4.49 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_A_p | 5.48 | +3.07 | +9.94 | +5.04 | +8.40 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 2.62 | +2.32 | -1.32 | +4.96 | +3.20 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_A_n | 7.37 | -6.99 | +13.48 | +2.66 | +11.03 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| stage_a_27_47_p | 9.75 | +5.24 | +21.75 | +3.63 | +17.68 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 10.48 | -6.11 | +13.74 | -13.75 | +10.30 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 12.07 | +7.13 | +12.66 | +15.81 | +12.07 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| ramp_exponential | 13.78 | +12.46 | +36.40 | +5.90 | +13.29 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 6.62 | -5.25 | +7.56 | -7.05 | +0.98 | extracted resistance scaled by 0.01 |
| capacitance | 3.32 | -8.31 | -1.55 | -3.44 | -6.24 | extracted capacitors removed |

#### sky130_fd_sc_hd__buf_8 at ss_n40C_1v44

Above the aim: median 5.29 %, rise_transition 7.40 % (signed -5.29 %), fall_transition 5.69 % (signed +5.20 %). The nearest to the kit on every table is stage_a_27_47_n.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 5.29 | -1.58 | +3.07 | -5.29 | +5.20 | the cell as compared |
| stage_a_27_47_n | 7.32 | +1.38 | +3.78 | -3.62 | +0.45 | NMOS with the gate on a_27_47 (8 of 5.20 um) widened by 1.25 |
| bin_a_27_47_n | 4.94 | -1.26 | +1.63 | -4.94 | +0.47 | NMOS with the gate on a_27_47 (8 of 5.20 um) in fingers of twice the width |
| stage_a_27_47_p | 10.51 | -6.81 | +7.86 | -20.59 | +10.04 | PMOS with the gate on a_27_47 (8 of 8.00 um) widened by 1.25 |
| flavour_a_27_47_p | 10.90 | -21.76 | +2.86 | -36.76 | +4.83 | PMOS with the gate on a_27_47 (8 of 8.00 um) as pfet_01v8 |
| bin_a_27_47_p | 6.01 | -5.46 | +3.45 | -11.45 | +5.88 | PMOS with the gate on a_27_47 (8 of 8.00 um) in fingers of twice the width |
| stage_A_p | 5.35 | -0.99 | -6.92 | -5.28 | -3.11 | PMOS with the gate on A (3 of 3.00 um) widened by 1.25 |
| flavour_A_p | 7.80 | -1.79 | -19.33 | -5.28 | -6.83 | PMOS with the gate on A (3 of 3.00 um) as pfet_01v8 |
| stage_A_n | 6.49 | -8.10 | +3.89 | -5.93 | +5.80 | NMOS with the gate on A (3 of 1.95 um) widened by 1.25 |
| ramp_exponential | 9.14 | +8.35 | +25.78 | -4.51 | +10.26 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 12.08 | -11.75 | -2.75 | -14.75 | -12.08 | extracted resistance scaled by 0.01 |
| capacitance | 7.35 | -8.13 | -6.30 | -9.15 | -4.92 | extracted capacitors removed |

#### sky130_fd_sc_hdll__buf_8 at ss_n40C_1v44

Above the aim: fall_transition 11.25 % (signed +11.25 %). The nearest to the kit on every table is bin_a_27_47_n.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 3.13 | -0.73 | +2.41 | -2.22 | +11.25 | the cell as compared |
| stage_a_27_47_n | 5.74 | +3.40 | +3.61 | +1.35 | +12.52 | NMOS with the gate on a_27_47 (8 of 5.20 um) widened by 1.25 |
| bin_a_27_47_n | 2.36 | -0.42 | +1.06 | -1.73 | +7.67 | NMOS with the gate on a_27_47 (8 of 5.20 um) in fingers of twice the width |
| stage_a_27_47_p | 8.36 | +2.13 | +9.73 | -2.67 | +18.89 | PMOS with the gate on a_27_47 (8 of 8.00 um) widened by 1.25 |
| flavour_a_27_47_p | 10.75 | -10.94 | +3.22 | -20.85 | +11.00 | PMOS with the gate on a_27_47 (8 of 8.00 um) as pfet_01v8 |
| bin_a_27_47_p | 4.58 | +4.13 | +2.73 | +9.55 | +12.52 | PMOS with the gate on a_27_47 (8 of 8.00 um) in fingers of twice the width |
| stage_A_n | 6.92 | -7.81 | +3.59 | -3.92 | +12.01 | NMOS with the gate on A (3 of 1.95 um) widened by 1.25 |
| stage_A_p | 1.74 | +0.07 | +0.86 | -2.22 | +8.76 | PMOS with the gate on A (3 of 3.00 um) widened by 1.25 |
| flavour_A_p | 3.54 | -0.90 | -11.36 | -2.22 | +1.15 | PMOS with the gate on A (3 of 3.00 um) as pfet_01v8 |
| ramp_exponential | 9.72 | +7.96 | +25.95 | -1.40 | +14.24 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 10.64 | -12.31 | -4.78 | -16.95 | -10.46 | extracted resistance scaled by 0.01 |
| capacitance | 8.32 | -9.15 | -8.48 | -11.01 | -4.64 | extracted capacitors removed |

#### sky130_fd_sc_hd__mux2i_2 at ss_n40C_1v44

Above the aim: cell_rise 5.07 % (signed -5.07 %). The nearest to the kit on every table is flavour_a_27_47_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 2.09 | -5.07 | -1.74 | +2.62 | -0.47 | the cell as compared |
| stage_A0_n | 6.60 | -3.50 | -10.04 | +4.23 | -9.04 | NMOS with the gate on A0 (2 of 1.30 um) widened by 1.25 |
| bin_A0_n | 7.02 | -5.13 | -10.70 | +2.66 | -7.34 | NMOS with the gate on A0 (2 of 1.30 um) in fingers of twice the width |
| stage_A0_p | 2.04 | -7.57 | -0.71 | -2.77 | +0.99 | PMOS with the gate on A0 (2 of 2.00 um) widened by 1.25 |
| flavour_A0_p | 5.52 | -27.35 | -1.97 | -19.74 | -0.56 | PMOS with the gate on A0 (2 of 2.00 um) as pfet_01v8 |
| bin_A0_p | 2.31 | -8.53 | -2.22 | -0.70 | -1.50 | PMOS with the gate on A0 (2 of 2.00 um) in fingers of twice the width |
| stage_a_27_47_p | 1.94 | -5.08 | -1.59 | +2.62 | -0.33 | PMOS with the gate on a_27_47 (2 of 2.00 um) widened by 1.25 |
| flavour_a_27_47_p | 2.14 | -5.07 | -1.78 | +2.62 | -0.48 | PMOS with the gate on a_27_47 (2 of 2.00 um) as pfet_01v8 |
| stage_a_27_47_n | 5.77 | -5.14 | -6.48 | +2.62 | -9.61 | NMOS with the gate on a_27_47 (2 of 1.30 um) widened by 1.25 |
| side_S0_A11 | 7.59 | +7.59 | -8.38 | +8.68 | +2.79 | side inputs at S 0, A1 1 |
| ramp_exponential | 11.07 | +10.76 | +12.06 | +6.02 | +21.71 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 12.20 | -14.46 | -10.91 | -10.43 | -20.53 | extracted resistance scaled by 0.01 |
| capacitance | 5.60 | -10.06 | -5.00 | -4.70 | -6.08 | extracted capacitors removed |

#### sky130_fd_sc_hdll__mux2i_2 at ss_n40C_1v44

Above the aim: cell_rise 6.73 % (signed +6.73 %), rise_transition 7.45 % (signed +7.45 %). The nearest to the kit on every table is capacitance.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 4.09 | +6.73 | -1.58 | +7.45 | +0.06 | the cell as compared |
| stage_a_27_47_n | 6.89 | +6.56 | -7.02 | +7.44 | -9.45 | NMOS with the gate on a_27_47 (2 of 1.30 um) widened by 1.25 |
| stage_A0_n | 9.32 | +9.51 | -9.32 | +8.85 | -9.34 | NMOS with the gate on A0 (2 of 1.30 um) widened by 1.25 |
| bin_A0_n | 7.69 | +6.84 | -9.95 | +7.57 | -7.63 | NMOS with the gate on A0 (2 of 1.30 um) in fingers of twice the width |
| stage_A0_p | 4.64 | +8.24 | +0.01 | +8.56 | +2.23 | PMOS with the gate on A0 (2 of 2.00 um) widened by 1.25 |
| flavour_A0_p | 4.53 | -10.03 | -1.61 | -8.17 | -0.18 | PMOS with the gate on A0 (2 of 2.00 um) as pfet_01v8 |
| bin_A0_p | 5.15 | +8.95 | -2.21 | +11.30 | -0.99 | PMOS with the gate on A0 (2 of 2.00 um) in fingers of twice the width |
| stage_a_27_47_p | 3.92 | +6.72 | -1.41 | +7.45 | +0.40 | PMOS with the gate on a_27_47 (2 of 2.00 um) widened by 1.25 |
| flavour_a_27_47_p | 4.12 | +6.73 | -1.61 | +7.45 | +0.03 | PMOS with the gate on a_27_47 (2 of 2.00 um) as pfet_01v8 |
| side_S0_A11 | 4.24 | +6.90 | -1.13 | +8.08 | -0.82 | side inputs at S 0, A1 1 |
| ramp_exponential | 16.39 | +25.03 | +12.84 | +9.84 | +20.96 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 8.64 | -5.75 | -11.81 | -8.00 | -21.14 | extracted resistance scaled by 0.01 |
| capacitance | 3.91 | -0.61 | -5.03 | -2.89 | -6.42 | extracted capacitors removed |

#### sky130_fd_sc_hd__clkbuf_4 at ff_100C_1v95

Above the aim: cell_fall 7.20 % (signed +7.20 %). The nearest to the kit on every table is stage_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 2.49 | +0.63 | +7.20 | +1.62 | +3.57 | the cell as compared |
| stage_A_p | 1.59 | +1.47 | +1.20 | +1.84 | -0.39 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 2.53 | +2.50 | -6.48 | +1.66 | +1.67 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_a_27_47_n | 5.42 | +4.16 | +1.76 | +3.21 | -6.83 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 5.32 | +0.44 | +9.01 | +1.10 | +8.09 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_a_27_47_p | 6.89 | +1.36 | +15.47 | -2.77 | +7.69 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 6.46 | -10.37 | +5.62 | -6.70 | +3.07 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 5.06 | +4.55 | +5.66 | +9.28 | +3.68 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| stage_A_n | 5.94 | -13.27 | +8.60 | -3.04 | +2.62 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| ramp_exponential | 6.25 | +4.44 | +13.25 | +2.14 | +8.15 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 8.87 | -10.05 | -1.81 | -20.27 | -10.03 | extracted resistance scaled by 0.01 |
| capacitance | 6.04 | -10.48 | -2.98 | -6.33 | -6.65 | extracted capacitors removed |

#### sky130_fd_sc_hdll__clkbuf_4 at ff_100C_1v95

Above the aim: cell_fall 7.52 % (signed +7.52 %), fall_transition 5.03 % (signed +5.03 %). The nearest to the kit on every table is stage_A_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 2.65 | +0.78 | +7.52 | +1.72 | +5.03 | the cell as compared |
| stage_a_27_47_n | 5.41 | +5.37 | +2.19 | +3.93 | -4.94 | NMOS with the gate on a_27_47 (4 of 1.68 um) widened by 1.25 |
| bin_a_27_47_n | 4.95 | -0.06 | +8.74 | +1.50 | +6.80 | NMOS with the gate on a_27_47 (4 of 1.68 um) in fingers of twice the width |
| stage_A_p | 1.72 | +2.10 | -1.72 | +1.95 | -0.98 | PMOS with the gate on A (1 of 1.00 um) widened by 1.25 |
| flavour_A_p | 1.67 | +2.17 | -2.21 | +1.64 | +1.35 | PMOS with the gate on A (1 of 1.00 um) as pfet_01v8 |
| stage_A_n | 5.84 | -12.94 | +8.23 | -3.63 | +4.90 | NMOS with the gate on A (1 of 0.42 um) widened by 1.25 |
| stage_a_27_47_p | 7.38 | +2.71 | +15.83 | -5.12 | +9.55 | PMOS with the gate on a_27_47 (4 of 4.00 um) widened by 1.25 |
| flavour_a_27_47_p | 5.24 | -4.03 | +8.83 | -3.81 | +5.24 | PMOS with the gate on a_27_47 (4 of 4.00 um) as pfet_01v8 |
| bin_a_27_47_p | 5.42 | +4.78 | +5.12 | +14.04 | +5.38 | PMOS with the gate on a_27_47 (4 of 4.00 um) in fingers of twice the width |
| ramp_exponential | 6.64 | +4.40 | +12.40 | +2.81 | +9.99 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 7.85 | -8.25 | -1.28 | -19.00 | -8.20 | extracted resistance scaled by 0.01 |
| capacitance | 6.85 | -11.68 | -3.86 | -7.19 | -7.11 | extracted capacitors removed |

#### sky130_fd_sc_hd__buf_8 at ff_100C_1v95

Above the aim: rise_transition 5.52 % (signed -4.81 %), fall_transition 6.38 % (signed -1.41 %). The nearest to the kit on every table is bin_a_27_47_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 3.56 | -2.56 | +0.38 | -4.81 | -1.41 | the cell as compared |
| stage_a_27_47_n | 6.95 | +3.98 | +3.25 | -2.77 | -1.94 | NMOS with the gate on a_27_47 (8 of 5.20 um) widened by 1.25 |
| bin_a_27_47_n | 6.13 | -6.31 | +5.27 | -4.71 | +8.26 | NMOS with the gate on a_27_47 (8 of 5.20 um) in fingers of twice the width |
| stage_a_27_47_p | 7.08 | -0.34 | +5.40 | -10.50 | +1.09 | PMOS with the gate on a_27_47 (8 of 8.00 um) widened by 1.25 |
| flavour_a_27_47_p | 7.63 | -17.41 | -0.53 | -12.67 | -0.86 | PMOS with the gate on a_27_47 (8 of 8.00 um) as pfet_01v8 |
| bin_a_27_47_p | 3.19 | +0.50 | -0.47 | -1.05 | -1.68 | PMOS with the gate on a_27_47 (8 of 8.00 um) in fingers of twice the width |
| stage_A_p | 4.89 | +0.25 | -4.89 | -4.75 | -4.44 | PMOS with the gate on A (3 of 3.00 um) widened by 1.25 |
| flavour_A_p | 7.44 | +3.93 | -13.35 | -4.46 | -2.71 | PMOS with the gate on A (3 of 3.00 um) as pfet_01v8 |
| stage_A_n | 4.56 | -1.90 | -1.30 | -5.13 | -1.00 | NMOS with the gate on A (3 of 1.95 um) widened by 1.25 |
| ramp_exponential | 5.51 | +2.94 | +1.99 | -5.28 | +3.80 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 18.51 | -23.03 | -10.23 | -27.51 | -19.40 | extracted resistance scaled by 0.01 |
| capacitance | 8.52 | -11.05 | -6.32 | -9.02 | -7.57 | extracted capacitors removed |

#### sky130_fd_sc_hd__mux2i_2 at ff_100C_1v95

Above the aim: cell_fall 11.33 % (signed +11.33 %). The nearest to the kit on every table is bin_A0_p.

| candidate | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | change |
|---|---|---|---|---|---|---|
| none | 1.99 | +0.98 | +11.33 | -0.23 | -3.92 | the cell as compared |
| stage_A0_n | 2.04 | +2.04 | +14.91 | +0.67 | -5.12 | NMOS with the gate on A0 (2 of 1.30 um) widened by 1.25 |
| bin_A0_n | 2.72 | -0.94 | +26.27 | +0.35 | +1.42 | NMOS with the gate on A0 (2 of 1.30 um) in fingers of twice the width |
| stage_A0_p | 3.27 | -2.20 | +16.36 | -2.78 | -3.77 | PMOS with the gate on A0 (2 of 2.00 um) widened by 1.25 |
| flavour_A0_p | 7.53 | -14.97 | +13.92 | -6.22 | -2.78 | PMOS with the gate on A0 (2 of 2.00 um) as pfet_01v8 |
| bin_A0_p | 3.94 | +4.26 | +9.03 | +1.54 | -4.91 | PMOS with the gate on A0 (2 of 2.00 um) in fingers of twice the width |
| stage_a_27_47_p | 1.39 | +0.99 | +12.15 | +0.58 | -3.37 | PMOS with the gate on a_27_47 (2 of 2.00 um) widened by 1.25 |
| flavour_a_27_47_p | 1.98 | +0.85 | +11.05 | -1.15 | -4.19 | PMOS with the gate on a_27_47 (2 of 2.00 um) as pfet_01v8 |
| stage_a_27_47_n | 1.90 | +0.97 | +10.16 | -0.24 | -4.97 | NMOS with the gate on a_27_47 (2 of 1.30 um) widened by 1.25 |
| side_S0_A11 | 3.72 | +14.69 | -2.75 | -7.96 | +0.12 | side inputs at S 0, A1 1 |
| ramp_exponential | 8.22 | +7.63 | +22.68 | +8.28 | +2.45 | exponential input edges with the table's 20 to 80 percent time |
| resistance | 26.75 | -21.28 | -16.74 | -33.21 | -27.73 | extracted resistance scaled by 0.01 |
| capacitance | 5.38 | -2.46 | +4.41 | -5.98 | -9.83 | extracted capacitors removed |

## Top frequency

The band of each corner ends at the fastest f_top of the drivers that passed, each measured from 10 to 90 percent of its fastest output edge into the clkbuf_4 of its library and 2 fF.

| corner | driver | rise 10-90 (ps) | fall 10-90 (ps) | f_top (GHz) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 53.60 | 46.36 | 10.78 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 58.26 | 49.89 | 10.02 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 37.23 | 33.48 | 14.94 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 42.20 | 37.18 | 13.45 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 30.64 | 11.52 | 43.39 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 34.88 | 11.89 | 42.06 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 43.04 | 30.94 | 16.16 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 48.57 | 31.69 | 15.78 |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | 291.82 | 72.59 | 6.89 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | 89.38 | 27.04 | 18.49 |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | 99.87 | 27.50 | 18.18 |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 99.53 | 88.04 | 5.68 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 91.65 | 19.77 | 25.29 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 93.13 | 20.31 | 24.62 |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | 134.01 | 57.69 | 8.67 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 135.45 | 58.83 | 8.50 |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | 697.52 | 120.08 | 4.16 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | 708.13 | 123.30 | 4.06 |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | 273.27 | 47.18 | 10.60 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | 262.36 | 47.71 | 10.48 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 43.62 | 38.22 | 13.08 |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 48.49 | 42.77 | 11.69 |
| ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 29.06 | 27.26 | 18.34 |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 33.93 | 31.17 | 16.04 |
| ff_100C_1v95 | sky130_fd_sc_hd__inv_6 | 21.73 | 10.45 | 47.85 |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | 26.23 | 10.40 | 48.06 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | 29.97 | 26.31 | 19.01 |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | 35.90 | 27.02 | 18.50 |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | 227.12 | 64.34 | 7.77 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | 62.36 | 23.55 | 21.23 |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | 75.00 | 24.02 | 20.82 |

## Technology

The metal data that every stage of the run used. R_s is the sheet resistance at the corner's temperature, and σ = 1 / (R_s t). The two LEF columns compare the nominal sheet resistance and the thickness of Magic's technology file with the technology LEF.

| corner | metal | thickness (µm) | height (µm) | R_s (mΩ/sq) | σ (MS/m) | R_s,nom against LEF (%) | thickness against LEF (%) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | met3 | 0.8450 | 2.7861 | 46.194 | 25.6185 | 0.000 | 5.625 |
| tt_025C_1v80 | met4 | 0.8450 | 4.0211 | 46.194 | 25.6185 | 0.000 | 5.625 |
| tt_025C_1v80 | met5 | 1.2600 | 5.3711 | 28.492 | 27.8553 | 1.754 | 5.000 |
| ss_n40C_1v44 | met3 | 0.8450 | 2.7861 | 35.557 | 33.2828 | 0.000 | 5.625 |
| ss_n40C_1v44 | met4 | 0.8450 | 4.0211 | 35.557 | 33.2828 | 0.000 | 5.625 |
| ss_n40C_1v44 | met5 | 1.2600 | 5.3711 | 21.788 | 36.4253 | 1.754 | 5.000 |
| ff_100C_1v95 | met3 | 0.8450 | 2.7861 | 58.087 | 20.3735 | 0.000 | 5.625 |
| ff_100C_1v95 | met4 | 0.8450 | 4.0211 | 58.087 | 20.3735 | 0.000 | 5.625 |
| ff_100C_1v95 | met5 | 1.2600 | 5.3711 | 35.998 | 22.0468 | 1.754 | 5.000 |

Every written ladder and loop model was solved from its file in `models/<corner>/` at DC (ngspice AC at 1 Hz), at 1 mm and at 3.7 mm, against R_s ℓ / w.

| corner | files | ladder, worst DC error (%) | loop model, worst DC error (%) |
|---|---|---|---|
| tt_025C_1v80 | 20 | 6.47e-14 | 5.13e-03 |
| ss_n40C_1v44 | 20 | 7.19e-14 | 3.82e-03 |
| ff_100C_1v95 | 20 | 6.40e-14 | 3.33e-03 |

Each written ladder was also written as a whole wire of 1 mm and of 3.7 mm, in sections by the β(f_top) rule, and read back. The columns give the worst errors over those files.

| corner | whole wires | most sections | section lengths against ℓ (%) | capacitors against C ℓ (%) | DC resistance against R_s ℓ / w (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 20 | 26 | 3.5e-14 | 7.0e-14 | 5.0e-12 |
| ss_n40C_1v44 | 20 | 16 | 3.5e-14 | 3.2e-14 | 2.0e-12 |
| ff_100C_1v95 | 20 | 30 | 4.7e-14 | 5.4e-14 | 1.1e-11 |

## Ladders

The branch count of a ladder is m · N, one branch for each layer of each width cell of the folded half. The tuning error is the chosen candidate's worst R or L error over the tuning set, which picks the fewest branches within 1 percent. The peer columns give the worst held-out errors of the 1-D exponential peer against the same reference.

### tt_025C_1v80

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.11 | -0.02 | -0.36 | -7.33 | 0.09 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -1.09 | +0.07 | -11.09 | -10.40 | 0.96 | 4 | 4 | 16 | 1.0309 | 1.0000 | 110 / 224 | 0.068 | written |
| met3_w10 | +0.88 | +0.53 | -29.20 | -11.21 | 0.85 | 3 | 4 | 12 | 3.9941 | 1.0000 | 126 / 248 | 0.278 | written |
| met4_w0p3 | -0.10 | -0.02 | -0.35 | -6.59 | 0.09 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -1.09 | +0.06 | -11.00 | -9.06 | 0.95 | 4 | 4 | 16 | 1.0309 | 1.0000 | 110 / 224 | 0.067 | written |
| met4_w10 | -0.59 | -0.20 | -30.51 | -9.88 | 0.51 | 4 | 4 | 16 | 2.3088 | 1.0000 | 126 / 248 | 0.260 | written |
| met5_w1p6 | -1.04 | +0.07 | -5.63 | -8.80 | 0.93 | 5 | 6 | 30 | 1.0000 | 1.0000 | 126 / 260 | 0.101 | written |
| met5_w2 | -0.92 | +0.10 | -8.26 | -9.02 | 0.87 | 3 | 10 | 30 | 1.4022 | 1.0000 | 108 / 234 | 0.117 | written |
| met5_w10 | -0.79 | -0.15 | -31.82 | -10.32 | 0.66 | 4 | 4 | 16 | 2.3497 | 1.7522 | 108 / 260 | 0.404 | written |
| met5_w3p2 | -0.71 | +0.18 | -16.39 | -9.52 | 0.71 | 3 | 6 | 18 | 1.9979 | 1.0000 | 120 / 238 | 0.142 | written |

### ss_n40C_1v44

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.06 | -0.02 | -0.21 | -7.33 | 0.06 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -0.87 | +0.06 | -7.14 | -10.40 | 0.86 | 3 | 4 | 12 | 1.2017 | 1.0000 | 110 / 224 | 0.047 | written |
| met3_w10 | +0.61 | +0.47 | -23.88 | -11.21 | 0.65 | 3 | 4 | 12 | 3.6809 | 1.0000 | 126 / 248 | 0.197 | written |
| met4_w0p3 | -0.06 | -0.02 | -0.20 | -6.59 | 0.06 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -0.87 | +0.06 | -7.09 | -9.06 | 0.86 | 3 | 4 | 12 | 1.2017 | 1.0000 | 110 / 224 | 0.047 | written |
| met4_w10 | +0.98 | +0.49 | -25.53 | -9.88 | 0.99 | 3 | 4 | 12 | 3.6809 | 1.0000 | 126 / 248 | 0.183 | written |
| met5_w1p6 | -0.88 | +0.05 | -5.80 | -8.80 | 0.87 | 4 | 6 | 24 | 1.0000 | 1.0000 | 126 / 260 | 0.076 | written |
| met5_w2 | -0.87 | +0.06 | -8.55 | -9.02 | 0.86 | 5 | 6 | 30 | 1.0000 | 1.0000 | 108 / 234 | 0.098 | written |
| met5_w10 | -0.79 | -0.14 | -32.14 | -10.32 | 0.78 | 4 | 4 | 16 | 2.2191 | 1.4029 | 108 / 260 | 0.317 | written |
| met5_w3p2 | -0.76 | +0.16 | -16.80 | -9.52 | 0.76 | 3 | 6 | 18 | 1.8136 | 1.0000 | 120 / 238 | 0.117 | written |

### ff_100C_1v95

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.08 | -0.02 | -0.28 | -7.33 | 0.06 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -1.03 | +0.09 | -9.13 | -10.40 | 0.78 | 3 | 4 | 12 | 1.2839 | 1.0000 | 110 / 224 | 0.058 | written |
| met3_w10 | +0.76 | +0.50 | -26.71 | -11.21 | 0.76 | 3 | 4 | 12 | 3.8487 | 1.0000 | 126 / 248 | 0.238 | written |
| met4_w0p3 | -0.08 | -0.02 | -0.27 | -6.59 | 0.06 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -1.03 | +0.08 | -9.06 | -9.06 | 0.78 | 3 | 4 | 12 | 1.2839 | 1.0000 | 110 / 224 | 0.058 | written |
| met4_w10 | -0.49 | -0.23 | -28.18 | -9.88 | 0.36 | 4 | 4 | 16 | 2.2480 | 1.0000 | 126 / 248 | 0.221 | written |
| met5_w1p6 | -1.08 | +0.07 | -5.63 | -8.80 | 0.82 | 4 | 6 | 24 | 1.0000 | 1.0000 | 126 / 260 | 0.089 | written |
| met5_w2 | -1.07 | +0.09 | -8.22 | -9.02 | 0.89 | 3 | 8 | 24 | 1.3277 | 1.0000 | 108 / 234 | 0.109 | written |
| met5_w10 | -0.78 | -0.15 | -31.74 | -10.32 | 0.54 | 4 | 4 | 16 | 2.2857 | 1.5770 | 108 / 260 | 0.359 | written |
| met5_w3p2 | -0.73 | +0.17 | -16.31 | -9.52 | 0.72 | 3 | 6 | 18 | 1.9072 | 1.0000 | 120 / 238 | 0.129 | written |

## Loop models

Each wire's loop model is fitted to its filament reference on the tuning set, with the fewest loops whose tuning error is within 1 percent. A model that is not passive is not written.

### tt_025C_1v80

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.08 | -0.02 | 0.053 | 4 | 0.9361 | written |
| met3_w10 | 2 | +0.28 | -0.05 | 0.216 | 8 | 0.9534 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.08 | -0.02 | 0.054 | 4 | 0.9445 | written |
| met4_w10 | 2 | +0.29 | -0.05 | 0.236 | 8 | 0.9567 | written |
| met5_w1p6 | 1 | +0.08 | -0.02 | 0.055 | 4 | 0.9384 | written |
| met5_w2 | 1 | +0.14 | -0.04 | 0.117 | 5 | 0.9388 | written |
| met5_w10 | 2 | -0.46 | -0.11 | 0.446 | 9 | 0.9528 | written |
| met5_w3p2 | 1 | -0.67 | -0.23 | 0.255 | 7 | 0.9402 | written |

### ss_n40C_1v44

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.03 | -0.01 | 0.028 | 4 | 0.9363 | written |
| met3_w10 | 2 | +0.16 | -0.01 | 0.149 | 7 | 0.9536 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.03 | -0.01 | 0.029 | 4 | 0.9446 | written |
| met4_w10 | 2 | +0.17 | -0.02 | 0.168 | 7 | 0.9578 | written |
| met5_w1p6 | 1 | +0.03 | -0.00 | 0.032 | 4 | 0.9386 | written |
| met5_w2 | 1 | +0.08 | -0.02 | 0.078 | 4 | 0.9391 | written |
| met5_w10 | 2 | +0.36 | -0.05 | 0.355 | 8 | 0.9540 | written |
| met5_w3p2 | 1 | -0.17 | -0.12 | 0.170 | 6 | 0.9409 | written |

### ff_100C_1v95

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.07 | -0.02 | 0.026 | 4 | 0.9363 | written |
| met3_w10 | 2 | +0.30 | -0.05 | 0.139 | 7 | 0.9536 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.07 | -0.02 | 0.026 | 4 | 0.9447 | written |
| met4_w10 | 2 | +0.30 | -0.05 | 0.158 | 7 | 0.9580 | written |
| met5_w1p6 | 1 | +0.07 | -0.01 | 0.028 | 4 | 0.9387 | written |
| met5_w2 | 1 | +0.13 | -0.04 | 0.071 | 4 | 0.9392 | written |
| met5_w10 | 2 | +0.31 | -0.12 | 0.349 | 8 | 0.9543 | written |
| met5_w3p2 | 1 | -0.41 | -0.21 | 0.156 | 6 | 0.9410 | written |

## Candidates

0 ladder candidates failed their Cholesky check and 24 loop counts gave no settled, passive fit. Both lists, and the held-out errors of every ladder candidate, are in `work/20261221/candidates.md`, which stays in the work folder.

## Error histograms

The R and L errors of the chosen ladder, of the exponential peer and of the loop model at every held-out frequency of every wire of a metal, over all corners, in bins of 1 percent, from the runs that chose them (one metre for the ladder, the per-metre netlist for the loop model). A bin holds its lower edge. The peer is reported beside the ladder and is never gated.

#### met3

420 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 0 | 0 | 0 | 0 |
| -30 to -29 | 0 | 0 | 1 | 0 | 0 | 0 |
| -29 to -28 | 0 | 0 | 0 | 0 | 0 | 0 |
| -28 to -27 | 0 | 0 | 0 | 0 | 0 | 0 |
| -27 to -26 | 0 | 0 | 1 | 0 | 0 | 0 |
| -26 to -25 | 0 | 0 | 2 | 0 | 0 | 0 |
| -25 to -24 | 0 | 0 | 0 | 0 | 0 | 0 |
| -24 to -23 | 0 | 0 | 1 | 0 | 0 | 0 |
| -23 to -22 | 0 | 0 | 0 | 0 | 0 | 0 |
| -22 to -21 | 0 | 0 | 3 | 0 | 0 | 0 |
| -21 to -20 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -19 | 0 | 0 | 0 | 0 | 0 | 0 |
| -19 to -18 | 0 | 0 | 0 | 0 | 0 | 0 |
| -18 to -17 | 0 | 0 | 3 | 0 | 0 | 0 |
| -17 to -16 | 0 | 0 | 0 | 0 | 0 | 0 |
| -16 to -15 | 0 | 0 | 0 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 3 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 0 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 0 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 4 | 102 | 0 | 0 |
| -11 to -10 | 0 | 0 | 0 | 147 | 0 | 0 |
| -10 to -9 | 0 | 0 | 2 | 14 | 0 | 0 |
| -9 to -8 | 0 | 0 | 4 | 6 | 0 | 0 |
| -8 to -7 | 0 | 0 | 1 | 146 | 0 | 0 |
| -7 to -6 | 0 | 0 | 3 | 5 | 0 | 0 |
| -6 to -5 | 0 | 0 | 4 | 0 | 0 | 0 |
| -5 to -4 | 0 | 0 | 2 | 0 | 0 | 0 |
| -4 to -3 | 0 | 0 | 6 | 0 | 0 | 0 |
| -3 to -2 | 0 | 0 | 6 | 0 | 0 | 0 |
| -2 to -1 | 2 | 0 | 9 | 0 | 0 | 0 |
| -1 to 0 | 400 | 266 | 365 | 0 | 95 | 363 |
| 0 to 1 | 18 | 154 | 0 | 0 | 325 | 57 |
| 30 and above | 0 | 0 | 0 | 0 | 0 | 0 |

#### met4

420 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 1 | 0 | 0 | 0 |
| -29 to -28 | 0 | 0 | 1 | 0 | 0 | 0 |
| -28 to -27 | 0 | 0 | 0 | 0 | 0 | 0 |
| -27 to -26 | 0 | 0 | 2 | 0 | 0 | 0 |
| -26 to -25 | 0 | 0 | 1 | 0 | 0 | 0 |
| -25 to -24 | 0 | 0 | 0 | 0 | 0 | 0 |
| -24 to -23 | 0 | 0 | 1 | 0 | 0 | 0 |
| -23 to -22 | 0 | 0 | 2 | 0 | 0 | 0 |
| -22 to -21 | 0 | 0 | 0 | 0 | 0 | 0 |
| -21 to -20 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -19 | 0 | 0 | 3 | 0 | 0 | 0 |
| -19 to -18 | 0 | 0 | 0 | 0 | 0 | 0 |
| -18 to -17 | 0 | 0 | 0 | 0 | 0 | 0 |
| -17 to -16 | 0 | 0 | 3 | 0 | 0 | 0 |
| -16 to -15 | 0 | 0 | 0 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 0 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 3 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 0 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 1 | 0 | 0 | 0 |
| -11 to -10 | 0 | 0 | 3 | 0 | 0 | 0 |
| -10 to -9 | 0 | 0 | 1 | 233 | 0 | 0 |
| -9 to -8 | 0 | 0 | 3 | 27 | 0 | 0 |
| -8 to -7 | 0 | 0 | 3 | 6 | 0 | 0 |
| -7 to -6 | 0 | 0 | 1 | 146 | 0 | 0 |
| -6 to -5 | 0 | 0 | 5 | 8 | 0 | 0 |
| -5 to -4 | 0 | 0 | 3 | 0 | 0 | 0 |
| -4 to -3 | 0 | 0 | 3 | 0 | 0 | 0 |
| -3 to -2 | 0 | 0 | 7 | 0 | 0 | 0 |
| -2 to -1 | 2 | 0 | 9 | 0 | 0 | 0 |
| -1 to 0 | 412 | 360 | 364 | 0 | 99 | 362 |
| 0 to 1 | 6 | 60 | 0 | 0 | 321 | 58 |
| 30 and above | 0 | 0 | 0 | 0 | 0 | 0 |

#### met5

560 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 6 | 0 | 0 | 0 |
| -30 to -29 | 0 | 0 | 1 | 0 | 0 | 0 |
| -29 to -28 | 0 | 0 | 4 | 0 | 0 | 0 |
| -28 to -27 | 0 | 0 | 3 | 0 | 0 | 0 |
| -27 to -26 | 0 | 0 | 0 | 0 | 0 | 0 |
| -26 to -25 | 0 | 0 | 0 | 0 | 0 | 0 |
| -25 to -24 | 0 | 0 | 0 | 0 | 0 | 0 |
| -24 to -23 | 0 | 0 | 3 | 0 | 0 | 0 |
| -23 to -22 | 0 | 0 | 0 | 0 | 0 | 0 |
| -22 to -21 | 0 | 0 | 0 | 0 | 0 | 0 |
| -21 to -20 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -19 | 0 | 0 | 3 | 0 | 0 | 0 |
| -19 to -18 | 0 | 0 | 0 | 0 | 0 | 0 |
| -18 to -17 | 0 | 0 | 0 | 0 | 0 | 0 |
| -17 to -16 | 0 | 0 | 6 | 0 | 0 | 0 |
| -16 to -15 | 0 | 0 | 8 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 0 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 0 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 5 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 1 | 0 | 0 | 0 |
| -11 to -10 | 0 | 0 | 0 | 99 | 0 | 0 |
| -10 to -9 | 0 | 0 | 4 | 243 | 0 | 0 |
| -9 to -8 | 0 | 0 | 8 | 171 | 0 | 0 |
| -8 to -7 | 0 | 0 | 6 | 18 | 0 | 0 |
| -7 to -6 | 0 | 0 | 3 | 16 | 0 | 0 |
| -6 to -5 | 0 | 0 | 17 | 5 | 0 | 0 |
| -5 to -4 | 0 | 0 | 3 | 4 | 0 | 0 |
| -4 to -3 | 0 | 0 | 11 | 4 | 0 | 0 |
| -3 to -2 | 0 | 0 | 12 | 0 | 0 | 0 |
| -2 to -1 | 4 | 0 | 18 | 0 | 0 | 0 |
| -1 to 0 | 553 | 380 | 438 | 0 | 156 | 474 |
| 0 to 1 | 3 | 180 | 0 | 0 | 404 | 86 |
| 30 and above | 0 | 0 | 0 | 0 | 0 | 0 |

## Table I

The loops of Table I were written by the K writer, solved by ngspice AC from 1 MHz to 100 GHz and refitted with common poles in 2 Sanathanan-Koerner iterations. The worst parameter error is -9.32e-13 percent (M_1s,3). The refitted model's smallest Cholesky pivot is 0.3776 of its largest diagonal entry (0.3776 for the table itself), and its worst held-out error of the self impedances is 7.55e-13 percent. The mutual impedance's residues differ from the products of the loop mutuals taken from the self impedances by at most 1.87e-14 of their size. The ngspice log holds 0 lines that find the written inductance matrix not positive definite.

| parameter | Table I (SI per metre) | recovered | error (%) |
|---|---|---|---|
| L_1,0 | 1.314e-06 | 1.314e-06 | -7.09e-13 |
| L_2,0 | 1.458e-06 | 1.458e-06 | -6.97e-13 |
| L_s,1 | 1e-06 | 1e-06 | chosen |
| L_s,2 | 1e-06 | 1e-06 | chosen |
| L_s,3 | 1e-06 | 1e-06 | chosen |
| M_12 | 1.092e-06 | 1.092e-06 | -1.94e-13 |
| M_1s,1 | 4.806e-07 | 4.806e-07 | -6.61e-14 |
| M_1s,2 | 4.398e-07 | 4.398e-07 | +1.93e-13 |
| M_1s,3 | 4.998e-07 | 4.998e-07 | -9.32e-13 |
| M_2s,1 | 4.802e-07 | 4.802e-07 | +2.20e-14 |
| M_2s,2 | 4.396e-07 | 4.396e-07 | -2.53e-13 |
| M_2s,3 | 4.997e-07 | 4.997e-07 | -6.36e-13 |
| R_1,0 | 7063 | 7063 | +3.86e-14 |
| R_2,0 | 28250 | 28250 | +1.29e-14 |
| R_s,1 | 73390 | 73390 | +5.16e-13 |
| R_s,2 | 8939 | 8939 | -4.07e-14 |
| R_s,3 | 1153 | 1153 | -7.30e-13 |

## Slab

The layered form of a plane 30 um thick, 30 mm wide and 1 um over the ground plane, at the conductivity of met5 at tt_025C_1v80 (2.786e+07 S/m), has 24 branches with the layers growing by 1.4840 toward the middle. It is written by the ladders' writer and solved from its file at 1 mm and 3.7 mm. Against the exact one-sided slab up to 4.042 GHz, where the skin depth is a twentieth of the thickness, its worst held-out errors are R -1.29 percent at 4.042e+09 Hz and L +1.27 percent at 4.042e+09 Hz.

## Trunk sections

A trunk is cut into sections no longer than 2π / (20 β), with β = Im sqrt((R + jωL) · jωC) from the reference's R and L at f_top and C = CPERSQDIST · w + 2 · EDGECAPACITANCE. The counts are for the trunk lengths of the specification. A trunk that needs more than 40 sections is listed and not run.

### tt_025C_1v80

| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) | 0.75 mm | 1.5 mm | 3 mm | 5 mm |
|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | 154.54 | 175.49 | 85.69 | 2.1865 | 143.7 | 6 | 11 | 21 | 35 |
| met3_w2 | 25.98 | 125.15 | 106.72 | 1.9183 | 163.8 | 5 | 10 | 19 | 31 |
| met3_w10 | 6.53 | 57.76 | 205.71 | 1.8026 | 174.3 | 5 | 9 | 18 | 29 |
| met4_w0p3 | 154.53 | 193.28 | 75.88 | 2.1350 | 147.1 | 6 | 11 | 21 | 34 |
| met4_w2 | 25.95 | 142.74 | 90.18 | 1.8809 | 167.0 | 5 | 9 | 18 | 30 |
| met4_w10 | 6.65 | 71.61 | 157.51 | 1.7553 | 179.0 | 5 | 9 | 17 | 28 |
| met5_w1p6 | 21.29 | 158.46 | 87.82 | 1.9520 | 160.9 | 5 | 10 | 19 | 32 |
| met5_w2 | 18.19 | 150.66 | 90.34 | 1.9297 | 162.8 | 5 | 10 | 19 | 31 |
| met5_w10 | 5.25 | 82.49 | 140.91 | 1.7809 | 176.4 | 5 | 9 | 18 | 29 |
| met5_w3p2 | 13.05 | 131.95 | 97.93 | 1.8791 | 167.2 | 5 | 9 | 18 | 30 |

### ss_n40C_1v44

| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) | 0.75 mm | 1.5 mm | 3 mm | 5 mm |
|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | 118.77 | 102.32 | 85.69 | 1.3281 | 236.5 | 4 | 7 | 13 | 22 |
| met3_w2 | 19.15 | 73.22 | 106.72 | 1.1237 | 279.6 | 3 | 6 | 11 | 18 |
| met3_w10 | 4.67 | 33.89 | 205.71 | 1.0550 | 297.8 | 3 | 6 | 11 | 17 |
| met4_w0p3 | 118.76 | 112.68 | 75.88 | 1.2909 | 243.4 | 4 | 7 | 13 | 21 |
| met4_w2 | 19.13 | 83.47 | 90.18 | 1.1008 | 285.4 | 3 | 6 | 11 | 18 |
| met4_w10 | 4.77 | 41.97 | 157.51 | 1.0266 | 306.0 | 3 | 5 | 10 | 17 |
| met5_w1p6 | 15.27 | 92.69 | 87.82 | 1.1411 | 275.3 | 3 | 6 | 11 | 19 |
| met5_w2 | 12.84 | 88.25 | 90.34 | 1.1286 | 278.4 | 3 | 6 | 11 | 18 |
| met5_w10 | 3.62 | 48.34 | 140.91 | 1.0412 | 301.7 | 3 | 5 | 10 | 17 |
| met5_w3p2 | 9.10 | 77.44 | 97.93 | 1.0996 | 285.7 | 3 | 6 | 11 | 18 |

### ff_100C_1v95

| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) | 0.75 mm | 1.5 mm | 3 mm | 5 mm |
|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | 194.17 | 194.41 | 85.69 | 2.4637 | 127.5 | 6 | 12 | 24 | 40 |
| met3_w2 | 31.96 | 138.88 | 106.72 | 2.1294 | 147.5 | 6 | 11 | 21 | 34 |
| met3_w10 | 7.93 | 64.17 | 205.71 | 2.0003 | 157.1 | 5 | 10 | 20 | 32 |
| met4_w0p3 | 194.15 | 214.11 | 75.88 | 2.4009 | 130.9 | 6 | 12 | 23 | 39 |
| met4_w2 | 31.94 | 158.37 | 90.18 | 2.0871 | 150.5 | 5 | 10 | 20 | 34 |
| met4_w10 | 8.09 | 79.52 | 157.51 | 1.9473 | 161.3 | 5 | 10 | 19 | 31 |
| met5_w1p6 | 26.01 | 175.85 | 87.82 | 2.1653 | 145.1 | 6 | 11 | 21 | 35 |
| met5_w2 | 22.05 | 167.31 | 90.34 | 2.1410 | 146.7 | 6 | 11 | 21 | 35 |
| met5_w10 | 6.30 | 91.61 | 140.91 | 1.9755 | 159.0 | 5 | 10 | 19 | 32 |
| met5_w3p2 | 15.74 | 146.65 | 97.93 | 2.0854 | 150.6 | 5 | 10 | 20 | 34 |

## Trunks

Each trunk is driven at its near end by a driver that passed the kit comparison at the corner and has no miss row, and it ends at the input of a receiver, both extracted with R and C and on the kit's models as in the drivers bench. Both libraries take one physical input ramp of 166.7 ps, 100 ps from 20 to 80 percent. The wire is cut into sections by the β rule at the driver's own f_top, and the ladder as written in `models/<corner>/`, the transient filament mesh and the RC wire of DC resistance alone run in one deck, every length in one ngspice session. Delays run from the driver's input at 50 percent to the receiver's input at 50 percent, and slews are the receiver input's 20 to 80 percent time without derate, in ps. Each cell gives the rise and then the fall of the receiver's input. hdll's table slew is its slew divided by its derate. The ratio is the larger of the delay and slew ratios, |ladder - filament| / max(5 % of filament, 2 ps), over both edges.

### Receivers

The receiver is the clkbuf_4 of the driver's library where that cell has no miss row at the corner, and the inv_6 of the library elsewhere. Its input capacitance is taken by charge over swing, a 100 ps ramp held 4 ns, beside its Liberty's pin capacitance.

| corner | receiver | rise (fF) | fall (fF) | Liberty (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 2.431 | 2.431 | 2.106 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 2.511 | 2.511 | 2.129 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 14.022 | 14.027 | 11.518 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 14.331 | 14.332 | 11.646 |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 2.497 | 2.496 | 2.232 |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 2.591 | 2.591 | 2.274 |

### Worst ratios

The last ratio column holds the RC wire to the filament wire by the same bound, the larger of its delay and slew ratios. It shows how much of the trunks' agreement the wire's inductance decides.

| corner | driver | rows | worst delay ratio | worst slew ratio | RC wire, worst ratio | over 40 sections, not run | failed |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 80 | 0.0001 (met4_w10, 1.5 mm, rise) | 0.0004 (met5_w10, 3 mm, rise) | 0.2439 (met4_w0p3, 3 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 80 | 0.0001 (met4_w10, 0.75 mm, fall) | 0.0002 (met5_w1p6, 0.75 mm, fall) | 0.0258 (met4_w0p3, 1.5 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | 80 | 0.0005 (met3_w2, 0.75 mm, fall) | 0.0006 (met4_w2, 0.75 mm, fall) | 0.0273 (met4_w0p3, 0.75 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 80 | 0.0002 (met4_w0p3, 0.75 mm, rise) | 0.0004 (met3_w10, 5 mm, fall) | 0.1833 (met4_w0p3, 1.5 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 80 | 0.0004 (met3_w2, 0.75 mm, fall) | 0.0005 (met4_w10, 1.5 mm, rise) | 0.0297 (met4_w0p3, 0.75 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 80 | 0.0001 (met5_w1p6, 0.75 mm, rise) | 0.0005 (met5_w1p6, 3 mm, rise) | 0.2234 (met4_w0p3, 3 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 80 | 0.0000 (met3_w2, 0.75 mm, fall) | 0.0001 (met3_w2, 0.75 mm, fall) | 0.0259 (met4_w0p3, 1.5 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | 80 | 0.0005 (met3_w2, 0.75 mm, fall) | 0.0004 (met4_w2, 0.75 mm, fall) | 0.0304 (met5_w1p6, 0.75 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 80 | 0.0002 (met5_w3p2, 1.5 mm, fall) | 0.0004 (met3_w10, 5 mm, fall) | 0.1880 (met4_w0p3, 1.5 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | 80 | 0.0004 (met5_w2, 0.75 mm, fall) | 0.0008 (met5_w1p6, 1.5 mm, fall) | 0.0053 (met4_w0p3, 5 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 80 | 0.0004 (met3_w10, 0.75 mm, fall) | 0.0004 (met4_w2, 0.75 mm, rise) | 0.0293 (met4_w0p3, 0.75 mm, fall) | none | none |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_2 | 0 | not run, listed or missed at this corner | - | - | - | - |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 80 | 0.0000 (met5_w1p6, 5 mm, rise) | 0.0004 (met5_w1p6, 0.75 mm, rise) | 0.0770 (met4_w0p3, 5 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | 80 | 0.0000 (met5_w10, 0.75 mm, fall) | 0.0002 (met5_w1p6, 0.75 mm, fall) | 0.0057 (met4_w2, 0.75 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 80 | 0.0001 (met4_w0p3, 0.75 mm, fall) | 0.0004 (met4_w10, 5 mm, fall) | 0.0603 (met5_w2, 3 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | 80 | 0.0000 (met4_w10, 0.75 mm, fall) | 0.0002 (met5_w2, 0.75 mm, fall) | 0.0008 (met4_w0p3, 5 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | 80 | 0.0002 (met4_w2, 0.75 mm, fall) | 0.0006 (met5_w1p6, 0.75 mm, fall) | 0.0037 (met5_w3p2, 0.75 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | 80 | 0.0001 (met4_w10, 0.75 mm, fall) | 0.0002 (met3_w10, 0.75 mm, fall) | 0.0053 (met4_w2, 0.75 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 80 | 0.0001 (met4_w2, 0.75 mm, fall) | 0.0004 (met4_w10, 5 mm, fall) | 0.0620 (met5_w2, 3 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | 80 | 0.0000 (met5_w10, 0.75 mm, fall) | 0.0002 (met5_w1p6, 0.75 mm, fall) | 0.0009 (met5_w1p6, 0.75 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 80 | 0.0002 (met4_w2, 0.75 mm, fall) | 0.0008 (met3_w2, 0.75 mm, fall) | 0.0034 (met4_w2, 0.75 mm, fall) | none | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__clkbuf_4 | 0 | not run, listed or missed at this corner | - | - | - | - |
| ss_n40C_1v44 | sky130_fd_sc_hdll__clkbuf_4 | 0 | not run, listed or missed at this corner | - | - | - | - |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | 0 | not run, listed or missed at this corner | - | - | - | - |
| ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 80 | 0.0002 (met5_w10, 5 mm, fall) | 0.0004 (met3_w10, 5 mm, fall) | 0.3061 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 80 | 0.0001 (met5_w1p6, 0.75 mm, rise) | 0.0001 (met5_w2, 1.5 mm, rise) | 0.0373 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | 80 | 0.0002 (met4_w10, 0.75 mm, rise) | 0.0006 (met4_w2, 0.75 mm, fall) | 0.0382 (met4_w0p3, 0.75 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hd__inv_6 | 80 | 0.0003 (met5_w3p2, 3 mm, fall) | 0.0003 (met3_w0p3, 0.75 mm, fall) | 0.2234 (met4_w0p3, 3 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | 80 | 0.0004 (met4_w2, 1.5 mm, fall) | 0.0005 (met4_w10, 0.75 mm, rise) | 0.0485 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 80 | 0.0002 (met4_w10, 3 mm, fall) | 0.0004 (met3_w10, 5 mm, fall) | 0.2835 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 80 | 0.0001 (met3_w2, 0.75 mm, fall) | 0.0003 (met4_w2, 0.75 mm, fall) | 0.0380 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | 80 | 0.0002 (met4_w10, 1.5 mm, fall) | 0.0006 (met4_w2, 0.75 mm, fall) | 0.0388 (met4_w0p3, 0.75 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | 80 | 0.0003 (met5_w3p2, 3 mm, fall) | 0.0002 (met5_w3p2, 5 mm, fall) | 0.2204 (met4_w0p3, 3 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | 80 | 0.0005 (met5_w2, 0.75 mm, fall) | 0.0003 (met5_w10, 1.5 mm, fall) | 0.0083 (met4_w2, 0.75 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | 80 | 0.0005 (met4_w2, 0.75 mm, fall) | 0.0003 (met3_w2, 1.5 mm, rise) | 0.0479 (met4_w0p3, 1.5 mm, fall) | none | none |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_2 | 0 | not run, listed or missed at this corner | - | - | - | - |

### Transient meshes

The transient mesh of each trunk is the coarsest folded mesh whose R and L lie within 1 percent of the accepted reference mesh up to its driver's f_top. Each row gives the range over the drivers of a wire.

| corner | wire | reference branches | f_top (GHz) | transient branches | worst mesh error (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | met3_w0p3 | 120 | 6.89 to 43.39 | 2 to 2 | 0.348 |
| tt_025C_1v80 | met3_w10 | 126 | 6.89 to 43.39 | 6 to 56 | 0.984 |
| tt_025C_1v80 | met3_w2 | 110 | 6.89 to 43.39 | 2 to 16 | 0.887 |
| tt_025C_1v80 | met4_w0p3 | 120 | 6.89 to 43.39 | 2 to 2 | 0.345 |
| tt_025C_1v80 | met4_w10 | 126 | 6.89 to 43.39 | 6 to 56 | 0.993 |
| tt_025C_1v80 | met4_w2 | 110 | 6.89 to 43.39 | 2 to 16 | 0.882 |
| tt_025C_1v80 | met5_w10 | 108 | 6.89 to 43.39 | 10 to 84 | 0.920 |
| tt_025C_1v80 | met5_w1p6 | 126 | 6.89 to 43.39 | 2 to 24 | 0.943 |
| tt_025C_1v80 | met5_w2 | 108 | 6.89 to 43.39 | 2 to 24 | 0.961 |
| tt_025C_1v80 | met5_w3p2 | 120 | 6.89 to 43.39 | 4 to 36 | 0.946 |
| ss_n40C_1v44 | met3_w0p3 | 120 | 4.06 to 25.29 | 2 to 2 | 0.201 |
| ss_n40C_1v44 | met3_w10 | 126 | 4.06 to 25.29 | 4 to 56 | 0.982 |
| ss_n40C_1v44 | met3_w2 | 110 | 4.06 to 25.29 | 2 to 16 | 0.949 |
| ss_n40C_1v44 | met4_w0p3 | 120 | 4.06 to 25.29 | 2 to 2 | 0.199 |
| ss_n40C_1v44 | met4_w10 | 126 | 4.06 to 25.29 | 4 to 56 | 0.932 |
| ss_n40C_1v44 | met4_w2 | 110 | 4.06 to 25.29 | 2 to 16 | 0.959 |
| ss_n40C_1v44 | met5_w10 | 108 | 4.06 to 25.29 | 8 to 48 | 0.967 |
| ss_n40C_1v44 | met5_w1p6 | 126 | 4.06 to 25.29 | 2 to 18 | 0.924 |
| ss_n40C_1v44 | met5_w2 | 108 | 4.06 to 25.29 | 2 to 24 | 0.738 |
| ss_n40C_1v44 | met5_w3p2 | 120 | 4.06 to 25.29 | 4 to 36 | 0.906 |
| ff_100C_1v95 | met3_w0p3 | 120 | 7.77 to 48.06 | 2 to 2 | 0.271 |
| ff_100C_1v95 | met3_w10 | 126 | 7.77 to 48.06 | 4 to 56 | 0.979 |
| ff_100C_1v95 | met3_w2 | 110 | 7.77 to 48.06 | 2 to 16 | 0.813 |
| ff_100C_1v95 | met4_w0p3 | 120 | 7.77 to 48.06 | 2 to 2 | 0.268 |
| ff_100C_1v95 | met4_w10 | 126 | 7.77 to 48.06 | 6 to 56 | 0.991 |
| ff_100C_1v95 | met4_w2 | 110 | 7.77 to 48.06 | 2 to 16 | 0.822 |
| ff_100C_1v95 | met5_w10 | 108 | 7.77 to 48.06 | 8 to 84 | 0.975 |
| ff_100C_1v95 | met5_w1p6 | 126 | 7.77 to 48.06 | 2 to 24 | 0.805 |
| ff_100C_1v95 | met5_w2 | 108 | 7.77 to 48.06 | 2 to 24 | 0.890 |
| ff_100C_1v95 | met5_w3p2 | 120 | 7.77 to 48.06 | 4 to 36 | 0.867 |

### Speed

Wall time of the ladder trunk against the trunk of the reference mesh itself, each alone in an ngspice session with both edges, driven by the fastest driver of the corner. This is a benchmark of one run, not a timed test.

| corner | driver | wire | length (mm) | sections | ladder branches | reference branches | ladder (s) | reference (s) | reference over ladder |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met5_w3p2 | 1.5 | 9 | 18 | 120 | 1.2 | 58.7 | 47.7 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w3p2 | 1.5 | 6 | 18 | 120 | 1.9 | 92.3 | 49.0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | met5_w3p2 | 1.5 | 10 | 18 | 120 | 1.2 | 50.8 | 43.6 |

### hd against hdll at tt_025C_1v80

| driver | wire | length (mm) | hd receiver | hd sections | hd delay | hd slew | hd RC delay | hd ratio | hdll receiver | hdll sections | hdll delay | hdll slew | hdll table slew | hdll RC delay | hdll ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 168.2 / 181.5 | 111.7 / 60.2 | 168.2 / 181.4 | 0.0000 | clkbuf_4 | 3 | 181.7 / 198.1 | 124.5 / 64.0 | 166.0 / 85.4 | 181.7 / 198.1 | 0.0000 |
| buf_8 | met3_w0p3 | 1.5 | clkbuf_4 | 5 | 237.5 / 218.3 | 207.7 / 100.3 | 237.6 / 218.2 | 0.0001 | clkbuf_4 | 5 | 258.5 / 236.6 | 230.2 / 105.7 | 306.9 / 141.0 | 258.5 / 236.5 | 0.0001 |
| buf_8 | met3_w0p3 | 3 | clkbuf_4 | 10 | 385.2 / 296.2 | 412.8 / 197.5 | 385.3 / 296.3 | 0.0000 | clkbuf_4 | 9 | 420.6 / 317.1 | 453.7 / 205.8 | 604.9 / 274.4 | 420.7 / 317.2 | 0.0000 |
| buf_8 | met3_w0p3 | 5 | clkbuf_4 | 16 | 604.8 / 422.6 | 715.9 / 370.2 | 605.0 / 423.1 | 0.0000 | clkbuf_4 | 15 | 658.4 / 446.4 | 780.0 / 381.9 | 1040.0 / 509.2 | 658.6 / 446.9 | 0.0000 |
| buf_8 | met3_w10 | 0.75 | clkbuf_4 | 2 | 255.7 / 222.4 | 237.3 / 109.0 | 255.7 / 222.4 | 0.0001 | clkbuf_4 | 2 | 279.8 / 241.2 | 263.9 / 115.0 | 351.9 / 153.4 | 279.9 / 241.2 | 0.0001 |
| buf_8 | met3_w10 | 1.5 | clkbuf_4 | 4 | 407.4 / 290.0 | 456.0 / 197.2 | 407.4 / 290.0 | 0.0001 | clkbuf_4 | 3 | 449.7 / 311.7 | 505.7 / 206.6 | 674.2 / 275.5 | 449.7 / 311.7 | 0.0001 |
| buf_8 | met3_w10 | 3 | clkbuf_4 | 7 | 710.6 / 423.0 | 893.8 / 378.6 | 710.7 / 423.0 | 0.0001 | clkbuf_4 | 6 | 789.1 / 449.8 | 989.6 / 395.2 | 1319.5 / 526.9 | 789.1 / 449.8 | 0.0002 |
| buf_8 | met3_w10 | 5 | clkbuf_4 | 11 | 1116.1 / 601.2 | 1478.9 / 624.1 | 1116.2 / 601.2 | 0.0001 | clkbuf_4 | 10 | 1242.7 / 634.5 | 1636.1 / 650.4 | 2181.4 / 867.2 | 1242.8 / 634.6 | 0.0002 |
| buf_8 | met3_w2 | 0.75 | clkbuf_4 | 2 | 182.3 / 187.7 | 132.5 / 67.8 | 182.4 / 187.7 | 0.0001 | clkbuf_4 | 2 | 197.7 / 204.8 | 147.9 / 72.1 | 197.2 / 96.2 | 197.8 / 204.8 | 0.0002 |
| buf_8 | met3_w2 | 1.5 | clkbuf_4 | 4 | 262.6 / 226.3 | 246.5 / 112.8 | 262.6 / 226.2 | 0.0001 | clkbuf_4 | 3 | 287.4 / 245.2 | 274.0 / 118.9 | 365.3 / 158.6 | 287.5 / 245.2 | 0.0001 |
| buf_8 | met3_w2 | 3 | clkbuf_4 | 7 | 423.4 / 299.7 | 476.8 / 207.1 | 423.5 / 299.7 | 0.0001 | clkbuf_4 | 6 | 466.9 / 321.6 | 528.1 / 216.9 | 704.1 / 289.2 | 467.0 / 321.6 | 0.0001 |
| buf_8 | met3_w2 | 5 | clkbuf_4 | 11 | 641.2 / 399.4 | 787.8 / 339.8 | 641.5 / 399.5 | 0.0000 | clkbuf_4 | 10 | 709.5 / 424.9 | 870.7 / 354.6 | 1160.9 / 472.8 | 709.7 / 425.0 | 0.0001 |
| buf_8 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 160.6 / 177.3 | 101.1 / 55.8 | 160.6 / 177.3 | 0.0001 | clkbuf_4 | 3 | 173.2 / 193.7 | 112.9 / 59.6 | 150.5 / 79.5 | 173.2 / 193.7 | 0.0000 |
| buf_8 | met4_w0p3 | 1.5 | clkbuf_4 | 5 | 222.2 / 210.7 | 186.0 / 91.2 | 222.2 / 210.6 | 0.0000 | clkbuf_4 | 5 | 241.4 / 228.7 | 206.3 / 96.3 | 275.1 / 128.4 | 241.5 / 228.6 | 0.0000 |
| buf_8 | met4_w0p3 | 3 | clkbuf_4 | 9 | 353.2 / 280.4 | 367.4 / 176.6 | 353.3 / 280.5 | 0.0000 | clkbuf_4 | 9 | 385.2 / 300.8 | 404.1 / 184.2 | 538.7 / 245.6 | 385.3 / 300.8 | 0.0000 |
| buf_8 | met4_w0p3 | 5 | clkbuf_4 | 15 | 547.7 / 392.5 | 636.0 / 328.7 | 547.9 / 393.0 | 0.0000 | clkbuf_4 | 14 | 595.9 / 415.5 | 693.1 / 339.3 | 924.2 / 452.4 | 596.1 / 416.0 | 0.0000 |
| buf_8 | met4_w10 | 0.75 | clkbuf_4 | 2 | 219.9 / 205.8 | 186.1 / 88.8 | 220.0 / 205.8 | 0.0001 | clkbuf_4 | 2 | 239.9 / 223.8 | 207.3 / 94.0 | 276.4 / 125.3 | 239.9 / 223.8 | 0.0002 |
| buf_8 | met4_w10 | 1.5 | clkbuf_4 | 3 | 336.5 / 258.8 | 353.6 / 155.4 | 336.5 / 258.7 | 0.0002 | clkbuf_4 | 3 | 370.3 / 279.2 | 392.4 / 163.3 | 523.2 / 217.7 | 370.3 / 279.1 | 0.0002 |
| buf_8 | met4_w10 | 3 | clkbuf_4 | 6 | 568.8 / 361.0 | 689.0 / 293.2 | 568.9 / 361.0 | 0.0001 | clkbuf_4 | 6 | 630.3 / 385.5 | 762.8 / 306.3 | 1017.0 / 408.4 | 630.4 / 385.4 | 0.0004 |
| buf_8 | met4_w10 | 5 | clkbuf_4 | 10 | 879.3 / 497.6 | 1136.8 / 480.1 | 879.4 / 497.6 | 0.0002 | clkbuf_4 | 9 | 977.6 / 527.0 | 1257.7 / 501.0 | 1677.0 / 668.0 | 977.8 / 527.1 | 0.0002 |
| buf_8 | met4_w2 | 0.75 | clkbuf_4 | 2 | 169.9 / 181.4 | 115.0 / 60.9 | 169.9 / 181.3 | 0.0001 | clkbuf_4 | 2 | 183.8 / 198.1 | 128.4 / 64.9 | 171.2 / 86.5 | 183.8 / 198.0 | 0.0001 |
| buf_8 | met4_w2 | 1.5 | clkbuf_4 | 4 | 237.9 / 214.9 | 211.2 / 98.6 | 238.0 / 214.8 | 0.0001 | clkbuf_4 | 3 | 259.8 / 233.3 | 234.9 / 104.2 | 313.2 / 138.9 | 259.9 / 233.2 | 0.0001 |
| buf_8 | met4_w2 | 3 | clkbuf_4 | 7 | 374.0 / 277.6 | 405.8 / 177.5 | 374.1 / 277.6 | 0.0003 | clkbuf_4 | 6 | 411.7 / 298.7 | 449.6 / 186.2 | 599.5 / 248.2 | 411.9 / 298.7 | 0.0001 |
| buf_8 | met4_w2 | 5 | clkbuf_4 | 11 | 558.1 / 362.2 | 668.5 / 288.7 | 558.4 / 362.2 | 0.0001 | clkbuf_4 | 10 | 616.7 / 386.3 | 739.2 / 301.6 | 985.6 / 402.2 | 617.0 / 386.3 | 0.0000 |
| buf_8 | met5_w10 | 0.75 | clkbuf_4 | 2 | 207.6 / 199.9 | 168.5 / 81.9 | 207.6 / 199.9 | 0.0000 | clkbuf_4 | 2 | 226.0 / 217.6 | 187.8 / 86.7 | 250.4 / 115.7 | 226.0 / 217.6 | 0.0000 |
| buf_8 | met5_w10 | 1.5 | clkbuf_4 | 3 | 311.8 / 247.7 | 318.0 / 141.0 | 311.9 / 247.7 | 0.0001 | clkbuf_4 | 3 | 342.7 / 267.7 | 353.3 / 148.3 | 471.1 / 197.7 | 342.8 / 267.7 | 0.0001 |
| buf_8 | met5_w10 | 3 | clkbuf_4 | 6 | 519.4 / 339.2 | 616.9 / 263.4 | 519.5 / 339.2 | 0.0004 | clkbuf_4 | 6 | 575.0 / 362.7 | 685.1 / 275.4 | 913.4 / 367.2 | 575.2 / 362.8 | 0.0002 |
| buf_8 | met5_w10 | 5 | clkbuf_4 | 10 | 796.3 / 460.3 | 1016.6 / 429.0 | 796.5 / 460.5 | 0.0003 | clkbuf_4 | 9 | 884.9 / 488.7 | 1127.0 / 447.7 | 1502.6 / 596.9 | 885.2 / 488.7 | 0.0003 |
| buf_8 | met5_w1p6 | 0.75 | clkbuf_4 | 2 | 168.0 / 180.3 | 112.5 / 59.8 | 168.0 / 180.3 | 0.0003 | clkbuf_4 | 2 | 181.7 / 197.0 | 125.5 / 63.8 | 167.4 / 85.1 | 181.7 / 197.0 | 0.0002 |
| buf_8 | met5_w1p6 | 1.5 | clkbuf_4 | 4 | 234.1 / 212.9 | 205.9 / 96.3 | 234.2 / 212.9 | 0.0002 | clkbuf_4 | 3 | 255.6 / 231.3 | 229.0 / 101.8 | 305.4 / 135.8 | 255.7 / 231.2 | 0.0001 |
| buf_8 | met5_w1p6 | 3 | clkbuf_4 | 7 | 365.9 / 273.5 | 394.3 / 172.3 | 366.1 / 273.5 | 0.0001 | clkbuf_4 | 6 | 402.8 / 294.4 | 437.8 / 180.8 | 583.7 / 241.0 | 403.0 / 294.4 | 0.0005 |
| buf_8 | met5_w1p6 | 5 | clkbuf_4 | 11 | 543.5 / 354.1 | 647.9 / 278.2 | 543.8 / 354.2 | 0.0002 | clkbuf_4 | 10 | 600.8 / 378.1 | 718.0 / 291.0 | 957.4 / 388.0 | 601.1 / 378.1 | 0.0002 |
| buf_8 | met5_w2 | 0.75 | clkbuf_4 | 2 | 169.8 / 181.3 | 115.1 / 60.9 | 169.9 / 181.2 | 0.0001 | clkbuf_4 | 2 | 183.8 / 198.0 | 128.5 / 64.8 | 171.3 / 86.4 | 183.8 / 198.0 | 0.0001 |
| buf_8 | met5_w2 | 1.5 | clkbuf_4 | 4 | 237.7 / 214.5 | 211.2 / 98.4 | 237.8 / 214.5 | 0.0001 | clkbuf_4 | 3 | 259.7 / 232.9 | 234.8 / 104.0 | 313.1 / 138.6 | 259.7 / 232.9 | 0.0001 |
| buf_8 | met5_w2 | 3 | clkbuf_4 | 7 | 372.8 / 276.1 | 404.9 / 176.2 | 372.9 / 276.1 | 0.0001 | clkbuf_4 | 6 | 410.6 / 297.2 | 449.0 / 184.8 | 598.7 / 246.5 | 410.7 / 297.2 | 0.0001 |
| buf_8 | met5_w2 | 5 | clkbuf_4 | 11 | 554.2 / 358.0 | 664.5 / 284.2 | 554.5 / 358.0 | 0.0001 | clkbuf_4 | 10 | 613.0 / 382.1 | 736.5 / 297.3 | 982.0 / 396.4 | 613.4 / 382.1 | 0.0001 |
| buf_8 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 175.5 / 184.1 | 123.0 / 64.0 | 175.5 / 184.1 | 0.0001 | clkbuf_4 | 2 | 190.1 / 201.0 | 137.4 / 68.1 | 183.2 / 90.8 | 190.1 / 201.0 | 0.0001 |
| buf_8 | met5_w3p2 | 1.5 | clkbuf_4 | 4 | 248.7 / 219.4 | 227.0 / 104.6 | 248.7 / 219.4 | 0.0001 | clkbuf_4 | 3 | 272.0 / 238.1 | 252.5 / 110.5 | 336.7 / 147.3 | 272.1 / 238.0 | 0.0000 |
| buf_8 | met5_w3p2 | 3 | clkbuf_4 | 7 | 394.1 / 285.0 | 436.7 / 188.8 | 394.3 / 285.0 | 0.0001 | clkbuf_4 | 6 | 434.6 / 306.5 | 482.9 / 197.9 | 643.8 / 263.8 | 434.8 / 306.5 | 0.0001 |
| buf_8 | met5_w3p2 | 5 | clkbuf_4 | 11 | 588.8 / 371.9 | 717.8 / 304.7 | 589.2 / 371.8 | 0.0001 | clkbuf_4 | 10 | 652.2 / 396.5 | 792.4 / 318.7 | 1056.5 / 425.0 | 652.5 / 396.5 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 0.75 | clkbuf_4 | 2 | 278.1 / 272.9 | 212.1 / 137.8 | 278.1 / 272.9 | 0.0000 | clkbuf_4 | 2 | 297.6 / 292.4 | 230.6 / 140.4 | 307.5 / 187.2 | 297.6 / 292.4 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 1.5 | clkbuf_4 | 4 | 414.3 / 365.3 | 404.3 / 252.6 | 414.4 / 365.3 | 0.0000 | clkbuf_4 | 4 | 446.1 / 385.5 | 438.3 / 254.7 | 584.4 / 339.6 | 446.1 / 385.5 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 3 | clkbuf_4 | 8 | 696.2 / 556.6 | 800.6 / 496.8 | 696.3 / 556.6 | 0.0000 | clkbuf_4 | 8 | 752.1 / 577.2 | 864.9 / 498.5 | 1153.2 / 664.7 | 752.2 / 577.2 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 5 | clkbuf_4 | 13 | 1093.5 / 830.9 | 1353.0 / 846.8 | 1093.6 / 830.9 | 0.0000 | clkbuf_4 | 12 | 1180.9 / 851.7 | 1456.9 / 848.4 | 1942.5 / 1131.2 | 1180.9 / 851.7 | 0.0000 |
| clkbuf_4 | met3_w10 | 0.75 | clkbuf_4 | 2 | 459.5 / 393.1 | 472.8 / 293.2 | 459.5 / 393.1 | 0.0000 | clkbuf_4 | 2 | 496.4 / 413.3 | 513.2 / 295.2 | 684.2 / 393.6 | 496.4 / 413.3 | 0.0001 |
| clkbuf_4 | met3_w10 | 1.5 | clkbuf_4 | 3 | 772.9 / 599.9 | 922.9 / 567.8 | 772.9 / 599.9 | 0.0000 | clkbuf_4 | 3 | 839.6 / 620.4 | 1000.4 / 569.5 | 1333.9 / 759.4 | 839.6 / 620.4 | 0.0000 |
| clkbuf_4 | met3_w10 | 3 | clkbuf_4 | 5 | 1400.1 / 1013.7 | 1823.1 / 1120.1 | 1400.1 / 1013.7 | 0.0000 | clkbuf_4 | 5 | 1526.1 / 1034.6 | 1974.9 / 1122.0 | 2633.2 / 1496.0 | 1526.1 / 1034.6 | 0.0000 |
| clkbuf_4 | met3_w10 | 5 | clkbuf_4 | 8 | 2237.7 / 1566.7 | 3025.0 / 1857.6 | 2237.7 / 1566.7 | 0.0000 | clkbuf_4 | 7 | 2442.7 / 1588.2 | 3275.8 / 1860.6 | 4367.8 / 2480.8 | 2442.7 / 1588.2 | 0.0000 |
| clkbuf_4 | met3_w2 | 0.75 | clkbuf_4 | 2 | 308.7 / 293.1 | 256.5 / 163.8 | 308.7 / 293.1 | 0.0001 | clkbuf_4 | 2 | 331.3 / 312.8 | 279.0 / 166.3 | 372.0 / 221.7 | 331.3 / 312.8 | 0.0001 |
| clkbuf_4 | met3_w2 | 1.5 | clkbuf_4 | 3 | 472.5 / 402.0 | 490.8 / 304.1 | 472.5 / 402.0 | 0.0000 | clkbuf_4 | 3 | 510.5 / 422.3 | 532.6 / 306.1 | 710.1 / 408.1 | 510.5 / 422.3 | 0.0000 |
| clkbuf_4 | met3_w2 | 3 | clkbuf_4 | 5 | 801.2 / 619.8 | 961.1 / 591.5 | 801.2 / 619.8 | 0.0000 | clkbuf_4 | 5 | 869.9 / 640.4 | 1041.3 / 593.2 | 1388.4 / 791.0 | 869.9 / 640.4 | 0.0000 |
| clkbuf_4 | met3_w2 | 5 | clkbuf_4 | 9 | 1243.1 / 913.4 | 1591.7 / 979.2 | 1243.2 / 913.4 | 0.0000 | clkbuf_4 | 8 | 1352.6 / 934.3 | 1723.0 / 981.0 | 2297.4 / 1308.0 | 1352.7 / 934.3 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 0.75 | clkbuf_4 | 2 | 262.9 / 262.3 | 190.6 / 125.2 | 262.9 / 262.3 | 0.0000 | clkbuf_4 | 2 | 280.9 / 281.7 | 207.3 / 127.9 | 276.4 / 170.5 | 280.9 / 281.7 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 1.5 | clkbuf_4 | 4 | 383.6 / 344.7 | 360.6 / 226.2 | 383.6 / 344.7 | 0.0000 | clkbuf_4 | 4 | 412.6 / 364.8 | 391.0 / 228.4 | 521.4 / 304.6 | 412.6 / 364.8 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 3 | clkbuf_4 | 8 | 633.3 / 514.4 | 711.6 / 441.9 | 633.4 / 514.4 | 0.0000 | clkbuf_4 | 7 | 683.7 / 534.9 | 768.9 / 443.6 | 1025.2 / 591.4 | 683.8 / 534.9 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 5 | clkbuf_4 | 12 | 985.3 / 757.4 | 1200.7 / 751.2 | 985.3 / 757.4 | 0.0000 | clkbuf_4 | 12 | 1063.4 / 778.1 | 1293.1 / 753.1 | 1724.1 / 1004.2 | 1063.5 / 778.2 | 0.0000 |
| clkbuf_4 | met4_w10 | 0.75 | clkbuf_4 | 2 | 386.0 / 344.5 | 367.2 / 229.7 | 386.0 / 344.5 | 0.0001 | clkbuf_4 | 1 | 416.0 / 364.6 | 398.9 / 231.9 | 531.9 / 309.1 | 416.0 / 364.6 | 0.0001 |
| clkbuf_4 | met4_w10 | 1.5 | clkbuf_4 | 3 | 626.1 / 503.1 | 712.2 / 438.8 | 626.2 / 503.1 | 0.0001 | clkbuf_4 | 2 | 678.9 / 523.5 | 772.3 / 440.5 | 1029.7 / 587.4 | 678.9 / 523.5 | 0.0000 |
| clkbuf_4 | met4_w10 | 3 | clkbuf_4 | 5 | 1106.4 / 820.0 | 1401.4 / 861.2 | 1106.5 / 820.0 | 0.0000 | clkbuf_4 | 4 | 1204.6 / 840.8 | 1518.4 / 863.1 | 2024.5 / 1150.8 | 1204.6 / 840.8 | 0.0000 |
| clkbuf_4 | met4_w10 | 5 | clkbuf_4 | 8 | 1747.8 / 1243.5 | 2321.6 / 1426.1 | 1747.8 / 1243.5 | 0.0000 | clkbuf_4 | 7 | 1906.5 / 1264.6 | 2514.4 / 1428.4 | 3352.5 / 1904.5 | 1906.5 / 1264.6 | 0.0000 |
| clkbuf_4 | met4_w2 | 0.75 | clkbuf_4 | 2 | 283.3 / 275.9 | 220.4 / 142.6 | 283.3 / 275.9 | 0.0001 | clkbuf_4 | 2 | 303.5 / 295.5 | 239.9 / 145.2 | 319.8 / 193.6 | 303.5 / 295.5 | 0.0001 |
| clkbuf_4 | met4_w2 | 1.5 | clkbuf_4 | 3 | 421.9 / 368.5 | 418.1 / 260.2 | 421.9 / 368.5 | 0.0001 | clkbuf_4 | 3 | 455.1 / 388.7 | 453.9 / 262.3 | 605.2 / 349.8 | 455.1 / 388.7 | 0.0000 |
| clkbuf_4 | met4_w2 | 3 | clkbuf_4 | 5 | 699.7 / 552.7 | 815.7 / 502.4 | 699.8 / 552.7 | 0.0000 | clkbuf_4 | 5 | 758.9 / 573.2 | 884.0 / 504.1 | 1178.7 / 672.1 | 759.0 / 573.2 | 0.0000 |
| clkbuf_4 | met4_w2 | 5 | clkbuf_4 | 8 | 1073.2 / 800.9 | 1348.6 / 829.6 | 1073.3 / 800.9 | 0.0000 | clkbuf_4 | 8 | 1166.8 / 821.6 | 1460.1 / 831.5 | 1946.7 / 1108.7 | 1166.9 / 821.6 | 0.0000 |
| clkbuf_4 | met5_w10 | 0.75 | clkbuf_4 | 2 | 360.6 / 327.6 | 330.9 / 207.9 | 360.6 / 327.6 | 0.0000 | clkbuf_4 | 2 | 388.2 / 347.6 | 359.6 / 210.2 | 479.5 / 280.3 | 388.2 / 347.6 | 0.0000 |
| clkbuf_4 | met5_w10 | 1.5 | clkbuf_4 | 3 | 575.4 / 469.6 | 639.4 / 394.4 | 575.5 / 469.6 | 0.0000 | clkbuf_4 | 3 | 623.4 / 490.0 | 693.6 / 396.1 | 924.8 / 528.2 | 623.4 / 490.0 | 0.0000 |
| clkbuf_4 | met5_w10 | 3 | clkbuf_4 | 5 | 1004.8 / 752.8 | 1255.7 / 771.8 | 1004.8 / 752.8 | 0.0000 | clkbuf_4 | 5 | 1093.4 / 773.5 | 1360.7 / 773.6 | 1814.2 / 1031.5 | 1093.4 / 773.5 | 0.0000 |
| clkbuf_4 | met5_w10 | 5 | clkbuf_4 | 8 | 1577.7 / 1130.9 | 2077.9 / 1276.5 | 1577.7 / 1130.9 | 0.0000 | clkbuf_4 | 7 | 1720.4 / 1151.9 | 2250.8 / 1278.5 | 3001.0 / 1704.7 | 1720.5 / 1151.9 | 0.0000 |
| clkbuf_4 | met5_w1p6 | 0.75 | clkbuf_4 | 2 | 279.6 / 273.4 | 215.2 / 139.5 | 279.6 / 273.4 | 0.0002 | clkbuf_4 | 2 | 299.4 / 292.9 | 234.2 / 142.1 | 312.3 / 189.5 | 299.5 / 292.9 | 0.0001 |
| clkbuf_4 | met5_w1p6 | 1.5 | clkbuf_4 | 3 | 414.4 / 363.5 | 407.5 / 253.8 | 414.4 / 363.5 | 0.0001 | clkbuf_4 | 3 | 446.9 / 383.7 | 442.4 / 255.9 | 589.9 / 341.2 | 447.0 / 383.7 | 0.0001 |
| clkbuf_4 | met5_w1p6 | 3 | clkbuf_4 | 5 | 684.2 / 542.2 | 794.0 / 488.9 | 684.3 / 542.2 | 0.0001 | clkbuf_4 | 5 | 742.1 / 562.7 | 860.6 / 490.6 | 1147.4 / 654.1 | 742.1 / 562.7 | 0.0000 |
| clkbuf_4 | met5_w1p6 | 5 | clkbuf_4 | 8 | 1046.1 / 782.3 | 1311.1 / 806.2 | 1046.2 / 782.3 | 0.0000 | clkbuf_4 | 8 | 1137.6 / 803.0 | 1419.8 / 808.1 | 1893.0 / 1077.5 | 1137.7 / 803.0 | 0.0000 |
| clkbuf_4 | met5_w2 | 0.75 | clkbuf_4 | 2 | 283.4 / 276.0 | 220.7 / 142.7 | 283.5 / 275.9 | 0.0001 | clkbuf_4 | 2 | 303.6 / 295.5 | 240.1 / 145.3 | 320.2 / 193.8 | 303.7 / 295.5 | 0.0001 |
| clkbuf_4 | met5_w2 | 1.5 | clkbuf_4 | 3 | 421.9 / 368.4 | 418.4 / 260.4 | 421.9 / 368.4 | 0.0001 | clkbuf_4 | 3 | 455.2 / 388.6 | 454.3 / 262.5 | 605.7 / 349.9 | 455.2 / 388.6 | 0.0001 |
| clkbuf_4 | met5_w2 | 3 | clkbuf_4 | 5 | 699.0 / 551.8 | 815.5 / 502.1 | 699.0 / 551.8 | 0.0001 | clkbuf_4 | 5 | 758.3 / 572.3 | 884.0 / 503.8 | 1178.6 / 671.7 | 758.4 / 572.3 | 0.0001 |
| clkbuf_4 | met5_w2 | 5 | clkbuf_4 | 8 | 1070.2 / 797.7 | 1346.3 / 827.7 | 1070.2 / 797.7 | 0.0001 | clkbuf_4 | 8 | 1164.1 / 818.4 | 1458.2 / 829.6 | 1944.2 / 1106.2 | 1164.2 / 818.4 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 295.0 / 283.8 | 237.2 / 152.4 | 295.0 / 283.8 | 0.0000 | clkbuf_4 | 2 | 316.3 / 303.4 | 258.0 / 154.9 | 344.0 / 206.6 | 316.3 / 303.4 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 1.5 | clkbuf_4 | 3 | 444.8 / 383.5 | 451.4 / 280.3 | 444.8 / 383.5 | 0.0000 | clkbuf_4 | 3 | 480.3 / 403.7 | 490.0 / 282.3 | 653.4 / 376.4 | 480.3 / 403.7 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 3 | clkbuf_4 | 5 | 744.3 / 581.4 | 881.0 / 542.1 | 744.3 / 581.4 | 0.0000 | clkbuf_4 | 5 | 808.0 / 601.9 | 954.9 / 543.8 | 1273.2 / 725.1 | 808.1 / 601.9 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 5 | clkbuf_4 | 8 | 1144.6 / 846.2 | 1454.5 / 894.0 | 1144.7 / 846.2 | 0.0000 | clkbuf_4 | 8 | 1246.0 / 866.9 | 1575.5 / 895.8 | 2100.6 / 1194.4 | 1246.1 / 866.9 | 0.0000 |
| einvp_4 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 370.4 / 153.6 | 436.8 / 153.8 | 370.4 / 153.6 | 0.0001 | clkbuf_4 | 3 | 406.3 / 154.2 | 474.1 / 154.4 | 632.2 / 205.9 | 406.3 / 154.2 | 0.0000 |
| einvp_4 | met3_w0p3 | 1.5 | clkbuf_4 | 6 | 660.7 / 258.8 | 829.4 / 298.1 | 660.7 / 258.8 | 0.0000 | clkbuf_4 | 6 | 724.1 / 259.6 | 898.0 / 299.3 | 1197.3 / 399.1 | 724.1 / 259.6 | 0.0000 |
| einvp_4 | met3_w0p3 | 3 | clkbuf_4 | 11 | 1246.8 / 477.9 | 1621.3 / 595.5 | 1246.8 / 477.9 | 0.0000 | clkbuf_4 | 11 | 1364.3 / 479.3 | 1751.7 / 598.0 | 2335.6 / 797.3 | 1364.4 / 479.3 | 0.0000 |
| einvp_4 | met3_w0p3 | 5 | clkbuf_4 | 18 | 2046.1 / 789.2 | 2696.7 / 1017.5 | 2046.2 / 789.2 | 0.0000 | clkbuf_4 | 18 | 2235.0 / 791.3 | 2908.5 / 1020.5 | 3878.1 / 1360.6 | 2235.1 / 791.4 | 0.0000 |
| einvp_4 | met3_w10 | 0.75 | clkbuf_4 | 2 | 768.7 / 292.6 | 978.7 / 347.4 | 768.7 / 292.6 | 0.0001 | clkbuf_4 | 2 | 843.4 / 293.5 | 1060.2 / 348.8 | 1413.6 / 465.1 | 843.4 / 293.5 | 0.0001 |
| einvp_4 | met3_w10 | 1.5 | clkbuf_4 | 4 | 1450.3 / 533.4 | 1908.4 / 679.6 | 1450.3 / 533.4 | 0.0001 | clkbuf_4 | 4 | 1590.7 / 535.0 | 2065.2 / 682.4 | 2753.6 / 909.9 | 1590.7 / 535.0 | 0.0001 |
| einvp_4 | met3_w10 | 3 | clkbuf_4 | 8 | 2811.7 / 1015.1 | 3768.5 / 1344.2 | 2811.8 / 1015.1 | 0.0001 | clkbuf_4 | 8 | 3083.5 / 1018.0 | 4076.2 / 1348.8 | 5434.9 / 1798.5 | 3083.5 / 1018.0 | 0.0000 |
| einvp_4 | met3_w10 | 5 | clkbuf_4 | 13 | 4627.5 / 1658.6 | 6250.1 / 2230.5 | 4627.5 / 1658.6 | 0.0000 | clkbuf_4 | 13 | 5074.1 / 1663.2 | 6758.7 / 2238.6 | 9011.7 / 2984.7 | 5074.2 / 1663.2 | 0.0000 |
| einvp_4 | met3_w2 | 0.75 | clkbuf_4 | 2 | 439.5 / 176.8 | 531.2 / 187.0 | 439.5 / 176.8 | 0.0005 | clkbuf_4 | 2 | 482.3 / 177.4 | 576.3 / 187.7 | 768.4 / 250.3 | 482.3 / 177.5 | 0.0005 |
| einvp_4 | met3_w2 | 1.5 | clkbuf_4 | 4 | 795.4 / 302.7 | 1014.6 / 360.9 | 795.4 / 302.7 | 0.0002 | clkbuf_4 | 4 | 872.5 / 303.7 | 1098.9 / 362.3 | 1465.1 / 483.1 | 872.5 / 303.7 | 0.0001 |
| einvp_4 | met3_w2 | 3 | clkbuf_4 | 8 | 1505.5 / 555.7 | 1982.1 / 708.6 | 1505.5 / 555.7 | 0.0000 | clkbuf_4 | 8 | 1650.7 / 557.3 | 2144.4 / 711.4 | 2859.2 / 948.6 | 1650.8 / 557.3 | 0.0000 |
| einvp_4 | met3_w2 | 5 | clkbuf_4 | 14 | 2454.4 / 896.1 | 3275.5 / 1175.8 | 2454.5 / 896.1 | 0.0000 | clkbuf_4 | 14 | 2690.2 / 898.6 | 3541.8 / 1179.8 | 4722.4 / 1573.1 | 2690.3 / 898.7 | 0.0001 |
| einvp_4 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 337.2 / 141.9 | 392.0 / 137.7 | 337.2 / 141.9 | 0.0000 | clkbuf_4 | 3 | 370.0 / 142.5 | 425.7 / 138.2 | 567.7 / 184.3 | 370.0 / 142.5 | 0.0000 |
| einvp_4 | met4_w0p3 | 1.5 | clkbuf_4 | 6 | 594.8 / 235.1 | 740.1 / 265.6 | 594.8 / 235.1 | 0.0000 | clkbuf_4 | 6 | 651.9 / 235.8 | 801.5 / 266.6 | 1068.7 / 355.5 | 651.9 / 235.9 | 0.0000 |
| einvp_4 | met4_w0p3 | 3 | clkbuf_4 | 11 | 1114.1 / 429.2 | 1441.3 / 529.1 | 1114.1 / 429.2 | 0.0000 | clkbuf_4 | 11 | 1219.1 / 430.5 | 1557.4 / 531.3 | 2076.6 / 708.4 | 1219.2 / 430.5 | 0.0000 |
| einvp_4 | met4_w0p3 | 5 | clkbuf_4 | 17 | 1822.0 / 704.9 | 2393.5 / 902.4 | 1822.1 / 705.0 | 0.0000 | clkbuf_4 | 17 | 1990.3 / 706.9 | 2581.8 / 905.1 | 3442.4 / 1206.8 | 1990.4 / 707.0 | 0.0000 |
| einvp_4 | met4_w10 | 0.75 | clkbuf_4 | 2 | 608.6 / 236.2 | 761.0 / 269.2 | 608.6 / 236.1 | 0.0003 | clkbuf_4 | 2 | 667.8 / 236.9 | 824.7 / 270.3 | 1099.6 / 360.4 | 667.8 / 236.9 | 0.0002 |
| einvp_4 | met4_w10 | 1.5 | clkbuf_4 | 4 | 1131.1 / 420.7 | 1472.7 / 524.2 | 1131.2 / 420.7 | 0.0001 | clkbuf_4 | 4 | 1240.8 / 421.9 | 1594.2 / 526.3 | 2125.6 / 701.8 | 1240.8 / 421.9 | 0.0001 |
| einvp_4 | met4_w10 | 3 | clkbuf_4 | 8 | 2174.0 / 789.6 | 2896.9 / 1032.8 | 2174.1 / 789.6 | 0.0000 | clkbuf_4 | 8 | 2384.2 / 791.9 | 3133.9 / 1036.5 | 4178.6 / 1382.0 | 2384.3 / 791.9 | 0.0001 |
| einvp_4 | met4_w10 | 5 | clkbuf_4 | 13 | 3564.5 / 1282.4 | 4797.0 / 1712.1 | 3564.6 / 1282.4 | 0.0000 | clkbuf_4 | 12 | 3908.7 / 1285.9 | 5187.9 / 1718.3 | 6917.2 / 2291.0 | 3908.8 / 1286.0 | 0.0001 |
| einvp_4 | met4_w2 | 0.75 | clkbuf_4 | 2 | 384.1 / 157.3 | 455.9 / 159.8 | 384.1 / 157.4 | 0.0006 | clkbuf_4 | 2 | 421.5 / 158.0 | 495.0 / 160.4 | 660.0 / 213.9 | 421.5 / 158.0 | 0.0004 |
| einvp_4 | met4_w2 | 1.5 | clkbuf_4 | 4 | 685.4 / 263.8 | 865.0 / 307.1 | 685.4 / 263.8 | 0.0001 | clkbuf_4 | 4 | 751.9 / 264.7 | 937.1 / 308.4 | 1249.5 / 411.1 | 751.9 / 264.7 | 0.0001 |
| einvp_4 | met4_w2 | 3 | clkbuf_4 | 8 | 1285.9 / 477.7 | 1682.5 / 601.1 | 1285.9 / 477.7 | 0.0002 | clkbuf_4 | 8 | 1410.0 / 479.1 | 1820.6 / 603.5 | 2427.4 / 804.7 | 1410.0 / 479.1 | 0.0003 |
| einvp_4 | met4_w2 | 5 | clkbuf_4 | 13 | 2088.0 / 765.4 | 2775.4 / 995.8 | 2088.0 / 765.4 | 0.0000 | clkbuf_4 | 13 | 2288.6 / 767.6 | 3001.3 / 999.3 | 4001.8 / 1332.4 | 2288.7 / 767.6 | 0.0001 |
| einvp_4 | met5_w10 | 0.75 | clkbuf_4 | 2 | 553.3 / 216.6 | 685.7 / 242.4 | 553.3 / 216.6 | 0.0001 | clkbuf_4 | 2 | 607.1 / 217.3 | 743.6 / 243.3 | 991.5 / 324.4 | 607.1 / 217.4 | 0.0001 |
| einvp_4 | met5_w10 | 1.5 | clkbuf_4 | 4 | 1021.1 / 381.7 | 1322.6 / 470.4 | 1021.1 / 381.7 | 0.0001 | clkbuf_4 | 4 | 1120.1 / 382.9 | 1432.0 / 472.3 | 1909.3 / 629.7 | 1120.1 / 382.8 | 0.0001 |
| einvp_4 | met5_w10 | 3 | clkbuf_4 | 8 | 1954.0 / 711.5 | 2596.3 / 925.0 | 1954.0 / 711.5 | 0.0000 | clkbuf_4 | 8 | 2143.0 / 713.5 | 2809.1 / 928.5 | 3745.4 / 1238.0 | 2143.0 / 713.5 | 0.0000 |
| einvp_4 | met5_w10 | 5 | clkbuf_4 | 13 | 3197.2 / 1151.5 | 4295.4 / 1532.4 | 3197.3 / 1151.5 | 0.0001 | clkbuf_4 | 12 | 3506.1 / 1154.7 | 4645.8 / 1537.8 | 6194.5 / 2050.4 | 3506.2 / 1154.8 | 0.0001 |
| einvp_4 | met5_w1p6 | 0.75 | clkbuf_4 | 3 | 376.1 / 154.5 | 444.9 / 155.8 | 376.0 / 154.5 | 0.0002 | clkbuf_4 | 2 | 412.7 / 155.2 | 483.2 / 156.4 | 644.2 / 208.5 | 412.7 / 155.2 | 0.0003 |
| einvp_4 | met5_w1p6 | 1.5 | clkbuf_4 | 5 | 669.4 / 258.0 | 843.4 / 299.2 | 669.5 / 258.0 | 0.0001 | clkbuf_4 | 4 | 734.4 / 258.8 | 913.8 / 300.4 | 1218.4 / 400.6 | 734.4 / 258.9 | 0.0001 |
| einvp_4 | met5_w1p6 | 3 | clkbuf_4 | 9 | 1253.6 / 465.6 | 1638.8 / 585.2 | 1253.6 / 465.6 | 0.0003 | clkbuf_4 | 8 | 1374.7 / 467.0 | 1773.5 / 587.6 | 2364.6 / 783.4 | 1374.8 / 467.0 | 0.0002 |
| einvp_4 | met5_w1p6 | 5 | clkbuf_4 | 14 | 2033.1 / 744.3 | 2701.5 / 967.4 | 2033.2 / 744.3 | 0.0001 | clkbuf_4 | 14 | 2228.8 / 746.4 | 2921.8 / 970.9 | 3895.8 / 1294.5 | 2228.9 / 746.4 | 0.0001 |
| einvp_4 | met5_w2 | 0.75 | clkbuf_4 | 2 | 384.5 / 157.4 | 456.5 / 160.0 | 384.5 / 157.5 | 0.0002 | clkbuf_4 | 2 | 422.0 / 158.0 | 495.7 / 160.6 | 660.9 / 214.1 | 422.0 / 158.1 | 0.0001 |
| einvp_4 | met5_w2 | 1.5 | clkbuf_4 | 4 | 686.1 / 263.9 | 866.1 / 307.3 | 686.1 / 263.8 | 0.0002 | clkbuf_4 | 4 | 752.7 / 264.7 | 938.3 / 308.5 | 1251.1 / 411.4 | 752.7 / 264.7 | 0.0002 |
| einvp_4 | met5_w2 | 3 | clkbuf_4 | 8 | 1286.6 / 476.9 | 1684.0 / 600.8 | 1286.6 / 476.9 | 0.0002 | clkbuf_4 | 8 | 1410.9 / 478.3 | 1822.4 / 603.1 | 2429.9 / 804.2 | 1411.0 / 478.3 | 0.0001 |
| einvp_4 | met5_w2 | 5 | clkbuf_4 | 14 | 2087.5 / 762.5 | 2776.4 / 993.0 | 2087.6 / 762.5 | 0.0001 | clkbuf_4 | 14 | 2288.6 / 764.7 | 3002.9 / 996.6 | 4003.9 / 1328.8 | 2288.7 / 764.7 | 0.0001 |
| einvp_4 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 409.9 / 166.3 | 490.9 / 172.4 | 409.9 / 166.3 | 0.0002 | clkbuf_4 | 2 | 449.8 / 167.0 | 532.9 / 173.1 | 710.5 / 230.8 | 449.8 / 166.9 | 0.0001 |
| einvp_4 | met5_w3p2 | 1.5 | clkbuf_4 | 4 | 736.3 / 281.4 | 934.5 / 331.4 | 736.3 / 281.4 | 0.0001 | clkbuf_4 | 4 | 807.8 / 282.3 | 1012.2 / 332.7 | 1349.7 / 443.6 | 807.8 / 282.3 | 0.0001 |
| einvp_4 | met5_w3p2 | 3 | clkbuf_4 | 8 | 1386.2 / 511.6 | 1820.3 / 648.6 | 1386.2 / 511.6 | 0.0001 | clkbuf_4 | 8 | 1520.3 / 513.1 | 1970.0 / 651.2 | 2626.6 / 868.3 | 1520.3 / 513.1 | 0.0001 |
| einvp_4 | met5_w3p2 | 5 | clkbuf_4 | 13 | 2252.5 / 819.4 | 3002.9 / 1072.9 | 2252.6 / 819.4 | 0.0000 | clkbuf_4 | 13 | 2469.9 / 821.7 | 3248.1 / 1076.7 | 4330.8 / 1435.6 | 2470.0 / 821.8 | 0.0000 |
| inv_6 | met3_w0p3 | 0.75 | clkbuf_4 | 6 | 152.4 / 85.2 | 138.2 / 65.1 | 152.5 / 85.1 | 0.0003 | clkbuf_4 | 6 | 165.3 / 85.7 | 150.5 / 65.4 | 200.7 / 87.2 | 165.4 / 85.6 | 0.0003 |
| inv_6 | met3_w0p3 | 1.5 | clkbuf_4 | 11 | 242.9 / 126.8 | 263.6 / 115.2 | 242.9 / 126.8 | 0.0001 | clkbuf_4 | 11 | 263.8 / 127.4 | 286.0 / 116.0 | 381.3 / 154.7 | 263.8 / 127.4 | 0.0002 |
| inv_6 | met3_w0p3 | 3 | clkbuf_4 | 21 | 433.0 / 220.0 | 525.5 / 239.0 | 433.0 / 220.1 | 0.0000 | clkbuf_4 | 21 | 469.5 / 220.9 | 567.4 / 240.7 | 756.6 / 321.0 | 469.5 / 221.1 | 0.0000 |
| inv_6 | met3_w0p3 | 5 | clkbuf_4 | 35 | 707.8 / 366.9 | 900.0 / 440.8 | 707.9 / 367.3 | 0.0000 | clkbuf_4 | 34 | 764.3 / 368.4 | 967.2 / 443.8 | 1289.6 / 591.8 | 764.4 / 368.8 | 0.0000 |
| inv_6 | met3_w10 | 0.75 | clkbuf_4 | 5 | 269.9 / 134.8 | 305.3 / 128.6 | 269.9 / 134.9 | 0.0002 | clkbuf_4 | 5 | 294.3 / 135.5 | 332.0 / 129.5 | 442.6 / 172.7 | 294.3 / 135.5 | 0.0001 |
| inv_6 | met3_w10 | 1.5 | clkbuf_4 | 9 | 473.4 / 223.2 | 594.2 / 250.0 | 473.4 / 223.1 | 0.0001 | clkbuf_4 | 9 | 517.2 / 224.2 | 644.9 / 251.8 | 859.9 / 335.8 | 517.2 / 224.1 | 0.0001 |
| inv_6 | met3_w10 | 3 | clkbuf_4 | 18 | 880.0 / 400.1 | 1171.5 / 494.1 | 880.0 / 400.1 | 0.0003 | clkbuf_4 | 17 | 962.5 / 401.7 | 1270.7 / 497.4 | 1694.3 / 663.2 | 962.5 / 401.8 | 0.0003 |
| inv_6 | met3_w10 | 5 | clkbuf_4 | 29 | 1423.2 / 637.4 | 1942.9 / 820.5 | 1423.3 / 637.4 | 0.0004 | clkbuf_4 | 28 | 1557.2 / 639.9 | 2106.7 / 825.9 | 2808.9 / 1101.3 | 1557.3 / 639.9 | 0.0004 |
| inv_6 | met3_w2 | 0.75 | clkbuf_4 | 5 | 171.8 / 92.6 | 166.2 / 74.4 | 171.9 / 92.7 | 0.0001 | clkbuf_4 | 5 | 186.8 / 93.1 | 181.4 / 74.9 | 241.9 / 99.9 | 186.8 / 93.1 | 0.0001 |
| inv_6 | met3_w2 | 1.5 | clkbuf_4 | 10 | 278.7 / 139.3 | 317.0 / 133.6 | 278.7 / 139.3 | 0.0001 | clkbuf_4 | 9 | 303.8 / 140.0 | 344.6 / 134.6 | 459.5 / 179.5 | 303.8 / 139.9 | 0.0000 |
| inv_6 | met3_w2 | 3 | clkbuf_4 | 19 | 493.2 / 234.1 | 619.8 / 263.2 | 493.2 / 234.1 | 0.0001 | clkbuf_4 | 18 | 538.3 / 235.1 | 672.4 / 265.0 | 896.6 / 353.3 | 538.4 / 235.1 | 0.0001 |
| inv_6 | met3_w2 | 5 | clkbuf_4 | 31 | 782.4 / 364.0 | 1027.0 / 438.5 | 782.5 / 364.1 | 0.0000 | clkbuf_4 | 30 | 854.1 / 365.5 | 1112.8 / 441.6 | 1483.7 / 588.7 | 854.2 / 365.6 | 0.0000 |
| inv_6 | met4_w0p3 | 0.75 | clkbuf_4 | 6 | 142.4 / 80.6 | 123.9 / 60.1 | 142.5 / 80.5 | 0.0003 | clkbuf_4 | 5 | 154.4 / 81.0 | 135.5 / 60.5 | 180.7 / 80.6 | 154.4 / 81.0 | 0.0003 |
| inv_6 | met4_w0p3 | 1.5 | clkbuf_4 | 11 | 222.7 / 117.7 | 235.2 / 103.4 | 222.7 / 117.7 | 0.0002 | clkbuf_4 | 10 | 241.7 / 118.2 | 255.4 / 104.1 | 340.6 / 138.9 | 241.8 / 118.3 | 0.0003 |
| inv_6 | met4_w0p3 | 3 | clkbuf_4 | 21 | 391.1 / 200.2 | 467.2 / 212.1 | 391.2 / 200.4 | 0.0000 | clkbuf_4 | 20 | 424.0 / 201.1 | 504.6 / 213.7 | 672.8 / 284.9 | 424.1 / 201.2 | 0.0001 |
| inv_6 | met4_w0p3 | 5 | clkbuf_4 | 34 | 634.6 / 330.3 | 798.9 / 390.7 | 634.8 / 330.8 | 0.0000 | clkbuf_4 | 34 | 685.2 / 331.7 | 858.7 / 393.3 | 1144.9 / 524.4 | 685.3 / 332.1 | 0.0000 |
| inv_6 | met4_w10 | 0.75 | clkbuf_4 | 5 | 222.1 / 114.3 | 237.6 / 101.4 | 222.1 / 114.2 | 0.0000 | clkbuf_4 | 5 | 242.0 / 114.8 | 258.4 / 102.1 | 344.5 / 136.2 | 241.9 / 114.7 | 0.0001 |
| inv_6 | met4_w10 | 1.5 | clkbuf_4 | 9 | 378.2 / 181.8 | 458.4 / 193.2 | 378.2 / 181.8 | 0.0001 | clkbuf_4 | 9 | 412.8 / 182.6 | 498.1 / 194.7 | 664.2 / 259.6 | 412.9 / 182.7 | 0.0001 |
| inv_6 | met4_w10 | 3 | clkbuf_4 | 17 | 689.7 / 317.4 | 900.9 / 380.2 | 689.8 / 317.4 | 0.0001 | clkbuf_4 | 17 | 754.1 / 318.8 | 977.7 / 382.8 | 1303.6 / 510.4 | 754.1 / 318.7 | 0.0001 |
| inv_6 | met4_w10 | 5 | clkbuf_4 | 28 | 1105.8 / 499.1 | 1491.7 / 629.1 | 1105.8 / 499.1 | 0.0001 | clkbuf_4 | 28 | 1209.5 / 501.1 | 1617.5 / 633.3 | 2156.7 / 844.4 | 1209.6 / 501.1 | 0.0001 |
| inv_6 | met4_w2 | 0.75 | clkbuf_4 | 5 | 155.3 / 85.6 | 143.2 / 66.0 | 155.3 / 85.6 | 0.0001 | clkbuf_4 | 5 | 168.7 / 86.1 | 155.8 / 66.4 | 207.7 / 88.6 | 168.7 / 86.0 | 0.0001 |
| inv_6 | met4_w2 | 1.5 | clkbuf_4 | 9 | 245.8 / 124.9 | 270.6 / 114.4 | 245.8 / 124.9 | 0.0001 | clkbuf_4 | 9 | 267.7 / 125.4 | 293.9 / 115.3 | 391.8 / 153.7 | 267.7 / 125.5 | 0.0001 |
| inv_6 | met4_w2 | 3 | clkbuf_4 | 18 | 427.2 / 205.0 | 526.5 / 223.5 | 427.2 / 205.1 | 0.0000 | clkbuf_4 | 18 | 466.1 / 205.9 | 571.1 / 225.2 | 761.4 / 300.2 | 466.1 / 206.0 | 0.0000 |
| inv_6 | met4_w2 | 5 | clkbuf_4 | 30 | 671.7 / 314.9 | 870.4 / 371.6 | 671.8 / 315.0 | 0.0000 | clkbuf_4 | 30 | 733.0 / 316.2 | 943.2 / 374.1 | 1257.6 / 498.8 | 733.1 / 316.3 | 0.0001 |
| inv_6 | met5_w10 | 0.75 | clkbuf_4 | 5 | 205.6 / 106.9 | 213.9 / 92.4 | 205.6 / 107.0 | 0.0002 | clkbuf_4 | 5 | 223.8 / 107.5 | 233.2 / 93.0 | 310.9 / 124.0 | 223.8 / 107.6 | 0.0001 |
| inv_6 | met5_w10 | 1.5 | clkbuf_4 | 9 | 345.2 / 167.4 | 412.1 / 173.1 | 345.2 / 167.5 | 0.0001 | clkbuf_4 | 9 | 376.8 / 168.2 | 447.2 / 174.5 | 596.3 / 232.6 | 376.8 / 168.3 | 0.0001 |
| inv_6 | met5_w10 | 3 | clkbuf_4 | 18 | 623.7 / 288.6 | 808.0 / 339.7 | 623.7 / 288.4 | 0.0001 | clkbuf_4 | 17 | 681.8 / 289.9 | 875.9 / 342.1 | 1167.8 / 456.1 | 681.8 / 289.7 | 0.0001 |
| inv_6 | met5_w10 | 5 | clkbuf_4 | 29 | 995.0 / 450.1 | 1334.9 / 563.9 | 995.1 / 450.2 | 0.0001 | clkbuf_4 | 28 | 1088.5 / 451.9 | 1448.0 / 567.6 | 1930.6 / 756.8 | 1088.5 / 452.0 | 0.0001 |
| inv_6 | met5_w1p6 | 0.75 | clkbuf_4 | 5 | 152.9 / 84.6 | 139.7 / 64.9 | 152.9 / 84.5 | 0.0001 | clkbuf_4 | 5 | 166.1 / 85.0 | 152.2 / 65.2 | 203.0 / 86.9 | 166.0 / 84.9 | 0.0000 |
| inv_6 | met5_w1p6 | 1.5 | clkbuf_4 | 10 | 240.8 / 122.5 | 263.7 / 111.6 | 240.8 / 122.7 | 0.0001 | clkbuf_4 | 10 | 262.4 / 123.1 | 286.1 / 112.4 | 381.5 / 149.9 | 262.3 / 123.2 | 0.0001 |
| inv_6 | met5_w1p6 | 3 | clkbuf_4 | 19 | 416.8 / 199.8 | 511.9 / 216.6 | 416.8 / 200.1 | 0.0001 | clkbuf_4 | 19 | 454.8 / 200.7 | 555.8 / 218.3 | 741.1 / 291.0 | 454.9 / 200.9 | 0.0000 |
| inv_6 | met5_w1p6 | 5 | clkbuf_4 | 32 | 653.2 / 305.4 | 845.4 / 359.3 | 653.3 / 305.4 | 0.0000 | clkbuf_4 | 31 | 713.1 / 306.6 | 916.3 / 361.9 | 1221.8 / 482.6 | 713.2 / 306.7 | 0.0001 |
| inv_6 | met5_w2 | 0.75 | clkbuf_4 | 5 | 155.3 / 85.6 | 143.3 / 66.0 | 155.4 / 85.5 | 0.0000 | clkbuf_4 | 5 | 168.7 / 86.0 | 155.9 / 66.4 | 207.9 / 88.5 | 168.7 / 86.0 | 0.0000 |
| inv_6 | met5_w2 | 1.5 | clkbuf_4 | 10 | 245.7 / 124.5 | 270.7 / 114.3 | 245.7 / 124.7 | 0.0000 | clkbuf_4 | 9 | 267.6 / 125.1 | 293.8 / 115.1 | 391.7 / 153.5 | 267.7 / 125.3 | 0.0000 |
| inv_6 | met5_w2 | 3 | clkbuf_4 | 19 | 426.1 / 203.5 | 525.9 / 222.3 | 426.2 / 203.8 | 0.0000 | clkbuf_4 | 18 | 465.2 / 204.4 | 570.3 / 224.0 | 760.4 / 298.6 | 465.2 / 204.7 | 0.0000 |
| inv_6 | met5_w2 | 5 | clkbuf_4 | 31 | 668.2 / 311.1 | 867.5 / 367.7 | 668.3 / 311.1 | 0.0000 | clkbuf_4 | 30 | 729.7 / 312.4 | 940.4 / 370.3 | 1253.9 / 493.7 | 729.9 / 312.4 | 0.0000 |
| inv_6 | met5_w3p2 | 0.75 | clkbuf_4 | 5 | 162.9 / 88.7 | 153.8 / 69.8 | 162.9 / 88.7 | 0.0000 | clkbuf_4 | 5 | 177.0 / 89.2 | 167.7 / 70.2 | 223.5 / 93.6 | 177.0 / 89.2 | 0.0000 |
| inv_6 | met5_w3p2 | 1.5 | clkbuf_4 | 9 | 260.6 / 131.0 | 291.2 / 122.7 | 260.5 / 131.0 | 0.0002 | clkbuf_4 | 9 | 284.0 / 131.6 | 317.3 / 123.6 | 423.0 / 164.8 | 283.9 / 131.6 | 0.0002 |
| inv_6 | met5_w3p2 | 3 | clkbuf_4 | 18 | 455.2 / 216.2 | 567.5 / 240.1 | 455.3 / 216.0 | 0.0003 | clkbuf_4 | 18 | 497.1 / 217.1 | 615.6 / 241.9 | 820.8 / 322.5 | 497.2 / 216.9 | 0.0002 |
| inv_6 | met5_w3p2 | 5 | clkbuf_4 | 30 | 715.6 / 330.3 | 935.6 / 394.3 | 715.7 / 330.4 | 0.0002 | clkbuf_4 | 30 | 782.0 / 331.6 | 1015.6 / 397.0 | 1354.1 / 529.3 | 782.1 / 331.8 | 0.0001 |
| nand2_4 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 197.1 / 147.4 | 199.6 / 146.8 | 197.1 / 147.4 | 0.0001 | clkbuf_4 | 3 | 214.8 / 148.3 | 217.4 / 147.8 | 289.9 / 197.1 | 214.8 / 148.3 | 0.0001 |
| nand2_4 | met3_w0p3 | 1.5 | clkbuf_4 | 5 | 326.1 / 245.5 | 379.2 / 280.3 | 326.1 / 245.6 | 0.0000 | clkbuf_4 | 5 | 355.6 / 246.9 | 411.4 / 282.1 | 548.5 / 376.1 | 355.6 / 246.9 | 0.0000 |
| nand2_4 | met3_w0p3 | 3 | clkbuf_4 | 10 | 592.7 / 450.4 | 748.6 / 556.5 | 592.8 / 450.4 | 0.0000 | clkbuf_4 | 10 | 645.4 / 452.6 | 809.1 / 559.8 | 1078.8 / 746.5 | 645.5 / 452.6 | 0.0000 |
| nand2_4 | met3_w0p3 | 5 | clkbuf_4 | 17 | 969.3 / 742.8 | 1264.1 / 950.4 | 969.3 / 742.9 | 0.0000 | clkbuf_4 | 16 | 1052.1 / 746.1 | 1361.5 / 954.6 | 1815.4 / 1272.7 | 1052.2 / 746.2 | 0.0000 |
| nand2_4 | met3_w10 | 0.75 | clkbuf_4 | 2 | 368.3 / 276.4 | 442.7 / 325.5 | 368.3 / 276.4 | 0.0003 | clkbuf_4 | 2 | 402.8 / 277.8 | 480.9 / 327.6 | 641.3 / 436.8 | 402.9 / 277.8 | 0.0004 |
| nand2_4 | met3_w10 | 1.5 | clkbuf_4 | 4 | 663.6 / 500.0 | 861.8 / 633.1 | 663.6 / 500.0 | 0.0002 | clkbuf_4 | 4 | 726.8 / 502.4 | 934.9 / 636.8 | 1246.6 / 849.0 | 726.8 / 502.4 | 0.0001 |
| nand2_4 | met3_w10 | 3 | clkbuf_4 | 7 | 1254.0 / 947.5 | 1699.5 / 1248.4 | 1254.0 / 947.5 | 0.0001 | clkbuf_4 | 7 | 1374.2 / 951.8 | 1842.5 / 1254.8 | 2456.7 / 1673.0 | 1374.2 / 951.8 | 0.0000 |
| nand2_4 | met3_w10 | 5 | clkbuf_4 | 11 | 2042.3 / 1545.3 | 2818.2 / 2069.5 | 2042.4 / 1545.4 | 0.0000 | clkbuf_4 | 11 | 2238.4 / 1552.2 | 3054.2 / 2080.2 | 4072.2 / 2773.6 | 2238.5 / 1552.2 | 0.0000 |
| nand2_4 | met3_w2 | 0.75 | clkbuf_4 | 2 | 226.0 / 168.9 | 241.1 / 177.2 | 226.0 / 168.9 | 0.0004 | clkbuf_4 | 2 | 246.7 / 169.9 | 262.6 / 178.5 | 350.2 / 238.1 | 246.7 / 169.9 | 0.0003 |
| nand2_4 | met3_w2 | 1.5 | clkbuf_4 | 4 | 380.6 / 285.9 | 459.5 / 338.0 | 380.6 / 285.9 | 0.0001 | clkbuf_4 | 4 | 416.2 / 287.4 | 499.2 / 340.1 | 665.6 / 453.4 | 416.2 / 287.4 | 0.0002 |
| nand2_4 | met3_w2 | 3 | clkbuf_4 | 8 | 690.4 / 521.0 | 897.4 / 659.9 | 690.5 / 521.0 | 0.0001 | clkbuf_4 | 7 | 755.6 / 523.5 | 973.0 / 663.8 | 1297.4 / 885.1 | 755.6 / 523.5 | 0.0001 |
| nand2_4 | met3_w2 | 5 | clkbuf_4 | 12 | 1106.9 / 837.7 | 1484.4 / 1093.0 | 1106.9 / 837.8 | 0.0000 | clkbuf_4 | 12 | 1211.2 / 841.6 | 1608.1 / 1098.5 | 2144.1 / 1464.7 | 1211.2 / 841.6 | 0.0000 |
| nand2_4 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 182.7 / 136.5 | 179.2 / 132.1 | 182.7 / 136.5 | 0.0001 | clkbuf_4 | 3 | 199.0 / 137.4 | 195.5 / 133.0 | 260.7 / 177.4 | 199.0 / 137.4 | 0.0000 |
| nand2_4 | met4_w0p3 | 1.5 | clkbuf_4 | 5 | 297.0 / 223.5 | 338.4 / 250.1 | 297.0 / 223.5 | 0.0000 | clkbuf_4 | 5 | 323.9 / 224.7 | 367.4 / 251.7 | 489.8 / 335.7 | 323.9 / 224.7 | 0.0000 |
| nand2_4 | met4_w0p3 | 3 | clkbuf_4 | 10 | 533.3 / 405.0 | 665.7 / 494.9 | 533.4 / 405.1 | 0.0000 | clkbuf_4 | 10 | 580.7 / 407.0 | 719.7 / 497.8 | 959.6 / 663.8 | 580.8 / 407.0 | 0.0000 |
| nand2_4 | met4_w0p3 | 5 | clkbuf_4 | 16 | 866.9 / 664.0 | 1122.1 / 843.4 | 867.0 / 664.1 | 0.0000 | clkbuf_4 | 16 | 940.9 / 667.0 | 1208.8 / 847.4 | 1611.7 / 1129.9 | 941.0 / 667.1 | 0.0000 |
| nand2_4 | met4_w10 | 0.75 | clkbuf_4 | 2 | 299.0 / 223.9 | 344.5 / 253.4 | 299.0 / 223.9 | 0.0001 | clkbuf_4 | 2 | 326.8 / 225.2 | 374.5 / 255.1 | 499.4 / 340.1 | 326.8 / 225.2 | 0.0004 |
| nand2_4 | met4_w10 | 1.5 | clkbuf_4 | 4 | 525.4 / 395.3 | 665.8 / 488.9 | 525.4 / 395.3 | 0.0005 | clkbuf_4 | 4 | 575.1 / 397.3 | 722.5 / 491.9 | 963.3 / 655.8 | 575.1 / 397.3 | 0.0002 |
| nand2_4 | met4_w10 | 3 | clkbuf_4 | 7 | 977.6 / 738.0 | 1307.1 / 960.2 | 977.6 / 738.0 | 0.0002 | clkbuf_4 | 7 | 1071.0 / 741.5 | 1417.4 / 965.3 | 1889.8 / 1287.1 | 1071.1 / 741.5 | 0.0001 |
| nand2_4 | met4_w10 | 5 | clkbuf_4 | 11 | 1581.3 / 1195.8 | 2163.5 / 1589.1 | 1581.3 / 1195.8 | 0.0001 | clkbuf_4 | 11 | 1732.9 / 1201.2 | 2345.0 / 1597.3 | 3126.6 / 2129.8 | 1732.9 / 1201.2 | 0.0002 |
| nand2_4 | met4_w2 | 0.75 | clkbuf_4 | 2 | 202.0 / 150.8 | 207.5 / 152.2 | 202.0 / 150.8 | 0.0003 | clkbuf_4 | 2 | 220.3 / 151.7 | 226.0 / 153.3 | 301.3 / 204.3 | 220.3 / 151.7 | 0.0004 |
| nand2_4 | met4_w2 | 1.5 | clkbuf_4 | 4 | 332.9 / 249.7 | 391.8 / 288.5 | 332.9 / 249.8 | 0.0003 | clkbuf_4 | 4 | 363.9 / 251.1 | 426.0 / 290.4 | 567.9 / 387.2 | 363.9 / 251.1 | 0.0003 |
| nand2_4 | met4_w2 | 3 | clkbuf_4 | 7 | 594.9 / 448.5 | 762.1 / 560.6 | 594.9 / 448.5 | 0.0000 | clkbuf_4 | 7 | 650.8 / 450.7 | 826.6 / 563.9 | 1102.1 / 751.9 | 650.9 / 450.7 | 0.0001 |
| nand2_4 | met4_w2 | 5 | clkbuf_4 | 12 | 946.8 / 716.2 | 1258.1 / 926.2 | 946.9 / 716.3 | 0.0000 | clkbuf_4 | 12 | 1035.9 / 719.5 | 1363.1 / 931.0 | 1817.5 / 1241.4 | 1036.0 / 719.6 | 0.0000 |
| nand2_4 | met5_w10 | 0.75 | clkbuf_4 | 2 | 275.0 / 205.9 | 310.7 / 228.5 | 275.0 / 205.8 | 0.0001 | clkbuf_4 | 2 | 300.5 / 207.0 | 338.0 / 230.0 | 450.7 / 306.7 | 300.5 / 207.0 | 0.0001 |
| nand2_4 | met5_w10 | 1.5 | clkbuf_4 | 4 | 477.6 / 359.1 | 597.9 / 439.4 | 477.6 / 359.1 | 0.0001 | clkbuf_4 | 4 | 522.7 / 360.9 | 649.3 / 442.1 | 865.8 / 589.4 | 522.8 / 360.9 | 0.0002 |
| nand2_4 | met5_w10 | 3 | clkbuf_4 | 7 | 881.9 / 665.4 | 1171.4 / 860.3 | 881.9 / 665.4 | 0.0001 | clkbuf_4 | 7 | 966.1 / 668.6 | 1270.6 / 865.0 | 1694.1 / 1153.3 | 966.2 / 668.6 | 0.0001 |
| nand2_4 | met5_w10 | 5 | clkbuf_4 | 11 | 1421.1 / 1074.2 | 1936.7 / 1422.3 | 1421.2 / 1074.2 | 0.0000 | clkbuf_4 | 11 | 1557.4 / 1079.0 | 2099.3 / 1429.7 | 2799.1 / 1906.2 | 1557.5 / 1079.0 | 0.0001 |
| nand2_4 | met5_w1p6 | 0.75 | clkbuf_4 | 2 | 198.5 / 148.1 | 202.6 / 148.5 | 198.5 / 148.1 | 0.0002 | clkbuf_4 | 2 | 216.5 / 149.0 | 220.6 / 149.6 | 294.1 / 199.5 | 216.5 / 149.0 | 0.0002 |
| nand2_4 | met5_w1p6 | 1.5 | clkbuf_4 | 4 | 325.8 / 244.3 | 381.8 / 281.2 | 325.8 / 244.3 | 0.0003 | clkbuf_4 | 4 | 356.1 / 245.6 | 415.2 / 283.0 | 553.7 / 377.4 | 356.1 / 245.7 | 0.0002 |
| nand2_4 | met5_w1p6 | 3 | clkbuf_4 | 8 | 580.2 / 437.2 | 741.9 / 545.5 | 580.2 / 437.3 | 0.0001 | clkbuf_4 | 7 | 634.9 / 439.4 | 804.7 / 548.7 | 1072.9 / 731.6 | 634.9 / 439.4 | 0.0001 |
| nand2_4 | met5_w1p6 | 5 | clkbuf_4 | 12 | 921.2 / 696.4 | 1223.1 / 899.8 | 921.3 / 696.4 | 0.0000 | clkbuf_4 | 12 | 1008.2 / 699.6 | 1325.6 / 904.5 | 1767.5 / 1206.1 | 1008.3 / 699.7 | 0.0000 |
| nand2_4 | met5_w2 | 0.75 | clkbuf_4 | 2 | 202.1 / 150.9 | 207.7 / 152.3 | 202.1 / 150.8 | 0.0003 | clkbuf_4 | 2 | 220.5 / 151.8 | 226.2 / 153.4 | 301.6 / 204.5 | 220.5 / 151.8 | 0.0002 |
| nand2_4 | met5_w2 | 1.5 | clkbuf_4 | 4 | 332.9 / 249.7 | 392.0 / 288.7 | 332.9 / 249.7 | 0.0001 | clkbuf_4 | 4 | 364.0 / 251.0 | 426.4 / 290.6 | 568.5 / 387.4 | 364.0 / 251.0 | 0.0002 |
| nand2_4 | met5_w2 | 3 | clkbuf_4 | 7 | 594.1 / 447.7 | 761.8 / 560.2 | 594.2 / 447.7 | 0.0001 | clkbuf_4 | 7 | 650.2 / 449.9 | 826.6 / 563.5 | 1102.1 / 751.3 | 650.3 / 449.9 | 0.0001 |
| nand2_4 | met5_w2 | 5 | clkbuf_4 | 12 | 943.8 / 713.2 | 1255.8 / 923.4 | 943.8 / 713.3 | 0.0001 | clkbuf_4 | 12 | 1033.1 / 716.5 | 1361.3 / 928.3 | 1815.1 / 1237.7 | 1033.2 / 716.6 | 0.0000 |
| nand2_4 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 213.0 / 159.0 | 222.9 / 163.7 | 213.0 / 159.0 | 0.0001 | clkbuf_4 | 2 | 232.5 / 160.0 | 243.2 / 164.9 | 324.3 / 219.8 | 232.5 / 160.0 | 0.0002 |
| nand2_4 | met5_w3p2 | 1.5 | clkbuf_4 | 4 | 354.5 / 266.0 | 423.0 / 311.0 | 354.5 / 266.0 | 0.0001 | clkbuf_4 | 4 | 387.6 / 267.4 | 459.3 / 313.0 | 612.4 / 417.4 | 387.7 / 267.4 | 0.0002 |
| nand2_4 | met5_w3p2 | 3 | clkbuf_4 | 7 | 636.7 / 479.8 | 822.9 / 604.5 | 636.7 / 479.8 | 0.0001 | clkbuf_4 | 7 | 697.0 / 482.2 | 892.4 / 608.0 | 1189.9 / 810.7 | 697.1 / 482.2 | 0.0001 |
| nand2_4 | met5_w3p2 | 5 | clkbuf_4 | 12 | 1013.8 / 765.9 | 1356.7 / 996.7 | 1013.8 / 765.9 | 0.0001 | clkbuf_4 | 12 | 1110.2 / 769.4 | 1470.5 / 1001.9 | 1960.7 / 1335.9 | 1110.3 / 769.5 | 0.0001 |
| mux2i_2 | met3_w0p3 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 2 | 818.5 / 270.7 | 1070.9 / 309.0 | 1427.8 / 412.0 | 818.5 / 270.7 | 0.0000 |
| mux2i_2 | met3_w0p3 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 3 | 1494.3 / 467.6 | 1982.8 / 580.5 | 2643.7 / 774.0 | 1494.3 / 467.6 | 0.0000 |
| mux2i_2 | met3_w0p3 | 3 | - | - | - | - | - | - | clkbuf_4 | 6 | 2851.8 / 868.9 | 3815.4 / 1133.2 | 5087.2 / 1510.9 | 2851.8 / 868.9 | 0.0000 |
| mux2i_2 | met3_w0p3 | 5 | - | - | - | - | - | - | clkbuf_4 | 10 | 4679.1 / 1422.6 | 6276.8 / 1893.7 | 8369.1 / 2524.9 | 4679.2 / 1422.6 | 0.0000 |
| mux2i_2 | met3_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 1756.5 / 537.5 | 2340.9 / 681.2 | 3121.3 / 908.2 | 1756.5 / 537.5 | 0.0001 |
| mux2i_2 | met3_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 3364.1 / 996.7 | 4520.4 / 1320.8 | 6027.2 / 1761.1 | 3364.1 / 996.7 | 0.0001 |
| mux2i_2 | met3_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 3 | 6577.9 / 1914.9 | 8879.5 / 2599.7 | 11839.4 / 3466.3 | 6577.9 / 1914.9 | 0.0000 |
| mux2i_2 | met3_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 5 | 10862.1 / 3140.1 | 14692.7 / 4304.2 | 19590.3 / 5738.9 | 10862.1 / 3140.1 | 0.0000 |
| mux2i_2 | met3_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 982.1 / 316.4 | 1292.5 / 373.3 | 1723.3 / 497.8 | 982.1 / 316.4 | 0.0003 |
| mux2i_2 | met3_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1818.1 / 555.9 | 2423.9 / 706.2 | 3231.8 / 941.6 | 1818.1 / 555.9 | 0.0000 |
| mux2i_2 | met3_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 3489.1 / 1035.5 | 4688.1 / 1373.2 | 6250.8 / 1830.9 | 3489.2 / 1035.5 | 0.0000 |
| mux2i_2 | met3_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 5719.3 / 1678.0 | 7710.1 / 2265.6 | 10280.2 / 3020.8 | 5719.4 / 1678.0 | 0.0000 |
| mux2i_2 | met4_w0p3 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 2 | 741.2 / 248.4 | 966.8 / 278.2 | 1289.0 / 371.0 | 741.2 / 248.4 | 0.0000 |
| mux2i_2 | met4_w0p3 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 3 | 1340.1 / 423.0 | 1774.3 / 518.7 | 2365.7 / 691.6 | 1340.1 / 423.0 | 0.0000 |
| mux2i_2 | met4_w0p3 | 3 | - | - | - | - | - | - | clkbuf_4 | 6 | 2542.4 / 778.5 | 3397.0 / 1007.6 | 4529.4 / 1343.5 | 2542.4 / 778.5 | 0.0000 |
| mux2i_2 | met4_w0p3 | 5 | - | - | - | - | - | - | clkbuf_4 | 9 | 4160.7 / 1269.0 | 5576.6 / 1682.1 | 7435.4 / 2242.8 | 4160.8 / 1269.1 | 0.0000 |
| mux2i_2 | met4_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 1379.5 / 429.8 | 1830.3 / 531.3 | 2440.4 / 708.4 | 1379.5 / 429.8 | 0.0000 |
| mux2i_2 | met4_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 2611.0 / 781.6 | 3499.1 / 1020.8 | 4665.4 / 1361.0 | 2611.0 / 781.6 | 0.0001 |
| mux2i_2 | met4_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 3 | 5072.2 / 1484.9 | 6836.9 / 2001.2 | 9115.8 / 2668.3 | 5072.2 / 1484.9 | 0.0000 |
| mux2i_2 | met4_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 5 | 8353.3 / 2423.1 | 11288.0 / 3306.3 | 15050.7 / 4408.4 | 8353.4 / 2423.1 | 0.0000 |
| mux2i_2 | met4_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 852.3 / 279.2 | 1117.2 / 321.8 | 1489.6 / 429.1 | 852.3 / 279.2 | 0.0004 |
| mux2i_2 | met4_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1559.3 / 481.9 | 2073.2 / 603.2 | 2764.3 / 804.2 | 1559.3 / 481.9 | 0.0003 |
| mux2i_2 | met4_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 2971.6 / 887.3 | 3986.6 / 1166.5 | 5315.4 / 1555.3 | 2971.7 / 887.3 | 0.0000 |
| mux2i_2 | met4_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 4856.4 / 1430.3 | 6540.3 / 1921.4 | 8720.3 / 2561.9 | 4856.5 / 1430.3 | 0.0000 |
| mux2i_2 | met5_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 1249.5 / 392.6 | 1654.4 / 479.6 | 2205.9 / 639.4 | 1249.6 / 392.6 | 0.0004 |
| mux2i_2 | met5_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 2351.4 / 707.4 | 3147.3 / 917.6 | 4196.4 / 1223.5 | 2351.4 / 707.4 | 0.0001 |
| mux2i_2 | met5_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 3 | 4553.2 / 1336.3 | 6133.1 / 1794.5 | 8177.5 / 2392.7 | 4553.2 / 1336.3 | 0.0001 |
| mux2i_2 | met5_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 5 | 7488.0 / 2174.9 | 10114.5 / 2961.4 | 13485.9 / 3948.6 | 7488.1 / 2174.9 | 0.0000 |
| mux2i_2 | met5_w1p6 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 833.6 / 273.8 | 1092.1 / 314.3 | 1456.1 / 419.1 | 833.6 / 273.8 | 0.0003 |
| mux2i_2 | met5_w1p6 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1521.9 / 471.0 | 2022.8 / 588.3 | 2697.1 / 784.4 | 1522.0 / 471.0 | 0.0008 |
| mux2i_2 | met5_w1p6 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 2896.7 / 865.2 | 3885.4 / 1136.0 | 5180.5 / 1514.7 | 2896.7 / 865.2 | 0.0002 |
| mux2i_2 | met5_w1p6 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 4730.5 / 1392.4 | 6370.6 / 1869.6 | 8494.1 / 2492.7 | 4730.6 / 1392.4 | 0.0000 |
| mux2i_2 | met5_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 853.4 / 279.4 | 1118.9 / 322.3 | 1491.8 / 429.7 | 853.5 / 279.4 | 0.0004 |
| mux2i_2 | met5_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1561.4 / 482.2 | 2076.3 / 603.8 | 2768.4 / 805.1 | 1561.4 / 482.2 | 0.0002 |
| mux2i_2 | met5_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 2975.2 / 887.2 | 3992.0 / 1166.9 | 5322.7 / 1555.9 | 2975.2 / 887.2 | 0.0001 |
| mux2i_2 | met5_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 4860.7 / 1428.4 | 6547.9 / 1920.4 | 8730.5 / 2560.5 | 4860.8 / 1428.5 | 0.0000 |
| mux2i_2 | met5_w3p2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 912.9 / 296.4 | 1199.2 / 345.8 | 1598.9 / 461.1 | 912.9 / 296.4 | 0.0002 |
| mux2i_2 | met5_w3p2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1679.8 / 515.8 | 2236.8 / 650.9 | 2982.5 / 867.8 | 1679.8 / 515.8 | 0.0002 |
| mux2i_2 | met5_w3p2 | 3 | - | - | - | - | - | - | clkbuf_4 | 3 | 3211.4 / 954.0 | 4312.7 / 1260.6 | 5750.3 / 1680.8 | 3211.4 / 954.0 | 0.0001 |
| mux2i_2 | met5_w3p2 | 5 | - | - | - | - | - | - | clkbuf_4 | 5 | 5253.4 / 1538.9 | 7081.5 / 2075.1 | 9442.0 / 2766.8 | 5253.5 / 1538.9 | 0.0000 |

### hd against hdll at ss_n40C_1v44

| driver | wire | length (mm) | hd receiver | hd sections | hd delay | hd slew | hd RC delay | hd ratio | hdll receiver | hdll sections | hdll delay | hdll slew | hdll table slew | hdll RC delay | hdll ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | met3_w0p3 | 0.75 | inv_6 | 2 | 477.5 / 501.6 | 422.5 / 135.0 | 477.6 / 501.5 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w0p3 | 1.5 | inv_6 | 3 | 706.6 / 565.2 | 723.8 / 197.9 | 706.8 / 565.2 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w0p3 | 3 | inv_6 | 5 | 1170.1 / 686.9 | 1332.6 / 333.1 | 1170.3 / 686.9 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w0p3 | 5 | inv_6 | 8 | 1803.7 / 857.7 | 2155.1 / 537.6 | 1804.0 / 857.7 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w10 | 0.75 | inv_6 | 1 | 790.7 / 580.0 | 840.5 / 218.6 | 790.7 / 580.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w10 | 1.5 | inv_6 | 2 | 1327.2 / 703.4 | 1560.7 / 367.3 | 1327.3 / 703.4 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w10 | 3 | inv_6 | 3 | 2399.1 / 941.7 | 3002.3 / 676.2 | 2399.3 / 941.7 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w10 | 5 | inv_6 | 4 | 3829.0 / 1258.5 | 4925.6 / 1095.9 | 3829.3 / 1258.5 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w2 | 0.75 | inv_6 | 1 | 531.6 / 515.0 | 494.9 / 149.0 | 531.6 / 515.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w2 | 1.5 | inv_6 | 2 | 811.8 / 586.0 | 868.1 / 224.5 | 811.9 / 586.0 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met3_w2 | 3 | inv_6 | 3 | 1371.0 / 716.4 | 1616.9 / 380.7 | 1371.3 / 716.4 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met3_w2 | 5 | inv_6 | 5 | 2118.6 / 887.5 | 2617.5 / 597.9 | 2119.1 / 887.5 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w0p3 | 0.75 | inv_6 | 2 | 451.4 / 494.0 | 388.4 / 128.0 | 451.5 / 493.9 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w0p3 | 1.5 | inv_6 | 3 | 654.7 / 551.9 | 654.9 / 183.7 | 654.8 / 551.8 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w0p3 | 3 | inv_6 | 5 | 1065.4 / 661.4 | 1193.9 / 302.7 | 1065.6 / 661.3 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w0p3 | 5 | inv_6 | 8 | 1626.6 / 813.7 | 1922.1 / 482.5 | 1626.9 / 813.7 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w10 | 0.75 | inv_6 | 1 | 664.6 / 549.2 | 672.0 / 184.6 | 664.6 / 549.2 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met4_w10 | 1.5 | inv_6 | 2 | 1075.9 / 646.6 | 1223.1 / 296.9 | 1076.0 / 646.6 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w10 | 3 | inv_6 | 3 | 1896.9 / 830.6 | 2326.8 / 530.3 | 1897.1 / 830.6 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w10 | 5 | inv_6 | 4 | 2991.8 / 1073.6 | 3799.2 / 849.8 | 2992.2 / 1073.6 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w2 | 0.75 | inv_6 | 1 | 488.0 / 503.0 | 437.3 / 137.4 | 488.0 / 503.0 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met4_w2 | 1.5 | inv_6 | 2 | 725.2 / 565.0 | 752.3 / 201.0 | 725.3 / 565.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w2 | 3 | inv_6 | 3 | 1198.0 / 677.2 | 1384.9 / 331.7 | 1198.3 / 677.1 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met4_w2 | 5 | inv_6 | 5 | 1829.9 / 822.6 | 2230.3 / 513.6 | 1830.4 / 822.6 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w10 | 0.75 | inv_6 | 1 | 621.1 / 538.1 | 614.0 / 172.9 | 621.1 / 538.1 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w10 | 1.5 | inv_6 | 2 | 989.2 / 626.6 | 1106.9 / 272.8 | 989.3 / 626.6 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w10 | 3 | inv_6 | 3 | 1723.6 / 791.9 | 2093.9 / 480.2 | 1723.8 / 791.9 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w10 | 5 | inv_6 | 4 | 2702.4 / 1008.7 | 3410.8 / 764.6 | 2702.8 / 1008.7 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w1p6 | 0.75 | inv_6 | 1 | 481.6 / 501.2 | 429.0 / 135.6 | 481.7 / 501.1 | 0.0004 | - | - | - | - | - | - | - |
| buf_8 | met5_w1p6 | 1.5 | inv_6 | 2 | 712.5 / 561.7 | 735.6 / 197.4 | 712.7 / 561.7 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w1p6 | 3 | inv_6 | 3 | 1172.4 / 670.6 | 1351.2 / 324.1 | 1172.8 / 670.6 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w1p6 | 5 | inv_6 | 5 | 1786.3 / 811.0 | 2173.7 / 500.0 | 1786.9 / 811.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w2 | 0.75 | inv_6 | 1 | 488.3 / 503.0 | 437.8 / 137.4 | 488.3 / 503.0 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w2 | 1.5 | inv_6 | 2 | 725.6 / 564.8 | 753.3 / 201.0 | 725.8 / 564.7 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w2 | 3 | inv_6 | 3 | 1198.3 / 676.1 | 1386.4 / 331.2 | 1198.6 / 676.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w2 | 5 | inv_6 | 5 | 1828.9 / 819.4 | 2232.1 / 511.8 | 1829.5 / 819.4 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w3p2 | 0.75 | inv_6 | 1 | 508.2 / 508.4 | 464.2 / 142.7 | 508.3 / 508.4 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w3p2 | 1.5 | inv_6 | 2 | 765.1 / 574.1 | 806.2 / 211.6 | 765.2 / 574.1 | 0.0001 | - | - | - | - | - | - | - |
| buf_8 | met5_w3p2 | 3 | inv_6 | 3 | 1276.6 / 693.1 | 1492.2 / 353.1 | 1277.0 / 693.0 | 0.0000 | - | - | - | - | - | - | - |
| buf_8 | met5_w3p2 | 5 | inv_6 | 5 | 1958.7 / 846.5 | 2408.2 / 548.7 | 1959.3 / 846.5 | 0.0000 | - | - | - | - | - | - | - |
| einvp_4 | met3_w0p3 | 0.75 | inv_6 | 2 | 1555.4 / 321.8 | 1897.6 / 335.6 | 1555.5 / 321.9 | 0.0000 | inv_6 | 2 | 1494.9 / 322.7 | 1787.3 / 336.1 | 2383.1 / 448.1 | 1494.9 / 322.7 | 0.0000 |
| einvp_4 | met3_w0p3 | 1.5 | inv_6 | 4 | 2706.2 / 533.3 | 3360.5 / 608.4 | 2706.2 / 533.3 | 0.0000 | inv_6 | 4 | 2588.9 / 534.6 | 3157.0 / 609.4 | 4209.3 / 812.6 | 2589.0 / 534.6 | 0.0000 |
| einvp_4 | met3_w0p3 | 3 | inv_6 | 7 | 5008.3 / 961.9 | 6290.4 / 1157.5 | 5008.5 / 961.9 | 0.0000 | inv_6 | 7 | 4777.5 / 964.0 | 5899.9 / 1159.2 | 7866.6 / 1545.6 | 4777.7 / 964.0 | 0.0000 |
| einvp_4 | met3_w0p3 | 5 | inv_6 | 12 | 8089.7 / 1546.9 | 10203.4 / 1900.2 | 8089.9 / 1546.9 | 0.0000 | inv_6 | 11 | 7706.9 / 1550.1 | 9562.7 / 1903.0 | 12750.3 / 2537.3 | 7707.2 / 1550.1 | 0.0000 |
| einvp_4 | met3_w10 | 0.75 | inv_6 | 2 | 3160.4 / 611.0 | 3944.0 / 712.6 | 3160.4 / 611.0 | 0.0002 | inv_6 | 2 | 3020.7 / 612.4 | 3703.6 / 713.9 | 4938.1 / 951.9 | 3020.8 / 612.4 | 0.0002 |
| einvp_4 | met3_w10 | 1.5 | inv_6 | 3 | 5906.0 / 1108.2 | 7454.6 / 1358.8 | 5906.0 / 1108.2 | 0.0001 | inv_6 | 3 | 5630.8 / 1110.6 | 6990.7 / 1361.1 | 9321.0 / 1814.7 | 5630.9 / 1110.6 | 0.0001 |
| einvp_4 | met3_w10 | 3 | inv_6 | 5 | 11392.7 / 2102.5 | 14477.1 / 2650.0 | 11392.8 / 2102.6 | 0.0000 | inv_6 | 5 | 10846.7 / 2106.8 | 13566.3 / 2654.6 | 18088.5 / 3539.5 | 10846.8 / 2106.8 | 0.0000 |
| einvp_4 | met3_w10 | 5 | inv_6 | 8 | 18706.7 / 3429.1 | 23841.5 / 4370.5 | 18706.9 / 3429.1 | 0.0000 | inv_6 | 8 | 17799.6 / 3435.7 | 22334.6 / 4379.0 | 29779.5 / 5838.7 | 17799.8 / 3435.8 | 0.0000 |
| einvp_4 | met3_w2 | 0.75 | inv_6 | 2 | 1836.6 / 371.5 | 2255.6 / 401.1 | 1836.6 / 371.6 | 0.0002 | inv_6 | 2 | 1762.2 / 372.5 | 2122.6 / 401.8 | 2830.2 / 535.7 | 1762.2 / 372.5 | 0.0002 |
| einvp_4 | met3_w2 | 1.5 | inv_6 | 3 | 3264.5 / 630.6 | 4076.4 / 737.5 | 3264.6 / 630.6 | 0.0000 | inv_6 | 3 | 3119.7 / 632.1 | 3827.6 / 738.8 | 5103.4 / 985.1 | 3119.8 / 632.1 | 0.0000 |
| einvp_4 | met3_w2 | 3 | inv_6 | 5 | 6115.5 / 1148.9 | 7720.0 / 1409.6 | 6115.6 / 1148.9 | 0.0000 | inv_6 | 5 | 5830.0 / 1151.4 | 7239.2 / 1411.9 | 9652.2 / 1882.5 | 5830.2 / 1151.4 | 0.0000 |
| einvp_4 | met3_w2 | 5 | inv_6 | 8 | 9916.5 / 1842.2 | 12579.9 / 2306.6 | 9916.8 / 1842.2 | 0.0000 | inv_6 | 8 | 9443.4 / 1845.9 | 11789.6 / 2310.6 | 15719.4 / 3080.8 | 9443.7 / 1846.0 | 0.0000 |
| einvp_4 | met4_w0p3 | 0.75 | inv_6 | 2 | 1423.4 / 297.9 | 1730.3 / 304.5 | 1423.5 / 297.9 | 0.0000 | inv_6 | 2 | 1369.4 / 298.7 | 1630.6 / 304.8 | 2174.2 / 406.4 | 1369.4 / 298.7 | 0.0000 |
| einvp_4 | met4_w0p3 | 1.5 | inv_6 | 4 | 2443.2 / 485.3 | 3025.5 / 546.3 | 2443.3 / 485.3 | 0.0000 | inv_6 | 4 | 2338.9 / 486.5 | 2843.3 / 547.2 | 3791.1 / 729.6 | 2339.0 / 486.5 | 0.0000 |
| einvp_4 | met4_w0p3 | 3 | inv_6 | 7 | 4482.3 / 865.0 | 5619.7 / 1032.7 | 4482.5 / 865.0 | 0.0000 | inv_6 | 7 | 4277.5 / 866.9 | 5272.0 / 1034.3 | 7029.4 / 1379.0 | 4277.7 / 866.9 | 0.0000 |
| einvp_4 | met4_w0p3 | 5 | inv_6 | 11 | 7211.2 / 1383.2 | 9084.6 / 1690.7 | 7211.5 / 1383.2 | 0.0000 | inv_6 | 11 | 6871.8 / 1386.1 | 8515.3 / 1693.0 | 11353.8 / 2257.4 | 6872.1 / 1386.1 | 0.0000 |
| einvp_4 | met4_w10 | 0.75 | inv_6 | 2 | 2516.2 / 494.3 | 3121.6 / 561.0 | 2516.2 / 494.3 | 0.0001 | inv_6 | 2 | 2408.3 / 495.6 | 2933.5 / 562.0 | 3911.4 / 749.4 | 2408.3 / 495.6 | 0.0001 |
| einvp_4 | met4_w10 | 1.5 | inv_6 | 3 | 4619.8 / 875.3 | 5809.3 / 1056.1 | 4619.8 / 875.3 | 0.0001 | inv_6 | 3 | 4408.1 / 877.3 | 5450.1 / 1057.9 | 7266.9 / 1410.6 | 4408.1 / 877.3 | 0.0001 |
| einvp_4 | met4_w10 | 3 | inv_6 | 5 | 8821.9 / 1636.8 | 11186.0 / 2045.1 | 8822.0 / 1636.8 | 0.0000 | inv_6 | 5 | 8402.8 / 1640.2 | 10484.7 / 2048.6 | 13979.6 / 2731.5 | 8402.9 / 1640.2 | 0.0000 |
| einvp_4 | met4_w10 | 5 | inv_6 | 7 | 14422.8 / 2652.5 | 18356.0 / 3363.1 | 14423.0 / 2652.6 | 0.0000 | inv_6 | 7 | 13727.1 / 2657.8 | 17198.3 / 3369.3 | 22931.0 / 4492.4 | 13727.3 / 2657.8 | 0.0000 |
| einvp_4 | met4_w2 | 0.75 | inv_6 | 2 | 1614.7 / 331.4 | 1973.6 / 348.8 | 1614.7 / 331.4 | 0.0002 | inv_6 | 2 | 1551.2 / 332.3 | 1858.6 / 349.3 | 2478.1 / 465.8 | 1551.3 / 332.3 | 0.0002 |
| einvp_4 | met4_w2 | 1.5 | inv_6 | 3 | 2822.4 / 550.4 | 3512.0 / 633.4 | 2822.5 / 550.4 | 0.0001 | inv_6 | 3 | 2699.4 / 551.8 | 3299.0 / 634.6 | 4398.7 / 846.1 | 2699.5 / 551.8 | 0.0001 |
| einvp_4 | met4_w2 | 3 | inv_6 | 5 | 5232.3 / 988.6 | 6590.6 / 1201.5 | 5232.5 / 988.6 | 0.0000 | inv_6 | 5 | 4990.4 / 990.7 | 6181.6 / 1203.5 | 8242.2 / 1604.7 | 4990.6 / 990.8 | 0.0000 |
| einvp_4 | met4_w2 | 5 | inv_6 | 8 | 8444.7 / 1574.5 | 10697.1 / 1959.8 | 8445.0 / 1574.5 | 0.0000 | inv_6 | 8 | 8044.2 / 1577.8 | 10026.7 / 1963.0 | 13368.9 / 2617.4 | 8044.6 / 1577.8 | 0.0000 |
| einvp_4 | met5_w10 | 0.75 | inv_6 | 2 | 2294.1 / 454.1 | 2838.5 / 508.7 | 2294.2 / 454.1 | 0.0000 | inv_6 | 2 | 2197.2 / 455.3 | 2668.4 / 509.7 | 3557.9 / 679.6 | 2197.2 / 455.3 | 0.0001 |
| einvp_4 | met5_w10 | 1.5 | inv_6 | 3 | 4176.6 / 795.0 | 5242.7 / 951.7 | 4176.7 / 795.0 | 0.0001 | inv_6 | 3 | 3986.8 / 796.8 | 4919.7 / 953.3 | 6559.5 / 1271.1 | 3986.9 / 796.8 | 0.0001 |
| einvp_4 | met5_w10 | 3 | inv_6 | 5 | 7936.2 / 1476.0 | 10052.7 / 1836.6 | 7936.3 / 1476.0 | 0.0000 | inv_6 | 5 | 7560.8 / 1479.1 | 9423.5 / 1839.7 | 12564.7 / 2452.9 | 7560.9 / 1479.1 | 0.0000 |
| einvp_4 | met5_w10 | 5 | inv_6 | 8 | 12946.5 / 2384.1 | 16466.8 / 3015.5 | 12946.7 / 2384.2 | 0.0000 | inv_6 | 7 | 12323.8 / 2388.9 | 15429.4 / 3020.9 | 20572.5 / 4027.8 | 12324.0 / 2388.9 | 0.0000 |
| einvp_4 | met5_w1p6 | 0.75 | inv_6 | 2 | 1582.9 / 325.6 | 1933.2 / 341.4 | 1582.9 / 325.6 | 0.0002 | inv_6 | 2 | 1521.0 / 326.4 | 1820.7 / 341.9 | 2427.6 / 455.9 | 1521.0 / 326.4 | 0.0002 |
| einvp_4 | met5_w1p6 | 1.5 | inv_6 | 3 | 2758.9 / 538.8 | 3431.1 / 618.3 | 2759.0 / 538.8 | 0.0001 | inv_6 | 3 | 2639.0 / 540.1 | 3223.3 / 619.4 | 4297.7 / 825.9 | 2639.1 / 540.1 | 0.0001 |
| einvp_4 | met5_w1p6 | 3 | inv_6 | 5 | 5105.2 / 964.9 | 6428.7 / 1171.2 | 5105.4 / 964.9 | 0.0000 | inv_6 | 5 | 4869.6 / 967.0 | 6030.0 / 1173.2 | 8040.1 / 1564.2 | 4869.8 / 967.1 | 0.0001 |
| einvp_4 | met5_w1p6 | 5 | inv_6 | 8 | 8232.1 / 1534.3 | 10426.9 / 1908.8 | 8232.5 / 1534.3 | 0.0000 | inv_6 | 8 | 7842.1 / 1537.5 | 9773.7 / 1911.9 | 13031.6 / 2549.3 | 7842.5 / 1537.5 | 0.0000 |
| einvp_4 | met5_w2 | 0.75 | inv_6 | 2 | 1616.8 / 331.7 | 1976.3 / 349.3 | 1616.8 / 331.7 | 0.0000 | inv_6 | 2 | 1553.2 / 332.5 | 1861.1 / 349.8 | 2481.4 / 466.4 | 1553.2 / 332.6 | 0.0000 |
| einvp_4 | met5_w2 | 1.5 | inv_6 | 3 | 2826.4 / 550.9 | 3517.3 / 634.2 | 2826.5 / 550.9 | 0.0000 | inv_6 | 3 | 2703.2 / 552.2 | 3304.0 / 635.4 | 4405.4 / 847.2 | 2703.3 / 552.2 | 0.0000 |
| einvp_4 | met5_w2 | 3 | inv_6 | 5 | 5239.7 / 988.9 | 6601.1 / 1202.7 | 5239.9 / 988.9 | 0.0000 | inv_6 | 5 | 4997.5 / 991.1 | 6191.5 / 1204.7 | 8255.4 / 1606.3 | 4997.7 / 991.1 | 0.0000 |
| einvp_4 | met5_w2 | 5 | inv_6 | 8 | 8455.7 / 1573.8 | 10714.2 / 1960.9 | 8456.2 / 1573.9 | 0.0000 | inv_6 | 8 | 8054.7 / 1577.1 | 10042.8 / 1964.1 | 13390.3 / 2618.9 | 8055.1 / 1577.2 | 0.0000 |
| einvp_4 | met5_w3p2 | 0.75 | inv_6 | 2 | 1718.5 / 350.0 | 2105.6 / 373.4 | 1718.5 / 350.0 | 0.0000 | inv_6 | 2 | 1649.9 / 350.9 | 1982.1 / 374.0 | 2642.8 / 498.6 | 1650.0 / 350.9 | 0.0001 |
| einvp_4 | met5_w3p2 | 1.5 | inv_6 | 3 | 3028.9 / 587.4 | 3776.0 / 681.7 | 3029.0 / 587.4 | 0.0001 | inv_6 | 3 | 2895.8 / 588.8 | 3546.3 / 682.9 | 4728.4 / 910.6 | 2895.8 / 588.8 | 0.0001 |
| einvp_4 | met5_w3p2 | 3 | inv_6 | 5 | 5643.9 / 1061.5 | 7118.6 / 1297.4 | 5644.1 / 1061.6 | 0.0000 | inv_6 | 5 | 5381.7 / 1063.9 | 6676.2 / 1299.6 | 8901.5 / 1732.8 | 5381.9 / 1063.9 | 0.0000 |
| einvp_4 | met5_w3p2 | 5 | inv_6 | 8 | 9128.4 / 1694.3 | 11576.6 / 2118.3 | 9128.8 / 1694.3 | 0.0000 | inv_6 | 8 | 8694.2 / 1697.8 | 10850.4 / 2121.9 | 14467.1 / 2829.2 | 8694.5 / 1697.8 | 0.0000 |
| inv_6 | met3_w0p3 | 0.75 | inv_6 | 4 | 476.7 / 148.2 | 539.1 / 113.4 | 476.8 / 148.3 | 0.0000 | inv_6 | 4 | 481.1 / 149.1 | 530.4 / 114.0 | 707.1 / 152.0 | 481.1 / 149.1 | 0.0000 |
| inv_6 | met3_w0p3 | 1.5 | inv_6 | 7 | 782.5 / 218.5 | 942.6 / 204.5 | 782.5 / 218.6 | 0.0001 | inv_6 | 7 | 785.8 / 219.6 | 924.2 / 205.4 | 1232.2 / 273.9 | 785.8 / 219.6 | 0.0001 |
| inv_6 | met3_w0p3 | 3 | inv_6 | 13 | 1399.2 / 365.8 | 1755.4 / 393.2 | 1399.3 / 365.9 | 0.0000 | inv_6 | 13 | 1399.8 / 367.4 | 1717.2 / 394.8 | 2289.7 / 526.4 | 1399.9 / 367.4 | 0.0000 |
| inv_6 | met3_w0p3 | 5 | inv_6 | 22 | 2236.7 / 577.2 | 2849.3 / 661.4 | 2236.8 / 577.2 | 0.0000 | inv_6 | 21 | 2232.9 / 579.3 | 2783.6 / 663.8 | 3711.5 / 885.0 | 2233.0 / 579.4 | 0.0000 |
| inv_6 | met3_w10 | 0.75 | inv_6 | 3 | 897.2 / 239.2 | 1100.2 / 235.7 | 897.2 / 239.2 | 0.0001 | inv_6 | 3 | 900.5 / 240.4 | 1078.5 / 236.8 | 1438.1 / 315.7 | 900.5 / 240.4 | 0.0001 |
| inv_6 | met3_w10 | 1.5 | inv_6 | 6 | 1617.9 / 397.6 | 2065.6 / 447.0 | 1617.9 / 397.6 | 0.0001 | inv_6 | 5 | 1619.1 / 399.3 | 2021.5 / 448.9 | 2695.3 / 598.5 | 1619.1 / 399.3 | 0.0000 |
| inv_6 | met3_w10 | 3 | inv_6 | 11 | 3057.7 / 714.4 | 3997.7 / 869.2 | 3057.7 / 714.4 | 0.0003 | inv_6 | 10 | 3054.7 / 717.1 | 3908.6 / 872.8 | 5211.5 / 1163.7 | 3054.8 / 717.1 | 0.0002 |
| inv_6 | met3_w10 | 5 | inv_6 | 17 | 4977.7 / 1137.7 | 6575.0 / 1432.9 | 4977.8 / 1137.7 | 0.0001 | inv_6 | 17 | 4969.0 / 1141.8 | 6425.8 / 1438.7 | 8567.8 / 1918.2 | 4969.2 / 1141.9 | 0.0001 |
| inv_6 | met3_w2 | 0.75 | inv_6 | 3 | 549.6 / 163.1 | 636.6 / 133.9 | 549.6 / 163.1 | 0.0001 | inv_6 | 3 | 553.8 / 164.0 | 625.7 / 134.6 | 834.2 / 179.4 | 553.8 / 164.0 | 0.0001 |
| inv_6 | met3_w2 | 1.5 | inv_6 | 6 | 925.3 / 246.1 | 1137.1 / 244.1 | 925.4 / 246.1 | 0.0000 | inv_6 | 6 | 928.4 / 247.3 | 1114.4 / 245.2 | 1485.9 / 326.9 | 928.5 / 247.3 | 0.0000 |
| inv_6 | met3_w2 | 3 | inv_6 | 11 | 1675.6 / 413.0 | 2140.3 / 465.1 | 1675.7 / 413.0 | 0.0000 | inv_6 | 11 | 1676.4 / 414.7 | 2094.1 / 467.1 | 2792.2 / 622.8 | 1676.5 / 414.7 | 0.0000 |
| inv_6 | met3_w2 | 5 | inv_6 | 18 | 2677.8 / 637.9 | 3480.1 / 761.5 | 2678.0 / 638.0 | 0.0000 | inv_6 | 18 | 2675.4 / 640.4 | 3402.4 / 764.6 | 4536.6 / 1019.5 | 2675.6 / 640.5 | 0.0000 |
| inv_6 | met4_w0p3 | 0.75 | inv_6 | 4 | 441.9 / 140.5 | 493.2 / 103.2 | 441.9 / 140.5 | 0.0001 | inv_6 | 4 | 446.3 / 141.3 | 485.5 / 103.7 | 647.4 / 138.3 | 446.3 / 141.3 | 0.0001 |
| inv_6 | met4_w0p3 | 1.5 | inv_6 | 7 | 713.0 / 202.8 | 850.3 / 183.9 | 713.0 / 202.9 | 0.0001 | inv_6 | 7 | 716.5 / 203.9 | 834.1 / 184.8 | 1112.1 / 246.4 | 716.5 / 203.9 | 0.0001 |
| inv_6 | met4_w0p3 | 3 | inv_6 | 13 | 1259.4 / 333.4 | 1570.0 / 351.1 | 1259.5 / 333.5 | 0.0000 | inv_6 | 13 | 1260.5 / 334.9 | 1536.2 / 352.5 | 2048.3 / 470.0 | 1260.7 / 334.9 | 0.0001 |
| inv_6 | met4_w0p3 | 5 | inv_6 | 21 | 2001.2 / 520.8 | 2538.5 / 588.6 | 2001.3 / 520.9 | 0.0000 | inv_6 | 21 | 1998.5 / 522.8 | 2480.4 / 590.7 | 3307.2 / 787.6 | 1998.6 / 522.8 | 0.0000 |
| inv_6 | met4_w10 | 0.75 | inv_6 | 3 | 728.0 / 202.1 | 874.3 / 186.1 | 728.0 / 202.1 | 0.0001 | inv_6 | 3 | 731.7 / 203.1 | 857.8 / 187.0 | 1143.7 / 249.4 | 731.8 / 203.1 | 0.0001 |
| inv_6 | met4_w10 | 1.5 | inv_6 | 5 | 1280.4 / 323.4 | 1613.1 / 348.0 | 1280.4 / 323.5 | 0.0001 | inv_6 | 5 | 1282.5 / 324.9 | 1579.5 / 349.5 | 2106.0 / 466.0 | 1282.6 / 324.9 | 0.0001 |
| inv_6 | met4_w10 | 3 | inv_6 | 10 | 2383.2 / 566.1 | 3092.3 / 670.9 | 2383.3 / 566.1 | 0.0002 | inv_6 | 10 | 2382.2 / 568.3 | 3024.2 / 673.7 | 4032.3 / 898.3 | 2382.3 / 568.4 | 0.0003 |
| inv_6 | met4_w10 | 5 | inv_6 | 17 | 3853.5 / 890.3 | 5065.5 / 1103.1 | 3853.7 / 890.3 | 0.0004 | inv_6 | 16 | 3848.2 / 893.6 | 4951.5 / 1107.6 | 6602.0 / 1476.8 | 3848.3 / 893.6 | 0.0004 |
| inv_6 | met4_w2 | 0.75 | inv_6 | 3 | 491.2 / 150.3 | 559.2 / 117.1 | 491.2 / 150.3 | 0.0001 | inv_6 | 3 | 495.5 / 151.2 | 550.1 / 117.7 | 733.4 / 156.9 | 495.5 / 151.1 | 0.0001 |
| inv_6 | met4_w2 | 1.5 | inv_6 | 6 | 809.1 / 220.5 | 981.9 / 210.3 | 809.2 / 220.5 | 0.0001 | inv_6 | 6 | 812.6 / 221.6 | 962.9 / 211.2 | 1283.8 / 281.7 | 812.6 / 221.6 | 0.0000 |
| inv_6 | met4_w2 | 3 | inv_6 | 11 | 1443.4 / 361.6 | 1829.4 / 396.3 | 1443.6 / 361.6 | 0.0001 | inv_6 | 11 | 1445.0 / 363.2 | 1790.5 / 398.0 | 2387.4 / 530.6 | 1445.1 / 363.2 | 0.0002 |
| inv_6 | met4_w2 | 5 | inv_6 | 18 | 2290.5 / 551.8 | 2961.4 / 647.1 | 2290.7 / 551.8 | 0.0000 | inv_6 | 18 | 2289.3 / 554.0 | 2895.9 / 649.7 | 3861.3 / 866.3 | 2289.5 / 554.0 | 0.0000 |
| inv_6 | met5_w10 | 0.75 | inv_6 | 3 | 669.6 / 189.2 | 796.5 / 169.1 | 669.7 / 189.3 | 0.0000 | inv_6 | 3 | 673.5 / 190.3 | 781.8 / 169.9 | 1042.4 / 226.6 | 673.5 / 190.3 | 0.0000 |
| inv_6 | met5_w10 | 1.5 | inv_6 | 5 | 1164.0 / 297.8 | 1457.3 / 313.6 | 1164.0 / 297.8 | 0.0000 | inv_6 | 5 | 1166.5 / 299.2 | 1427.3 / 315.0 | 1903.0 / 420.0 | 1166.5 / 299.2 | 0.0000 |
| inv_6 | met5_w10 | 3 | inv_6 | 10 | 2150.5 / 514.8 | 2780.3 / 603.6 | 2150.6 / 514.7 | 0.0001 | inv_6 | 10 | 2150.2 / 516.8 | 2719.5 / 606.0 | 3626.0 / 807.9 | 2150.3 / 516.7 | 0.0002 |
| inv_6 | met5_w10 | 5 | inv_6 | 17 | 3465.3 / 803.9 | 4545.1 / 987.9 | 3465.4 / 804.0 | 0.0000 | inv_6 | 17 | 3461.1 / 807.0 | 4443.3 / 991.6 | 5924.4 / 1322.1 | 3461.3 / 807.1 | 0.0001 |
| inv_6 | met5_w1p6 | 0.75 | inv_6 | 3 | 482.7 / 148.4 | 548.1 / 114.6 | 482.8 / 148.4 | 0.0000 | inv_6 | 3 | 487.1 / 149.2 | 539.2 / 115.2 | 719.0 / 153.6 | 487.1 / 149.2 | 0.0000 |
| inv_6 | met5_w1p6 | 1.5 | inv_6 | 6 | 792.2 / 216.7 | 959.6 / 205.2 | 792.3 / 216.7 | 0.0000 | inv_6 | 6 | 795.8 / 217.8 | 941.1 / 206.2 | 1254.8 / 274.9 | 795.8 / 217.7 | 0.0000 |
| inv_6 | met5_w1p6 | 3 | inv_6 | 11 | 1409.4 / 353.4 | 1784.5 / 385.8 | 1409.6 / 353.5 | 0.0000 | inv_6 | 11 | 1411.1 / 355.0 | 1746.7 / 387.4 | 2328.9 / 516.6 | 1411.2 / 355.0 | 0.0001 |
| inv_6 | met5_w1p6 | 5 | inv_6 | 19 | 2232.9 / 537.4 | 2886.0 / 628.5 | 2233.2 / 537.5 | 0.0000 | inv_6 | 18 | 2231.9 / 539.6 | 2822.4 / 631.1 | 3763.2 / 841.5 | 2232.2 / 539.6 | 0.0000 |
| inv_6 | met5_w2 | 0.75 | inv_6 | 3 | 491.6 / 150.4 | 559.9 / 117.2 | 491.6 / 150.3 | 0.0001 | inv_6 | 3 | 496.0 / 151.2 | 550.7 / 117.8 | 734.3 / 157.0 | 496.0 / 151.2 | 0.0001 |
| inv_6 | met5_w2 | 1.5 | inv_6 | 6 | 809.9 / 220.5 | 983.2 / 210.4 | 809.9 / 220.4 | 0.0000 | inv_6 | 6 | 813.3 / 221.5 | 964.1 / 211.3 | 1285.5 / 281.8 | 813.4 / 221.5 | 0.0000 |
| inv_6 | met5_w2 | 3 | inv_6 | 11 | 1444.4 / 360.8 | 1831.7 / 395.6 | 1444.5 / 360.8 | 0.0000 | inv_6 | 11 | 1446.0 / 362.4 | 1792.8 / 397.3 | 2390.5 / 529.7 | 1446.1 / 362.4 | 0.0000 |
| inv_6 | met5_w2 | 5 | inv_6 | 18 | 2290.6 / 549.2 | 2964.5 / 645.2 | 2290.9 / 549.2 | 0.0000 | inv_6 | 18 | 2289.6 / 551.3 | 2899.1 / 647.9 | 3865.5 / 863.9 | 2289.8 / 551.4 | 0.0000 |
| inv_6 | met5_w3p2 | 0.75 | inv_6 | 3 | 518.3 / 156.0 | 595.3 / 124.8 | 518.4 / 156.1 | 0.0001 | inv_6 | 3 | 522.6 / 156.9 | 585.3 / 125.5 | 780.4 / 167.3 | 522.6 / 157.0 | 0.0001 |
| inv_6 | met5_w3p2 | 1.5 | inv_6 | 6 | 862.9 / 232.0 | 1054.2 / 225.9 | 863.0 / 231.9 | 0.0001 | inv_6 | 6 | 866.2 / 233.1 | 1033.5 / 226.9 | 1378.0 / 302.6 | 866.3 / 233.1 | 0.0001 |
| inv_6 | met5_w3p2 | 3 | inv_6 | 11 | 1549.8 / 383.3 | 1973.7 / 426.9 | 1550.0 / 383.4 | 0.0003 | inv_6 | 11 | 1551.2 / 385.0 | 1931.6 / 428.8 | 2575.5 / 571.7 | 1551.3 / 385.1 | 0.0003 |
| inv_6 | met5_w3p2 | 5 | inv_6 | 18 | 2465.5 / 586.2 | 3200.9 / 697.3 | 2465.8 / 586.2 | 0.0001 | inv_6 | 18 | 2464.1 / 588.5 | 3130.1 / 700.1 | 4173.5 / 933.5 | 2464.4 / 588.5 | 0.0001 |
| mux2i_2 | met3_w0p3 | 0.75 | inv_6 | 1 | 2948.3 / 581.5 | 3772.4 / 661.4 | 2948.3 / 581.5 | 0.0000 | inv_6 | 1 | 2980.2 / 586.4 | 3741.6 / 663.8 | 4988.8 / 885.1 | 2980.2 / 586.4 | 0.0000 |
| mux2i_2 | met3_w0p3 | 1.5 | inv_6 | 2 | 5178.8 / 982.9 | 6635.3 / 1183.7 | 5178.9 / 982.9 | 0.0000 | inv_6 | 2 | 5216.2 / 989.4 | 6564.4 / 1187.3 | 8752.5 / 1583.0 | 5216.2 / 989.4 | 0.0000 |
| mux2i_2 | met3_w0p3 | 3 | inv_6 | 4 | 9640.9 / 1790.4 | 12350.4 / 2232.0 | 9641.0 / 1790.5 | 0.0000 | inv_6 | 4 | 9688.6 / 1799.9 | 12200.0 / 2238.8 | 16266.7 / 2985.1 | 9688.7 / 1799.9 | 0.0000 |
| mux2i_2 | met3_w0p3 | 5 | inv_6 | 7 | 15601.4 / 2880.2 | 19966.2 / 3638.0 | 15601.5 / 2880.2 | 0.0000 | inv_6 | 7 | 15662.1 / 2893.7 | 19708.7 / 3651.0 | 26278.3 / 4868.0 | 15662.2 / 2893.7 | 0.0000 |
| mux2i_2 | met3_w10 | 0.75 | inv_6 | 1 | 6064.5 / 1136.1 | 7777.7 / 1387.7 | 6064.5 / 1136.1 | 0.0000 | inv_6 | 1 | 6104.4 / 1143.2 | 7691.4 / 1392.0 | 10255.2 / 1856.0 | 6104.4 / 1143.2 | 0.0000 |
| mux2i_2 | met3_w10 | 1.5 | inv_6 | 1 | 11401.6 / 2088.0 | 14626.7 / 2631.9 | 11401.7 / 2088.0 | 0.0000 | inv_6 | 1 | 11454.8 / 2098.7 | 14446.1 / 2640.4 | 19261.4 / 3520.6 | 11454.8 / 2098.7 | 0.0000 |
| mux2i_2 | met3_w10 | 3 | inv_6 | 2 | 22069.9 / 3990.6 | 28313.0 / 5115.3 | 22070.0 / 3990.6 | 0.0000 | inv_6 | 2 | 22149.2 / 4008.4 | 27943.4 / 5134.2 | 37257.9 / 6845.7 | 22149.3 / 4008.4 | 0.0000 |
| mux2i_2 | met3_w10 | 5 | inv_6 | 3 | 36292.5 / 6527.7 | 46560.0 / 8414.4 | 36292.6 / 6527.8 | 0.0000 | inv_6 | 3 | 36406.5 / 6554.9 | 45938.6 / 8450.8 | 61251.5 / 11267.7 | 36406.6 / 6554.9 | 0.0000 |
| mux2i_2 | met3_w2 | 0.75 | inv_6 | 1 | 3493.8 / 677.6 | 4474.1 / 788.1 | 3493.9 / 677.6 | 0.0000 | inv_6 | 1 | 3527.2 / 682.9 | 4433.6 / 790.9 | 5911.4 / 1054.6 | 3527.2 / 682.9 | 0.0000 |
| mux2i_2 | met3_w2 | 1.5 | inv_6 | 2 | 6266.3 / 1172.9 | 8036.2 / 1435.2 | 6266.4 / 1172.9 | 0.0000 | inv_6 | 2 | 6306.6 / 1180.1 | 7946.2 / 1439.6 | 10595.0 / 1919.5 | 6306.7 / 1180.1 | 0.0000 |
| mux2i_2 | met3_w2 | 3 | inv_6 | 3 | 11806.4 / 2162.9 | 15143.1 / 2727.9 | 11806.5 / 2162.9 | 0.0000 | inv_6 | 3 | 11860.4 / 2173.8 | 14955.2 / 2736.8 | 19940.2 / 3649.0 | 11860.4 / 2173.9 | 0.0000 |
| mux2i_2 | met3_w2 | 5 | inv_6 | 4 | 19192.2 / 3484.7 | 24612.9 / 4450.0 | 19192.3 / 3484.7 | 0.0000 | inv_6 | 4 | 19264.0 / 3500.5 | 24293.9 / 4466.2 | 32391.9 / 5955.0 | 19264.1 / 3500.5 | 0.0000 |
| mux2i_2 | met4_w0p3 | 0.75 | inv_6 | 1 | 2692.7 / 535.7 | 3444.7 / 601.7 | 2692.7 / 535.7 | 0.0000 | inv_6 | 1 | 2724.0 / 540.4 | 3418.4 / 604.1 | 4557.9 / 805.4 | 2724.0 / 540.4 | 0.0000 |
| mux2i_2 | met4_w0p3 | 1.5 | inv_6 | 2 | 4668.5 / 891.4 | 5980.0 / 1064.4 | 4668.6 / 891.4 | 0.0000 | inv_6 | 2 | 4704.6 / 897.5 | 5918.2 / 1067.7 | 7891.0 / 1423.6 | 4704.7 / 897.5 | 0.0000 |
| mux2i_2 | met4_w0p3 | 3 | inv_6 | 4 | 8620.4 / 1606.8 | 11043.2 / 1993.1 | 8620.5 / 1606.8 | 0.0000 | inv_6 | 4 | 8665.7 / 1615.6 | 10910.9 / 1999.0 | 14547.9 / 2665.4 | 8665.8 / 1615.6 | 0.0000 |
| mux2i_2 | met4_w0p3 | 5 | inv_6 | 6 | 13899.1 / 2572.1 | 17787.5 / 3238.9 | 13899.2 / 2572.2 | 0.0000 | inv_6 | 6 | 13955.8 / 2584.5 | 17560.5 / 3249.9 | 23414.0 / 4333.2 | 13956.0 / 2584.5 | 0.0000 |
| mux2i_2 | met4_w10 | 0.75 | inv_6 | 1 | 4813.0 / 912.9 | 6169.6 / 1095.8 | 4813.0 / 912.9 | 0.0001 | inv_6 | 1 | 4849.7 / 919.1 | 6105.5 / 1099.3 | 8140.7 / 1465.7 | 4849.8 / 919.1 | 0.0001 |
| mux2i_2 | met4_w10 | 1.5 | inv_6 | 1 | 8901.1 / 1642.1 | 11418.7 / 2049.2 | 8901.1 / 1642.1 | 0.0000 | inv_6 | 1 | 8948.0 / 1651.1 | 11282.2 / 2055.5 | 15042.9 / 2740.7 | 8948.0 / 1651.1 | 0.0000 |
| mux2i_2 | met4_w10 | 3 | inv_6 | 2 | 17070.9 / 3099.2 | 21899.4 / 3952.2 | 17071.0 / 3099.2 | 0.0000 | inv_6 | 2 | 17138.0 / 3113.7 | 21618.4 / 3966.2 | 28824.5 / 5288.3 | 17138.0 / 3113.7 | 0.0000 |
| mux2i_2 | met4_w10 | 5 | inv_6 | 3 | 27961.6 / 5042.1 | 35871.2 / 6484.0 | 27961.7 / 5042.1 | 0.0000 | inv_6 | 3 | 28055.2 / 5063.7 | 35397.2 / 6510.8 | 47196.3 / 8681.0 | 28055.3 / 5063.7 | 0.0000 |
| mux2i_2 | met4_w2 | 0.75 | inv_6 | 1 | 3063.7 / 600.8 | 3921.8 / 687.8 | 3063.7 / 600.8 | 0.0000 | inv_6 | 1 | 3095.9 / 605.7 | 3888.9 / 690.4 | 5185.2 / 920.5 | 3095.9 / 605.7 | 0.0001 |
| mux2i_2 | met4_w2 | 1.5 | inv_6 | 1 | 5407.6 / 1019.8 | 6932.8 / 1234.7 | 5407.6 / 1019.8 | 0.0000 | inv_6 | 1 | 5445.7 / 1026.4 | 6858.1 / 1238.5 | 9144.1 / 1651.4 | 5445.8 / 1026.4 | 0.0000 |
| mux2i_2 | met4_w2 | 3 | inv_6 | 2 | 10090.0 / 1856.6 | 12941.4 / 2327.6 | 10090.1 / 1856.6 | 0.0000 | inv_6 | 2 | 10139.7 / 1866.4 | 12783.8 / 2335.0 | 17045.1 / 3113.3 | 10139.8 / 1866.4 | 0.0000 |
| mux2i_2 | met4_w2 | 5 | inv_6 | 4 | 16331.5 / 2973.5 | 20944.2 / 3783.8 | 16331.7 / 2973.5 | 0.0000 | inv_6 | 4 | 16396.4 / 2987.5 | 20675.9 / 3797.1 | 27567.8 / 5062.8 | 16396.6 / 2987.5 | 0.0000 |
| mux2i_2 | met5_w10 | 0.75 | inv_6 | 1 | 4381.9 / 835.9 | 5615.5 / 995.2 | 4381.9 / 835.9 | 0.0001 | inv_6 | 1 | 4417.5 / 841.8 | 5559.1 / 998.5 | 7412.1 / 1331.3 | 4417.5 / 841.8 | 0.0001 |
| mux2i_2 | met5_w10 | 1.5 | inv_6 | 1 | 8039.7 / 1488.4 | 10313.5 / 1848.3 | 8039.7 / 1488.4 | 0.0001 | inv_6 | 1 | 8084.5 / 1496.8 | 10192.3 / 1854.0 | 13589.7 / 2472.0 | 8084.5 / 1496.8 | 0.0001 |
| mux2i_2 | met5_w10 | 3 | inv_6 | 2 | 15349.1 / 2791.8 | 19690.8 / 3551.3 | 15349.1 / 2791.9 | 0.0000 | inv_6 | 2 | 15411.9 / 2805.2 | 19440.2 / 3563.5 | 25920.3 / 4751.4 | 15411.9 / 2805.2 | 0.0000 |
| mux2i_2 | met5_w10 | 5 | inv_6 | 3 | 25091.8 / 4529.4 | 32190.2 / 5817.6 | 25091.9 / 4529.4 | 0.0000 | inv_6 | 3 | 25178.5 / 4549.2 | 31767.1 / 5840.2 | 42356.2 / 7786.9 | 25178.6 / 4549.2 | 0.0000 |
| mux2i_2 | met5_w1p6 | 0.75 | inv_6 | 1 | 3002.0 / 589.7 | 3842.7 / 673.4 | 3002.0 / 589.7 | 0.0001 | inv_6 | 1 | 3034.1 / 594.6 | 3810.9 / 675.9 | 5081.2 / 901.2 | 3034.1 / 594.6 | 0.0002 |
| mux2i_2 | met5_w1p6 | 1.5 | inv_6 | 1 | 5284.4 / 997.6 | 6774.7 / 1205.9 | 5284.4 / 997.6 | 0.0000 | inv_6 | 1 | 5322.2 / 1004.1 | 6702.2 / 1209.7 | 8936.2 / 1612.9 | 5322.3 / 1004.1 | 0.0000 |
| mux2i_2 | met5_w1p6 | 3 | inv_6 | 2 | 9843.5 / 1811.9 | 12625.9 / 2269.8 | 9843.6 / 1811.9 | 0.0000 | inv_6 | 2 | 9892.6 / 1821.5 | 12472.7 / 2276.9 | 16630.3 / 3035.9 | 9892.7 / 1821.6 | 0.0000 |
| mux2i_2 | met5_w1p6 | 5 | inv_6 | 4 | 15920.0 / 2898.4 | 20418.2 / 3686.9 | 15920.2 / 2898.4 | 0.0000 | inv_6 | 4 | 15984.0 / 2912.1 | 20157.3 / 3699.8 | 26876.4 / 4933.1 | 15984.2 / 2912.1 | 0.0000 |
| mux2i_2 | met5_w2 | 0.75 | inv_6 | 1 | 3067.7 / 601.4 | 3927.1 / 688.7 | 3067.7 / 601.4 | 0.0002 | inv_6 | 1 | 3100.0 / 606.4 | 3894.2 / 691.3 | 5192.2 / 921.7 | 3100.0 / 606.4 | 0.0001 |
| mux2i_2 | met5_w2 | 1.5 | inv_6 | 1 | 5415.5 / 1020.8 | 6943.4 / 1236.4 | 5415.5 / 1020.8 | 0.0001 | inv_6 | 1 | 5453.7 / 1027.5 | 6868.5 / 1240.3 | 9158.0 / 1653.7 | 5453.7 / 1027.5 | 0.0001 |
| mux2i_2 | met5_w2 | 3 | inv_6 | 2 | 10105.3 / 1858.2 | 12962.3 / 2330.6 | 10105.4 / 1858.2 | 0.0000 | inv_6 | 2 | 10155.2 / 1868.0 | 12804.5 / 2338.0 | 17072.7 / 3117.3 | 10155.2 / 1868.0 | 0.0000 |
| mux2i_2 | met5_w2 | 5 | inv_6 | 4 | 16355.9 / 2975.1 | 20978.5 / 3787.8 | 16356.1 / 2975.2 | 0.0000 | inv_6 | 4 | 16421.0 / 2989.1 | 20709.9 / 3801.2 | 27613.2 / 5068.2 | 16421.2 / 2989.1 | 0.0000 |
| mux2i_2 | met5_w3p2 | 0.75 | inv_6 | 1 | 3264.9 / 636.6 | 4180.3 / 734.7 | 3264.9 / 636.6 | 0.0001 | inv_6 | 1 | 3297.7 / 641.7 | 4143.9 / 737.4 | 5525.2 / 983.2 | 3297.7 / 641.7 | 0.0001 |
| mux2i_2 | met5_w3p2 | 1.5 | inv_6 | 1 | 5809.1 / 1090.8 | 7449.3 / 1328.2 | 5809.1 / 1090.8 | 0.0001 | inv_6 | 1 | 5848.3 / 1097.8 | 7367.5 / 1332.3 | 9823.3 / 1776.4 | 5848.3 / 1097.8 | 0.0000 |
| mux2i_2 | met5_w3p2 | 3 | inv_6 | 2 | 10891.6 / 1997.8 | 13971.6 / 2513.6 | 10891.6 / 1997.8 | 0.0000 | inv_6 | 2 | 10943.4 / 2008.2 | 13799.9 / 2521.6 | 18399.9 / 3362.1 | 10943.5 / 2008.2 | 0.0000 |
| mux2i_2 | met5_w3p2 | 5 | inv_6 | 4 | 17665.2 / 3207.1 | 22659.8 / 4091.7 | 17665.4 / 3207.2 | 0.0000 | inv_6 | 3 | 17733.6 / 3222.0 | 22368.1 / 4106.3 | 29824.2 / 5475.0 | 17733.8 / 3222.1 | 0.0000 |
| nand2_4 | met3_w0p3 | 0.75 | inv_6 | 2 | 660.9 / 314.2 | 793.3 / 325.6 | 660.9 / 314.2 | 0.0000 | inv_6 | 2 | 665.7 / 316.0 | 779.4 / 327.1 | 1039.2 / 436.2 | 665.7 / 316.1 | 0.0000 |
| nand2_4 | met3_w0p3 | 1.5 | inv_6 | 3 | 1108.7 / 514.4 | 1387.9 / 583.2 | 1108.8 / 514.4 | 0.0000 | inv_6 | 3 | 1111.7 / 517.0 | 1359.2 / 585.5 | 1812.3 / 780.6 | 1111.7 / 517.0 | 0.0000 |
| nand2_4 | met3_w0p3 | 3 | inv_6 | 6 | 2009.5 / 920.5 | 2583.0 / 1102.7 | 2009.6 / 920.5 | 0.0000 | inv_6 | 6 | 2008.4 / 924.5 | 2524.4 / 1106.3 | 3365.9 / 1475.0 | 2008.4 / 924.5 | 0.0000 |
| nand2_4 | met3_w0p3 | 5 | inv_6 | 10 | 3225.9 / 1475.7 | 4186.4 / 1806.2 | 3225.9 / 1475.7 | 0.0000 | inv_6 | 10 | 3218.2 / 1481.4 | 4086.6 / 1811.7 | 5448.9 / 2415.6 | 3218.3 / 1481.4 | 0.0000 |
| nand2_4 | met3_w10 | 0.75 | inv_6 | 1 | 1280.0 / 587.4 | 1622.2 / 681.6 | 1280.0 / 587.4 | 0.0003 | inv_6 | 1 | 1282.7 / 590.3 | 1588.2 / 684.2 | 2117.6 / 912.3 | 1282.7 / 590.3 | 0.0003 |
| nand2_4 | met3_w10 | 1.5 | inv_6 | 2 | 2341.4 / 1057.7 | 3046.5 / 1292.5 | 2341.4 / 1057.7 | 0.0000 | inv_6 | 2 | 2340.2 / 1062.1 | 2978.0 / 1296.9 | 3970.6 / 1729.2 | 2340.2 / 1062.1 | 0.0000 |
| nand2_4 | met3_w10 | 3 | inv_6 | 4 | 4462.8 / 1998.1 | 5896.8 / 2513.5 | 4462.8 / 1998.1 | 0.0000 | inv_6 | 4 | 4453.6 / 2005.7 | 5758.8 / 2521.8 | 7678.5 / 3362.4 | 4453.7 / 2005.7 | 0.0000 |
| nand2_4 | met3_w10 | 5 | inv_6 | 6 | 7291.6 / 3252.8 | 9698.3 / 4140.7 | 7291.7 / 3252.9 | 0.0000 | inv_6 | 6 | 7271.8 / 3264.6 | 9467.8 / 4154.9 | 12623.8 / 5539.9 | 7271.9 / 3264.6 | 0.0000 |
| nand2_4 | met3_w2 | 0.75 | inv_6 | 1 | 768.6 / 361.1 | 937.7 / 387.4 | 768.6 / 361.1 | 0.0006 | inv_6 | 1 | 773.0 / 363.1 | 920.4 / 389.2 | 1227.2 / 518.9 | 773.0 / 363.2 | 0.0008 |
| nand2_4 | met3_w2 | 1.5 | inv_6 | 2 | 1321.0 / 606.0 | 1676.3 / 705.1 | 1321.0 / 606.0 | 0.0002 | inv_6 | 2 | 1323.5 / 608.9 | 1640.9 / 707.8 | 2187.9 / 943.7 | 1323.5 / 609.0 | 0.0002 |
| nand2_4 | met3_w2 | 3 | inv_6 | 4 | 2424.9 / 1096.3 | 3155.7 / 1340.6 | 2425.0 / 1096.4 | 0.0000 | inv_6 | 4 | 2423.2 / 1100.9 | 3084.3 / 1345.1 | 4112.3 / 1793.5 | 2423.2 / 1100.9 | 0.0000 |
| nand2_4 | met3_w2 | 5 | inv_6 | 7 | 3898.7 / 1752.4 | 5130.6 / 2189.1 | 3898.8 / 1752.4 | 0.0000 | inv_6 | 7 | 3891.1 / 1759.1 | 5010.8 / 2196.2 | 6681.0 / 2928.3 | 3891.3 / 1759.1 | 0.0000 |
| nand2_4 | met4_w0p3 | 0.75 | inv_6 | 2 | 609.8 / 291.5 | 725.5 / 296.3 | 609.8 / 291.5 | 0.0000 | inv_6 | 2 | 614.7 / 293.3 | 713.3 / 297.7 | 951.0 / 396.9 | 614.7 / 293.3 | 0.0000 |
| nand2_4 | met4_w0p3 | 1.5 | inv_6 | 3 | 1006.7 / 468.9 | 1251.8 / 524.5 | 1006.7 / 469.0 | 0.0000 | inv_6 | 3 | 1010.0 / 471.4 | 1226.5 / 526.6 | 1635.4 / 702.1 | 1010.1 / 471.4 | 0.0000 |
| nand2_4 | met4_w0p3 | 3 | inv_6 | 6 | 1804.7 / 828.8 | 2310.0 / 984.7 | 1804.7 / 828.8 | 0.0000 | inv_6 | 6 | 1804.4 / 832.4 | 2258.1 / 987.9 | 3010.8 / 1317.2 | 1804.4 / 832.4 | 0.0000 |
| nand2_4 | met4_w0p3 | 5 | inv_6 | 10 | 2882.0 / 1320.6 | 3729.7 / 1607.9 | 2882.1 / 1320.6 | 0.0000 | inv_6 | 10 | 2875.9 / 1325.8 | 3641.4 / 1612.7 | 4855.2 / 2150.3 | 2876.0 / 1325.8 | 0.0000 |
| nand2_4 | met4_w10 | 0.75 | inv_6 | 1 | 1031.0 / 477.1 | 1288.7 / 538.3 | 1031.0 / 477.2 | 0.0001 | inv_6 | 1 | 1034.6 / 479.6 | 1262.8 / 540.6 | 1683.8 / 720.8 | 1034.6 / 479.6 | 0.0002 |
| nand2_4 | met4_w10 | 1.5 | inv_6 | 2 | 1844.2 / 837.4 | 2379.0 / 1006.3 | 1844.2 / 837.4 | 0.0000 | inv_6 | 2 | 1844.8 / 841.1 | 2326.6 / 1009.8 | 3102.1 / 1346.4 | 1844.8 / 841.1 | 0.0000 |
| nand2_4 | met4_w10 | 3 | inv_6 | 4 | 3468.9 / 1557.6 | 4561.0 / 1941.5 | 3469.0 / 1557.6 | 0.0000 | inv_6 | 4 | 3463.5 / 1563.7 | 4455.6 / 1947.9 | 5940.8 / 2597.2 | 3463.5 / 1563.7 | 0.0000 |
| nand2_4 | met4_w10 | 5 | inv_6 | 6 | 5635.1 / 2518.3 | 7471.6 / 3188.0 | 5635.2 / 2518.4 | 0.0000 | inv_6 | 6 | 5621.5 / 2527.7 | 7295.3 / 3198.7 | 9727.1 / 4264.9 | 5621.6 / 2527.7 | 0.0000 |
| nand2_4 | met4_w2 | 0.75 | inv_6 | 1 | 682.8 / 323.1 | 823.5 / 338.1 | 682.8 / 323.1 | 0.0002 | inv_6 | 1 | 687.5 / 325.0 | 808.9 / 339.7 | 1078.6 / 452.9 | 687.5 / 325.0 | 0.0002 |
| nand2_4 | met4_w2 | 1.5 | inv_6 | 2 | 1150.0 / 530.2 | 1447.3 / 606.7 | 1150.0 / 530.3 | 0.0003 | inv_6 | 2 | 1153.1 / 532.9 | 1417.5 / 609.2 | 1890.0 / 812.2 | 1153.1 / 532.9 | 0.0003 |
| nand2_4 | met4_w2 | 3 | inv_6 | 4 | 2083.2 / 944.7 | 2697.2 / 1143.9 | 2083.2 / 944.7 | 0.0001 | inv_6 | 4 | 2082.7 / 948.7 | 2636.9 / 1147.8 | 3515.9 / 1530.4 | 2082.8 / 948.8 | 0.0001 |
| nand2_4 | met4_w2 | 5 | inv_6 | 7 | 3328.7 / 1499.1 | 4365.9 / 1861.0 | 3328.9 / 1499.1 | 0.0000 | inv_6 | 7 | 3323.4 / 1505.0 | 4264.7 / 1867.1 | 5686.3 / 2489.5 | 3323.5 / 1505.0 | 0.0000 |
| nand2_4 | met5_w10 | 0.75 | inv_6 | 1 | 945.2 / 439.1 | 1173.9 / 489.0 | 945.2 / 439.1 | 0.0000 | inv_6 | 1 | 949.0 / 441.4 | 1150.8 / 491.1 | 1534.4 / 654.8 | 949.0 / 441.4 | 0.0001 |
| nand2_4 | met5_w10 | 1.5 | inv_6 | 2 | 1672.8 / 761.4 | 2149.0 / 907.6 | 1672.9 / 761.4 | 0.0000 | inv_6 | 2 | 1674.1 / 764.8 | 2102.3 / 910.9 | 2803.1 / 1214.5 | 1674.1 / 764.9 | 0.0000 |
| nand2_4 | met5_w10 | 3 | inv_6 | 4 | 3126.2 / 1405.5 | 4100.9 / 1744.4 | 3126.3 / 1405.5 | 0.0000 | inv_6 | 4 | 3122.1 / 1411.1 | 4006.7 / 1750.1 | 5342.2 / 2333.5 | 3122.1 / 1411.1 | 0.0000 |
| nand2_4 | met5_w10 | 5 | inv_6 | 6 | 5063.6 / 2264.4 | 6704.3 / 2859.1 | 5063.6 / 2264.5 | 0.0000 | inv_6 | 6 | 5052.2 / 2272.9 | 6546.8 / 2868.7 | 8729.0 / 3824.9 | 5052.2 / 2272.9 | 0.0000 |
| nand2_4 | met5_w1p6 | 0.75 | inv_6 | 1 | 670.4 / 317.6 | 807.1 / 331.1 | 670.4 / 317.6 | 0.0006 | inv_6 | 1 | 675.2 / 319.5 | 792.9 / 332.6 | 1057.2 / 443.5 | 675.2 / 319.5 | 0.0007 |
| nand2_4 | met5_w1p6 | 1.5 | inv_6 | 2 | 1125.3 / 519.2 | 1414.4 / 592.6 | 1125.3 / 519.2 | 0.0001 | inv_6 | 2 | 1128.5 / 521.8 | 1385.4 / 595.0 | 1847.3 / 793.3 | 1128.5 / 521.8 | 0.0002 |
| nand2_4 | met5_w1p6 | 3 | inv_6 | 4 | 2033.4 / 922.2 | 2631.2 / 1115.2 | 2033.5 / 922.3 | 0.0001 | inv_6 | 4 | 2033.2 / 926.2 | 2572.5 / 1119.1 | 3430.0 / 1492.1 | 2033.3 / 926.3 | 0.0001 |
| nand2_4 | met5_w1p6 | 5 | inv_6 | 7 | 3244.9 / 1460.9 | 4255.3 / 1812.7 | 3245.1 / 1461.0 | 0.0000 | inv_6 | 7 | 3240.0 / 1466.7 | 4156.9 / 1818.6 | 5542.6 / 2424.9 | 3240.2 / 1466.8 | 0.0000 |
| nand2_4 | met5_w2 | 0.75 | inv_6 | 1 | 683.5 / 323.4 | 824.5 / 338.5 | 683.5 / 323.4 | 0.0001 | inv_6 | 1 | 688.3 / 325.3 | 810.0 / 340.1 | 1080.0 / 453.5 | 688.3 / 325.3 | 0.0001 |
| nand2_4 | met5_w2 | 1.5 | inv_6 | 2 | 1151.3 / 530.6 | 1449.3 / 607.5 | 1151.3 / 530.6 | 0.0001 | inv_6 | 2 | 1154.4 / 533.3 | 1419.5 / 610.0 | 1892.7 / 813.3 | 1154.4 / 533.3 | 0.0001 |
| nand2_4 | met5_w2 | 3 | inv_6 | 4 | 2085.1 / 944.9 | 2700.9 / 1145.0 | 2085.2 / 944.9 | 0.0000 | inv_6 | 4 | 2084.7 / 949.0 | 2640.6 / 1148.9 | 3520.9 / 1531.9 | 2084.8 / 949.0 | 0.0000 |
| nand2_4 | met5_w2 | 5 | inv_6 | 7 | 3330.5 / 1498.3 | 4371.4 / 1861.9 | 3330.7 / 1498.3 | 0.0000 | inv_6 | 7 | 3325.3 / 1504.2 | 4270.3 / 1868.0 | 5693.7 / 2490.7 | 3325.5 / 1504.2 | 0.0000 |
| nand2_4 | met5_w3p2 | 0.75 | inv_6 | 1 | 722.7 / 340.7 | 876.9 / 361.1 | 722.8 / 340.7 | 0.0000 | inv_6 | 1 | 727.4 / 342.7 | 861.0 / 362.7 | 1148.1 / 483.7 | 727.4 / 342.7 | 0.0000 |
| nand2_4 | met5_w3p2 | 1.5 | inv_6 | 2 | 1229.4 / 565.1 | 1554.2 / 652.5 | 1229.5 / 565.1 | 0.0000 | inv_6 | 2 | 1232.3 / 567.9 | 1521.8 / 655.1 | 2029.1 / 873.4 | 1232.3 / 567.9 | 0.0000 |
| nand2_4 | met5_w3p2 | 3 | inv_6 | 4 | 2240.8 / 1013.6 | 2910.6 / 1234.7 | 2240.9 / 1013.6 | 0.0001 | inv_6 | 4 | 2239.9 / 1017.9 | 2845.3 / 1238.9 | 3793.7 / 1651.9 | 2240.0 / 1017.9 | 0.0000 |
| nand2_4 | met5_w3p2 | 5 | inv_6 | 7 | 3589.2 / 1612.1 | 4720.6 / 2010.7 | 3589.4 / 1612.1 | 0.0000 | inv_6 | 6 | 3583.2 / 1618.4 | 4611.1 / 2017.4 | 6148.2 / 2689.8 | 3583.3 / 1618.4 | 0.0000 |

### hd against hdll at ff_100C_1v95

| driver | wire | length (mm) | hd receiver | hd sections | hd delay | hd slew | hd RC delay | hd ratio | hdll receiver | hdll sections | hdll delay | hdll slew | hdll table slew | hdll RC delay | hdll ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 116.3 / 129.5 | 80.8 / 51.1 | 116.3 / 129.4 | 0.0000 | clkbuf_4 | 3 | 128.1 / 144.2 | 94.0 / 55.1 | 125.4 / 73.4 | 128.1 / 144.1 | 0.0000 |
| buf_8 | met3_w0p3 | 1.5 | clkbuf_4 | 6 | 166.1 / 162.8 | 152.2 / 89.0 | 166.2 / 162.7 | 0.0001 | clkbuf_4 | 6 | 185.1 / 179.1 | 176.1 / 94.2 | 234.8 / 125.6 | 185.1 / 179.1 | 0.0000 |
| buf_8 | met3_w0p3 | 3 | clkbuf_4 | 12 | 280.4 / 239.4 | 317.7 / 190.2 | 280.5 / 239.6 | 0.0001 | clkbuf_4 | 11 | 312.9 / 258.0 | 361.4 / 197.7 | 481.9 / 263.6 | 313.1 / 258.2 | 0.0001 |
| buf_8 | met3_w0p3 | 5 | clkbuf_4 | 19 | 467.9 / 377.4 | 588.1 / 388.6 | 468.2 / 377.9 | 0.0000 | clkbuf_4 | 18 | 517.3 / 398.3 | 656.0 / 398.3 | 874.6 / 531.1 | 517.6 / 398.7 | 0.0000 |
| buf_8 | met3_w10 | 0.75 | clkbuf_4 | 2 | 172.6 / 162.8 | 167.0 / 93.0 | 172.6 / 162.8 | 0.0002 | clkbuf_4 | 2 | 194.7 / 179.6 | 195.4 / 98.8 | 260.5 / 131.7 | 194.7 / 179.6 | 0.0002 |
| buf_8 | met3_w10 | 1.5 | clkbuf_4 | 4 | 273.3 / 220.5 | 320.9 / 170.8 | 273.3 / 220.5 | 0.0001 | clkbuf_4 | 4 | 312.7 / 239.7 | 374.6 / 179.2 | 499.5 / 238.9 | 312.7 / 239.7 | 0.0002 |
| buf_8 | met3_w10 | 3 | clkbuf_4 | 8 | 475.0 / 335.2 | 629.9 / 331.3 | 475.0 / 335.1 | 0.0001 | clkbuf_4 | 7 | 548.8 / 358.4 | 733.8 / 345.6 | 978.4 / 460.8 | 548.8 / 358.4 | 0.0001 |
| buf_8 | met3_w10 | 5 | clkbuf_4 | 13 | 745.7 / 489.7 | 1044.2 / 548.4 | 745.8 / 489.7 | 0.0004 | clkbuf_4 | 11 | 865.3 / 518.2 | 1215.2 / 571.5 | 1620.2 / 762.0 | 865.4 / 518.1 | 0.0004 |
| buf_8 | met3_w2 | 0.75 | clkbuf_4 | 3 | 124.3 / 133.9 | 94.1 / 57.2 | 124.3 / 133.8 | 0.0001 | clkbuf_4 | 2 | 138.0 / 149.0 | 109.9 / 61.5 | 146.5 / 82.0 | 138.0 / 149.0 | 0.0002 |
| buf_8 | met3_w2 | 1.5 | clkbuf_4 | 5 | 178.1 / 166.7 | 174.3 / 96.6 | 178.1 / 166.6 | 0.0002 | clkbuf_4 | 4 | 200.8 / 183.6 | 203.5 / 102.4 | 271.3 / 136.6 | 200.8 / 183.5 | 0.0002 |
| buf_8 | met3_w2 | 3 | clkbuf_4 | 9 | 287.3 / 230.9 | 339.3 / 181.5 | 287.4 / 230.8 | 0.0000 | clkbuf_4 | 8 | 327.8 / 250.3 | 394.7 / 190.2 | 526.3 / 253.6 | 327.9 / 250.3 | 0.0001 |
| buf_8 | met3_w2 | 5 | clkbuf_4 | 14 | 438.0 / 320.4 | 565.8 / 303.1 | 438.2 / 320.4 | 0.0001 | clkbuf_4 | 12 | 502.1 / 342.6 | 655.8 / 316.0 | 874.4 / 421.4 | 502.3 / 342.6 | 0.0000 |
| buf_8 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 111.1 / 126.0 | 73.4 / 47.3 | 111.1 / 125.9 | 0.0000 | clkbuf_4 | 3 | 122.0 / 140.5 | 85.3 / 51.2 | 113.8 / 68.3 | 122.0 / 140.4 | 0.0000 |
| buf_8 | met4_w0p3 | 1.5 | clkbuf_4 | 6 | 155.4 / 156.0 | 136.3 / 80.5 | 155.5 / 156.0 | 0.0001 | clkbuf_4 | 5 | 172.7 / 172.1 | 157.7 / 85.5 | 210.3 / 113.9 | 172.8 / 172.0 | 0.0001 |
| buf_8 | met4_w0p3 | 3 | clkbuf_4 | 11 | 256.7 / 224.3 | 282.6 / 169.4 | 256.9 / 224.5 | 0.0000 | clkbuf_4 | 10 | 286.1 / 242.5 | 321.8 / 176.3 | 429.0 / 235.1 | 286.3 / 242.7 | 0.0000 |
| buf_8 | met4_w0p3 | 5 | clkbuf_4 | 18 | 422.9 / 346.6 | 522.0 / 344.2 | 423.3 / 347.1 | 0.0000 | clkbuf_4 | 17 | 467.2 / 366.7 | 582.4 / 352.9 | 776.5 / 470.6 | 467.5 / 367.2 | 0.0000 |
| buf_8 | met4_w10 | 0.75 | clkbuf_4 | 2 | 149.0 / 148.8 | 131.2 / 75.3 | 149.0 / 148.8 | 0.0000 | clkbuf_4 | 2 | 167.0 / 164.9 | 153.5 / 80.4 | 204.7 / 107.1 | 167.0 / 164.9 | 0.0004 |
| buf_8 | met4_w10 | 1.5 | clkbuf_4 | 4 | 226.3 / 193.8 | 248.8 / 133.9 | 226.3 / 193.7 | 0.0001 | clkbuf_4 | 4 | 257.6 / 212.0 | 290.6 / 141.0 | 387.4 / 188.0 | 257.6 / 211.9 | 0.0002 |
| buf_8 | met4_w10 | 3 | clkbuf_4 | 8 | 380.8 / 281.8 | 485.4 / 255.7 | 380.9 / 281.7 | 0.0002 | clkbuf_4 | 7 | 438.5 / 303.2 | 565.8 / 267.2 | 754.4 / 356.3 | 438.5 / 303.1 | 0.0002 |
| buf_8 | met4_w10 | 5 | clkbuf_4 | 13 | 588.2 / 400.2 | 802.5 / 422.1 | 588.2 / 400.1 | 0.0001 | clkbuf_4 | 11 | 680.9 / 425.6 | 934.1 / 439.5 | 1245.5 / 586.0 | 681.0 / 425.5 | 0.0001 |
| buf_8 | met4_w2 | 0.75 | clkbuf_4 | 2 | 116.0 / 128.6 | 81.8 / 51.2 | 116.0 / 128.5 | 0.0001 | clkbuf_4 | 2 | 128.3 / 143.3 | 95.7 / 55.3 | 127.6 / 73.7 | 128.3 / 143.3 | 0.0002 |
| buf_8 | met4_w2 | 1.5 | clkbuf_4 | 4 | 161.7 / 157.0 | 149.3 / 84.1 | 161.7 / 156.9 | 0.0001 | clkbuf_4 | 4 | 181.6 / 173.4 | 174.6 / 89.5 | 232.8 / 119.3 | 181.6 / 173.3 | 0.0003 |
| buf_8 | met4_w2 | 3 | clkbuf_4 | 8 | 254.1 / 211.7 | 288.7 / 155.0 | 254.1 / 211.6 | 0.0002 | clkbuf_4 | 7 | 289.1 / 230.5 | 336.0 / 162.8 | 448.0 / 217.1 | 289.1 / 230.4 | 0.0002 |
| buf_8 | met4_w2 | 5 | clkbuf_4 | 13 | 381.5 / 287.5 | 479.9 / 257.1 | 381.6 / 287.5 | 0.0001 | clkbuf_4 | 12 | 436.4 / 308.7 | 556.6 / 268.3 | 742.1 / 357.7 | 436.6 / 308.7 | 0.0000 |
| buf_8 | met5_w10 | 0.75 | clkbuf_4 | 2 | 140.8 / 143.9 | 118.8 / 69.2 | 140.7 / 143.8 | 0.0001 | clkbuf_4 | 2 | 157.3 / 159.6 | 139.1 / 74.1 | 185.4 / 98.7 | 157.3 / 159.6 | 0.0000 |
| buf_8 | met5_w10 | 1.5 | clkbuf_4 | 4 | 209.9 / 184.3 | 223.6 / 121.1 | 209.9 / 184.3 | 0.0001 | clkbuf_4 | 4 | 238.4 / 202.1 | 261.5 / 127.8 | 348.6 / 170.4 | 238.4 / 202.1 | 0.0000 |
| buf_8 | met5_w10 | 3 | clkbuf_4 | 8 | 347.6 / 262.7 | 435.0 / 228.9 | 347.7 / 262.7 | 0.0003 | clkbuf_4 | 7 | 399.8 / 283.4 | 506.7 / 239.3 | 675.6 / 319.1 | 399.8 / 283.4 | 0.0003 |
| buf_8 | met5_w10 | 5 | clkbuf_4 | 13 | 531.8 / 367.8 | 718.1 / 377.2 | 532.0 / 367.5 | 0.0003 | clkbuf_4 | 11 | 615.5 / 392.1 | 834.2 / 392.8 | 1112.3 / 523.8 | 615.6 / 391.8 | 0.0003 |
| buf_8 | met5_w1p6 | 0.75 | clkbuf_4 | 3 | 114.7 / 127.7 | 80.0 / 50.2 | 114.7 / 127.6 | 0.0001 | clkbuf_4 | 2 | 126.8 / 142.4 | 93.5 / 54.3 | 124.7 / 72.4 | 126.8 / 142.3 | 0.0002 |
| buf_8 | met5_w1p6 | 1.5 | clkbuf_4 | 5 | 158.9 / 155.3 | 145.3 / 82.1 | 158.9 / 155.1 | 0.0003 | clkbuf_4 | 4 | 178.5 / 171.6 | 170.1 / 87.3 | 226.8 / 116.4 | 178.5 / 171.5 | 0.0003 |
| buf_8 | met5_w1p6 | 3 | clkbuf_4 | 9 | 248.0 / 207.7 | 279.8 / 149.8 | 248.0 / 207.6 | 0.0001 | clkbuf_4 | 8 | 282.2 / 226.4 | 326.3 / 157.4 | 435.1 / 209.9 | 282.3 / 226.2 | 0.0002 |
| buf_8 | met5_w1p6 | 5 | clkbuf_4 | 14 | 369.6 / 279.4 | 463.2 / 246.5 | 369.8 / 279.3 | 0.0002 | clkbuf_4 | 12 | 423.3 / 300.4 | 538.4 / 257.2 | 717.9 / 342.9 | 423.5 / 300.3 | 0.0003 |
| buf_8 | met5_w2 | 0.75 | clkbuf_4 | 2 | 115.9 / 128.5 | 81.8 / 51.1 | 115.9 / 128.4 | 0.0001 | clkbuf_4 | 2 | 128.2 / 143.2 | 95.6 / 55.2 | 127.5 / 73.6 | 128.2 / 143.2 | 0.0000 |
| buf_8 | met5_w2 | 1.5 | clkbuf_4 | 4 | 161.2 / 156.5 | 148.9 / 83.8 | 161.2 / 156.4 | 0.0002 | clkbuf_4 | 4 | 181.1 / 172.9 | 174.3 / 89.1 | 232.4 / 118.8 | 181.1 / 172.8 | 0.0001 |
| buf_8 | met5_w2 | 3 | clkbuf_4 | 8 | 252.1 / 209.8 | 286.6 / 153.0 | 252.1 / 209.6 | 0.0001 | clkbuf_4 | 7 | 287.1 / 228.5 | 334.1 / 160.8 | 445.5 / 214.4 | 287.2 / 228.3 | 0.0000 |
| buf_8 | met5_w2 | 5 | clkbuf_4 | 14 | 375.6 / 281.9 | 473.7 / 250.6 | 375.7 / 281.8 | 0.0002 | clkbuf_4 | 12 | 430.6 / 303.0 | 550.6 / 261.6 | 734.2 / 348.7 | 430.9 / 303.0 | 0.0002 |
| buf_8 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 119.6 / 130.8 | 87.3 / 53.8 | 119.6 / 130.7 | 0.0001 | clkbuf_4 | 2 | 132.5 / 145.7 | 102.1 / 58.0 | 136.1 / 77.4 | 132.5 / 145.7 | 0.0002 |
| buf_8 | met5_w3p2 | 1.5 | clkbuf_4 | 4 | 168.3 / 160.5 | 160.0 / 89.1 | 168.3 / 160.4 | 0.0003 | clkbuf_4 | 4 | 189.5 / 177.2 | 187.1 / 94.7 | 249.4 / 126.3 | 189.5 / 177.1 | 0.0001 |
| buf_8 | met5_w3p2 | 3 | clkbuf_4 | 8 | 265.6 / 216.9 | 308.4 / 163.7 | 265.6 / 216.8 | 0.0001 | clkbuf_4 | 7 | 303.3 / 236.0 | 358.7 / 172.0 | 478.2 / 229.3 | 303.3 / 235.8 | 0.0001 |
| buf_8 | met5_w3p2 | 5 | clkbuf_4 | 13 | 396.7 / 292.4 | 509.0 / 266.4 | 396.8 / 292.5 | 0.0001 | clkbuf_4 | 12 | 456.2 / 314.2 | 589.8 / 278.7 | 786.5 / 371.6 | 456.3 / 314.2 | 0.0002 |
| clkbuf_4 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 197.8 / 199.7 | 151.6 / 117.4 | 197.8 / 199.6 | 0.0000 | clkbuf_4 | 3 | 216.0 / 217.9 | 172.3 / 120.5 | 229.7 / 160.6 | 216.0 / 217.9 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 1.5 | clkbuf_4 | 5 | 291.9 / 279.8 | 290.2 / 218.8 | 291.9 / 279.8 | 0.0000 | clkbuf_4 | 5 | 322.4 / 298.7 | 329.1 / 221.1 | 438.9 / 294.8 | 322.4 / 298.7 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 3 | clkbuf_4 | 10 | 493.6 / 450.7 | 586.6 / 440.5 | 493.6 / 450.6 | 0.0000 | clkbuf_4 | 9 | 548.4 / 469.9 | 660.8 / 441.6 | 881.1 / 588.8 | 548.5 / 469.8 | 0.0000 |
| clkbuf_4 | met3_w0p3 | 5 | clkbuf_4 | 16 | 793.7 / 704.2 | 1022.6 / 770.6 | 793.8 / 704.2 | 0.0000 | clkbuf_4 | 15 | 880.1 / 723.6 | 1143.0 / 773.0 | 1524.0 / 1030.7 | 880.2 / 723.6 | 0.0000 |
| clkbuf_4 | met3_w10 | 0.75 | clkbuf_4 | 2 | 316.7 / 300.2 | 332.3 / 251.2 | 316.7 / 300.2 | 0.0001 | clkbuf_4 | 2 | 352.4 / 319.1 | 378.6 / 253.3 | 504.8 / 337.7 | 352.4 / 319.1 | 0.0000 |
| clkbuf_4 | met3_w10 | 1.5 | clkbuf_4 | 3 | 524.5 / 475.6 | 648.1 / 488.7 | 524.5 / 475.6 | 0.0000 | clkbuf_4 | 3 | 590.0 / 494.7 | 737.6 / 490.1 | 983.5 / 653.4 | 590.0 / 494.7 | 0.0001 |
| clkbuf_4 | met3_w10 | 3 | clkbuf_4 | 6 | 940.7 / 827.0 | 1280.8 / 965.4 | 940.7 / 826.9 | 0.0000 | clkbuf_4 | 5 | 1065.7 / 846.4 | 1456.8 / 967.5 | 1942.5 / 1290.0 | 1065.7 / 846.4 | 0.0000 |
| clkbuf_4 | met3_w10 | 5 | clkbuf_4 | 9 | 1497.7 / 1297.2 | 2126.8 / 1602.1 | 1497.7 / 1297.1 | 0.0000 | clkbuf_4 | 8 | 1701.8 / 1317.0 | 2418.3 / 1604.9 | 3224.3 / 2139.9 | 1701.8 / 1317.0 | 0.0000 |
| clkbuf_4 | met3_w2 | 0.75 | clkbuf_4 | 2 | 217.0 / 215.9 | 181.2 / 139.3 | 217.0 / 215.9 | 0.0000 | clkbuf_4 | 2 | 238.3 / 234.4 | 206.4 / 142.1 | 275.2 / 189.5 | 238.3 / 234.4 | 0.0002 |
| clkbuf_4 | met3_w2 | 1.5 | clkbuf_4 | 3 | 326.1 / 308.3 | 345.8 / 261.0 | 326.1 / 308.3 | 0.0001 | clkbuf_4 | 3 | 363.0 / 327.3 | 393.7 / 263.0 | 524.9 / 350.7 | 363.0 / 327.2 | 0.0001 |
| clkbuf_4 | met3_w2 | 3 | clkbuf_4 | 6 | 546.5 / 494.5 | 678.5 / 510.9 | 546.5 / 494.4 | 0.0000 | clkbuf_4 | 6 | 614.1 / 513.6 | 771.3 / 512.3 | 1028.4 / 683.0 | 614.1 / 513.6 | 0.0000 |
| clkbuf_4 | met3_w2 | 5 | clkbuf_4 | 10 | 845.3 / 747.2 | 1128.5 / 848.6 | 845.4 / 747.1 | 0.0000 | clkbuf_4 | 9 | 953.9 / 766.5 | 1280.9 / 850.7 | 1707.9 / 1134.2 | 954.0 / 766.5 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 187.6 / 190.8 | 136.5 / 106.5 | 187.6 / 190.8 | 0.0000 | clkbuf_4 | 3 | 204.3 / 208.9 | 155.1 / 109.7 | 206.8 / 146.2 | 204.3 / 208.8 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 1.5 | clkbuf_4 | 5 | 271.0 / 262.1 | 258.9 / 195.7 | 271.0 / 262.1 | 0.0000 | clkbuf_4 | 5 | 298.7 / 281.0 | 293.7 / 198.1 | 391.6 / 264.1 | 298.7 / 280.9 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 3 | clkbuf_4 | 9 | 449.7 / 413.6 | 521.3 / 391.3 | 449.8 / 413.6 | 0.0000 | clkbuf_4 | 9 | 498.9 / 432.7 | 587.4 / 392.5 | 783.2 / 523.3 | 499.0 / 432.7 | 0.0000 |
| clkbuf_4 | met4_w0p3 | 5 | clkbuf_4 | 15 | 715.6 / 638.2 | 907.3 / 683.9 | 715.7 / 638.2 | 0.0000 | clkbuf_4 | 14 | 792.8 / 657.6 | 1014.2 / 686.3 | 1352.3 / 915.0 | 792.9 / 657.6 | 0.0000 |
| clkbuf_4 | met4_w10 | 0.75 | clkbuf_4 | 2 | 268.0 / 259.1 | 258.3 / 196.3 | 268.0 / 259.1 | 0.0001 | clkbuf_4 | 2 | 296.7 / 277.9 | 294.4 / 198.6 | 392.6 / 264.8 | 296.7 / 277.9 | 0.0001 |
| clkbuf_4 | met4_w10 | 1.5 | clkbuf_4 | 3 | 427.2 / 393.5 | 500.2 / 377.1 | 427.2 / 393.5 | 0.0000 | clkbuf_4 | 3 | 478.8 / 412.5 | 569.4 / 378.7 | 759.2 / 504.9 | 478.8 / 412.5 | 0.0000 |
| clkbuf_4 | met4_w10 | 3 | clkbuf_4 | 6 | 746.0 / 662.6 | 984.5 / 742.3 | 746.0 / 662.5 | 0.0000 | clkbuf_4 | 5 | 843.1 / 681.9 | 1120.0 / 744.0 | 1493.4 / 992.0 | 843.1 / 681.8 | 0.0000 |
| clkbuf_4 | met4_w10 | 5 | clkbuf_4 | 9 | 1172.5 / 1022.7 | 1632.2 / 1229.7 | 1172.5 / 1022.6 | 0.0000 | clkbuf_4 | 8 | 1330.2 / 1042.3 | 1856.1 / 1232.2 | 2474.8 / 1642.9 | 1330.2 / 1042.2 | 0.0000 |
| clkbuf_4 | met4_w2 | 0.75 | clkbuf_4 | 2 | 200.1 / 201.5 | 156.1 / 121.0 | 200.1 / 201.5 | 0.0001 | clkbuf_4 | 2 | 219.0 / 219.8 | 177.8 / 124.0 | 237.0 / 165.3 | 219.0 / 219.8 | 0.0003 |
| clkbuf_4 | met4_w2 | 1.5 | clkbuf_4 | 3 | 292.5 / 279.9 | 294.7 / 223.0 | 292.5 / 279.9 | 0.0001 | clkbuf_4 | 3 | 324.5 / 298.8 | 335.7 / 225.2 | 447.6 / 300.2 | 324.5 / 298.8 | 0.0001 |
| clkbuf_4 | met4_w2 | 3 | clkbuf_4 | 6 | 478.7 / 437.3 | 575.9 / 433.5 | 478.7 / 437.2 | 0.0000 | clkbuf_4 | 6 | 536.8 / 456.4 | 654.8 / 435.0 | 873.0 / 579.9 | 536.8 / 456.3 | 0.0001 |
| clkbuf_4 | met4_w2 | 5 | clkbuf_4 | 10 | 731.3 / 650.9 | 956.0 / 719.0 | 731.4 / 650.8 | 0.0000 | clkbuf_4 | 9 | 824.0 / 670.2 | 1085.3 / 720.9 | 1447.1 / 961.2 | 824.1 / 670.1 | 0.0000 |
| clkbuf_4 | met5_w10 | 0.75 | clkbuf_4 | 2 | 251.1 / 244.9 | 232.8 / 177.4 | 251.1 / 244.8 | 0.0000 | clkbuf_4 | 2 | 277.4 / 263.6 | 265.4 / 179.9 | 353.8 / 239.9 | 277.4 / 263.6 | 0.0000 |
| clkbuf_4 | met5_w10 | 1.5 | clkbuf_4 | 3 | 393.5 / 365.1 | 449.0 / 338.6 | 393.5 / 365.0 | 0.0000 | clkbuf_4 | 3 | 440.3 / 384.1 | 511.3 / 340.4 | 681.8 / 453.8 | 440.3 / 384.1 | 0.0000 |
| clkbuf_4 | met5_w10 | 3 | clkbuf_4 | 6 | 678.2 / 605.4 | 881.7 / 664.8 | 678.2 / 605.3 | 0.0000 | clkbuf_4 | 5 | 765.7 / 624.6 | 1003.3 / 666.4 | 1337.7 / 888.6 | 765.7 / 624.6 | 0.0000 |
| clkbuf_4 | met5_w10 | 5 | clkbuf_4 | 9 | 1058.6 / 926.4 | 1459.7 / 1100.2 | 1058.6 / 926.4 | 0.0000 | clkbuf_4 | 8 | 1200.3 / 945.9 | 1660.2 / 1102.3 | 2213.6 / 1469.8 | 1200.3 / 945.9 | 0.0000 |
| clkbuf_4 | met5_w1p6 | 0.75 | clkbuf_4 | 2 | 197.6 / 199.3 | 152.4 / 118.3 | 197.6 / 199.3 | 0.0001 | clkbuf_4 | 2 | 216.1 / 217.6 | 173.6 / 121.3 | 231.4 / 161.7 | 216.1 / 217.6 | 0.0001 |
| clkbuf_4 | met5_w1p6 | 1.5 | clkbuf_4 | 3 | 287.3 / 275.5 | 287.0 / 217.3 | 287.3 / 275.5 | 0.0001 | clkbuf_4 | 3 | 318.7 / 294.4 | 327.0 / 219.5 | 436.0 / 292.7 | 318.7 / 294.4 | 0.0000 |
| clkbuf_4 | met5_w1p6 | 3 | clkbuf_4 | 6 | 467.7 / 428.0 | 559.7 / 421.4 | 467.7 / 427.9 | 0.0001 | clkbuf_4 | 6 | 524.5 / 447.0 | 636.6 / 422.9 | 848.8 / 563.9 | 524.5 / 447.0 | 0.0000 |
| clkbuf_4 | met5_w1p6 | 5 | clkbuf_4 | 10 | 711.4 / 633.9 | 927.2 / 697.7 | 711.4 / 633.8 | 0.0000 | clkbuf_4 | 9 | 801.9 / 653.2 | 1053.2 / 699.5 | 1404.3 / 932.6 | 801.9 / 653.1 | 0.0000 |
| clkbuf_4 | met5_w2 | 0.75 | clkbuf_4 | 2 | 200.1 / 201.5 | 156.2 / 121.0 | 200.1 / 201.5 | 0.0001 | clkbuf_4 | 2 | 219.0 / 219.8 | 177.9 / 124.0 | 237.2 / 165.4 | 219.0 / 219.7 | 0.0002 |
| clkbuf_4 | met5_w2 | 1.5 | clkbuf_4 | 3 | 292.2 / 279.7 | 294.6 / 223.0 | 292.2 / 279.6 | 0.0001 | clkbuf_4 | 3 | 324.3 / 298.5 | 335.6 / 225.1 | 447.5 / 300.2 | 324.3 / 298.5 | 0.0001 |
| clkbuf_4 | met5_w2 | 3 | clkbuf_4 | 6 | 477.1 / 435.8 | 574.3 / 432.6 | 477.1 / 435.7 | 0.0000 | clkbuf_4 | 6 | 535.3 / 454.9 | 653.4 / 434.1 | 871.2 / 578.7 | 535.3 / 454.8 | 0.0001 |
| clkbuf_4 | met5_w2 | 5 | clkbuf_4 | 10 | 726.2 / 646.3 | 950.5 / 715.6 | 726.2 / 646.2 | 0.0001 | clkbuf_4 | 9 | 819.1 / 665.6 | 1080.2 / 717.3 | 1440.3 / 956.4 | 819.1 / 665.5 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 207.7 / 208.0 | 167.5 / 129.4 | 207.7 / 208.0 | 0.0000 | clkbuf_4 | 2 | 227.8 / 226.4 | 190.9 / 132.3 | 254.5 / 176.4 | 227.8 / 226.4 | 0.0000 |
| clkbuf_4 | met5_w3p2 | 1.5 | clkbuf_4 | 3 | 307.2 / 292.3 | 317.6 / 240.1 | 307.2 / 292.2 | 0.0000 | clkbuf_4 | 3 | 341.5 / 311.2 | 361.8 / 242.2 | 482.4 / 322.9 | 341.5 / 311.1 | 0.0001 |
| clkbuf_4 | met5_w3p2 | 3 | clkbuf_4 | 6 | 506.5 / 460.5 | 619.6 / 467.0 | 506.4 / 460.4 | 0.0000 | clkbuf_4 | 5 | 569.1 / 479.6 | 705.0 / 468.4 | 939.9 / 624.5 | 569.1 / 479.6 | 0.0001 |
| clkbuf_4 | met5_w3p2 | 5 | clkbuf_4 | 10 | 773.8 / 686.3 | 1024.6 / 771.5 | 773.8 / 686.2 | 0.0000 | clkbuf_4 | 9 | 874.1 / 705.6 | 1164.7 / 773.4 | 1552.9 / 1031.3 | 874.1 / 705.5 | 0.0001 |
| einvp_4 | met3_w0p3 | 0.75 | clkbuf_4 | 4 | 234.3 / 121.7 | 291.7 / 131.9 | 234.3 / 121.7 | 0.0000 | clkbuf_4 | 4 | 270.4 / 122.3 | 336.4 / 132.5 | 448.5 / 176.6 | 270.4 / 122.3 | 0.0001 |
| einvp_4 | met3_w0p3 | 1.5 | clkbuf_4 | 7 | 416.1 / 208.2 | 554.0 / 253.4 | 416.1 / 208.2 | 0.0000 | clkbuf_4 | 7 | 480.5 / 209.0 | 635.6 / 254.6 | 847.5 / 339.5 | 480.5 / 209.0 | 0.0000 |
| einvp_4 | met3_w0p3 | 3 | clkbuf_4 | 13 | 790.4 / 393.8 | 1092.7 / 517.2 | 790.4 / 393.9 | 0.0000 | clkbuf_4 | 13 | 910.3 / 395.1 | 1248.1 / 519.3 | 1664.1 / 692.4 | 910.3 / 395.1 | 0.0000 |
| einvp_4 | met3_w0p3 | 5 | clkbuf_4 | 21 | 1315.6 / 668.8 | 1845.1 / 906.1 | 1315.6 / 668.9 | 0.0000 | clkbuf_4 | 21 | 1508.1 / 670.7 | 2097.5 / 910.3 | 2796.7 / 1213.8 | 1508.1 / 670.9 | 0.0000 |
| einvp_4 | met3_w10 | 0.75 | clkbuf_4 | 3 | 477.1 / 231.7 | 646.4 / 290.3 | 477.1 / 231.7 | 0.0002 | clkbuf_4 | 3 | 553.3 / 232.6 | 743.3 / 291.6 | 991.1 / 388.9 | 553.3 / 232.6 | 0.0003 |
| einvp_4 | met3_w10 | 1.5 | clkbuf_4 | 5 | 895.8 / 424.4 | 1257.6 / 568.4 | 895.8 / 424.4 | 0.0001 | clkbuf_4 | 5 | 1039.6 / 425.9 | 1444.4 / 570.7 | 1925.9 / 761.0 | 1039.6 / 425.9 | 0.0001 |
| einvp_4 | met3_w10 | 3 | clkbuf_4 | 9 | 1732.6 / 810.4 | 2481.4 / 1123.5 | 1732.5 / 810.4 | 0.0001 | clkbuf_4 | 9 | 2010.9 / 813.0 | 2847.9 / 1128.4 | 3797.2 / 1504.5 | 2010.9 / 812.9 | 0.0001 |
| einvp_4 | met3_w10 | 5 | clkbuf_4 | 15 | 2849.5 / 1326.7 | 4115.3 / 1865.3 | 2849.4 / 1326.7 | 0.0000 | clkbuf_4 | 14 | 3306.8 / 1330.7 | 4721.4 / 1872.9 | 6295.2 / 2497.2 | 3306.8 / 1330.7 | 0.0000 |
| einvp_4 | met3_w2 | 0.75 | clkbuf_4 | 3 | 275.3 / 139.4 | 352.5 / 157.2 | 275.3 / 139.4 | 0.0002 | clkbuf_4 | 3 | 318.6 / 140.0 | 406.2 / 157.8 | 541.7 / 210.4 | 318.6 / 140.0 | 0.0004 |
| einvp_4 | met3_w2 | 1.5 | clkbuf_4 | 5 | 494.4 / 240.4 | 670.8 / 302.0 | 494.4 / 240.4 | 0.0002 | clkbuf_4 | 5 | 573.1 / 241.3 | 771.1 / 303.4 | 1028.2 / 404.5 | 573.1 / 241.3 | 0.0001 |
| einvp_4 | met3_w2 | 3 | clkbuf_4 | 10 | 933.0 / 444.5 | 1309.8 / 595.4 | 933.0 / 444.5 | 0.0001 | clkbuf_4 | 10 | 1081.7 / 446.0 | 1503.2 / 598.0 | 2004.3 / 797.3 | 1081.6 / 446.0 | 0.0000 |
| einvp_4 | met3_w2 | 5 | clkbuf_4 | 16 | 1521.7 / 721.1 | 2167.5 / 990.3 | 1521.7 / 721.1 | 0.0000 | clkbuf_4 | 16 | 1763.1 / 723.4 | 2484.9 / 994.8 | 3313.2 / 1326.4 | 1763.0 / 723.4 | 0.0000 |
| einvp_4 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 213.9 / 112.3 | 261.9 / 119.3 | 213.9 / 112.3 | 0.0001 | clkbuf_4 | 3 | 246.7 / 112.9 | 302.3 / 119.7 | 403.1 / 159.6 | 246.7 / 112.9 | 0.0001 |
| einvp_4 | met4_w0p3 | 1.5 | clkbuf_4 | 6 | 375.2 / 189.0 | 494.7 / 225.6 | 375.1 / 189.0 | 0.0000 | clkbuf_4 | 6 | 433.1 / 189.7 | 567.8 / 226.6 | 757.0 / 302.2 | 433.1 / 189.7 | 0.0000 |
| einvp_4 | met4_w0p3 | 3 | clkbuf_4 | 12 | 706.8 / 353.4 | 971.6 / 459.5 | 706.8 / 353.4 | 0.0000 | clkbuf_4 | 12 | 813.9 / 354.5 | 1110.0 / 461.1 | 1480.0 / 614.8 | 813.9 / 354.6 | 0.0000 |
| einvp_4 | met4_w0p3 | 5 | clkbuf_4 | 20 | 1172.0 / 597.0 | 1637.9 / 804.1 | 1172.1 / 597.1 | 0.0000 | clkbuf_4 | 20 | 1343.5 / 598.7 | 1862.2 / 808.1 | 2482.9 / 1077.4 | 1343.5 / 598.9 | 0.0000 |
| einvp_4 | met4_w10 | 0.75 | clkbuf_4 | 3 | 378.8 / 186.6 | 503.1 / 225.1 | 378.8 / 186.6 | 0.0002 | clkbuf_4 | 3 | 439.0 / 187.3 | 579.2 / 226.1 | 772.2 / 301.5 | 439.0 / 187.3 | 0.0002 |
| einvp_4 | met4_w10 | 1.5 | clkbuf_4 | 5 | 699.8 / 334.2 | 971.1 / 438.2 | 699.8 / 334.2 | 0.0000 | clkbuf_4 | 5 | 812.0 / 335.4 | 1115.9 / 439.9 | 1487.8 / 586.5 | 812.0 / 335.4 | 0.0002 |
| einvp_4 | met4_w10 | 3 | clkbuf_4 | 9 | 1340.8 / 629.8 | 1908.2 / 863.8 | 1340.8 / 629.8 | 0.0001 | clkbuf_4 | 9 | 1556.2 / 631.9 | 2190.4 / 867.7 | 2920.6 / 1156.9 | 1556.1 / 631.8 | 0.0002 |
| einvp_4 | met4_w10 | 5 | clkbuf_4 | 14 | 2196.2 / 1025.2 | 3159.2 / 1431.6 | 2196.1 / 1025.2 | 0.0001 | clkbuf_4 | 14 | 2548.7 / 1028.3 | 3624.9 / 1437.6 | 4833.2 / 1916.8 | 2548.7 / 1028.3 | 0.0000 |
| einvp_4 | met4_w2 | 0.75 | clkbuf_4 | 3 | 241.4 / 123.8 | 302.9 / 135.6 | 241.3 / 123.9 | 0.0006 | clkbuf_4 | 3 | 279.1 / 124.4 | 349.6 / 136.1 | 466.1 / 181.5 | 279.1 / 124.5 | 0.0006 |
| einvp_4 | met4_w2 | 1.5 | clkbuf_4 | 5 | 426.8 / 209.2 | 572.3 / 257.4 | 426.7 / 209.2 | 0.0003 | clkbuf_4 | 5 | 494.5 / 210.0 | 658.2 / 258.6 | 877.7 / 344.8 | 494.5 / 210.0 | 0.0002 |
| einvp_4 | met4_w2 | 3 | clkbuf_4 | 9 | 797.7 / 381.8 | 1112.3 / 505.1 | 797.6 / 381.8 | 0.0001 | clkbuf_4 | 9 | 924.7 / 383.1 | 1276.8 / 507.1 | 1702.3 / 676.1 | 924.6 / 383.1 | 0.0001 |
| einvp_4 | met4_w2 | 5 | clkbuf_4 | 15 | 1295.3 / 615.6 | 1837.0 / 839.0 | 1295.2 / 615.6 | 0.0001 | clkbuf_4 | 15 | 1500.7 / 617.5 | 2106.2 / 842.9 | 2808.3 / 1123.8 | 1500.7 / 617.5 | 0.0001 |
| einvp_4 | met5_w10 | 0.75 | clkbuf_4 | 3 | 344.8 / 171.0 | 453.8 / 202.3 | 344.9 / 171.0 | 0.0001 | clkbuf_4 | 3 | 399.6 / 171.7 | 522.6 / 203.2 | 696.8 / 271.0 | 399.6 / 171.7 | 0.0001 |
| einvp_4 | met5_w10 | 1.5 | clkbuf_4 | 5 | 632.1 / 303.0 | 872.3 / 392.9 | 632.1 / 303.0 | 0.0001 | clkbuf_4 | 5 | 733.4 / 304.0 | 1002.4 / 394.5 | 1336.6 / 526.0 | 733.4 / 304.0 | 0.0002 |
| einvp_4 | met5_w10 | 3 | clkbuf_4 | 9 | 1205.3 / 567.0 | 1710.0 / 773.6 | 1205.2 / 567.0 | 0.0000 | clkbuf_4 | 9 | 1398.9 / 568.8 | 1963.4 / 777.1 | 2617.9 / 1036.1 | 1398.9 / 568.9 | 0.0000 |
| einvp_4 | met5_w10 | 5 | clkbuf_4 | 15 | 1969.5 / 919.7 | 2828.0 / 1280.3 | 1969.4 / 919.6 | 0.0000 | clkbuf_4 | 14 | 2285.9 / 922.5 | 3245.4 / 1285.7 | 4327.2 / 1714.3 | 2285.9 / 922.5 | 0.0000 |
| einvp_4 | met5_w1p6 | 0.75 | clkbuf_4 | 3 | 236.4 / 121.6 | 295.6 / 132.5 | 236.4 / 121.6 | 0.0003 | clkbuf_4 | 3 | 273.3 / 122.1 | 341.4 / 133.0 | 455.1 / 177.4 | 273.3 / 122.2 | 0.0003 |
| einvp_4 | met5_w1p6 | 1.5 | clkbuf_4 | 5 | 416.8 / 204.5 | 557.9 / 250.6 | 416.7 / 204.4 | 0.0002 | clkbuf_4 | 5 | 483.0 / 205.3 | 641.6 / 251.8 | 855.5 / 335.7 | 482.9 / 205.2 | 0.0003 |
| einvp_4 | met5_w1p6 | 3 | clkbuf_4 | 10 | 777.2 / 371.6 | 1082.6 / 491.2 | 777.1 / 371.6 | 0.0002 | clkbuf_4 | 10 | 901.1 / 372.9 | 1243.1 / 493.1 | 1657.4 / 657.4 | 901.0 / 372.9 | 0.0002 |
| einvp_4 | met5_w1p6 | 5 | clkbuf_4 | 16 | 1259.7 / 597.3 | 1785.9 / 813.5 | 1259.6 / 597.3 | 0.0001 | clkbuf_4 | 16 | 1460.0 / 599.2 | 2048.4 / 817.2 | 2731.2 / 1089.7 | 1460.0 / 599.2 | 0.0000 |
| einvp_4 | met5_w2 | 0.75 | clkbuf_4 | 3 | 241.6 / 123.8 | 303.2 / 135.6 | 241.5 / 123.9 | 0.0001 | clkbuf_4 | 3 | 279.3 / 124.4 | 350.0 / 136.2 | 466.6 / 181.6 | 279.3 / 124.5 | 0.0001 |
| einvp_4 | met5_w2 | 1.5 | clkbuf_4 | 5 | 426.9 / 209.0 | 572.5 / 257.3 | 426.8 / 209.0 | 0.0002 | clkbuf_4 | 5 | 494.8 / 209.8 | 658.7 / 258.5 | 878.3 / 344.6 | 494.7 / 209.8 | 0.0001 |
| einvp_4 | met5_w2 | 3 | clkbuf_4 | 10 | 797.0 / 380.4 | 1111.9 / 503.7 | 796.9 / 380.3 | 0.0001 | clkbuf_4 | 9 | 924.2 / 381.6 | 1276.8 / 505.7 | 1702.3 / 674.3 | 924.1 / 381.6 | 0.0001 |
| einvp_4 | met5_w2 | 5 | clkbuf_4 | 16 | 1291.9 / 611.1 | 1833.8 / 834.0 | 1291.8 / 611.1 | 0.0000 | clkbuf_4 | 15 | 1497.9 / 613.0 | 2103.7 / 837.8 | 2804.9 / 1117.1 | 1497.8 / 613.0 | 0.0000 |
| einvp_4 | met5_w3p2 | 0.75 | clkbuf_4 | 3 | 257.0 / 130.9 | 326.0 / 145.4 | 257.0 / 130.9 | 0.0001 | clkbuf_4 | 3 | 297.3 / 131.5 | 376.1 / 146.0 | 501.5 / 194.6 | 297.3 / 131.5 | 0.0001 |
| einvp_4 | met5_w3p2 | 1.5 | clkbuf_4 | 5 | 457.5 / 222.8 | 617.4 / 277.2 | 457.5 / 222.9 | 0.0002 | clkbuf_4 | 5 | 530.4 / 223.7 | 710.0 / 278.4 | 946.7 / 371.2 | 530.4 / 223.7 | 0.0001 |
| einvp_4 | met5_w3p2 | 3 | clkbuf_4 | 9 | 857.5 / 407.6 | 1200.7 / 543.1 | 857.4 / 407.6 | 0.0001 | clkbuf_4 | 9 | 994.8 / 409.0 | 1378.9 / 545.4 | 1838.6 / 727.2 | 994.7 / 409.0 | 0.0001 |
| einvp_4 | met5_w3p2 | 5 | clkbuf_4 | 15 | 1391.6 / 655.4 | 1980.6 / 899.1 | 1391.5 / 655.4 | 0.0000 | clkbuf_4 | 15 | 1614.2 / 657.5 | 2272.8 / 903.1 | 3030.3 / 1204.1 | 1614.1 / 657.5 | 0.0000 |
| inv_6 | met3_w0p3 | 0.75 | clkbuf_4 | 6 | 107.3 / 66.4 | 100.6 / 64.6 | 107.2 / 66.4 | 0.0003 | clkbuf_4 | 6 | 119.7 / 66.7 | 112.9 / 65.1 | 150.6 / 86.8 | 119.7 / 66.6 | 0.0002 |
| inv_6 | met3_w0p3 | 1.5 | clkbuf_4 | 12 | 170.0 / 106.1 | 188.1 / 108.5 | 170.0 / 106.1 | 0.0001 | clkbuf_4 | 12 | 190.8 / 106.4 | 214.3 / 109.4 | 285.7 / 145.8 | 190.8 / 106.5 | 0.0001 |
| inv_6 | met3_w0p3 | 3 | clkbuf_4 | 24 | 309.8 / 195.6 | 389.1 / 227.7 | 309.9 / 195.8 | 0.0000 | clkbuf_4 | 24 | 346.4 / 196.3 | 437.9 / 229.6 | 583.8 / 306.1 | 346.5 / 196.5 | 0.0000 |
| inv_6 | met3_w0p3 | 5 | clkbuf_4 | 40 | 528.5 / 348.8 | 700.5 / 447.6 | 528.7 / 349.2 | 0.0000 | clkbuf_4 | 40 | 585.2 / 350.1 | 778.1 / 450.4 | 1037.4 / 600.5 | 585.4 / 350.6 | 0.0000 |
| inv_6 | met3_w10 | 0.75 | clkbuf_4 | 5 | 182.2 / 109.7 | 211.5 / 115.8 | 182.3 / 109.7 | 0.0002 | clkbuf_4 | 5 | 206.6 / 110.2 | 242.3 / 116.7 | 323.1 / 155.6 | 206.6 / 110.2 | 0.0002 |
| inv_6 | met3_w10 | 1.5 | clkbuf_4 | 10 | 315.9 / 185.3 | 411.7 / 219.1 | 315.9 / 185.4 | 0.0002 | clkbuf_4 | 10 | 359.9 / 186.1 | 470.6 / 220.8 | 627.5 / 294.5 | 359.9 / 186.1 | 0.0001 |
| inv_6 | met3_w10 | 3 | clkbuf_4 | 20 | 583.9 / 337.7 | 812.1 / 434.1 | 583.9 / 337.7 | 0.0001 | clkbuf_4 | 20 | 666.9 / 339.1 | 927.7 / 437.3 | 1236.9 / 583.1 | 666.8 / 339.1 | 0.0001 |
| inv_6 | met3_w10 | 5 | clkbuf_4 | 32 | 943.1 / 542.7 | 1348.3 / 721.5 | 943.0 / 542.6 | 0.0001 | clkbuf_4 | 32 | 1077.8 / 544.9 | 1539.2 / 726.9 | 2052.3 / 969.2 | 1077.8 / 544.8 | 0.0001 |
| inv_6 | met3_w2 | 0.75 | clkbuf_4 | 6 | 118.6 / 73.4 | 117.4 / 71.7 | 118.6 / 73.3 | 0.0000 | clkbuf_4 | 6 | 133.3 / 73.6 | 133.1 / 72.1 | 177.5 / 96.1 | 133.2 / 73.6 | 0.0001 |
| inv_6 | met3_w2 | 1.5 | clkbuf_4 | 11 | 189.0 / 114.1 | 220.6 / 120.4 | 188.9 / 114.0 | 0.0000 | clkbuf_4 | 11 | 214.0 / 114.5 | 252.0 / 121.3 | 335.9 / 161.8 | 214.0 / 114.5 | 0.0001 |
| inv_6 | met3_w2 | 3 | clkbuf_4 | 21 | 332.3 / 196.8 | 433.0 / 232.0 | 332.2 / 196.8 | 0.0000 | clkbuf_4 | 21 | 377.6 / 197.6 | 494.0 / 233.9 | 658.7 / 311.8 | 377.6 / 197.6 | 0.0000 |
| inv_6 | met3_w2 | 5 | clkbuf_4 | 34 | 528.4 / 312.1 | 721.8 / 391.8 | 528.4 / 312.1 | 0.0000 | clkbuf_4 | 34 | 600.5 / 313.3 | 821.9 / 394.7 | 1095.9 / 526.2 | 600.5 / 313.3 | 0.0000 |
| inv_6 | met4_w0p3 | 0.75 | clkbuf_4 | 6 | 100.7 / 61.7 | 91.8 / 60.7 | 100.7 / 61.6 | 0.0002 | clkbuf_4 | 6 | 112.2 / 61.9 | 102.5 / 61.0 | 136.7 / 81.3 | 112.2 / 61.8 | 0.0001 |
| inv_6 | met4_w0p3 | 1.5 | clkbuf_4 | 12 | 156.2 / 98.1 | 167.9 / 98.4 | 156.2 / 98.0 | 0.0001 | clkbuf_4 | 12 | 175.1 / 98.4 | 191.1 / 99.2 | 254.8 / 132.2 | 175.1 / 98.3 | 0.0001 |
| inv_6 | met4_w0p3 | 3 | clkbuf_4 | 23 | 280.1 / 177.2 | 345.9 / 202.2 | 280.2 / 177.4 | 0.0001 | clkbuf_4 | 23 | 313.1 / 177.9 | 389.4 / 203.9 | 519.2 / 271.8 | 313.2 / 178.1 | 0.0000 |
| inv_6 | met4_w0p3 | 5 | clkbuf_4 | 39 | 473.9 / 312.8 | 621.5 / 396.6 | 474.1 / 313.3 | 0.0000 | clkbuf_4 | 39 | 524.6 / 314.0 | 690.5 / 398.8 | 920.7 / 531.8 | 524.8 / 314.5 | 0.0000 |
| inv_6 | met4_w10 | 0.75 | clkbuf_4 | 5 | 150.9 / 92.1 | 164.5 / 93.5 | 151.0 / 92.2 | 0.0001 | clkbuf_4 | 5 | 170.7 / 92.4 | 188.8 / 94.2 | 251.8 / 125.6 | 170.7 / 92.5 | 0.0001 |
| inv_6 | met4_w10 | 1.5 | clkbuf_4 | 10 | 253.4 / 150.0 | 317.9 / 169.4 | 253.4 / 150.0 | 0.0001 | clkbuf_4 | 10 | 288.2 / 150.6 | 363.6 / 170.7 | 484.9 / 227.6 | 288.2 / 150.6 | 0.0001 |
| inv_6 | met4_w10 | 3 | clkbuf_4 | 19 | 458.7 / 266.6 | 624.7 / 332.9 | 458.6 / 266.6 | 0.0001 | clkbuf_4 | 19 | 523.4 / 267.6 | 713.9 / 335.4 | 951.9 / 447.2 | 523.3 / 267.7 | 0.0001 |
| inv_6 | met4_w10 | 5 | clkbuf_4 | 31 | 733.7 / 423.6 | 1034.9 / 554.1 | 733.7 / 423.5 | 0.0001 | clkbuf_4 | 31 | 838.1 / 425.3 | 1181.8 / 558.3 | 1575.7 / 744.3 | 838.1 / 425.3 | 0.0001 |
| inv_6 | met4_w2 | 0.75 | clkbuf_4 | 5 | 107.8 / 66.3 | 102.5 / 64.8 | 107.8 / 66.3 | 0.0000 | clkbuf_4 | 5 | 120.8 / 66.6 | 115.5 / 65.3 | 154.0 / 87.0 | 120.8 / 66.5 | 0.0001 |
| inv_6 | met4_w2 | 1.5 | clkbuf_4 | 10 | 167.3 / 101.6 | 187.7 / 104.5 | 167.3 / 101.7 | 0.0001 | clkbuf_4 | 10 | 189.1 / 101.9 | 215.6 / 105.3 | 287.5 / 140.4 | 189.1 / 102.1 | 0.0001 |
| inv_6 | met4_w2 | 3 | clkbuf_4 | 20 | 288.5 / 171.7 | 367.2 / 196.4 | 288.4 / 171.7 | 0.0000 | clkbuf_4 | 20 | 327.5 / 172.4 | 419.8 / 198.0 | 559.7 / 264.0 | 327.5 / 172.4 | 0.0001 |
| inv_6 | met4_w2 | 5 | clkbuf_4 | 34 | 454.3 / 269.1 | 611.8 / 332.3 | 454.2 / 269.1 | 0.0001 | clkbuf_4 | 34 | 515.9 / 270.1 | 696.7 / 334.8 | 928.9 / 446.4 | 515.9 / 270.2 | 0.0001 |
| inv_6 | met5_w10 | 0.75 | clkbuf_4 | 5 | 140.2 / 86.2 | 148.7 / 86.1 | 140.2 / 86.1 | 0.0001 | clkbuf_4 | 5 | 158.3 / 86.5 | 170.1 / 86.7 | 226.9 / 115.6 | 158.2 / 86.4 | 0.0000 |
| inv_6 | met5_w10 | 1.5 | clkbuf_4 | 10 | 231.7 / 137.7 | 285.3 / 152.6 | 231.6 / 137.6 | 0.0002 | clkbuf_4 | 10 | 263.3 / 138.2 | 326.8 / 153.8 | 435.7 / 205.0 | 263.3 / 138.2 | 0.0001 |
| inv_6 | met5_w10 | 3 | clkbuf_4 | 19 | 414.9 / 241.4 | 559.5 / 298.8 | 414.8 / 241.5 | 0.0002 | clkbuf_4 | 19 | 473.3 / 242.5 | 638.8 / 301.1 | 851.8 / 401.4 | 473.2 / 242.5 | 0.0002 |
| inv_6 | met5_w10 | 5 | clkbuf_4 | 32 | 659.7 / 380.7 | 925.1 / 493.4 | 659.7 / 380.7 | 0.0001 | clkbuf_4 | 32 | 753.7 / 382.3 | 1056.8 / 497.0 | 1409.1 / 662.7 | 753.7 / 382.3 | 0.0001 |
| inv_6 | met5_w1p6 | 0.75 | clkbuf_4 | 6 | 106.2 / 65.2 | 100.2 / 63.8 | 106.2 / 65.1 | 0.0000 | clkbuf_4 | 6 | 119.0 / 65.4 | 112.9 / 64.2 | 150.5 / 85.6 | 118.9 / 65.4 | 0.0001 |
| inv_6 | met5_w1p6 | 1.5 | clkbuf_4 | 11 | 163.9 / 99.4 | 182.6 / 101.9 | 163.8 / 99.7 | 0.0001 | clkbuf_4 | 11 | 185.3 / 99.9 | 209.9 / 102.7 | 279.9 / 136.9 | 185.2 / 100.1 | 0.0001 |
| inv_6 | met5_w1p6 | 3 | clkbuf_4 | 21 | 280.9 / 166.8 | 356.5 / 190.0 | 280.8 / 166.9 | 0.0001 | clkbuf_4 | 21 | 319.1 / 167.5 | 407.6 / 191.4 | 543.5 / 255.3 | 319.0 / 167.5 | 0.0001 |
| inv_6 | met5_w1p6 | 5 | clkbuf_4 | 35 | 440.1 / 259.7 | 592.1 / 319.7 | 440.0 / 259.6 | 0.0001 | clkbuf_4 | 35 | 500.3 / 260.7 | 674.7 / 322.3 | 899.6 / 429.7 | 500.3 / 260.7 | 0.0001 |
| inv_6 | met5_w2 | 0.75 | clkbuf_4 | 6 | 107.7 / 66.3 | 102.5 / 64.8 | 107.8 / 66.2 | 0.0000 | clkbuf_4 | 6 | 120.8 / 66.5 | 115.5 / 65.2 | 154.0 / 86.9 | 120.8 / 66.4 | 0.0000 |
| inv_6 | met5_w2 | 1.5 | clkbuf_4 | 11 | 166.9 / 101.1 | 187.4 / 104.2 | 166.9 / 101.3 | 0.0001 | clkbuf_4 | 11 | 188.8 / 101.5 | 215.4 / 105.0 | 287.3 / 139.9 | 188.7 / 101.7 | 0.0001 |
| inv_6 | met5_w2 | 3 | clkbuf_4 | 21 | 286.6 / 170.0 | 365.3 / 194.4 | 286.5 / 169.8 | 0.0001 | clkbuf_4 | 21 | 325.8 / 170.7 | 418.1 / 196.0 | 557.5 / 261.3 | 325.7 / 170.5 | 0.0001 |
| inv_6 | met5_w2 | 5 | clkbuf_4 | 34 | 448.8 / 263.9 | 606.3 / 326.7 | 448.7 / 263.8 | 0.0000 | clkbuf_4 | 35 | 510.7 / 264.9 | 690.8 / 329.2 | 921.1 / 439.0 | 510.7 / 264.9 | 0.0000 |
| inv_6 | met5_w3p2 | 0.75 | clkbuf_4 | 5 | 112.6 / 69.4 | 109.2 / 68.0 | 112.6 / 69.4 | 0.0001 | clkbuf_4 | 5 | 126.3 / 69.7 | 123.4 / 68.4 | 164.6 / 91.2 | 126.3 / 69.6 | 0.0000 |
| inv_6 | met5_w3p2 | 1.5 | clkbuf_4 | 10 | 176.2 / 106.7 | 202.0 / 111.0 | 176.4 / 106.6 | 0.0002 | clkbuf_4 | 10 | 199.7 / 107.1 | 231.8 / 111.8 | 309.1 / 149.1 | 199.7 / 107.0 | 0.0002 |
| inv_6 | met5_w3p2 | 3 | clkbuf_4 | 20 | 305.0 / 180.1 | 393.7 / 209.1 | 305.0 / 179.8 | 0.0003 | clkbuf_4 | 20 | 347.1 / 180.7 | 451.1 / 210.8 | 601.4 / 281.1 | 347.0 / 180.6 | 0.0003 |
| inv_6 | met5_w3p2 | 5 | clkbuf_4 | 34 | 478.2 / 279.1 | 651.9 / 350.6 | 478.1 / 279.3 | 0.0003 | clkbuf_4 | 34 | 545.0 / 280.3 | 743.0 / 353.3 | 990.7 / 471.0 | 544.9 / 280.5 | 0.0002 |
| nand2_4 | met3_w0p3 | 0.75 | clkbuf_4 | 3 | 135.6 / 116.1 | 138.9 / 125.9 | 135.6 / 116.1 | 0.0000 | clkbuf_4 | 3 | 153.1 / 116.8 | 158.6 / 126.7 | 211.5 / 169.0 | 153.1 / 116.8 | 0.0000 |
| nand2_4 | met3_w0p3 | 1.5 | clkbuf_4 | 6 | 223.3 / 196.9 | 265.9 / 237.0 | 223.3 / 196.9 | 0.0000 | clkbuf_4 | 6 | 252.9 / 197.9 | 303.3 / 238.7 | 404.4 / 318.3 | 252.9 / 197.9 | 0.0000 |
| nand2_4 | met3_w0p3 | 3 | clkbuf_4 | 12 | 412.2 / 371.1 | 537.3 / 481.9 | 412.2 / 371.1 | 0.0000 | clkbuf_4 | 12 | 465.2 / 372.8 | 607.7 / 484.4 | 810.3 / 645.9 | 465.3 / 372.8 | 0.0000 |
| nand2_4 | met3_w0p3 | 5 | clkbuf_4 | 20 | 694.2 / 630.8 | 938.6 / 845.9 | 694.3 / 631.0 | 0.0000 | clkbuf_4 | 19 | 777.6 / 633.5 | 1051.8 / 851.1 | 1402.4 / 1134.8 | 777.8 / 633.6 | 0.0000 |
| nand2_4 | met3_w10 | 0.75 | clkbuf_4 | 2 | 245.8 / 217.9 | 304.0 / 270.6 | 245.8 / 217.9 | 0.0002 | clkbuf_4 | 2 | 280.4 / 219.1 | 348.3 / 272.5 | 464.4 / 363.3 | 280.4 / 219.1 | 0.0001 |
| nand2_4 | met3_w10 | 1.5 | clkbuf_4 | 4 | 439.0 / 396.8 | 591.7 / 527.1 | 439.0 / 396.8 | 0.0001 | clkbuf_4 | 4 | 502.4 / 398.8 | 676.6 / 530.1 | 902.1 / 706.8 | 502.4 / 398.8 | 0.0001 |
| nand2_4 | met3_w10 | 3 | clkbuf_4 | 8 | 825.8 / 755.4 | 1167.4 / 1038.9 | 825.8 / 755.3 | 0.0001 | clkbuf_4 | 8 | 946.5 / 758.9 | 1333.8 / 1045.1 | 1778.3 / 1393.4 | 946.5 / 758.9 | 0.0001 |
| nand2_4 | met3_w10 | 5 | clkbuf_4 | 13 | 1343.3 / 1235.1 | 1937.4 / 1723.2 | 1343.3 / 1235.1 | 0.0000 | clkbuf_4 | 13 | 1540.3 / 1240.6 | 2212.3 / 1732.7 | 2949.8 / 2310.3 | 1540.3 / 1240.6 | 0.0000 |
| nand2_4 | met3_w2 | 0.75 | clkbuf_4 | 3 | 153.2 / 132.3 | 165.7 / 148.8 | 153.2 / 132.3 | 0.0003 | clkbuf_4 | 3 | 173.7 / 133.0 | 190.5 / 149.8 | 254.0 / 199.7 | 173.7 / 133.0 | 0.0002 |
| nand2_4 | met3_w2 | 1.5 | clkbuf_4 | 5 | 254.7 / 226.1 | 316.5 / 281.7 | 254.7 / 226.1 | 0.0001 | clkbuf_4 | 5 | 290.4 / 227.3 | 362.0 / 283.6 | 482.7 / 378.1 | 290.4 / 227.3 | 0.0003 |
| nand2_4 | met3_w2 | 3 | clkbuf_4 | 9 | 459.7 / 415.9 | 619.6 / 552.1 | 459.7 / 415.9 | 0.0001 | clkbuf_4 | 9 | 525.2 / 417.9 | 707.4 / 555.3 | 943.2 / 740.4 | 525.2 / 417.9 | 0.0001 |
| nand2_4 | met3_w2 | 5 | clkbuf_4 | 14 | 738.0 / 673.5 | 1029.3 / 916.9 | 738.0 / 673.5 | 0.0000 | clkbuf_4 | 14 | 842.9 / 676.6 | 1173.4 / 922.4 | 1564.5 / 1229.9 | 843.0 / 676.6 | 0.0000 |
| nand2_4 | met4_w0p3 | 0.75 | clkbuf_4 | 3 | 126.1 / 107.4 | 125.5 / 114.4 | 126.1 / 107.4 | 0.0000 | clkbuf_4 | 3 | 142.2 / 108.0 | 142.8 / 115.1 | 190.4 / 153.5 | 142.1 / 108.0 | 0.0000 |
| nand2_4 | met4_w0p3 | 1.5 | clkbuf_4 | 6 | 203.9 / 179.0 | 237.3 / 211.4 | 203.9 / 178.9 | 0.0000 | clkbuf_4 | 6 | 230.7 / 179.9 | 270.7 / 212.9 | 361.0 / 283.8 | 230.7 / 179.9 | 0.0000 |
| nand2_4 | met4_w0p3 | 3 | clkbuf_4 | 12 | 371.2 / 333.3 | 477.8 / 428.3 | 371.3 / 333.3 | 0.0000 | clkbuf_4 | 11 | 418.9 / 334.8 | 540.5 / 430.4 | 720.7 / 573.9 | 418.9 / 334.9 | 0.0000 |
| nand2_4 | met4_w0p3 | 5 | clkbuf_4 | 19 | 621.1 / 563.4 | 832.9 / 750.9 | 621.2 / 563.6 | 0.0000 | clkbuf_4 | 19 | 695.6 / 565.8 | 933.6 / 755.8 | 1244.8 / 1007.7 | 695.8 / 565.9 | 0.0000 |
| nand2_4 | met4_w10 | 0.75 | clkbuf_4 | 2 | 200.5 / 176.0 | 236.4 / 210.5 | 200.5 / 176.0 | 0.0005 | clkbuf_4 | 2 | 228.3 / 177.0 | 271.1 / 212.0 | 361.5 / 282.7 | 228.3 / 177.0 | 0.0003 |
| nand2_4 | met4_w10 | 1.5 | clkbuf_4 | 4 | 348.6 / 313.1 | 456.9 / 406.9 | 348.6 / 313.1 | 0.0002 | clkbuf_4 | 4 | 398.5 / 314.7 | 522.7 / 409.3 | 697.0 / 545.7 | 398.5 / 314.7 | 0.0003 |
| nand2_4 | met4_w10 | 3 | clkbuf_4 | 8 | 644.9 / 587.6 | 897.9 / 799.4 | 644.8 / 587.6 | 0.0003 | clkbuf_4 | 8 | 738.8 / 590.4 | 1026.0 / 804.2 | 1368.1 / 1072.2 | 738.7 / 590.4 | 0.0001 |
| nand2_4 | met4_w10 | 5 | clkbuf_4 | 13 | 1041.2 / 955.0 | 1487.2 / 1323.2 | 1041.1 / 955.0 | 0.0001 | clkbuf_4 | 13 | 1193.5 / 959.3 | 1698.6 / 1330.8 | 2264.8 / 1774.4 | 1193.5 / 959.3 | 0.0001 |
| nand2_4 | met4_w2 | 0.75 | clkbuf_4 | 3 | 137.6 / 117.9 | 142.9 / 129.2 | 137.6 / 117.9 | 0.0002 | clkbuf_4 | 2 | 155.7 / 118.7 | 163.7 / 130.1 | 218.3 / 173.4 | 155.7 / 118.6 | 0.0005 |
| nand2_4 | met4_w2 | 1.5 | clkbuf_4 | 5 | 223.4 / 197.1 | 269.5 / 240.2 | 223.4 / 197.1 | 0.0004 | clkbuf_4 | 4 | 254.4 / 198.2 | 309.1 / 241.9 | 412.1 / 322.6 | 254.4 / 198.2 | 0.0002 |
| nand2_4 | met4_w2 | 3 | clkbuf_4 | 9 | 396.8 / 357.6 | 526.0 / 469.0 | 396.8 / 357.6 | 0.0000 | clkbuf_4 | 8 | 453.0 / 359.4 | 601.0 / 471.6 | 801.3 / 628.8 | 453.0 / 359.4 | 0.0001 |
| nand2_4 | met4_w2 | 5 | clkbuf_4 | 14 | 632.0 / 575.4 | 872.3 / 777.2 | 632.0 / 575.3 | 0.0000 | clkbuf_4 | 14 | 721.6 / 578.0 | 994.6 / 781.9 | 1326.1 / 1042.6 | 721.6 / 578.0 | 0.0000 |
| nand2_4 | met5_w10 | 0.75 | clkbuf_4 | 2 | 184.8 / 161.6 | 213.2 / 189.9 | 184.9 / 161.5 | 0.0001 | clkbuf_4 | 2 | 210.4 / 162.5 | 244.7 / 191.2 | 326.2 / 255.0 | 210.3 / 162.4 | 0.0000 |
| nand2_4 | met5_w10 | 1.5 | clkbuf_4 | 4 | 317.3 / 284.0 | 410.7 / 365.4 | 317.2 / 284.0 | 0.0001 | clkbuf_4 | 4 | 362.6 / 285.5 | 469.8 / 367.7 | 626.4 / 490.2 | 362.6 / 285.5 | 0.0001 |
| nand2_4 | met5_w10 | 3 | clkbuf_4 | 8 | 581.9 / 529.2 | 804.2 / 716.2 | 581.8 / 529.2 | 0.0000 | clkbuf_4 | 8 | 666.5 / 531.8 | 919.4 / 720.5 | 1225.9 / 960.7 | 666.5 / 531.8 | 0.0000 |
| nand2_4 | met5_w10 | 5 | clkbuf_4 | 13 | 935.2 / 856.9 | 1330.1 / 1183.4 | 935.2 / 856.8 | 0.0001 | clkbuf_4 | 13 | 1072.2 / 860.8 | 1519.5 / 1190.2 | 2025.9 / 1586.9 | 1072.2 / 860.8 | 0.0001 |
| nand2_4 | met5_w1p6 | 0.75 | clkbuf_4 | 3 | 135.3 / 115.8 | 139.6 / 126.4 | 135.2 / 115.7 | 0.0001 | clkbuf_4 | 3 | 153.1 / 116.5 | 159.8 / 127.2 | 213.1 / 169.6 | 153.0 / 116.4 | 0.0003 |
| nand2_4 | met5_w1p6 | 1.5 | clkbuf_4 | 5 | 218.6 / 192.7 | 262.4 / 233.8 | 218.6 / 192.7 | 0.0003 | clkbuf_4 | 5 | 248.9 / 193.8 | 301.2 / 235.5 | 401.6 / 314.0 | 248.9 / 193.7 | 0.0003 |
| nand2_4 | met5_w1p6 | 3 | clkbuf_4 | 9 | 386.5 / 348.1 | 511.1 / 455.8 | 386.4 / 348.1 | 0.0002 | clkbuf_4 | 9 | 441.4 / 349.8 | 584.3 / 458.4 | 779.0 / 611.2 | 441.4 / 349.8 | 0.0001 |
| nand2_4 | met5_w1p6 | 5 | clkbuf_4 | 14 | 613.3 / 558.1 | 845.9 / 753.5 | 613.3 / 558.1 | 0.0001 | clkbuf_4 | 14 | 700.8 / 560.7 | 965.2 / 758.0 | 1286.9 / 1010.7 | 700.8 / 560.7 | 0.0000 |
| nand2_4 | met5_w2 | 0.75 | clkbuf_4 | 3 | 137.6 / 117.9 | 143.0 / 129.3 | 137.5 / 117.9 | 0.0002 | clkbuf_4 | 2 | 155.7 / 118.7 | 163.8 / 130.1 | 218.4 / 173.5 | 155.7 / 118.6 | 0.0001 |
| nand2_4 | met5_w2 | 1.5 | clkbuf_4 | 5 | 223.1 / 196.8 | 269.3 / 240.1 | 223.1 / 196.9 | 0.0001 | clkbuf_4 | 4 | 254.2 / 197.9 | 309.1 / 241.8 | 412.1 / 322.4 | 254.2 / 197.9 | 0.0001 |
| nand2_4 | met5_w2 | 3 | clkbuf_4 | 9 | 395.1 / 356.2 | 524.3 / 467.7 | 395.1 / 356.1 | 0.0001 | clkbuf_4 | 8 | 451.5 / 357.9 | 599.7 / 470.3 | 799.6 / 627.1 | 451.5 / 357.9 | 0.0001 |
| nand2_4 | met5_w2 | 5 | clkbuf_4 | 14 | 626.9 / 570.8 | 867.1 / 772.1 | 626.9 / 570.7 | 0.0000 | clkbuf_4 | 14 | 716.8 / 573.5 | 989.7 / 776.8 | 1319.5 / 1035.8 | 716.8 / 573.4 | 0.0000 |
| nand2_4 | met5_w3p2 | 0.75 | clkbuf_4 | 2 | 144.6 / 124.3 | 153.3 / 138.1 | 144.6 / 124.3 | 0.0001 | clkbuf_4 | 2 | 163.9 / 125.0 | 176.0 / 139.0 | 234.6 / 185.4 | 163.9 / 125.1 | 0.0001 |
| nand2_4 | met5_w3p2 | 1.5 | clkbuf_4 | 4 | 237.1 / 209.8 | 290.5 / 259.0 | 237.0 / 209.8 | 0.0002 | clkbuf_4 | 4 | 270.2 / 210.9 | 333.0 / 260.8 | 443.9 / 347.7 | 270.3 / 210.9 | 0.0001 |
| nand2_4 | met5_w3p2 | 3 | clkbuf_4 | 8 | 422.3 / 381.4 | 565.7 / 504.0 | 422.3 / 381.4 | 0.0001 | clkbuf_4 | 8 | 483.0 / 383.3 | 646.7 / 506.8 | 862.2 / 675.8 | 483.0 / 383.2 | 0.0001 |
| nand2_4 | met5_w3p2 | 5 | clkbuf_4 | 14 | 671.0 / 611.7 | 934.5 / 831.9 | 670.9 / 611.7 | 0.0001 | clkbuf_4 | 13 | 767.9 / 614.6 | 1066.7 / 837.0 | 1422.3 / 1115.9 | 767.9 / 614.5 | 0.0001 |
| mux2i_2 | met3_w0p3 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 2 | 553.7 / 215.7 | 779.8 / 262.0 | 1039.7 / 349.4 | 553.7 / 215.7 | 0.0000 |
| mux2i_2 | met3_w0p3 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 4 | 1009.3 / 376.1 | 1437.8 / 493.4 | 1917.1 / 657.9 | 1009.3 / 376.1 | 0.0000 |
| mux2i_2 | met3_w0p3 | 3 | - | - | - | - | - | - | clkbuf_4 | 7 | 1926.2 / 708.5 | 2768.9 / 970.8 | 3691.9 / 1294.3 | 1926.2 / 708.5 | 0.0000 |
| mux2i_2 | met3_w0p3 | 5 | - | - | - | - | - | - | clkbuf_4 | 11 | 3170.2 / 1177.4 | 4575.4 / 1640.1 | 6100.5 / 2186.8 | 3170.3 / 1177.4 | 0.0000 |
| mux2i_2 | met3_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 1179.0 / 428.6 | 1689.1 / 574.0 | 2252.2 / 765.3 | 1179.0 / 428.6 | 0.0002 |
| mux2i_2 | met3_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 2248.4 / 797.0 | 3252.3 / 1110.6 | 4336.4 / 1480.8 | 2248.4 / 797.0 | 0.0000 |
| mux2i_2 | met3_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 4382.5 / 1534.2 | 6379.7 / 2182.5 | 8506.2 / 2910.0 | 4382.5 / 1534.2 | 0.0000 |
| mux2i_2 | met3_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 7229.0 / 2518.7 | 10551.5 / 3614.0 | 14068.6 / 4818.7 | 7229.0 / 2518.7 | 0.0000 |
| mux2i_2 | met3_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 661.9 / 251.4 | 937.5 / 315.2 | 1250.0 / 420.3 | 661.9 / 251.5 | 0.0002 |
| mux2i_2 | met3_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1220.9 / 444.0 | 1749.5 / 595.7 | 2332.6 / 794.3 | 1220.9 / 444.0 | 0.0001 |
| mux2i_2 | met3_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 2334.5 / 830.5 | 3376.2 / 1157.0 | 4501.7 / 1542.6 | 2334.5 / 830.5 | 0.0000 |
| mux2i_2 | met3_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 7 | 3820.4 / 1350.2 | 5550.9 / 1909.6 | 7401.2 / 2546.1 | 3820.4 / 1350.2 | 0.0000 |
| mux2i_2 | met4_w0p3 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 2 | 501.9 / 197.8 | 705.0 / 236.1 | 940.1 / 314.8 | 501.9 / 197.8 | 0.0000 |
| mux2i_2 | met4_w0p3 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 4 | 905.8 / 340.0 | 1287.7 / 440.8 | 1716.9 / 587.8 | 905.8 / 340.0 | 0.0000 |
| mux2i_2 | met4_w0p3 | 3 | - | - | - | - | - | - | clkbuf_4 | 7 | 1718.7 / 634.5 | 2466.3 / 864.2 | 3288.4 / 1152.2 | 1718.7 / 634.5 | 0.0000 |
| mux2i_2 | met4_w0p3 | 5 | - | - | - | - | - | - | clkbuf_4 | 11 | 2820.9 / 1049.9 | 4065.9 / 1456.7 | 5421.2 / 1942.2 | 2821.0 / 1049.9 | 0.0000 |
| mux2i_2 | met4_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 927.3 / 342.2 | 1322.9 / 447.7 | 1763.9 / 596.9 | 927.3 / 342.2 | 0.0001 |
| mux2i_2 | met4_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1747.9 / 624.5 | 2519.8 / 859.6 | 3359.7 / 1146.2 | 1747.9 / 624.5 | 0.0002 |
| mux2i_2 | met4_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 3382.9 / 1189.0 | 4914.4 / 1680.4 | 6552.5 / 2240.5 | 3382.9 / 1189.0 | 0.0000 |
| mux2i_2 | met4_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 5562.4 / 1942.9 | 8108.7 / 2776.4 | 10811.6 / 3701.9 | 5562.4 / 1942.9 | 0.0000 |
| mux2i_2 | met4_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 575.1 / 221.6 | 811.8 / 271.9 | 1082.5 / 362.5 | 575.1 / 221.6 | 0.0002 |
| mux2i_2 | met4_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1048.2 / 384.5 | 1497.9 / 508.7 | 1997.2 / 678.3 | 1048.1 / 384.5 | 0.0001 |
| mux2i_2 | met4_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 1990.3 / 711.2 | 2872.5 / 983.8 | 3830.0 / 1311.8 | 1990.3 / 711.2 | 0.0000 |
| mux2i_2 | met4_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 7 | 3246.4 / 1150.5 | 4710.1 / 1619.7 | 6280.1 / 2159.6 | 3246.4 / 1150.5 | 0.0000 |
| mux2i_2 | met5_w10 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 840.5 / 312.4 | 1196.8 / 404.1 | 1595.7 / 538.8 | 840.5 / 312.3 | 0.0002 |
| mux2i_2 | met5_w10 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1575.2 / 564.9 | 2267.4 / 772.9 | 3023.2 / 1030.6 | 1575.2 / 564.9 | 0.0003 |
| mux2i_2 | met5_w10 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 3038.0 / 1069.5 | 4409.1 / 1506.8 | 5878.8 / 2009.1 | 3038.0 / 1069.5 | 0.0001 |
| mux2i_2 | met5_w10 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 4986.9 / 1742.9 | 7265.6 / 2486.0 | 9687.4 / 3314.7 | 4986.8 / 1742.9 | 0.0000 |
| mux2i_2 | met5_w1p6 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 562.5 / 217.2 | 793.8 / 265.6 | 1058.4 / 354.2 | 562.5 / 217.2 | 0.0002 |
| mux2i_2 | met5_w1p6 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1023.1 / 375.7 | 1461.6 / 496.0 | 1948.8 / 661.3 | 1023.0 / 375.7 | 0.0001 |
| mux2i_2 | met5_w1p6 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 1939.8 / 693.0 | 2799.1 / 957.7 | 3732.1 / 1276.9 | 1939.8 / 693.0 | 0.0000 |
| mux2i_2 | met5_w1p6 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 3161.0 / 1118.7 | 4586.0 / 1574.5 | 6114.7 / 2099.3 | 3161.0 / 1118.7 | 0.0000 |
| mux2i_2 | met5_w2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 575.7 / 221.7 | 812.9 / 272.2 | 1083.9 / 362.9 | 575.7 / 221.7 | 0.0005 |
| mux2i_2 | met5_w2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1049.2 / 384.5 | 1499.8 / 509.0 | 1999.7 / 678.7 | 1049.2 / 384.5 | 0.0001 |
| mux2i_2 | met5_w2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 1991.5 / 710.3 | 2875.1 / 983.3 | 3833.5 / 1311.0 | 1991.5 / 710.3 | 0.0001 |
| mux2i_2 | met5_w2 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 3246.4 / 1146.8 | 4711.9 / 1616.1 | 6282.5 / 2154.8 | 3246.4 / 1146.8 | 0.0001 |
| mux2i_2 | met5_w3p2 | 0.75 | - | - | - | - | - | - | clkbuf_4 | 1 | 615.4 / 235.3 | 870.5 / 292.0 | 1160.6 / 389.3 | 615.4 / 235.3 | 0.0002 |
| mux2i_2 | met5_w3p2 | 1.5 | - | - | - | - | - | - | clkbuf_4 | 2 | 1128.1 / 411.4 | 1614.7 / 548.6 | 2153.0 / 731.4 | 1128.0 / 411.4 | 0.0001 |
| mux2i_2 | met5_w3p2 | 3 | - | - | - | - | - | - | clkbuf_4 | 4 | 2147.9 / 763.4 | 3104.4 / 1060.9 | 4139.2 / 1414.6 | 2147.8 / 763.4 | 0.0002 |
| mux2i_2 | met5_w3p2 | 5 | - | - | - | - | - | - | clkbuf_4 | 6 | 3505.5 / 1234.2 | 5092.6 / 1744.4 | 6790.2 / 2325.8 | 3505.5 / 1234.2 | 0.0000 |

## Timed paths

A path runs from an input port through a driver that passed the kit comparison at the corner, along the trunk to two receivers tapped at a quarter of the length and at the far end, and on to output ports loaded with 5 fF. The receivers follow the trunks' rule. The RC part of the wire is written as SPEF with the trunks' sections, rounded up to a multiple of four so that the quarter tap falls on a section boundary, and OpenSTA times the path from the kit's Liberty of the corner with the physical ramp as its input transition. ngspice runs the same path with the extracted cells, once with the RC wire netlisted from the wire model and once with the ladder wire as written, in one session. The arrival error is OpenSTA's against ngspice's with the RC wire, the SPEF tap error is the resistance from the driver pin to each tap as written and read back against the wire model, and the inductance cost is the change in arrival from the RC wire to the ladder wire, each the worst over both outputs and both edges.

| corner | driver | timed | past the arrival bound | outside the limits | worst arrival error (%) | worst SPEF tap error (%) | largest inductance cost (%) | not run or failed |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 39 | 0 | 1 | 9.45 (met4_w0p3, 5 mm) | 3.2e-07 (met5_w10, 5 mm) | 0.250 (met4_w0p3, 3 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | 35 | 1 | 5 | 10.08 (met4_w0p3, 0.75 mm) | 2.3e-07 (met4_w2, 5 mm) | 0.031 (met4_w0p3, 1.5 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | 18 | 0 | 22 | 8.63 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 0.75 mm) | 0.034 (met4_w0p3, 1.5 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | 38 | 6 | 2 | 12.05 (met4_w0p3, 5 mm) | 2.5e-07 (met5_w2, 1.5 mm) | 0.223 (met4_w0p3, 3 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | 35 | 1 | 5 | 10.13 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 3 mm) | 0.038 (met4_w0p3, 3 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 37 | 3 | 3 | 11.96 (met4_w0p3, 5 mm) | 1.1e-07 (met3_w0p3, 3 mm) | 0.248 (met4_w0p3, 5 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | 27 | 4 | 13 | 10.35 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 0.75 mm) | 0.033 (met4_w0p3, 1.5 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | 15 | 0 | 25 | 9.24 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 0.75 mm) | 0.036 (met4_w0p3, 1.5 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | 36 | 6 | 4 | 12.96 (met4_w0p3, 5 mm) | 2.5e-07 (met5_w2, 1.5 mm) | 0.236 (met4_w0p3, 3 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | 3 | 0 | 37 | 8.41 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 0.75 mm) | 0.009 (met4_w0p3, 0.75 mm) | none |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | 27 | 5 | 13 | 10.72 (met4_w0p3, 0.75 mm) | 1.1e-07 (met3_w0p3, 3 mm) | 0.042 (met4_w0p3, 3 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 39 | 0 | 1 | 7.79 (met3_w0p3, 0.75 mm) | 3.1e-07 (met5_w10, 3 mm) | 0.125 (met4_w0p3, 5 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | 17 | 0 | 23 | 6.64 (met4_w0p3, 0.75 mm) | 2.1e-07 (met5_w3p2, 0.75 mm) | 0.012 (met4_w0p3, 1.5 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | 38 | 11 | 2 | 11.89 (met4_w0p3, 0.75 mm) | 2.1e-07 (met5_w3p2, 0.75 mm) | 0.118 (met4_w0p3, 3 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | 7 | 0 | 33 | 6.64 (met4_w0p3, 0.75 mm) | 2.1e-07 (met5_w3p2, 0.75 mm) | 0.002 (met4_w0p3, 0.75 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | 35 | 0 | 5 | 9.74 (met4_w0p3, 0.75 mm) | 3.1e-07 (met5_w10, 3 mm) | 0.013 (met4_w0p3, 1.5 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | 14 | 0 | 26 | 7.33 (met4_w0p3, 0.75 mm) | 2.1e-07 (met5_w3p2, 0.75 mm) | 0.012 (met4_w0p3, 1.5 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | 36 | 12 | 4 | 12.05 (met4_w0p3, 0.75 mm) | 2.1e-07 (met5_w3p2, 0.75 mm) | 0.123 (met4_w0p3, 3 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | 1 | 0 | 39 | 7.40 (met4_w0p3, 0.75 mm) | 1.4e-07 (met4_w0p3, 0.75 mm) | 0.002 (met4_w0p3, 0.75 mm) | none |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | 27 | 1 | 13 | 10.39 (met4_w0p3, 0.75 mm) | 2.9e-07 (met3_w10, 1.5 mm) | 0.014 (met4_w0p3, 1.5 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 40 | 0 | 0 | 8.79 (met3_w10, 5 mm) | 2.8e-07 (met4_w2, 1.5 mm) | 0.216 (met4_w0p3, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | 38 | 0 | 2 | 7.13 (met4_w0p3, 0.75 mm) | 3.6e-07 (met3_w2, 5 mm) | 0.030 (met5_w1p6, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | 27 | 0 | 13 | 4.50 (met3_w0p3, 0.75 mm) | 2.8e-07 (met3_w10, 0.75 mm) | 0.033 (met4_w0p3, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hd__inv_6 | 40 | 0 | 0 | 7.74 (met4_w0p3, 0.75 mm) | 2.4e-07 (met5_w3p2, 1.5 mm) | 0.191 (met4_w0p3, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | 38 | 0 | 2 | 5.68 (met4_w0p3, 0.75 mm) | 2.8e-07 (met3_w10, 0.75 mm) | 0.040 (met4_w0p3, 5 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 39 | 0 | 1 | 7.02 (met3_w0p3, 5 mm) | 3.6e-07 (met3_w2, 5 mm) | 0.216 (met4_w0p3, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | 33 | 0 | 7 | 7.74 (met4_w0p3, 0.75 mm) | 3.6e-07 (met4_w2, 5 mm) | 0.028 (met5_w1p6, 5 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | 18 | 0 | 22 | 5.81 (met4_w0p3, 0.75 mm) | 2.8e-07 (met3_w10, 0.75 mm) | 0.035 (met4_w0p3, 1.5 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | 38 | 0 | 2 | 8.85 (met4_w0p3, 5 mm) | 2.4e-07 (met5_w3p2, 1.5 mm) | 0.210 (met4_w0p3, 3 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | 7 | 0 | 33 | 4.63 (met4_w0p3, 0.75 mm) | 2.3e-07 (met5_w3p2, 0.75 mm) | 0.008 (met4_w0p3, 0.75 mm) | none |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | 34 | 0 | 6 | 6.87 (met4_w0p3, 0.75 mm) | 2.8e-07 (met4_w2, 1.5 mm) | 0.045 (met4_w0p3, 5 mm) | none |

### Inductance cost map

The inductance cost exceeds 10 percent on no timed path of any driver, metal, length or corner. The largest is -0.250 percent (sky130_fd_sc_hd__buf_8, met4_w0p3, 3 mm, far output, fall edge, at tt_025C_1v80).

### Paths past the arrival bound

A timed path whose arrival error exceeds 10 percent on any output or edge misses, and its SPEF stays in the work folder. Each row gives the output and edge of its worst error.

| corner | driver | wire | length (mm) | worst output | OpenSTA (ps) | ngspice RC (ps) | error (%) |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met4_w0p3 | 0.75 | quarter fall | 414.6 | 461.1 | -10.08 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met3_w0p3 | 1.5 | quarter fall | 285.0 | 318.7 | -10.58 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met3_w0p3 | 3 | quarter fall | 399.5 | 449.1 | -11.05 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met3_w0p3 | 5 | quarter fall | 537.8 | 611.0 | -11.99 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 1.5 | quarter fall | 271.4 | 303.5 | -10.59 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 3 | quarter fall | 373.2 | 421.5 | -11.47 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 5 | quarter fall | 500.2 | 568.7 | -12.05 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met4_w0p3 | 0.75 | quarter fall | 311.4 | 346.5 | -10.13 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met3_w0p3 | 5 | quarter fall | 624.0 | 708.1 | -11.88 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met4_w0p3 | 3 | quarter fall | 478.9 | 532.7 | -10.11 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met4_w0p3 | 5 | quarter fall | 590.3 | 670.5 | -11.96 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met3_w0p3 | 0.75 | quarter fall | 466.0 | 519.1 | -10.24 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w0p3 | 0.75 | quarter fall | 449.4 | 501.3 | -10.35 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w2 | 0.75 | quarter fall | 473.6 | 526.3 | -10.02 |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w1p6 | 0.75 | quarter fall | 469.6 | 522.0 | -10.04 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met3_w0p3 | 1.5 | quarter fall | 303.1 | 340.5 | -10.99 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met3_w0p3 | 3 | quarter fall | 423.8 | 480.0 | -11.70 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met3_w0p3 | 5 | quarter fall | 574.0 | 656.2 | -12.53 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met4_w0p3 | 1.5 | quarter fall | 288.9 | 324.6 | -10.99 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met4_w0p3 | 3 | quarter fall | 396.1 | 450.5 | -12.08 |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met4_w0p3 | 5 | quarter fall | 531.5 | 610.6 | -12.96 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met3_w0p3 | 0.75 | quarter fall | 348.0 | 388.8 | -10.49 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w0p3 | 0.75 | quarter fall | 330.0 | 369.6 | -10.72 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w2 | 0.75 | quarter fall | 356.3 | 396.5 | -10.15 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w1p6 | 0.75 | quarter fall | 352.0 | 391.9 | -10.19 |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w2 | 0.75 | far fall | 356.8 | 397.0 | -10.13 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met3_w0p3 | 0.75 | far rise | 312.2 | 353.4 | -11.67 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met3_w0p3 | 1.5 | quarter rise | 433.0 | 484.6 | -10.65 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met3_w2 | 0.75 | far rise | 340.4 | 382.1 | -10.92 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 0.75 | far rise | 297.6 | 337.8 | -11.89 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w0p3 | 1.5 | quarter rise | 404.7 | 454.9 | -11.03 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w10 | 0.75 | far rise | 413.1 | 459.1 | -10.01 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w2 | 0.75 | quarter rise | 316.2 | 356.0 | -11.17 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w10 | 0.75 | far rise | 389.2 | 433.9 | -10.29 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w1p6 | 0.75 | far rise | 313.1 | 352.5 | -11.18 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w2 | 0.75 | far rise | 316.6 | 356.4 | -11.16 |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met5_w3p2 | 0.75 | quarter rise | 327.3 | 367.8 | -11.02 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met3_w0p3 | 0.75 | far rise | 320.3 | 363.3 | -11.83 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met3_w0p3 | 1.5 | quarter rise | 443.5 | 498.1 | -10.97 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met3_w2 | 0.75 | quarter rise | 348.5 | 392.1 | -11.11 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met4_w0p3 | 0.75 | far rise | 305.4 | 347.2 | -12.05 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met4_w0p3 | 1.5 | quarter rise | 414.7 | 467.5 | -11.30 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met4_w10 | 0.75 | quarter rise | 423.0 | 471.3 | -10.25 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met4_w2 | 0.75 | far rise | 324.7 | 366.2 | -11.33 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w10 | 0.75 | far rise | 398.7 | 445.6 | -10.52 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w1p6 | 0.75 | far rise | 321.1 | 362.2 | -11.35 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w1p6 | 1.5 | quarter rise | 449.7 | 499.8 | -10.02 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w2 | 0.75 | far rise | 324.8 | 366.1 | -11.29 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w3p2 | 0.75 | far rise | 335.8 | 378.1 | -11.18 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met4_w0p3 | 0.75 | far rise | 617.2 | 688.7 | -10.39 |

### Paths outside the limits

A path whose driver's load exceeds its output pin's max_capacitance, or whose receivers' input transition from the driver's tables exceeds their input pin's max_transition, is not timed, since OpenSTA would extrapolate the kit's tables at a point that no bench compared.

| corner | driver | wire | length (mm) | load (fF) | past the limits |
|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | met3_w10 | 5 | 1032.7 | rise transition 1.593 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met3_w10 | 3 | 621.3 | load 621.3 fF over max_capacitance 517.3 fF, rise transition 1.806 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met3_w10 | 5 | 1032.7 | load 1033 fF over max_capacitance 517.3 fF, rise transition 2.993 ns over max_transition 1.5 ns, fall transition 1.879 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met3_w2 | 5 | 537.8 | load 537.8 fF over max_capacitance 517.3 fF, rise transition 1.565 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met4_w10 | 5 | 791.7 | load 791.7 fF over max_capacitance 517.3 fF, rise transition 2.298 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__clkbuf_4 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 517.3 fF, rise transition 2.058 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w0p3 | 3 | 266.2 | load 266.2 fF over max_capacitance 236.2 fF, rise transition 1.629 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w0p3 | 5 | 437.6 | load 437.6 fF over max_capacitance 236.2 fF, rise transition 2.675 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 1.5 | 317.7 | load 317.7 fF over max_capacitance 236.2 fF, rise transition 1.943 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 3 | 626.2 | load 626.2 fF over max_capacitance 236.2 fF, rise transition 3.826 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 5 | 1037.6 | load 1038 fF over max_capacitance 236.2 fF, rise transition 6.336 ns over max_transition 1.5 ns, fall transition 2.279 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w2 | 3 | 329.3 | load 329.3 fF over max_capacitance 236.2 fF, rise transition 2.014 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met3_w2 | 5 | 542.7 | load 542.7 fF over max_capacitance 236.2 fF, rise transition 3.316 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w0p3 | 3 | 236.7 | load 236.7 fF over max_capacitance 236.2 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w0p3 | 5 | 388.5 | load 388.5 fF over max_capacitance 236.2 fF, rise transition 2.375 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 1.5 | 245.4 | load 245.4 fF over max_capacitance 236.2 fF, rise transition 1.502 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 3 | 481.6 | load 481.6 fF over max_capacitance 236.2 fF, rise transition 2.943 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 5 | 796.6 | load 796.6 fF over max_capacitance 236.2 fF, rise transition 4.866 ns over max_transition 1.5 ns, fall transition 1.75 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w2 | 3 | 279.7 | load 279.7 fF over max_capacitance 236.2 fF, rise transition 1.711 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met4_w2 | 5 | 460.0 | load 460 fF over max_capacitance 236.2 fF, rise transition 2.812 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 3 | 431.8 | load 431.8 fF over max_capacitance 236.2 fF, rise transition 2.64 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 5 | 713.6 | load 713.6 fF over max_capacitance 236.2 fF, rise transition 4.359 ns over max_transition 1.5 ns, fall transition 1.567 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w1p6 | 3 | 272.6 | load 272.6 fF over max_capacitance 236.2 fF, rise transition 1.668 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w1p6 | 5 | 448.2 | load 448.2 fF over max_capacitance 236.2 fF, rise transition 2.739 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w2 | 3 | 280.1 | load 280.1 fF over max_capacitance 236.2 fF, rise transition 1.714 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w2 | 5 | 460.8 | load 460.8 fF over max_capacitance 236.2 fF, rise transition 2.817 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w3p2 | 3 | 302.9 | load 302.9 fF over max_capacitance 236.2 fF, rise transition 1.853 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_4 | met5_w3p2 | 5 | 498.7 | load 498.7 fF over max_capacitance 236.2 fF, rise transition 3.048 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met3_w10 | 5 | 1032.7 | load 1033 fF over max_capacitance 782.8 fF, rise transition 1.95 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_6 | met4_w10 | 5 | 791.7 | load 791.7 fF over max_capacitance 782.8 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met3_w10 | 3 | 621.3 | load 621.3 fF over max_capacitance 530.1 fF, rise transition 1.732 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met3_w10 | 5 | 1032.7 | load 1033 fF over max_capacitance 530.1 fF, rise transition 2.867 ns over max_transition 1.5 ns, fall transition 2.091 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met3_w2 | 5 | 537.8 | load 537.8 fF over max_capacitance 530.1 fF, rise transition 1.502 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met4_w10 | 5 | 791.7 | load 791.7 fF over max_capacitance 530.1 fF, rise transition 2.202 ns over max_transition 1.5 ns, fall transition 1.606 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_4 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 530.1 fF, rise transition 1.973 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met3_w10 | 5 | 1032.8 | load 1033 fF over max_capacitance 666.1 fF, rise transition 2.333 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met4_w10 | 5 | 791.8 | load 791.8 fF over max_capacitance 666.1 fF, rise transition 1.793 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 666.1 fF, rise transition 1.607 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met3_w0p3 | 5 | 432.7 | load 432.7 fF over max_capacitance 354.3 fF, rise transition 1.835 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met3_w10 | 3 | 621.4 | load 621.4 fF over max_capacitance 354.3 fF, rise transition 2.626 ns over max_transition 1.5 ns, fall transition 1.516 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met3_w10 | 5 | 1032.8 | load 1033 fF over max_capacitance 354.3 fF, rise transition 4.35 ns over max_transition 1.5 ns, fall transition 2.507 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met3_w2 | 5 | 537.9 | load 537.9 fF over max_capacitance 354.3 fF, rise transition 2.276 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w0p3 | 5 | 383.6 | load 383.6 fF over max_capacitance 354.3 fF, rise transition 1.63 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w10 | 3 | 476.8 | load 476.8 fF over max_capacitance 354.3 fF, rise transition 2.02 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w10 | 5 | 791.8 | load 791.8 fF over max_capacitance 354.3 fF, rise transition 3.34 ns over max_transition 1.5 ns, fall transition 1.926 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met4_w2 | 5 | 455.2 | load 455.2 fF over max_capacitance 354.3 fF, rise transition 1.929 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w10 | 3 | 427.0 | load 427 fF over max_capacitance 354.3 fF, rise transition 1.811 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 354.3 fF, rise transition 2.992 ns over max_transition 1.5 ns, fall transition 1.726 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w1p6 | 5 | 443.3 | load 443.3 fF over max_capacitance 354.3 fF, rise transition 1.88 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w2 | 5 | 456.0 | load 456 fF over max_capacitance 354.3 fF, rise transition 1.933 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__clkbuf_4 | met5_w3p2 | 5 | 493.9 | load 493.9 fF over max_capacitance 354.3 fF, rise transition 2.091 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 3 | 266.5 | load 266.5 fF over max_capacitance 162.7 fF, rise transition 2.366 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 5 | 437.8 | load 437.8 fF over max_capacitance 162.7 fF, rise transition 3.89 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 0.75 | 163.7 | load 163.7 fF over max_capacitance 162.7 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 1.5 | 317.9 | load 317.9 fF over max_capacitance 162.7 fF, rise transition 2.824 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 3 | 626.5 | load 626.5 fF over max_capacitance 162.7 fF, rise transition 5.566 ns over max_transition 1.5 ns, fall transition 1.835 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 5 | 1037.9 | load 1038 fF over max_capacitance 162.7 fF, rise transition 9.223 ns over max_transition 1.5 ns, fall transition 3.04 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 1.5 | 169.5 | load 169.5 fF over max_capacitance 162.7 fF, rise transition 1.504 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 3 | 329.6 | load 329.6 fF over max_capacitance 162.7 fF, rise transition 2.927 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 5 | 543.0 | load 543 fF over max_capacitance 162.7 fF, rise transition 4.824 ns over max_transition 1.5 ns, fall transition 1.591 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 3 | 237.0 | load 237 fF over max_capacitance 162.7 fF, rise transition 2.105 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 5 | 388.8 | load 388.8 fF over max_capacitance 162.7 fF, rise transition 3.454 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 1.5 | 245.6 | load 245.6 fF over max_capacitance 162.7 fF, rise transition 2.181 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 3 | 481.9 | load 481.9 fF over max_capacitance 162.7 fF, rise transition 4.281 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 5 | 796.9 | load 796.9 fF over max_capacitance 162.7 fF, rise transition 7.081 ns over max_transition 1.5 ns, fall transition 2.334 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 3 | 279.9 | load 279.9 fF over max_capacitance 162.7 fF, rise transition 2.486 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 5 | 460.3 | load 460.3 fF over max_capacitance 162.7 fF, rise transition 4.089 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 1.5 | 220.8 | load 220.8 fF over max_capacitance 162.7 fF, rise transition 1.96 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 3 | 432.1 | load 432.1 fF over max_capacitance 162.7 fF, rise transition 3.839 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 5 | 713.9 | load 713.9 fF over max_capacitance 162.7 fF, rise transition 6.343 ns over max_transition 1.5 ns, fall transition 2.091 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 3 | 272.8 | load 272.8 fF over max_capacitance 162.7 fF, rise transition 2.423 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 5 | 448.5 | load 448.5 fF over max_capacitance 162.7 fF, rise transition 3.984 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 3 | 280.4 | load 280.4 fF over max_capacitance 162.7 fF, rise transition 2.491 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 5 | 461.1 | load 461.1 fF over max_capacitance 162.7 fF, rise transition 4.096 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 3 | 303.2 | load 303.2 fF over max_capacitance 162.7 fF, rise transition 2.693 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 5 | 499.0 | load 499 fF over max_capacitance 162.7 fF, rise transition 4.433 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met3_w10 | 3 | 621.4 | load 621.4 fF over max_capacitance 543.1 fF, rise transition 1.698 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met3_w10 | 5 | 1032.8 | load 1033 fF over max_capacitance 543.1 fF, rise transition 2.808 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met4_w10 | 5 | 791.8 | load 791.8 fF over max_capacitance 543.1 fF, rise transition 2.158 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_6 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 543.1 fF, rise transition 1.934 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 1.5 | 132.8 | load 132.8 fF over max_capacitance 71.42 fF, rise transition 2.588 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 3 | 261.3 | load 261.3 fF over max_capacitance 71.42 fF, rise transition 4.937 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 5 | 432.7 | load 432.7 fF over max_capacitance 71.42 fF, rise transition 8.068 ns over max_transition 1.5 ns, fall transition 2.442 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 0.75 | 158.5 | load 158.5 fF over max_capacitance 71.42 fF, rise transition 3.059 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 1.5 | 312.8 | load 312.8 fF over max_capacitance 71.42 fF, rise transition 5.877 ns over max_transition 1.5 ns, fall transition 1.777 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 3 | 621.4 | load 621.4 fF over max_capacitance 71.42 fF, rise transition 11.51 ns over max_transition 1.5 ns, fall transition 3.489 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 5 | 1032.8 | load 1033 fF over max_capacitance 71.42 fF, rise transition 19.03 ns over max_transition 1.5 ns, fall transition 5.771 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 0.75 | 84.3 | load 84.3 fF over max_capacitance 71.42 fF, rise transition 1.702 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 1.5 | 164.3 | load 164.3 fF over max_capacitance 71.42 fF, rise transition 3.165 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 3 | 324.4 | load 324.4 fF over max_capacitance 71.42 fF, rise transition 6.089 ns over max_transition 1.5 ns, fall transition 1.841 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 5 | 537.9 | load 537.9 fF over max_capacitance 71.42 fF, rise transition 9.989 ns over max_transition 1.5 ns, fall transition 3.025 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 1.5 | 118.1 | load 118.1 fF over max_capacitance 71.42 fF, rise transition 2.319 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 3 | 231.9 | load 231.9 fF over max_capacitance 71.42 fF, rise transition 4.399 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 5 | 383.6 | load 383.6 fF over max_capacitance 71.42 fF, rise transition 7.171 ns over max_transition 1.5 ns, fall transition 2.17 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 0.75 | 122.4 | load 122.4 fF over max_capacitance 71.42 fF, rise transition 2.398 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 1.5 | 240.5 | load 240.5 fF over max_capacitance 71.42 fF, rise transition 4.556 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 3 | 476.8 | load 476.8 fF over max_capacitance 71.42 fF, rise transition 8.873 ns over max_transition 1.5 ns, fall transition 2.686 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 5 | 791.8 | load 791.8 fF over max_capacitance 71.42 fF, rise transition 14.63 ns over max_transition 1.5 ns, fall transition 4.434 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 0.75 | 71.9 | load 71.9 fF over max_capacitance 71.42 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 1.5 | 139.5 | load 139.5 fF over max_capacitance 71.42 fF, rise transition 2.711 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 3 | 274.8 | load 274.8 fF over max_capacitance 71.42 fF, rise transition 5.183 ns over max_transition 1.5 ns, fall transition 1.566 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 5 | 455.2 | load 455.2 fF over max_capacitance 71.42 fF, rise transition 8.478 ns over max_transition 1.5 ns, fall transition 2.567 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 0.75 | 109.9 | load 109.9 fF over max_capacitance 71.42 fF, rise transition 2.171 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 1.5 | 215.6 | load 215.6 fF over max_capacitance 71.42 fF, rise transition 4.101 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 3 | 427.0 | load 427 fF over max_capacitance 71.42 fF, rise transition 7.963 ns over max_transition 1.5 ns, fall transition 2.41 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 71.42 fF, rise transition 13.11 ns over max_transition 1.5 ns, fall transition 3.974 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 1.5 | 136.0 | load 136 fF over max_capacitance 71.42 fF, rise transition 2.646 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 3 | 267.7 | load 267.7 fF over max_capacitance 71.42 fF, rise transition 5.053 ns over max_transition 1.5 ns, fall transition 1.527 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 5 | 443.3 | load 443.3 fF over max_capacitance 71.42 fF, rise transition 8.262 ns over max_transition 1.5 ns, fall transition 2.501 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 0.75 | 72.0 | load 72.02 fF over max_capacitance 71.42 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 1.5 | 139.8 | load 139.8 fF over max_capacitance 71.42 fF, rise transition 2.716 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 3 | 275.3 | load 275.3 fF over max_capacitance 71.42 fF, rise transition 5.192 ns over max_transition 1.5 ns, fall transition 1.569 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 5 | 456.0 | load 456 fF over max_capacitance 71.42 fF, rise transition 8.493 ns over max_transition 1.5 ns, fall transition 2.571 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 0.75 | 77.7 | load 77.7 fF over max_capacitance 71.42 fF, rise transition 1.582 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 1.5 | 151.2 | load 151.2 fF over max_capacitance 71.42 fF, rise transition 2.924 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 3 | 298.0 | load 298 fF over max_capacitance 71.42 fF, rise transition 5.607 ns over max_transition 1.5 ns, fall transition 1.695 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 5 | 493.9 | load 493.9 fF over max_capacitance 71.42 fF, rise transition 9.186 ns over max_transition 1.5 ns, fall transition 2.781 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met3_w0p3 | 5 | 432.7 | load 432.7 fF over max_capacitance 362.6 fF, rise transition 1.766 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 3 | 621.4 | load 621.4 fF over max_capacitance 362.6 fF, rise transition 2.525 ns over max_transition 1.5 ns, fall transition 1.684 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 5 | 1032.8 | load 1033 fF over max_capacitance 362.6 fF, rise transition 4.179 ns over max_transition 1.5 ns, fall transition 2.786 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met3_w2 | 5 | 537.9 | load 537.9 fF over max_capacitance 362.6 fF, rise transition 2.189 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w0p3 | 5 | 383.6 | load 383.6 fF over max_capacitance 362.6 fF, rise transition 1.569 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w10 | 3 | 476.8 | load 476.8 fF over max_capacitance 362.6 fF, rise transition 1.944 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w10 | 5 | 791.8 | load 791.8 fF over max_capacitance 362.6 fF, rise transition 3.21 ns over max_transition 1.5 ns, fall transition 2.141 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met4_w2 | 5 | 455.2 | load 455.2 fF over max_capacitance 362.6 fF, rise transition 1.857 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w10 | 3 | 427.0 | load 427 fF over max_capacitance 362.6 fF, rise transition 1.743 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w10 | 5 | 708.8 | load 708.8 fF over max_capacitance 362.6 fF, rise transition 2.876 ns over max_transition 1.5 ns, fall transition 1.918 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w1p6 | 5 | 443.3 | load 443.3 fF over max_capacitance 362.6 fF, rise transition 1.809 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w2 | 5 | 456.0 | load 456 fF over max_capacitance 362.6 fF, rise transition 1.86 ns over max_transition 1.5 ns |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_4 | met5_w3p2 | 5 | 493.9 | load 493.9 fF over max_capacitance 362.6 fF, rise transition 2.012 ns over max_transition 1.5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | met3_w10 | 5 | 1051.6 | rise transition 5.382 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w0p3 | 3 | 284.3 | load 284.3 fF over max_capacitance 215.9 fF, rise transition 6.458 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w0p3 | 5 | 455.7 | load 455.7 fF over max_capacitance 215.9 fF, rise transition 10.36 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 1.5 | 335.8 | load 335.8 fF over max_capacitance 215.9 fF, rise transition 7.629 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 3 | 644.3 | load 644.3 fF over max_capacitance 215.9 fF, rise transition 14.65 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 5 | 1055.8 | load 1056 fF over max_capacitance 215.9 fF, rise transition 24.01 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w2 | 3 | 347.4 | load 347.4 fF over max_capacitance 215.9 fF, rise transition 7.894 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met3_w2 | 5 | 560.8 | load 560.8 fF over max_capacitance 215.9 fF, rise transition 12.75 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w0p3 | 3 | 254.8 | load 254.8 fF over max_capacitance 215.9 fF, rise transition 5.788 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w0p3 | 5 | 406.6 | load 406.6 fF over max_capacitance 215.9 fF, rise transition 9.241 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 1.5 | 263.5 | load 263.5 fF over max_capacitance 215.9 fF, rise transition 5.984 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 3 | 499.7 | load 499.7 fF over max_capacitance 215.9 fF, rise transition 11.36 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 5 | 814.7 | load 814.7 fF over max_capacitance 215.9 fF, rise transition 18.53 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w2 | 3 | 297.8 | load 297.8 fF over max_capacitance 215.9 fF, rise transition 6.764 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met4_w2 | 5 | 478.1 | load 478.1 fF over max_capacitance 215.9 fF, rise transition 10.87 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 1.5 | 238.6 | load 238.6 fF over max_capacitance 215.9 fF, rise transition 5.418 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 3 | 449.9 | load 449.9 fF over max_capacitance 215.9 fF, rise transition 10.23 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 5 | 731.8 | load 731.8 fF over max_capacitance 215.9 fF, rise transition 16.64 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w1p6 | 3 | 290.7 | load 290.7 fF over max_capacitance 215.9 fF, rise transition 6.603 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w1p6 | 5 | 466.3 | load 466.3 fF over max_capacitance 215.9 fF, rise transition 10.6 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w2 | 3 | 298.2 | load 298.2 fF over max_capacitance 215.9 fF, rise transition 6.775 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w2 | 5 | 478.9 | load 478.9 fF over max_capacitance 215.9 fF, rise transition 10.89 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w3p2 | 3 | 321.0 | load 321 fF over max_capacitance 215.9 fF, rise transition 7.293 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_4 | met5_w3p2 | 5 | 516.9 | load 516.9 fF over max_capacitance 215.9 fF, rise transition 11.75 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met3_w10 | 5 | 1051.6 | load 1052 fF over max_capacitance 807.2 fF, rise transition 6.493 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__inv_6 | met4_w10 | 5 | 810.6 | load 810.6 fF over max_capacitance 807.2 fF, rise transition 5.017 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w0p3 | 1.5 | 151.6 | load 151.6 fF over max_capacitance 113.7 fF, rise transition 6.531 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w0p3 | 3 | 280.1 | load 280.1 fF over max_capacitance 113.7 fF, rise transition 11.84 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w0p3 | 5 | 451.5 | load 451.5 fF over max_capacitance 113.7 fF, rise transition 18.93 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w10 | 0.75 | 177.3 | load 177.3 fF over max_capacitance 113.7 fF, rise transition 7.595 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w10 | 1.5 | 331.6 | load 331.6 fF over max_capacitance 113.7 fF, rise transition 13.97 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w10 | 3 | 640.2 | load 640.2 fF over max_capacitance 113.7 fF, rise transition 26.73 ns over max_transition 5 ns, fall transition 5.366 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w10 | 5 | 1051.6 | load 1052 fF over max_capacitance 113.7 fF, rise transition 43.74 ns over max_transition 5 ns, fall transition 8.783 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w2 | 1.5 | 183.1 | load 183.1 fF over max_capacitance 113.7 fF, rise transition 7.835 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w2 | 3 | 343.2 | load 343.2 fF over max_capacitance 113.7 fF, rise transition 14.45 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met3_w2 | 5 | 556.7 | load 556.7 fF over max_capacitance 113.7 fF, rise transition 23.28 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w0p3 | 1.5 | 136.9 | load 136.9 fF over max_capacitance 113.7 fF, rise transition 5.922 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w0p3 | 3 | 250.7 | load 250.7 fF over max_capacitance 113.7 fF, rise transition 10.63 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w0p3 | 5 | 402.4 | load 402.4 fF over max_capacitance 113.7 fF, rise transition 16.9 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w10 | 0.75 | 141.2 | load 141.2 fF over max_capacitance 113.7 fF, rise transition 6.101 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w10 | 1.5 | 259.3 | load 259.3 fF over max_capacitance 113.7 fF, rise transition 10.98 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w10 | 3 | 495.6 | load 495.6 fF over max_capacitance 113.7 fF, rise transition 20.75 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w10 | 5 | 810.6 | load 810.6 fF over max_capacitance 113.7 fF, rise transition 33.77 ns over max_transition 5 ns, fall transition 6.781 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w2 | 1.5 | 158.3 | load 158.3 fF over max_capacitance 113.7 fF, rise transition 6.81 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w2 | 3 | 293.6 | load 293.6 fF over max_capacitance 113.7 fF, rise transition 12.4 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met4_w2 | 5 | 473.9 | load 473.9 fF over max_capacitance 113.7 fF, rise transition 19.86 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w10 | 0.75 | 128.7 | load 128.7 fF over max_capacitance 113.7 fF, rise transition 5.586 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w10 | 1.5 | 234.4 | load 234.4 fF over max_capacitance 113.7 fF, rise transition 9.955 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w10 | 3 | 445.8 | load 445.8 fF over max_capacitance 113.7 fF, rise transition 18.69 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w10 | 5 | 727.6 | load 727.6 fF over max_capacitance 113.7 fF, rise transition 30.34 ns over max_transition 5 ns, fall transition 6.092 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w1p6 | 1.5 | 154.8 | load 154.8 fF over max_capacitance 113.7 fF, rise transition 6.663 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w1p6 | 3 | 286.5 | load 286.5 fF over max_capacitance 113.7 fF, rise transition 12.11 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w1p6 | 5 | 462.1 | load 462.1 fF over max_capacitance 113.7 fF, rise transition 19.37 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w2 | 1.5 | 158.6 | load 158.6 fF over max_capacitance 113.7 fF, rise transition 6.82 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w2 | 3 | 294.1 | load 294.1 fF over max_capacitance 113.7 fF, rise transition 12.42 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w2 | 5 | 474.8 | load 474.8 fF over max_capacitance 113.7 fF, rise transition 19.89 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w3p2 | 1.5 | 169.9 | load 169.9 fF over max_capacitance 113.7 fF, rise transition 7.29 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w3p2 | 3 | 316.8 | load 316.8 fF over max_capacitance 113.7 fF, rise transition 13.36 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_2 | met5_w3p2 | 5 | 512.7 | load 512.7 fF over max_capacitance 113.7 fF, rise transition 21.46 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | met3_w10 | 3 | 640.2 | load 640.2 fF over max_capacitance 534.8 fF, rise transition 5.972 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | met3_w10 | 5 | 1051.6 | load 1052 fF over max_capacitance 534.8 fF, rise transition 9.765 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | met3_w2 | 5 | 556.7 | load 556.7 fF over max_capacitance 534.8 fF, rise transition 5.202 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | met4_w10 | 5 | 810.6 | load 810.6 fF over max_capacitance 534.8 fF, rise transition 7.543 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand2_4 | met5_w10 | 5 | 727.6 | load 727.6 fF over max_capacitance 534.8 fF, rise transition 6.778 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 3 | 284.8 | load 284.8 fF over max_capacitance 170.5 fF, rise transition 8.133 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 5 | 456.2 | load 456.2 fF over max_capacitance 170.5 fF, rise transition 13.03 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 0.75 | 182.1 | load 182.1 fF over max_capacitance 170.5 fF, rise transition 5.194 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 1.5 | 336.3 | load 336.3 fF over max_capacitance 170.5 fF, rise transition 9.606 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 3 | 644.9 | load 644.9 fF over max_capacitance 170.5 fF, rise transition 18.43 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 5 | 1056.3 | load 1056 fF over max_capacitance 170.5 fF, rise transition 30.19 ns over max_transition 5 ns, fall transition 6.085 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 1.5 | 187.9 | load 187.9 fF over max_capacitance 170.5 fF, rise transition 5.36 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 3 | 347.9 | load 347.9 fF over max_capacitance 170.5 fF, rise transition 9.938 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 5 | 561.4 | load 561.4 fF over max_capacitance 170.5 fF, rise transition 16.04 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 3 | 255.4 | load 255.4 fF over max_capacitance 170.5 fF, rise transition 7.292 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 5 | 407.2 | load 407.2 fF over max_capacitance 170.5 fF, rise transition 11.63 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 1.5 | 264.0 | load 264 fF over max_capacitance 170.5 fF, rise transition 7.538 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 3 | 500.3 | load 500.3 fF over max_capacitance 170.5 fF, rise transition 14.29 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 5 | 815.3 | load 815.3 fF over max_capacitance 170.5 fF, rise transition 23.3 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 3 | 298.3 | load 298.3 fF over max_capacitance 170.5 fF, rise transition 8.519 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 5 | 478.7 | load 478.7 fF over max_capacitance 170.5 fF, rise transition 13.68 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 1.5 | 239.1 | load 239.1 fF over max_capacitance 170.5 fF, rise transition 6.827 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 3 | 450.5 | load 450.5 fF over max_capacitance 170.5 fF, rise transition 12.87 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 5 | 732.3 | load 732.3 fF over max_capacitance 170.5 fF, rise transition 20.93 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 3 | 291.2 | load 291.2 fF over max_capacitance 170.5 fF, rise transition 8.316 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 5 | 466.9 | load 466.9 fF over max_capacitance 170.5 fF, rise transition 13.34 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 3 | 298.8 | load 298.8 fF over max_capacitance 170.5 fF, rise transition 8.533 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 5 | 479.5 | load 479.5 fF over max_capacitance 170.5 fF, rise transition 13.7 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 1.5 | 174.7 | load 174.7 fF over max_capacitance 170.5 fF |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 3 | 321.6 | load 321.6 fF over max_capacitance 170.5 fF, rise transition 9.183 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 5 | 517.4 | load 517.4 fF over max_capacitance 170.5 fF, rise transition 14.78 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met3_w10 | 3 | 640.4 | load 640.4 fF over max_capacitance 622 fF, rise transition 5.132 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met3_w10 | 5 | 1051.8 | load 1052 fF over max_capacitance 622 fF, rise transition 8.399 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met4_w10 | 5 | 810.8 | load 810.8 fF over max_capacitance 622 fF, rise transition 6.485 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__inv_6 | met5_w10 | 5 | 727.8 | load 727.8 fF over max_capacitance 622 fF, rise transition 5.826 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 0.75 | 87.6 | load 87.56 fF over max_capacitance 83.55 fF, rise transition 5.136 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 1.5 | 151.8 | load 151.8 fF over max_capacitance 83.55 fF, rise transition 8.681 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 3 | 280.4 | load 280.4 fF over max_capacitance 83.55 fF, rise transition 15.77 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 5 | 451.7 | load 451.7 fF over max_capacitance 83.55 fF, rise transition 25.22 ns over max_transition 5 ns, fall transition 5.035 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 0.75 | 177.6 | load 177.6 fF over max_capacitance 83.55 fF, rise transition 10.1 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 1.5 | 331.9 | load 331.9 fF over max_capacitance 83.55 fF, rise transition 18.61 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 3 | 640.4 | load 640.4 fF over max_capacitance 83.55 fF, rise transition 35.63 ns over max_transition 5 ns, fall transition 7.11 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 5 | 1051.8 | load 1052 fF over max_capacitance 83.55 fF, rise transition 58.32 ns over max_transition 5 ns, fall transition 11.63 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 0.75 | 103.3 | load 103.3 fF over max_capacitance 83.55 fF, rise transition 6.006 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 1.5 | 183.4 | load 183.4 fF over max_capacitance 83.55 fF, rise transition 10.42 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 3 | 343.5 | load 343.5 fF over max_capacitance 83.55 fF, rise transition 19.25 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 5 | 556.9 | load 556.9 fF over max_capacitance 83.55 fF, rise transition 31.02 ns over max_transition 5 ns, fall transition 6.191 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 1.5 | 137.1 | load 137.1 fF over max_capacitance 83.55 fF, rise transition 7.869 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 3 | 250.9 | load 250.9 fF over max_capacitance 83.55 fF, rise transition 14.15 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 5 | 402.7 | load 402.7 fF over max_capacitance 83.55 fF, rise transition 22.52 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 0.75 | 141.4 | load 141.4 fF over max_capacitance 83.55 fF, rise transition 8.107 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 1.5 | 259.6 | load 259.6 fF over max_capacitance 83.55 fF, rise transition 14.62 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 3 | 495.8 | load 495.8 fF over max_capacitance 83.55 fF, rise transition 27.65 ns over max_transition 5 ns, fall transition 5.519 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 5 | 810.8 | load 810.8 fF over max_capacitance 83.55 fF, rise transition 45.03 ns over max_transition 5 ns, fall transition 8.983 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 0.75 | 90.9 | load 90.93 fF over max_capacitance 83.55 fF, rise transition 5.322 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 1.5 | 158.6 | load 158.6 fF over max_capacitance 83.55 fF, rise transition 9.052 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 3 | 293.8 | load 293.8 fF over max_capacitance 83.55 fF, rise transition 16.51 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 5 | 474.2 | load 474.2 fF over max_capacitance 83.55 fF, rise transition 26.46 ns over max_transition 5 ns, fall transition 5.282 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 0.75 | 129.0 | load 129 fF over max_capacitance 83.55 fF, rise transition 7.42 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 1.5 | 234.7 | load 234.7 fF over max_capacitance 83.55 fF, rise transition 13.25 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 3 | 446.0 | load 446 fF over max_capacitance 83.55 fF, rise transition 24.91 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 5 | 727.8 | load 727.8 fF over max_capacitance 83.55 fF, rise transition 40.45 ns over max_transition 5 ns, fall transition 8.071 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 0.75 | 89.2 | load 89.15 fF over max_capacitance 83.55 fF, rise transition 5.224 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 1.5 | 155.0 | load 155 fF over max_capacitance 83.55 fF, rise transition 8.856 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 3 | 286.7 | load 286.7 fF over max_capacitance 83.55 fF, rise transition 16.12 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 5 | 462.4 | load 462.4 fF over max_capacitance 83.55 fF, rise transition 25.81 ns over max_transition 5 ns, fall transition 5.152 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 0.75 | 91.0 | load 91.05 fF over max_capacitance 83.55 fF, rise transition 5.328 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 1.5 | 158.8 | load 158.8 fF over max_capacitance 83.55 fF, rise transition 9.066 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 3 | 294.3 | load 294.3 fF over max_capacitance 83.55 fF, rise transition 16.54 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 5 | 475.0 | load 475 fF over max_capacitance 83.55 fF, rise transition 26.51 ns over max_transition 5 ns, fall transition 5.291 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 0.75 | 96.7 | load 96.74 fF over max_capacitance 83.55 fF, rise transition 5.642 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 1.5 | 170.2 | load 170.2 fF over max_capacitance 83.55 fF, rise transition 9.693 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 3 | 317.1 | load 317.1 fF over max_capacitance 83.55 fF, rise transition 17.8 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 5 | 512.9 | load 512.9 fF over max_capacitance 83.55 fF, rise transition 28.6 ns over max_transition 5 ns, fall transition 5.708 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met3_w0p3 | 5 | 451.7 | load 451.7 fF over max_capacitance 402.3 fF, rise transition 5.574 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 3 | 640.4 | load 640.4 fF over max_capacitance 402.3 fF, rise transition 7.871 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 5 | 1051.8 | load 1052 fF over max_capacitance 402.3 fF, rise transition 12.88 ns over max_transition 5 ns, fall transition 5.613 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met3_w2 | 5 | 556.9 | load 556.9 fF over max_capacitance 402.3 fF, rise transition 6.854 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met4_w0p3 | 5 | 402.7 | load 402.7 fF over max_capacitance 402.3 fF |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met4_w10 | 3 | 495.8 | load 495.8 fF over max_capacitance 402.3 fF, rise transition 6.11 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met4_w10 | 5 | 810.8 | load 810.8 fF over max_capacitance 402.3 fF, rise transition 9.945 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met4_w2 | 5 | 474.2 | load 474.2 fF over max_capacitance 402.3 fF, rise transition 5.847 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met5_w10 | 3 | 446.0 | load 446 fF over max_capacitance 402.3 fF, rise transition 5.504 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met5_w10 | 5 | 727.8 | load 727.8 fF over max_capacitance 402.3 fF, rise transition 8.935 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met5_w1p6 | 5 | 462.4 | load 462.4 fF over max_capacitance 402.3 fF, rise transition 5.703 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met5_w2 | 5 | 475.0 | load 475 fF over max_capacitance 402.3 fF, rise transition 5.857 ns over max_transition 5 ns |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand2_4 | met5_w3p2 | 5 | 512.9 | load 512.9 fF over max_capacitance 402.3 fF, rise transition 6.319 ns over max_transition 5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | met3_w10 | 5 | 1033.0 | load 1033 fF over max_capacitance 727.9 fF, rise transition 2.128 ns over max_transition 1.5 ns, fall transition 1.629 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__clkbuf_4 | met4_w10 | 5 | 792.0 | load 792 fF over max_capacitance 727.9 fF, rise transition 1.634 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met3_w0p3 | 5 | 438.2 | load 438.2 fF over max_capacitance 347 fF, rise transition 1.792 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 3 | 626.9 | load 626.9 fF over max_capacitance 347 fF, rise transition 2.564 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met3_w10 | 5 | 1038.3 | load 1038 fF over max_capacitance 347 fF, rise transition 4.245 ns over max_transition 1.5 ns, fall transition 1.899 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met3_w2 | 5 | 543.4 | load 543.4 fF over max_capacitance 347 fF, rise transition 2.222 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met4_w0p3 | 5 | 389.2 | load 389.2 fF over max_capacitance 347 fF, rise transition 1.592 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 3 | 482.3 | load 482.3 fF over max_capacitance 347 fF, rise transition 1.973 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met4_w10 | 5 | 797.3 | load 797.3 fF over max_capacitance 347 fF, rise transition 3.26 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met4_w2 | 5 | 460.7 | load 460.7 fF over max_capacitance 347 fF, rise transition 1.884 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 3 | 432.5 | load 432.5 fF over max_capacitance 347 fF, rise transition 1.769 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met5_w10 | 5 | 714.3 | load 714.3 fF over max_capacitance 347 fF, rise transition 2.921 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met5_w1p6 | 5 | 448.9 | load 448.9 fF over max_capacitance 347 fF, rise transition 1.836 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met5_w2 | 5 | 461.5 | load 461.5 fF over max_capacitance 347 fF, rise transition 1.888 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_4 | met5_w3p2 | 5 | 499.4 | load 499.4 fF over max_capacitance 347 fF, rise transition 2.043 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | met3_w10 | 5 | 1033.0 | load 1033 fF over max_capacitance 742.5 fF, rise transition 1.996 ns over max_transition 1.5 ns, fall transition 1.743 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hd__nand2_4 | met4_w10 | 5 | 792.0 | load 792 fF over max_capacitance 742.5 fF, rise transition 1.533 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | met3_w10 | 5 | 1033.1 | load 1033 fF over max_capacitance 899.5 fF, rise transition 1.723 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met3_w10 | 3 | 621.7 | load 621.7 fF over max_capacitance 475.2 fF, rise transition 1.953 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met3_w10 | 5 | 1033.1 | load 1033 fF over max_capacitance 475.2 fF, rise transition 3.235 ns over max_transition 1.5 ns, fall transition 2.159 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met3_w2 | 5 | 538.2 | load 538.2 fF over max_capacitance 475.2 fF, rise transition 1.693 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met4_w10 | 3 | 477.1 | load 477.1 fF over max_capacitance 475.2 fF, rise transition 1.502 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met4_w10 | 5 | 792.1 | load 792.1 fF over max_capacitance 475.2 fF, rise transition 2.484 ns over max_transition 1.5 ns, fall transition 1.658 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met5_w10 | 5 | 709.1 | load 709.1 fF over max_capacitance 475.2 fF, rise transition 2.226 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__clkbuf_4 | met5_w3p2 | 5 | 494.2 | load 494.2 fF over max_capacitance 475.2 fF, rise transition 1.556 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 3 | 267.1 | load 267.1 fF over max_capacitance 226.6 fF, rise transition 1.678 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w0p3 | 5 | 438.5 | load 438.5 fF over max_capacitance 226.6 fF, rise transition 2.754 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 1.5 | 318.6 | load 318.6 fF over max_capacitance 226.6 fF, rise transition 2.001 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 3 | 627.1 | load 627.1 fF over max_capacitance 226.6 fF, rise transition 3.938 ns over max_transition 1.5 ns, fall transition 1.534 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w10 | 5 | 1038.5 | load 1039 fF over max_capacitance 226.6 fF, rise transition 6.521 ns over max_transition 1.5 ns, fall transition 2.538 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 3 | 330.2 | load 330.2 fF over max_capacitance 226.6 fF, rise transition 2.074 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met3_w2 | 5 | 543.6 | load 543.6 fF over max_capacitance 226.6 fF, rise transition 3.414 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 3 | 237.6 | load 237.6 fF over max_capacitance 226.6 fF |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w0p3 | 5 | 389.4 | load 389.4 fF over max_capacitance 226.6 fF, rise transition 2.446 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 1.5 | 246.3 | load 246.3 fF over max_capacitance 226.6 fF, rise transition 1.547 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 3 | 482.5 | load 482.5 fF over max_capacitance 226.6 fF, rise transition 3.031 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w10 | 5 | 797.5 | load 797.5 fF over max_capacitance 226.6 fF, rise transition 5.008 ns over max_transition 1.5 ns, fall transition 1.95 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 3 | 280.6 | load 280.6 fF over max_capacitance 226.6 fF, rise transition 1.763 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met4_w2 | 5 | 460.9 | load 460.9 fF over max_capacitance 226.6 fF, rise transition 2.895 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 3 | 432.7 | load 432.7 fF over max_capacitance 226.6 fF, rise transition 2.718 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w10 | 5 | 714.5 | load 714.5 fF over max_capacitance 226.6 fF, rise transition 4.487 ns over max_transition 1.5 ns, fall transition 1.747 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 3 | 273.5 | load 273.5 fF over max_capacitance 226.6 fF, rise transition 1.718 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w1p6 | 5 | 449.1 | load 449.1 fF over max_capacitance 226.6 fF, rise transition 2.821 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 3 | 281.0 | load 281 fF over max_capacitance 226.6 fF, rise transition 1.766 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w2 | 5 | 461.7 | load 461.7 fF over max_capacitance 226.6 fF, rise transition 2.9 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 3 | 303.8 | load 303.8 fF over max_capacitance 226.6 fF, rise transition 1.909 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_4 | met5_w3p2 | 5 | 499.6 | load 499.6 fF over max_capacitance 226.6 fF, rise transition 3.138 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | met3_w10 | 5 | 1033.1 | load 1033 fF over max_capacitance 714.1 fF, rise transition 2.088 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__inv_6 | met4_w10 | 5 | 792.1 | load 792.1 fF over max_capacitance 714.1 fF, rise transition 1.604 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 1.5 | 133.1 | load 133.1 fF over max_capacitance 97.51 fF, rise transition 1.909 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 3 | 261.6 | load 261.6 fF over max_capacitance 97.51 fF, rise transition 3.629 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w0p3 | 5 | 433.0 | load 433 fF over max_capacitance 97.51 fF, rise transition 5.922 ns over max_transition 1.5 ns, fall transition 2.054 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 0.75 | 158.8 | load 158.8 fF over max_capacitance 97.51 fF, rise transition 2.254 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 1.5 | 313.1 | load 313.1 fF over max_capacitance 97.51 fF, rise transition 4.318 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 3 | 621.7 | load 621.7 fF over max_capacitance 97.51 fF, rise transition 8.447 ns over max_transition 1.5 ns, fall transition 2.933 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w10 | 5 | 1033.1 | load 1033 fF over max_capacitance 97.51 fF, rise transition 13.95 ns over max_transition 1.5 ns, fall transition 4.85 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 1.5 | 164.6 | load 164.6 fF over max_capacitance 97.51 fF, rise transition 2.331 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 3 | 324.7 | load 324.7 fF over max_capacitance 97.51 fF, rise transition 4.474 ns over max_transition 1.5 ns, fall transition 1.55 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met3_w2 | 5 | 538.2 | load 538.2 fF over max_capacitance 97.51 fF, rise transition 7.33 ns over max_transition 1.5 ns, fall transition 2.544 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 1.5 | 118.4 | load 118.4 fF over max_capacitance 97.51 fF, rise transition 1.712 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 3 | 232.2 | load 232.2 fF over max_capacitance 97.51 fF, rise transition 3.235 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w0p3 | 5 | 383.9 | load 383.9 fF over max_capacitance 97.51 fF, rise transition 5.266 ns over max_transition 1.5 ns, fall transition 1.826 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 0.75 | 122.7 | load 122.7 fF over max_capacitance 97.51 fF, rise transition 1.77 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 1.5 | 240.8 | load 240.8 fF over max_capacitance 97.51 fF, rise transition 3.351 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 3 | 477.1 | load 477.1 fF over max_capacitance 97.51 fF, rise transition 6.512 ns over max_transition 1.5 ns, fall transition 2.26 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w10 | 5 | 792.1 | load 792.1 fF over max_capacitance 97.51 fF, rise transition 10.73 ns over max_transition 1.5 ns, fall transition 3.727 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 1.5 | 139.8 | load 139.8 fF over max_capacitance 97.51 fF, rise transition 1.999 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 3 | 275.1 | load 275.1 fF over max_capacitance 97.51 fF, rise transition 3.809 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met4_w2 | 5 | 455.5 | load 455.5 fF over max_capacitance 97.51 fF, rise transition 6.223 ns over max_transition 1.5 ns, fall transition 2.159 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 0.75 | 110.2 | load 110.2 fF over max_capacitance 97.51 fF, rise transition 1.603 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 1.5 | 215.9 | load 215.9 fF over max_capacitance 97.51 fF, rise transition 3.018 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 3 | 427.3 | load 427.3 fF over max_capacitance 97.51 fF, rise transition 5.846 ns over max_transition 1.5 ns, fall transition 2.028 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w10 | 5 | 709.1 | load 709.1 fF over max_capacitance 97.51 fF, rise transition 9.617 ns over max_transition 1.5 ns, fall transition 3.34 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 1.5 | 136.3 | load 136.3 fF over max_capacitance 97.51 fF, rise transition 1.952 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 3 | 268.0 | load 268 fF over max_capacitance 97.51 fF, rise transition 3.714 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w1p6 | 5 | 443.6 | load 443.6 fF over max_capacitance 97.51 fF, rise transition 6.065 ns over max_transition 1.5 ns, fall transition 2.104 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 1.5 | 140.1 | load 140.1 fF over max_capacitance 97.51 fF, rise transition 2.003 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 3 | 275.6 | load 275.6 fF over max_capacitance 97.51 fF, rise transition 3.816 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w2 | 5 | 456.3 | load 456.3 fF over max_capacitance 97.51 fF, rise transition 6.234 ns over max_transition 1.5 ns, fall transition 2.163 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 1.5 | 151.4 | load 151.4 fF over max_capacitance 97.51 fF, rise transition 2.155 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 3 | 298.3 | load 298.3 fF over max_capacitance 97.51 fF, rise transition 4.12 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_2 | met5_w3p2 | 5 | 494.2 | load 494.2 fF over max_capacitance 97.51 fF, rise transition 6.741 ns over max_transition 1.5 ns, fall transition 2.339 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 3 | 621.7 | load 621.7 fF over max_capacitance 483.4 fF, rise transition 1.847 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met3_w10 | 5 | 1033.1 | load 1033 fF over max_capacitance 483.4 fF, rise transition 3.058 ns over max_transition 1.5 ns, fall transition 2.333 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met3_w2 | 5 | 538.2 | load 538.2 fF over max_capacitance 483.4 fF, rise transition 1.601 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met4_w10 | 5 | 792.1 | load 792.1 fF over max_capacitance 483.4 fF, rise transition 2.349 ns over max_transition 1.5 ns, fall transition 1.793 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met5_w10 | 5 | 709.1 | load 709.1 fF over max_capacitance 483.4 fF, rise transition 2.105 ns over max_transition 1.5 ns, fall transition 1.607 ns over max_transition 1.5 ns |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand2_4 | met5_w3p2 | 5 | 494.2 | load 494.2 fF over max_capacitance 483.4 fF |

## Run times

Seconds of each stage and bench, single-thread.

| corner | stage or bench | seconds |
|---|---|---|
| none | slab bench | 3.1 |
| none | loops bench | 0.1 |
| tt_025C_1v80 | tech bench | 1.0 |
| tt_025C_1v80 | ladder bench | 269.0 |
| tt_025C_1v80 | drivers bench, kit tables and edges | 200.0 |
| tt_025C_1v80 | driver causes | 258.1 |
| tt_025C_1v80 | ladder bench, met3_w0p3 reference | 3.0 |
| tt_025C_1v80 | ladder bench, met3_w0p3 refinement | 19.7 |
| tt_025C_1v80 | ladder bench, met3_w0p3 candidate tuning | 3.5 |
| tt_025C_1v80 | ladder bench, met3_w2 reference | 2.7 |
| tt_025C_1v80 | ladder bench, met3_w2 refinement | 14.9 |
| tt_025C_1v80 | ladder bench, met3_w2 candidate tuning | 5.4 |
| tt_025C_1v80 | ladder bench, met3_w10 reference | 4.3 |
| tt_025C_1v80 | ladder bench, met3_w10 refinement | 28.3 |
| tt_025C_1v80 | ladder bench, met3_w10 candidate tuning | 4.7 |
| tt_025C_1v80 | ladder bench, met4_w0p3 reference | 3.1 |
| tt_025C_1v80 | ladder bench, met4_w0p3 refinement | 18.9 |
| tt_025C_1v80 | ladder bench, met4_w0p3 candidate tuning | 3.9 |
| tt_025C_1v80 | ladder bench, met4_w2 reference | 2.7 |
| tt_025C_1v80 | ladder bench, met4_w2 refinement | 14.2 |
| tt_025C_1v80 | ladder bench, met4_w2 candidate tuning | 4.2 |
| tt_025C_1v80 | ladder bench, met4_w10 reference | 3.6 |
| tt_025C_1v80 | ladder bench, met4_w10 refinement | 20.0 |
| tt_025C_1v80 | ladder bench, met4_w10 candidate tuning | 4.9 |
| tt_025C_1v80 | ladder bench, met5_w1p6 reference | 4.1 |
| tt_025C_1v80 | ladder bench, met5_w1p6 refinement | 25.3 |
| tt_025C_1v80 | ladder bench, met5_w1p6 candidate tuning | 2.9 |
| tt_025C_1v80 | ladder bench, met5_w2 reference | 2.2 |
| tt_025C_1v80 | ladder bench, met5_w2 refinement | 19.6 |
| tt_025C_1v80 | ladder bench, met5_w2 candidate tuning | 4.4 |
| tt_025C_1v80 | ladder bench, met5_w10 reference | 2.2 |
| tt_025C_1v80 | ladder bench, met5_w10 refinement | 19.1 |
| tt_025C_1v80 | ladder bench, met5_w10 candidate tuning | 3.7 |
| tt_025C_1v80 | ladder bench, met5_w3p2 reference | 2.7 |
| tt_025C_1v80 | ladder bench, met5_w3p2 refinement | 15.6 |
| tt_025C_1v80 | ladder bench, met5_w3p2 candidate tuning | 3.8 |
| tt_025C_1v80 | wirefit bench | 3.6 |
| tt_025C_1v80 | trunks, 110 of a driver on a wire | 5775.2 |
| tt_025C_1v80 | receivers and the speed benchmark | 81.6 |
| tt_025C_1v80 | paths, 110 tasks of a driver on a wire | 2213.2 |
| ss_n40C_1v44 | tech bench | 0.6 |
| ss_n40C_1v44 | ladder bench | 263.5 |
| ss_n40C_1v44 | drivers bench, kit tables and edges | 250.3 |
| ss_n40C_1v44 | driver causes | 661.5 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 reference | 2.8 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 refinement | 18.4 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 candidate tuning | 2.8 |
| ss_n40C_1v44 | ladder bench, met3_w2 reference | 2.4 |
| ss_n40C_1v44 | ladder bench, met3_w2 refinement | 10.7 |
| ss_n40C_1v44 | ladder bench, met3_w2 candidate tuning | 3.3 |
| ss_n40C_1v44 | ladder bench, met3_w10 reference | 3.2 |
| ss_n40C_1v44 | ladder bench, met3_w10 refinement | 16.5 |
| ss_n40C_1v44 | ladder bench, met3_w10 candidate tuning | 4.0 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 reference | 2.4 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 refinement | 15.5 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 candidate tuning | 3.9 |
| ss_n40C_1v44 | ladder bench, met4_w2 reference | 2.3 |
| ss_n40C_1v44 | ladder bench, met4_w2 refinement | 13.0 |
| ss_n40C_1v44 | ladder bench, met4_w2 candidate tuning | 3.4 |
| ss_n40C_1v44 | ladder bench, met4_w10 reference | 3.1 |
| ss_n40C_1v44 | ladder bench, met4_w10 refinement | 22.5 |
| ss_n40C_1v44 | ladder bench, met4_w10 candidate tuning | 4.9 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 reference | 3.7 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 refinement | 30.4 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 candidate tuning | 4.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 reference | 2.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 refinement | 17.4 |
| ss_n40C_1v44 | ladder bench, met5_w2 candidate tuning | 4.7 |
| ss_n40C_1v44 | ladder bench, met5_w10 reference | 2.5 |
| ss_n40C_1v44 | ladder bench, met5_w10 refinement | 28.3 |
| ss_n40C_1v44 | ladder bench, met5_w10 candidate tuning | 5.6 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 reference | 3.8 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 refinement | 19.7 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 candidate tuning | 3.5 |
| ss_n40C_1v44 | wirefit bench | 4.6 |
| ss_n40C_1v44 | trunks, 90 of a driver on a wire | 12610.8 |
| ss_n40C_1v44 | receivers and the speed benchmark | 117.8 |
| ss_n40C_1v44 | paths, 90 tasks of a driver on a wire | 4079.8 |
| ff_100C_1v95 | tech bench | 0.9 |
| ff_100C_1v95 | ladder bench | 270.3 |
| ff_100C_1v95 | drivers bench, kit tables and edges | 180.1 |
| ff_100C_1v95 | driver causes | 232.4 |
| ff_100C_1v95 | ladder bench, met3_w0p3 reference | 3.3 |
| ff_100C_1v95 | ladder bench, met3_w0p3 refinement | 29.8 |
| ff_100C_1v95 | ladder bench, met3_w0p3 candidate tuning | 4.5 |
| ff_100C_1v95 | ladder bench, met3_w2 reference | 2.6 |
| ff_100C_1v95 | ladder bench, met3_w2 refinement | 12.4 |
| ff_100C_1v95 | ladder bench, met3_w2 candidate tuning | 3.9 |
| ff_100C_1v95 | ladder bench, met3_w10 reference | 3.8 |
| ff_100C_1v95 | ladder bench, met3_w10 refinement | 18.5 |
| ff_100C_1v95 | ladder bench, met3_w10 candidate tuning | 5.3 |
| ff_100C_1v95 | ladder bench, met4_w0p3 reference | 3.1 |
| ff_100C_1v95 | ladder bench, met4_w0p3 refinement | 28.3 |
| ff_100C_1v95 | ladder bench, met4_w0p3 candidate tuning | 4.7 |
| ff_100C_1v95 | ladder bench, met4_w2 reference | 2.6 |
| ff_100C_1v95 | ladder bench, met4_w2 refinement | 13.0 |
| ff_100C_1v95 | ladder bench, met4_w2 candidate tuning | 4.5 |
| ff_100C_1v95 | ladder bench, met4_w10 reference | 3.9 |
| ff_100C_1v95 | ladder bench, met4_w10 refinement | 18.4 |
| ff_100C_1v95 | ladder bench, met4_w10 candidate tuning | 4.7 |
| ff_100C_1v95 | ladder bench, met5_w1p6 reference | 4.3 |
| ff_100C_1v95 | ladder bench, met5_w1p6 refinement | 24.5 |
| ff_100C_1v95 | ladder bench, met5_w1p6 candidate tuning | 3.8 |
| ff_100C_1v95 | ladder bench, met5_w2 reference | 2.4 |
| ff_100C_1v95 | ladder bench, met5_w2 refinement | 15.3 |
| ff_100C_1v95 | ladder bench, met5_w2 candidate tuning | 3.4 |
| ff_100C_1v95 | ladder bench, met5_w10 reference | 2.1 |
| ff_100C_1v95 | ladder bench, met5_w10 refinement | 20.6 |
| ff_100C_1v95 | ladder bench, met5_w10 candidate tuning | 3.5 |
| ff_100C_1v95 | ladder bench, met5_w3p2 reference | 2.9 |
| ff_100C_1v95 | ladder bench, met5_w3p2 refinement | 15.5 |
| ff_100C_1v95 | ladder bench, met5_w3p2 candidate tuning | 3.7 |
| ff_100C_1v95 | wirefit bench | 4.1 |
| ff_100C_1v95 | trunks, 110 of a driver on a wire | 5155.0 |
| ff_100C_1v95 | receivers and the speed benchmark | 76.2 |
| ff_100C_1v95 | paths, 110 tasks of a driver on a wire | 2106.8 |
| all | benches, total | 34819.6 |
| all | run, wall time | 6566.6 |
