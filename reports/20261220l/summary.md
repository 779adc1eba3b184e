# busladder run 20261220l

Produced by `bin/busladder run --jobs 3 --name 20261220l` as run 20261220l, on the main sample at every corner of the specification. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A written model's errors are those of its file, solved as written at 1 mm and at 3.7 mm. A wire whose ladder misses 5 percent is not written.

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

Delays and transitions in ps at the shared point, 100 ps into 50 fF, as each library's tables define the input transition.

| corner | cell | hd delay rise | hd transition rise | hd delay fall | hd transition fall | hd f_top (GHz) | hd median (%) | hdll delay rise | hdll transition rise | hdll delay fall | hdll transition fall | hdll f_top (GHz) | hdll median (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | buf_8 | 149.5 | 87.0 | 170.4 | 50.1 | 14.94 | 3.43 | 152.3 | 129.5 | 174.4 | 71.4 | 13.45 | 1.85 |
| tt_025C_1v80 | clkbuf_4 | 242.3 | 162.4 | 248.1 | 109.3 | 10.78 | 3.76 | 249.1 | 235.5 | 255.1 | 149.3 | 10.02 | 3.55 |
| tt_025C_1v80 | einvp_4 | 272.4 | 303.9 | 119.0 | 107.2 | 18.49 | 1.81 | 287.4 | 438.0 | 110.5 | 141.4 | 18.18 | 2.73 |
| tt_025C_1v80 | inv_6 | 128.6 | 105.5 | 73.2 | 53.7 | 43.39 | 1.10 | 127.2 | 153.6 | 65.2 | 65.3 | 42.06 | 1.68 |
| tt_025C_1v80 | mux2i_2 | 577.1 | 752.7 | 218.2 | 237.1 | 7.06 | 2.81 | 631.0 | 1104.1 | 211.5 | 319.2 | 6.89 | 2.08 |
| tt_025C_1v80 | nand2_4 | 163.2 | 152.7 | 122.1 | 113.5 | 16.16 | 1.65 | 165.6 | 222.1 | 114.3 | 151.2 | 15.78 | 1.31 |
| ss_n40C_1v44 | buf_8 | 385.3 | 282.7 | 472.9 | 110.9 | 5.68 | 5.29 | 383.2 | 379.2 | 469.0 | 150.2 | 5.60 | 3.13 |
| ss_n40C_1v44 | clkbuf_4 | 647.9 | 525.8 | 666.5 | 222.6 | 4.50 | 6.06 | 644.6 | 692.5 | 659.7 | 296.1 | 4.53 | 5.89 |
| ss_n40C_1v44 | einvp_4 | 1010.8 | 1137.4 | 224.5 | 210.4 | 10.60 | 1.50 | 952.1 | 1417.5 | 210.7 | 279.9 | 10.48 | 1.26 |
| ss_n40C_1v44 | inv_6 | 353.6 | 352.5 | 120.7 | 77.9 | 25.29 | 2.00 | 341.0 | 462.1 | 107.5 | 104.8 | 24.62 | 2.69 |
| ss_n40C_1v44 | mux2i_2 | 2034.6 | 2475.2 | 421.0 | 454.0 | 4.16 | 2.09 | 2036.3 | 3267.3 | 411.4 | 610.7 | 4.06 | 4.09 |
| ss_n40C_1v44 | nand2_4 | 479.8 | 519.9 | 234.9 | 224.3 | 8.67 | 1.60 | 466.8 | 680.4 | 223.1 | 301.7 | 8.50 | 0.84 |
| ff_100C_1v95 | buf_8 | 102.2 | 62.5 | 119.2 | 41.8 | 18.34 | 3.56 | 108.1 | 96.3 | 123.6 | 60.3 | 16.04 | 3.03 |
| ff_100C_1v95 | clkbuf_4 | 172.6 | 115.5 | 178.0 | 92.0 | 13.08 | 2.49 | 180.6 | 174.7 | 186.2 | 127.0 | 11.69 | 2.65 |
| ff_100C_1v95 | einvp_4 | 171.6 | 200.0 | 92.6 | 93.6 | 21.23 | 2.71 | 188.9 | 307.5 | 86.7 | 119.8 | 20.82 | 3.07 |
| ff_100C_1v95 | inv_6 | 90.4 | 79.3 | 53.7 | 54.5 | 47.85 | 1.79 | 90.8 | 113.3 | 50.4 | 64.1 | 48.06 | 2.18 |
| ff_100C_1v95 | mux2i_2 | 376.4 | 526.2 | 172.2 | 199.9 | 7.99 | 1.99 | 424.8 | 804.3 | 167.9 | 269.0 | 7.77 | 1.23 |
| ff_100C_1v95 | nand2_4 | 112.2 | 107.1 | 94.9 | 98.8 | 19.01 | 1.89 | 116.7 | 160.4 | 89.3 | 127.7 | 18.50 | 2.04 |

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

0 ladder candidates failed their Cholesky check and 24 loop counts gave no settled, passive fit. Both lists, and the held-out errors of every ladder candidate, are in `work/20261220l/candidates.md`, which stays in the work folder.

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

## Run times

Seconds of each stage and bench, single-thread.

| corner | stage or bench | seconds |
|---|---|---|
| none | slab bench | 2.5 |
| none | loops bench | 0.1 |
| tt_025C_1v80 | tech bench | 1.1 |
| tt_025C_1v80 | ladder bench | 348.2 |
| tt_025C_1v80 | drivers bench, kit tables and edges | 211.4 |
| tt_025C_1v80 | driver causes | 283.4 |
| tt_025C_1v80 | ladder bench, met3_w0p3 reference | 3.6 |
| tt_025C_1v80 | ladder bench, met3_w0p3 refinement | 29.5 |
| tt_025C_1v80 | ladder bench, met3_w0p3 candidate tuning | 5.8 |
| tt_025C_1v80 | ladder bench, met3_w2 reference | 3.0 |
| tt_025C_1v80 | ladder bench, met3_w2 refinement | 21.7 |
| tt_025C_1v80 | ladder bench, met3_w2 candidate tuning | 5.0 |
| tt_025C_1v80 | ladder bench, met3_w10 reference | 4.3 |
| tt_025C_1v80 | ladder bench, met3_w10 refinement | 25.5 |
| tt_025C_1v80 | ladder bench, met3_w10 candidate tuning | 6.2 |
| tt_025C_1v80 | ladder bench, met4_w0p3 reference | 3.3 |
| tt_025C_1v80 | ladder bench, met4_w0p3 refinement | 27.3 |
| tt_025C_1v80 | ladder bench, met4_w0p3 candidate tuning | 5.1 |
| tt_025C_1v80 | ladder bench, met4_w2 reference | 3.1 |
| tt_025C_1v80 | ladder bench, met4_w2 refinement | 19.4 |
| tt_025C_1v80 | ladder bench, met4_w2 candidate tuning | 4.8 |
| tt_025C_1v80 | ladder bench, met4_w10 reference | 4.5 |
| tt_025C_1v80 | ladder bench, met4_w10 refinement | 20.4 |
| tt_025C_1v80 | ladder bench, met4_w10 candidate tuning | 6.3 |
| tt_025C_1v80 | ladder bench, met5_w1p6 reference | 4.6 |
| tt_025C_1v80 | ladder bench, met5_w1p6 refinement | 40.8 |
| tt_025C_1v80 | ladder bench, met5_w1p6 candidate tuning | 3.8 |
| tt_025C_1v80 | ladder bench, met5_w2 reference | 2.5 |
| tt_025C_1v80 | ladder bench, met5_w2 refinement | 20.9 |
| tt_025C_1v80 | ladder bench, met5_w2 candidate tuning | 4.1 |
| tt_025C_1v80 | ladder bench, met5_w10 reference | 2.6 |
| tt_025C_1v80 | ladder bench, met5_w10 refinement | 31.6 |
| tt_025C_1v80 | ladder bench, met5_w10 candidate tuning | 4.6 |
| tt_025C_1v80 | ladder bench, met5_w3p2 reference | 3.4 |
| tt_025C_1v80 | ladder bench, met5_w3p2 refinement | 23.4 |
| tt_025C_1v80 | ladder bench, met5_w3p2 candidate tuning | 5.6 |
| tt_025C_1v80 | wirefit bench | 5.0 |
| ss_n40C_1v44 | tech bench | 0.6 |
| ss_n40C_1v44 | ladder bench | 331.5 |
| ss_n40C_1v44 | drivers bench, kit tables and edges | 262.4 |
| ss_n40C_1v44 | driver causes | 769.3 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 reference | 3.4 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 refinement | 23.4 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 candidate tuning | 4.4 |
| ss_n40C_1v44 | ladder bench, met3_w2 reference | 3.0 |
| ss_n40C_1v44 | ladder bench, met3_w2 refinement | 17.4 |
| ss_n40C_1v44 | ladder bench, met3_w2 candidate tuning | 4.7 |
| ss_n40C_1v44 | ladder bench, met3_w10 reference | 4.5 |
| ss_n40C_1v44 | ladder bench, met3_w10 refinement | 25.7 |
| ss_n40C_1v44 | ladder bench, met3_w10 candidate tuning | 5.8 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 reference | 3.4 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 refinement | 26.8 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 candidate tuning | 4.7 |
| ss_n40C_1v44 | ladder bench, met4_w2 reference | 2.8 |
| ss_n40C_1v44 | ladder bench, met4_w2 refinement | 16.6 |
| ss_n40C_1v44 | ladder bench, met4_w2 candidate tuning | 5.4 |
| ss_n40C_1v44 | ladder bench, met4_w10 reference | 4.4 |
| ss_n40C_1v44 | ladder bench, met4_w10 refinement | 25.4 |
| ss_n40C_1v44 | ladder bench, met4_w10 candidate tuning | 5.2 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 reference | 4.9 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 refinement | 27.9 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 candidate tuning | 4.6 |
| ss_n40C_1v44 | ladder bench, met5_w2 reference | 2.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 refinement | 19.7 |
| ss_n40C_1v44 | ladder bench, met5_w2 candidate tuning | 5.1 |
| ss_n40C_1v44 | ladder bench, met5_w10 reference | 2.5 |
| ss_n40C_1v44 | ladder bench, met5_w10 refinement | 40.6 |
| ss_n40C_1v44 | ladder bench, met5_w10 candidate tuning | 5.9 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 reference | 3.7 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 refinement | 20.2 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 candidate tuning | 5.0 |
| ss_n40C_1v44 | wirefit bench | 6.3 |
| ff_100C_1v95 | tech bench | 0.7 |
| ff_100C_1v95 | ladder bench | 352.7 |
| ff_100C_1v95 | drivers bench, kit tables and edges | 196.0 |
| ff_100C_1v95 | driver causes | 240.7 |
| ff_100C_1v95 | ladder bench, met3_w0p3 reference | 3.2 |
| ff_100C_1v95 | ladder bench, met3_w0p3 refinement | 25.0 |
| ff_100C_1v95 | ladder bench, met3_w0p3 candidate tuning | 5.3 |
| ff_100C_1v95 | ladder bench, met3_w2 reference | 3.1 |
| ff_100C_1v95 | ladder bench, met3_w2 refinement | 20.0 |
| ff_100C_1v95 | ladder bench, met3_w2 candidate tuning | 6.0 |
| ff_100C_1v95 | ladder bench, met3_w10 reference | 4.9 |
| ff_100C_1v95 | ladder bench, met3_w10 refinement | 27.7 |
| ff_100C_1v95 | ladder bench, met3_w10 candidate tuning | 6.2 |
| ff_100C_1v95 | ladder bench, met4_w0p3 reference | 3.8 |
| ff_100C_1v95 | ladder bench, met4_w0p3 refinement | 30.0 |
| ff_100C_1v95 | ladder bench, met4_w0p3 candidate tuning | 4.5 |
| ff_100C_1v95 | ladder bench, met4_w2 reference | 2.6 |
| ff_100C_1v95 | ladder bench, met4_w2 refinement | 19.1 |
| ff_100C_1v95 | ladder bench, met4_w2 candidate tuning | 5.2 |
| ff_100C_1v95 | ladder bench, met4_w10 reference | 4.3 |
| ff_100C_1v95 | ladder bench, met4_w10 refinement | 31.7 |
| ff_100C_1v95 | ladder bench, met4_w10 candidate tuning | 6.4 |
| ff_100C_1v95 | ladder bench, met5_w1p6 reference | 4.7 |
| ff_100C_1v95 | ladder bench, met5_w1p6 refinement | 32.7 |
| ff_100C_1v95 | ladder bench, met5_w1p6 candidate tuning | 4.8 |
| ff_100C_1v95 | ladder bench, met5_w2 reference | 2.8 |
| ff_100C_1v95 | ladder bench, met5_w2 refinement | 22.0 |
| ff_100C_1v95 | ladder bench, met5_w2 candidate tuning | 4.5 |
| ff_100C_1v95 | ladder bench, met5_w10 reference | 2.9 |
| ff_100C_1v95 | ladder bench, met5_w10 refinement | 34.6 |
| ff_100C_1v95 | ladder bench, met5_w10 candidate tuning | 5.3 |
| ff_100C_1v95 | ladder bench, met5_w3p2 reference | 3.9 |
| ff_100C_1v95 | ladder bench, met5_w3p2 refinement | 20.0 |
| ff_100C_1v95 | ladder bench, met5_w3p2 candidate tuning | 4.1 |
| ff_100C_1v95 | wirefit bench | 5.7 |
| all | benches, total | 3017.6 |
| all | run, wall time | 1372.9 |
