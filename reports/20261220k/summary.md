# busladder run 20261220k

Produced by `bin/busladder run --jobs 3` as run 20261220k, on the main sample at every corner of the specification. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A written model's errors are those of its file, solved as written at 1 mm and at 3.7 mm. A wire whose ladder misses 5 percent is not written.

## Drivers

Every driver is simulated from the kit's layout extracted as a resistor network carrying the capacitors of the extraction with capacitance only, on the kit's ngspice models of the corner's process, and compared with the kit's tables at a 3 x 3 grid inside each table and one point off the grid. The medians are of the absolute errors in percent. A driver whose median, or the median of any one of its four tables, misses 10 percent, or whose output does not settle, is left out of the corner's band. The output stage gives the summed widths of the NMOS and PMOS on the output net.

### tt_025C_1v80

Median over every delay and transition of the drivers 2.02 percent, of the rise transitions 2.19 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 3.76 | 1.55 | 9.00 | 3.69 | 6.20 | cell_fall | 1.68 / 4.00 | 10.78 | passed |
| sky130_fd_sc_hdll__clkbuf_4 | 3.55 | 1.56 | 8.07 | 3.36 | 7.03 | cell_fall | 1.68 / 4.00 | 10.02 | passed |
| sky130_fd_sc_hd__buf_8 | 3.43 | 2.58 | 1.76 | 4.83 | 6.55 | fall_transition | 5.20 / 8.00 | 14.94 | passed |
| sky130_fd_sc_hdll__buf_8 | 1.85 | 2.15 | 0.69 | 2.07 | 3.87 | fall_transition | 5.20 / 8.00 | 13.45 | passed |
| sky130_fd_sc_hd__inv_6 | 1.10 | 0.90 | 1.23 | 1.30 | 1.48 | fall_transition | 3.90 / 6.00 | 43.39 | passed |
| sky130_fd_sc_hdll__inv_6 | 1.68 | 1.34 | 1.88 | 0.96 | 2.49 | fall_transition | 3.90 / 6.00 | 42.06 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.65 | 1.14 | 1.92 | 1.83 | 0.98 | cell_fall | 2.60 / 8.00 | 16.16 | passed |
| sky130_fd_sc_hdll__nand2_4 | 1.31 | 1.13 | 1.78 | 0.94 | 1.26 | cell_fall | 2.60 / 8.00 | 15.78 | passed |
| sky130_fd_sc_hd__mux2i_2 | 2.81 | 12.08 | 2.01 | 9.99 | 0.77 | cell_rise | 2.60 / 4.00 | 7.06 | missed: cell_rise median 12.08 % |
| sky130_fd_sc_hdll__mux2i_2 | 2.08 | 3.25 | 1.99 | 2.24 | 0.61 | cell_rise | 2.60 / 4.00 | 6.89 | passed |
| sky130_fd_sc_hd__einvp_4 | 1.81 | 1.44 | 3.97 | 1.51 | 1.79 | cell_fall | 2.60 / 4.00 | 18.49 | passed |
| sky130_fd_sc_hdll__einvp_4 | 2.73 | 1.38 | 4.31 | 1.96 | 2.89 | cell_fall | 2.60 / 4.00 | 18.18 | passed |

Every twin is present in Liberty and netlist at this corner.

### ss_n40C_1v44

Median over every delay and transition of the drivers 2.35 percent, of the rise transitions 3.68 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 6.06 | 2.30 | 12.93 | 5.57 | 10.71 | cell_fall | 1.68 / 4.00 | 4.50 | missed: cell_fall median 12.93 %, fall_transition median 10.71 % |
| sky130_fd_sc_hdll__clkbuf_4 | 5.89 | 2.45 | 12.47 | 4.98 | 10.62 | cell_fall | 1.68 / 4.00 | 4.53 | missed: cell_fall median 12.47 %, fall_transition median 10.62 % |
| sky130_fd_sc_hd__buf_8 | 5.29 | 1.97 | 3.08 | 7.40 | 5.69 | rise_transition | 5.20 / 8.00 | 5.68 | passed |
| sky130_fd_sc_hdll__buf_8 | 3.13 | 1.13 | 2.41 | 4.52 | 11.25 | fall_transition | 5.20 / 8.00 | 5.60 | missed: fall_transition median 11.25 % |
| sky130_fd_sc_hd__inv_6 | 2.00 | 2.06 | 1.47 | 3.08 | 1.27 | rise_transition | 3.90 / 6.00 | 25.29 | passed |
| sky130_fd_sc_hdll__inv_6 | 2.69 | 2.78 | 1.16 | 3.81 | 2.01 | rise_transition | 3.90 / 6.00 | 24.62 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.60 | 2.16 | 1.36 | 2.11 | 1.53 | cell_rise | 2.60 / 8.00 | 8.67 | passed |
| sky130_fd_sc_hdll__nand2_4 | 0.84 | 0.67 | 1.13 | 1.21 | 0.57 | rise_transition | 2.60 / 8.00 | 8.50 | passed |
| sky130_fd_sc_hd__mux2i_2 | 2.09 | 5.07 | 1.74 | 2.62 | 1.43 | cell_rise | 2.60 / 4.00 | 4.16 | passed |
| sky130_fd_sc_hdll__mux2i_2 | 4.09 | 6.73 | 1.58 | 7.45 | 0.66 | rise_transition | 2.60 / 4.00 | 4.06 | passed |
| sky130_fd_sc_hd__einvp_4 | 1.50 | 0.74 | 1.69 | 1.05 | 2.50 | fall_transition | 2.60 / 4.00 | 10.60 | passed |
| sky130_fd_sc_hdll__einvp_4 | 1.26 | 0.74 | 2.91 | 0.96 | 2.63 | cell_fall | 2.60 / 4.00 | 10.48 | passed |

Every twin is present in Liberty and netlist at this corner.

### ff_100C_1v95

Median over every delay and transition of the drivers 2.26 percent, of the rise transitions 2.23 percent.

| cell | median (%) | cell_rise (%) | cell_fall (%) | rise_transition (%) | fall_transition (%) | worst table | output stage n / p (um) | f_top (GHz) | result |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 | 2.49 | 1.48 | 7.20 | 1.62 | 3.57 | cell_fall | 1.68 / 4.00 | 13.08 | passed |
| sky130_fd_sc_hdll__clkbuf_4 | 2.65 | 1.26 | 7.52 | 1.72 | 5.03 | cell_fall | 1.68 / 4.00 | 11.69 | passed |
| sky130_fd_sc_hd__buf_8 | 3.56 | 3.47 | 2.02 | 5.52 | 6.38 | fall_transition | 5.20 / 8.00 | 18.34 | passed |
| sky130_fd_sc_hdll__buf_8 | 3.03 | 2.97 | 0.85 | 3.47 | 3.28 | rise_transition | 5.20 / 8.00 | 16.04 | passed |
| sky130_fd_sc_hd__inv_6 | 1.79 | 1.71 | 1.70 | 2.13 | 1.86 | rise_transition | 3.90 / 6.00 | 47.85 | passed |
| sky130_fd_sc_hdll__inv_6 | 2.18 | 1.57 | 3.44 | 1.97 | 2.39 | cell_fall | 3.90 / 6.00 | 48.06 | passed |
| sky130_fd_sc_hd__nand2_4 | 1.89 | 2.09 | 1.76 | 2.15 | 1.36 | rise_transition | 2.60 / 8.00 | 19.01 | passed |
| sky130_fd_sc_hdll__nand2_4 | 2.04 | 1.43 | 2.25 | 2.74 | 1.31 | rise_transition | 2.60 / 8.00 | 18.50 | passed |
| sky130_fd_sc_hd__mux2i_2 | 1.99 | 1.24 | 11.33 | 0.80 | 3.92 | cell_fall | 2.60 / 4.00 | 7.99 | missed: cell_fall median 11.33 % |
| sky130_fd_sc_hdll__mux2i_2 | 1.23 | 1.12 | 2.64 | 1.08 | 0.58 | cell_fall | 2.60 / 4.00 | 7.77 | passed |
| sky130_fd_sc_hd__einvp_4 | 2.71 | 1.93 | 4.01 | 2.74 | 2.04 | cell_fall | 2.60 / 4.00 | 21.23 | passed |
| sky130_fd_sc_hdll__einvp_4 | 3.07 | 2.55 | 4.55 | 3.07 | 2.35 | cell_fall | 2.60 / 4.00 | 20.82 | passed |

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

0 ladder candidates failed their Cholesky check and 24 loop counts gave no settled, passive fit. Both lists, and the held-out errors of every ladder candidate, are in `work/20261220k/candidates.md`, which stays in the work folder.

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
| none | slab bench | 5.4 |
| none | loops bench | 0.2 |
| tt_025C_1v80 | tech bench | 2.0 |
| tt_025C_1v80 | ladder bench | 974.9 |
| tt_025C_1v80 | drivers bench, kit tables and edges | 337.8 |
| tt_025C_1v80 | ladder bench, met3_w0p3 reference | 6.5 |
| tt_025C_1v80 | ladder bench, met3_w0p3 refinement | 83.7 |
| tt_025C_1v80 | ladder bench, met3_w0p3 candidate tuning | 6.4 |
| tt_025C_1v80 | ladder bench, met3_w2 reference | 3.4 |
| tt_025C_1v80 | ladder bench, met3_w2 refinement | 49.4 |
| tt_025C_1v80 | ladder bench, met3_w2 candidate tuning | 7.8 |
| tt_025C_1v80 | ladder bench, met3_w10 reference | 6.5 |
| tt_025C_1v80 | ladder bench, met3_w10 refinement | 75.3 |
| tt_025C_1v80 | ladder bench, met3_w10 candidate tuning | 10.2 |
| tt_025C_1v80 | ladder bench, met4_w0p3 reference | 6.4 |
| tt_025C_1v80 | ladder bench, met4_w0p3 refinement | 80.3 |
| tt_025C_1v80 | ladder bench, met4_w0p3 candidate tuning | 7.0 |
| tt_025C_1v80 | ladder bench, met4_w2 reference | 3.4 |
| tt_025C_1v80 | ladder bench, met4_w2 refinement | 55.8 |
| tt_025C_1v80 | ladder bench, met4_w2 candidate tuning | 7.2 |
| tt_025C_1v80 | ladder bench, met4_w10 reference | 7.3 |
| tt_025C_1v80 | ladder bench, met4_w10 refinement | 93.3 |
| tt_025C_1v80 | ladder bench, met4_w10 candidate tuning | 10.6 |
| tt_025C_1v80 | ladder bench, met5_w1p6 reference | 6.8 |
| tt_025C_1v80 | ladder bench, met5_w1p6 refinement | 113.0 |
| tt_025C_1v80 | ladder bench, met5_w1p6 candidate tuning | 8.0 |
| tt_025C_1v80 | ladder bench, met5_w2 reference | 4.8 |
| tt_025C_1v80 | ladder bench, met5_w2 refinement | 86.3 |
| tt_025C_1v80 | ladder bench, met5_w2 candidate tuning | 7.9 |
| tt_025C_1v80 | ladder bench, met5_w10 reference | 4.7 |
| tt_025C_1v80 | ladder bench, met5_w10 refinement | 106.8 |
| tt_025C_1v80 | ladder bench, met5_w10 candidate tuning | 10.2 |
| tt_025C_1v80 | ladder bench, met5_w3p2 reference | 6.8 |
| tt_025C_1v80 | ladder bench, met5_w3p2 refinement | 88.0 |
| tt_025C_1v80 | ladder bench, met5_w3p2 candidate tuning | 8.7 |
| tt_025C_1v80 | wirefit bench | 9.5 |
| ss_n40C_1v44 | tech bench | 0.8 |
| ss_n40C_1v44 | ladder bench | 958.0 |
| ss_n40C_1v44 | drivers bench, kit tables and edges | 453.0 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 reference | 4.8 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 refinement | 80.0 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 candidate tuning | 7.4 |
| ss_n40C_1v44 | ladder bench, met3_w2 reference | 4.3 |
| ss_n40C_1v44 | ladder bench, met3_w2 refinement | 46.5 |
| ss_n40C_1v44 | ladder bench, met3_w2 candidate tuning | 7.3 |
| ss_n40C_1v44 | ladder bench, met3_w10 reference | 6.4 |
| ss_n40C_1v44 | ladder bench, met3_w10 refinement | 69.7 |
| ss_n40C_1v44 | ladder bench, met3_w10 candidate tuning | 8.5 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 reference | 5.7 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 refinement | 93.3 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 candidate tuning | 8.6 |
| ss_n40C_1v44 | ladder bench, met4_w2 reference | 4.2 |
| ss_n40C_1v44 | ladder bench, met4_w2 refinement | 61.8 |
| ss_n40C_1v44 | ladder bench, met4_w2 candidate tuning | 7.8 |
| ss_n40C_1v44 | ladder bench, met4_w10 reference | 8.7 |
| ss_n40C_1v44 | ladder bench, met4_w10 refinement | 82.6 |
| ss_n40C_1v44 | ladder bench, met4_w10 candidate tuning | 10.0 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 reference | 7.6 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 refinement | 122.8 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 candidate tuning | 9.0 |
| ss_n40C_1v44 | ladder bench, met5_w2 reference | 5.1 |
| ss_n40C_1v44 | ladder bench, met5_w2 refinement | 71.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 candidate tuning | 8.2 |
| ss_n40C_1v44 | ladder bench, met5_w10 reference | 3.9 |
| ss_n40C_1v44 | ladder bench, met5_w10 refinement | 116.6 |
| ss_n40C_1v44 | ladder bench, met5_w10 candidate tuning | 9.1 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 reference | 5.8 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 refinement | 70.5 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 candidate tuning | 7.5 |
| ss_n40C_1v44 | wirefit bench | 10.4 |
| ff_100C_1v95 | tech bench | 1.6 |
| ff_100C_1v95 | ladder bench | 960.5 |
| ff_100C_1v95 | drivers bench, kit tables and edges | 296.6 |
| ff_100C_1v95 | ladder bench, met3_w0p3 reference | 4.4 |
| ff_100C_1v95 | ladder bench, met3_w0p3 refinement | 84.6 |
| ff_100C_1v95 | ladder bench, met3_w0p3 candidate tuning | 7.4 |
| ff_100C_1v95 | ladder bench, met3_w2 reference | 4.5 |
| ff_100C_1v95 | ladder bench, met3_w2 refinement | 49.8 |
| ff_100C_1v95 | ladder bench, met3_w2 candidate tuning | 6.9 |
| ff_100C_1v95 | ladder bench, met3_w10 reference | 6.5 |
| ff_100C_1v95 | ladder bench, met3_w10 refinement | 74.2 |
| ff_100C_1v95 | ladder bench, met3_w10 candidate tuning | 9.4 |
| ff_100C_1v95 | ladder bench, met4_w0p3 reference | 5.3 |
| ff_100C_1v95 | ladder bench, met4_w0p3 refinement | 82.2 |
| ff_100C_1v95 | ladder bench, met4_w0p3 candidate tuning | 7.6 |
| ff_100C_1v95 | ladder bench, met4_w2 reference | 4.3 |
| ff_100C_1v95 | ladder bench, met4_w2 refinement | 46.0 |
| ff_100C_1v95 | ladder bench, met4_w2 candidate tuning | 8.6 |
| ff_100C_1v95 | ladder bench, met4_w10 reference | 7.2 |
| ff_100C_1v95 | ladder bench, met4_w10 refinement | 87.0 |
| ff_100C_1v95 | ladder bench, met4_w10 candidate tuning | 11.1 |
| ff_100C_1v95 | ladder bench, met5_w1p6 reference | 6.5 |
| ff_100C_1v95 | ladder bench, met5_w1p6 refinement | 115.7 |
| ff_100C_1v95 | ladder bench, met5_w1p6 candidate tuning | 8.7 |
| ff_100C_1v95 | ladder bench, met5_w2 reference | 5.2 |
| ff_100C_1v95 | ladder bench, met5_w2 refinement | 76.2 |
| ff_100C_1v95 | ladder bench, met5_w2 candidate tuning | 9.3 |
| ff_100C_1v95 | ladder bench, met5_w10 reference | 4.8 |
| ff_100C_1v95 | ladder bench, met5_w10 refinement | 111.4 |
| ff_100C_1v95 | ladder bench, met5_w10 candidate tuning | 9.1 |
| ff_100C_1v95 | ladder bench, met5_w3p2 reference | 6.8 |
| ff_100C_1v95 | ladder bench, met5_w3p2 refinement | 87.6 |
| ff_100C_1v95 | ladder bench, met5_w3p2 candidate tuning | 9.4 |
| ff_100C_1v95 | wirefit bench | 11.9 |
| all | benches, total | 4022.6 |
| all | run, wall time | 1428.1 |
