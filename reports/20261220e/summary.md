# busladder run 20261220e

Produced by `bin/busladder run --jobs 3` as run 20261220e, on the main sample at every corner of the specification. Errors are the worst over the held-out frequencies, signed (model above reference is positive). A written model's errors are those of its file, solved as written at 1 mm and at 3.7 mm. A wire whose ladder misses 5 percent is not written.

## Top frequency

| corner | driver | rise 10-90 (ps) | fall 10-90 (ps) | f_top (GHz) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_8 | 30.87 | 28.38 | 17.62 |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_8 | 34.37 | 30.75 | 16.26 |
| ss_n40C_1v44 | sky130_fd_sc_hd__buf_8 | 72.18 | 60.97 | 8.20 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__buf_8 | 85.01 | 69.69 | 7.17 |
| ff_100C_1v95 | sky130_fd_sc_hd__buf_8 | 28.36 | 27.51 | 18.17 |
| ff_100C_1v95 | sky130_fd_sc_hdll__buf_8 | 30.31 | 27.21 | 18.38 |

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
| tt_025C_1v80 | 20 | 1.01e-13 | 1.01e-02 |
| ss_n40C_1v44 | 20 | 7.19e-14 | 1.03e-02 |
| ff_100C_1v95 | 20 | 6.61e-14 | 1.27e-02 |

Each written ladder was also written as a whole wire of 1 mm and of 3.7 mm, in sections by the β(f_top) rule, and read back. The columns give the worst errors over those files.

| corner | whole wires | most sections | section lengths against ℓ (%) | capacitors against C ℓ (%) | DC resistance against R_s ℓ / w (%) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 20 | 13 | 2.3e-14 | 3.6e-14 | 1.3e-12 |
| ss_n40C_1v44 | 20 | 7 | 0.0e+00 | 1.9e-14 | 5.5e-13 |
| ff_100C_1v95 | 20 | 14 | 1.2e-14 | 3.0e-14 | 1.2e-12 |

## Ladders

The branch count of a ladder is m · N, one branch for each layer of each width cell of the folded half. The tuning error is the chosen candidate's worst R or L error over the tuning set, which picks the fewest branches within 1 percent. The peer columns give the worst held-out errors of the 1-D exponential peer against the same reference.

### tt_025C_1v80

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.02 | -0.02 | -0.06 | -7.33 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -0.50 | -0.03 | -2.34 | -10.40 | 0.41 | 2 | 4 | 8 | 1.6699 | 1.0000 | 110 / 224 | 0.017 | written |
| met3_w10 | -0.26 | +0.35 | -14.11 | -11.21 | 0.35 | 3 | 4 | 12 | 3.0496 | 1.0000 | 126 / 248 | 0.085 | written |
| met4_w0p3 | -0.02 | -0.02 | -0.06 | -6.59 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -0.51 | +0.04 | -2.32 | -9.06 | 0.42 | 2 | 4 | 8 | 1.6699 | 1.0000 | 110 / 224 | 0.017 | written |
| met4_w10 | +0.44 | +0.35 | -15.97 | -9.88 | 0.40 | 3 | 4 | 12 | 3.0496 | 1.0000 | 126 / 248 | 0.080 | written |
| met5_w1p6 | -0.91 | +0.05 | -3.59 | -8.80 | 0.75 | 2 | 4 | 8 | 1.2272 | 1.0000 | 126 / 260 | 0.029 | written |
| met5_w2 | -1.18 | +0.09 | -5.46 | -9.02 | 0.99 | 2 | 4 | 8 | 1.7840 | 1.0000 | 108 / 234 | 0.043 | written |
| met5_w10 | -0.56 | -0.25 | -27.18 | -10.32 | 0.57 | 3 | 4 | 12 | 3.1290 | 1.0000 | 108 / 260 | 0.175 | written |
| met5_w3p2 | -1.07 | +0.06 | -11.87 | -9.52 | 0.92 | 4 | 4 | 16 | 1.0722 | 1.0000 | 120 / 238 | 0.066 | written |

### ss_n40C_1v44

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.01 | -0.02 | -0.02 | -7.33 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -0.24 | -0.05 | -0.89 | -10.40 | 0.22 | 2 | 4 | 8 | 1.0761 | 1.0000 | 110 / 224 | 0.007 | written |
| met3_w10 | -0.23 | +0.28 | -8.27 | -11.21 | 0.28 | 3 | 4 | 12 | 2.6033 | 1.0000 | 126 / 248 | 0.041 | written |
| met4_w0p3 | -0.01 | -0.02 | -0.02 | -6.59 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -0.24 | -0.03 | -0.88 | -9.06 | 0.23 | 2 | 4 | 8 | 1.0761 | 1.0000 | 110 / 224 | 0.006 | written |
| met4_w10 | -0.29 | +0.24 | -9.76 | -9.88 | 0.29 | 3 | 4 | 12 | 2.6033 | 1.0000 | 126 / 248 | 0.040 | written |
| met5_w1p6 | -0.39 | -0.01 | -1.39 | -8.80 | 0.37 | 2 | 4 | 8 | 1.0000 | 1.0000 | 126 / 260 | 0.012 | written |
| met5_w2 | -0.56 | +0.02 | -2.17 | -9.02 | 0.52 | 2 | 4 | 8 | 1.1719 | 1.0000 | 108 / 234 | 0.018 | written |
| met5_w10 | -0.47 | -0.21 | -18.57 | -10.32 | 0.48 | 3 | 4 | 12 | 2.6795 | 1.0000 | 108 / 260 | 0.097 | written |
| met5_w3p2 | -0.68 | +0.04 | -5.37 | -9.52 | 0.65 | 3 | 4 | 12 | 1.1508 | 1.0000 | 120 / 238 | 0.033 | written |

### ff_100C_1v95

| wire | R error (%) | L error (%) | peer R error (%) | peer L error (%) | tuning error (%) | m | N | branches | κ width | κ thickness | reference branches / refined | mesh change (%) | model |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | -0.01 | -0.02 | -0.04 | -7.33 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met3_w2 | -0.37 | -0.03 | -1.64 | -10.40 | 0.28 | 2 | 4 | 8 | 1.4315 | 1.0000 | 110 / 224 | 0.012 | written |
| met3_w10 | -0.25 | +0.32 | -11.74 | -11.21 | 0.32 | 3 | 4 | 12 | 2.8775 | 1.0000 | 126 / 248 | 0.065 | written |
| met4_w0p3 | -0.01 | -0.02 | -0.04 | -6.59 | 0.02 | 2 | 4 | 8 | 1.0000 | 1.0000 | 120 / 252 | 0.002 | written |
| met4_w2 | -0.38 | -0.02 | -1.62 | -9.06 | 0.28 | 2 | 4 | 8 | 1.4315 | 1.0000 | 110 / 224 | 0.012 | written |
| met4_w10 | -0.31 | +0.31 | -13.51 | -9.88 | 0.31 | 3 | 4 | 12 | 2.8775 | 1.0000 | 126 / 248 | 0.062 | written |
| met5_w1p6 | -0.69 | +0.03 | -2.50 | -8.80 | 0.52 | 2 | 4 | 8 | 1.0235 | 1.0000 | 126 / 260 | 0.020 | written |
| met5_w2 | -0.87 | +0.06 | -3.85 | -9.02 | 0.67 | 2 | 4 | 8 | 1.5294 | 1.0000 | 108 / 234 | 0.031 | written |
| met5_w10 | -0.53 | -0.23 | -23.69 | -10.32 | 0.52 | 3 | 4 | 12 | 2.9492 | 1.0000 | 108 / 260 | 0.141 | written |
| met5_w3p2 | -0.96 | +0.08 | -8.90 | -9.52 | 0.78 | 3 | 4 | 12 | 1.3158 | 1.0000 | 120 / 238 | 0.052 | written |

## Loop models

Each wire's loop model is fitted to its filament reference on the tuning set, with the fewest loops whose tuning error is within 1 percent. A model that is not passive is not written.

### tt_025C_1v80

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.00 | -0.00 | 0.002 | 3 | 0.9366 | written |
| met3_w10 | 1 | -0.52 | -0.28 | 0.211 | 7 | 0.9403 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.00 | -0.00 | 0.002 | 3 | 0.9449 | written |
| met4_w10 | 1 | -0.71 | -0.24 | 0.315 | 7 | 0.9436 | written |
| met5_w1p6 | 1 | +0.01 | -0.00 | 0.002 | 3 | 0.9390 | written |
| met5_w2 | 1 | +0.01 | -0.00 | 0.007 | 4 | 0.9397 | written |
| met5_w10 | 2 | +0.19 | -0.01 | 0.089 | 6 | 0.9579 | written |
| met5_w3p2 | 1 | +0.10 | -0.03 | 0.062 | 4 | 0.9425 | written |

### ss_n40C_1v44

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9367 | written |
| met3_w10 | 1 | -0.06 | -0.10 | 0.089 | 6 | 0.9421 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9450 | written |
| met4_w10 | 1 | -0.06 | -0.10 | 0.086 | 6 | 0.9450 | written |
| met5_w1p6 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9391 | written |
| met5_w2 | 1 | +0.00 | -0.00 | 0.001 | 3 | 0.9398 | written |
| met5_w10 | 1 | -0.54 | -0.23 | 0.406 | 7 | 0.9411 | written |
| met5_w3p2 | 1 | +0.02 | -0.00 | 0.016 | 4 | 0.9429 | written |

### ff_100C_1v95

| wire | loops | R error (%) | L error (%) | tuning error (%) | iterations | smallest pivot | model |
|---|---|---|---|---|---|---|---|
| met3_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9587 | written |
| met3_w2 | 1 | +0.00 | -0.00 | 0.001 | 3 | 0.9367 | written |
| met3_w10 | 1 | -0.23 | -0.23 | 0.140 | 6 | 0.9413 | written |
| met4_w0p3 | 1 | +0.00 | -0.00 | 0.000 | 3 | 0.9623 | written |
| met4_w2 | 1 | +0.00 | -0.00 | 0.001 | 3 | 0.9450 | written |
| met4_w10 | 1 | -0.34 | -0.21 | 0.132 | 6 | 0.9444 | written |
| met5_w1p6 | 1 | +0.00 | -0.00 | 0.001 | 3 | 0.9391 | written |
| met5_w2 | 1 | +0.01 | -0.00 | 0.003 | 3 | 0.9398 | written |
| met5_w10 | 1 | -2.15 | -0.33 | 0.952 | 8 | 0.9403 | written |
| met5_w3p2 | 1 | +0.06 | -0.02 | 0.030 | 4 | 0.9427 | written |

## Candidates

0 ladder candidates failed their Cholesky check and 45 loop counts gave no settled, passive fit. Both lists, and the held-out errors of every ladder candidate, are in `work/20261220e/candidates.md`, which stays in the work folder.

## Error histograms

The R and L errors of the chosen ladder, of the exponential peer and of the loop model at every held-out frequency of every wire of a metal, over all corners, in bins of 1 percent, from the runs that chose them (one metre for the ladder, the per-metre netlist for the loop model). A bin holds its lower edge. The peer is reported beside the ladder and is never gated.

#### met3

381 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 0 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 1 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 0 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 0 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 3 | 102 | 0 | 0 |
| -11 to -10 | 0 | 0 | 0 | 142 | 0 | 0 |
| -10 to -9 | 0 | 0 | 0 | 6 | 0 | 0 |
| -9 to -8 | 0 | 0 | 3 | 4 | 0 | 0 |
| -8 to -7 | 0 | 0 | 0 | 127 | 0 | 0 |
| -7 to -6 | 0 | 0 | 3 | 0 | 0 | 0 |
| -6 to -5 | 0 | 0 | 1 | 0 | 0 | 0 |
| -5 to -4 | 0 | 0 | 2 | 0 | 0 | 0 |
| -4 to -3 | 0 | 0 | 3 | 0 | 0 | 0 |
| -3 to -2 | 0 | 0 | 4 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 8 | 0 | 0 | 0 |
| -1 to 0 | 377 | 250 | 353 | 0 | 85 | 332 |
| 0 to 1 | 4 | 131 | 0 | 0 | 296 | 49 |
| 30 and above | 0 | 0 | 0 | 0 | 0 | 0 |

#### met4

381 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 0 | 0 | 0 | 0 |
| -16 to -15 | 0 | 0 | 1 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 0 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 3 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 0 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 0 | 0 | 0 | 0 |
| -11 to -10 | 0 | 0 | 2 | 0 | 0 | 0 |
| -10 to -9 | 0 | 0 | 1 | 234 | 0 | 0 |
| -9 to -8 | 0 | 0 | 1 | 13 | 0 | 0 |
| -8 to -7 | 0 | 0 | 2 | 6 | 0 | 0 |
| -7 to -6 | 0 | 0 | 1 | 128 | 0 | 0 |
| -6 to -5 | 0 | 0 | 2 | 0 | 0 | 0 |
| -5 to -4 | 0 | 0 | 3 | 0 | 0 | 0 |
| -4 to -3 | 0 | 0 | 0 | 0 | 0 | 0 |
| -3 to -2 | 0 | 0 | 5 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 8 | 0 | 0 | 0 |
| -1 to 0 | 375 | 279 | 352 | 0 | 88 | 331 |
| 0 to 1 | 6 | 102 | 0 | 0 | 293 | 50 |
| 30 and above | 0 | 0 | 0 | 0 | 0 | 0 |

#### met5

508 held-out points.

| error (%) | ladder R | ladder L | peer R | peer L | loops R | loops L |
|---|---|---|---|---|---|---|
| below -30 | 0 | 0 | 0 | 0 | 0 | 0 |
| -28 to -27 | 0 | 0 | 1 | 0 | 0 | 0 |
| -27 to -26 | 0 | 0 | 0 | 0 | 0 | 0 |
| -26 to -25 | 0 | 0 | 0 | 0 | 0 | 0 |
| -25 to -24 | 0 | 0 | 0 | 0 | 0 | 0 |
| -24 to -23 | 0 | 0 | 3 | 0 | 0 | 0 |
| -23 to -22 | 0 | 0 | 0 | 0 | 0 | 0 |
| -22 to -21 | 0 | 0 | 0 | 0 | 0 | 0 |
| -21 to -20 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -19 | 0 | 0 | 2 | 0 | 0 | 0 |
| -19 to -18 | 0 | 0 | 1 | 0 | 0 | 0 |
| -18 to -17 | 0 | 0 | 0 | 0 | 0 | 0 |
| -17 to -16 | 0 | 0 | 1 | 0 | 0 | 0 |
| -16 to -15 | 0 | 0 | 2 | 0 | 0 | 0 |
| -15 to -14 | 0 | 0 | 0 | 0 | 0 | 0 |
| -14 to -13 | 0 | 0 | 0 | 0 | 0 | 0 |
| -13 to -12 | 0 | 0 | 3 | 0 | 0 | 0 |
| -12 to -11 | 0 | 0 | 1 | 0 | 0 | 0 |
| -11 to -10 | 0 | 0 | 0 | 99 | 0 | 0 |
| -10 to -9 | 0 | 0 | 3 | 243 | 0 | 0 |
| -9 to -8 | 0 | 0 | 3 | 156 | 0 | 0 |
| -8 to -7 | 0 | 0 | 1 | 6 | 0 | 0 |
| -7 to -6 | 0 | 0 | 2 | 4 | 0 | 0 |
| -6 to -5 | 0 | 0 | 5 | 0 | 0 | 0 |
| -5 to -4 | 0 | 0 | 3 | 0 | 0 | 0 |
| -4 to -3 | 0 | 0 | 9 | 0 | 0 | 0 |
| -3 to -2 | 0 | 0 | 12 | 0 | 1 | 0 |
| -2 to -1 | 2 | 0 | 18 | 0 | 1 | 0 |
| -1 to 0 | 499 | 447 | 438 | 0 | 126 | 437 |
| 0 to 1 | 7 | 61 | 0 | 0 | 380 | 71 |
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
| met3_w0p3 | 154.07 | 71.29 | 85.69 | 1.0693 | 293.8 | 3 | 6 | 11 | 18 |
| met3_w2 | 23.65 | 51.22 | 106.72 | 0.7974 | 394.0 | 2 | 4 | 8 | 13 |
| met3_w10 | 5.38 | 23.96 | 205.71 | 0.7433 | 422.7 | 2 | 4 | 8 | 12 |
| met4_w0p3 | 154.07 | 78.51 | 75.88 | 1.0277 | 305.7 | 3 | 5 | 10 | 17 |
| met4_w2 | 23.65 | 58.36 | 90.18 | 0.7783 | 403.7 | 2 | 4 | 8 | 13 |
| met4_w10 | 5.50 | 29.64 | 157.51 | 0.7220 | 435.1 | 2 | 4 | 7 | 12 |
| met5_w1p6 | 18.47 | 64.83 | 87.82 | 0.8017 | 391.8 | 2 | 4 | 8 | 13 |
| met5_w2 | 15.07 | 61.87 | 90.34 | 0.7924 | 396.5 | 2 | 4 | 8 | 13 |
| met5_w10 | 3.91 | 34.13 | 140.91 | 0.7309 | 429.8 | 2 | 4 | 7 | 12 |
| met5_w3p2 | 10.10 | 54.64 | 97.93 | 0.7729 | 406.4 | 2 | 4 | 8 | 13 |

### ss_n40C_1v44

| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) | 0.75 mm | 1.5 mm | 3 mm | 5 mm |
|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | 118.55 | 33.18 | 85.69 | 0.5874 | 534.8 | 2 | 3 | 6 | 10 |
| met3_w2 | 17.94 | 23.87 | 106.72 | 0.3843 | 817.4 | 1 | 2 | 4 | 7 |
| met3_w10 | 3.88 | 11.29 | 205.71 | 0.3508 | 895.6 | 1 | 2 | 4 | 6 |
| met4_w0p3 | 118.55 | 36.54 | 75.88 | 0.5603 | 560.7 | 2 | 3 | 6 | 9 |
| met4_w2 | 17.94 | 27.19 | 90.18 | 0.3726 | 843.1 | 1 | 2 | 4 | 6 |
| met4_w10 | 3.94 | 13.96 | 157.51 | 0.3399 | 924.4 | 1 | 2 | 4 | 6 |
| met5_w1p6 | 13.81 | 30.20 | 87.82 | 0.3788 | 829.4 | 1 | 2 | 4 | 7 |
| met5_w2 | 11.14 | 28.85 | 90.34 | 0.3730 | 842.3 | 1 | 2 | 4 | 6 |
| met5_w10 | 2.68 | 16.07 | 140.91 | 0.3428 | 916.5 | 1 | 2 | 4 | 6 |
| met5_w3p2 | 7.20 | 25.58 | 97.93 | 0.3627 | 866.1 | 1 | 2 | 4 | 6 |

### ff_100C_1v95

| wire | R at f_top (Ω/mm) | ωL at f_top (Ω/mm) | C (fF/mm) | β (rad/mm) | longest section (µm) | 0.75 mm | 1.5 mm | 3 mm | 5 mm |
|---|---|---|---|---|---|---|---|---|---|
| met3_w0p3 | 193.70 | 74.35 | 85.69 | 1.1808 | 266.1 | 3 | 6 | 12 | 19 |
| met3_w2 | 29.53 | 53.45 | 106.72 | 0.8400 | 374.0 | 3 | 5 | 9 | 14 |
| met3_w10 | 6.58 | 25.10 | 205.71 | 0.7786 | 403.5 | 2 | 4 | 8 | 13 |
| met4_w0p3 | 193.70 | 81.88 | 75.88 | 1.1313 | 277.7 | 3 | 6 | 11 | 19 |
| met4_w2 | 29.52 | 60.90 | 90.18 | 0.8182 | 384.0 | 2 | 4 | 8 | 14 |
| met4_w10 | 6.72 | 31.05 | 157.51 | 0.7558 | 415.7 | 2 | 4 | 8 | 13 |
| met5_w1p6 | 23.08 | 67.65 | 87.82 | 0.8398 | 374.1 | 3 | 5 | 9 | 14 |
| met5_w2 | 18.72 | 64.58 | 90.34 | 0.8292 | 378.9 | 2 | 4 | 8 | 14 |
| met5_w10 | 4.72 | 35.76 | 140.91 | 0.7644 | 411.0 | 2 | 4 | 8 | 13 |
| met5_w3p2 | 12.35 | 57.14 | 97.93 | 0.8084 | 388.6 | 2 | 4 | 8 | 13 |

## Run times

Seconds of each stage and bench, single-thread.

| corner | stage or bench | seconds |
|---|---|---|
| none | slab bench | 5.7 |
| none | loops bench | 0.2 |
| tt_025C_1v80 | tech bench | 0.4 |
| tt_025C_1v80 | ladder bench | 736.7 |
| tt_025C_1v80 | ladder bench, driver edges | 12.6 |
| tt_025C_1v80 | ladder bench, met3_w0p3 reference | 8.4 |
| tt_025C_1v80 | ladder bench, met3_w0p3 refinement | 95.1 |
| tt_025C_1v80 | ladder bench, met3_w0p3 candidate tuning | 6.2 |
| tt_025C_1v80 | ladder bench, met3_w2 reference | 3.4 |
| tt_025C_1v80 | ladder bench, met3_w2 refinement | 44.6 |
| tt_025C_1v80 | ladder bench, met3_w2 candidate tuning | 6.4 |
| tt_025C_1v80 | ladder bench, met3_w10 reference | 5.7 |
| tt_025C_1v80 | ladder bench, met3_w10 refinement | 66.2 |
| tt_025C_1v80 | ladder bench, met3_w10 candidate tuning | 7.5 |
| tt_025C_1v80 | ladder bench, met4_w0p3 reference | 5.0 |
| tt_025C_1v80 | ladder bench, met4_w0p3 refinement | 77.8 |
| tt_025C_1v80 | ladder bench, met4_w0p3 candidate tuning | 5.6 |
| tt_025C_1v80 | ladder bench, met4_w2 reference | 3.4 |
| tt_025C_1v80 | ladder bench, met4_w2 refinement | 42.8 |
| tt_025C_1v80 | ladder bench, met4_w2 candidate tuning | 6.3 |
| tt_025C_1v80 | ladder bench, met4_w10 reference | 5.5 |
| tt_025C_1v80 | ladder bench, met4_w10 refinement | 61.3 |
| tt_025C_1v80 | ladder bench, met4_w10 candidate tuning | 7.4 |
| tt_025C_1v80 | ladder bench, met5_w1p6 reference | 5.8 |
| tt_025C_1v80 | ladder bench, met5_w1p6 refinement | 77.2 |
| tt_025C_1v80 | ladder bench, met5_w1p6 candidate tuning | 5.5 |
| tt_025C_1v80 | ladder bench, met5_w2 reference | 3.2 |
| tt_025C_1v80 | ladder bench, met5_w2 refinement | 38.0 |
| tt_025C_1v80 | ladder bench, met5_w2 candidate tuning | 7.3 |
| tt_025C_1v80 | ladder bench, met5_w10 reference | 3.5 |
| tt_025C_1v80 | ladder bench, met5_w10 refinement | 62.7 |
| tt_025C_1v80 | ladder bench, met5_w10 candidate tuning | 7.1 |
| tt_025C_1v80 | ladder bench, met5_w3p2 reference | 4.2 |
| tt_025C_1v80 | ladder bench, met5_w3p2 refinement | 42.4 |
| tt_025C_1v80 | ladder bench, met5_w3p2 candidate tuning | 6.9 |
| tt_025C_1v80 | wirefit bench | 10.8 |
| ss_n40C_1v44 | tech bench | 0.4 |
| ss_n40C_1v44 | ladder bench | 700.1 |
| ss_n40C_1v44 | ladder bench, driver edges | 11.9 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 reference | 6.9 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 refinement | 87.3 |
| ss_n40C_1v44 | ladder bench, met3_w0p3 candidate tuning | 7.0 |
| ss_n40C_1v44 | ladder bench, met3_w2 reference | 3.5 |
| ss_n40C_1v44 | ladder bench, met3_w2 refinement | 45.2 |
| ss_n40C_1v44 | ladder bench, met3_w2 candidate tuning | 6.1 |
| ss_n40C_1v44 | ladder bench, met3_w10 reference | 5.5 |
| ss_n40C_1v44 | ladder bench, met3_w10 refinement | 63.1 |
| ss_n40C_1v44 | ladder bench, met3_w10 candidate tuning | 8.2 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 reference | 4.7 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 refinement | 71.7 |
| ss_n40C_1v44 | ladder bench, met4_w0p3 candidate tuning | 5.6 |
| ss_n40C_1v44 | ladder bench, met4_w2 reference | 3.6 |
| ss_n40C_1v44 | ladder bench, met4_w2 refinement | 43.0 |
| ss_n40C_1v44 | ladder bench, met4_w2 candidate tuning | 6.9 |
| ss_n40C_1v44 | ladder bench, met4_w10 reference | 5.6 |
| ss_n40C_1v44 | ladder bench, met4_w10 refinement | 57.8 |
| ss_n40C_1v44 | ladder bench, met4_w10 candidate tuning | 7.4 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 reference | 5.9 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 refinement | 71.7 |
| ss_n40C_1v44 | ladder bench, met5_w1p6 candidate tuning | 4.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 reference | 3.1 |
| ss_n40C_1v44 | ladder bench, met5_w2 refinement | 36.8 |
| ss_n40C_1v44 | ladder bench, met5_w2 candidate tuning | 6.6 |
| ss_n40C_1v44 | ladder bench, met5_w10 reference | 2.8 |
| ss_n40C_1v44 | ladder bench, met5_w10 refinement | 59.4 |
| ss_n40C_1v44 | ladder bench, met5_w10 candidate tuning | 6.7 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 reference | 4.3 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 refinement | 38.6 |
| ss_n40C_1v44 | ladder bench, met5_w3p2 candidate tuning | 6.6 |
| ss_n40C_1v44 | wirefit bench | 12.3 |
| ff_100C_1v95 | tech bench | 0.4 |
| ff_100C_1v95 | ladder bench | 738.5 |
| ff_100C_1v95 | ladder bench, driver edges | 10.7 |
| ff_100C_1v95 | ladder bench, met3_w0p3 reference | 6.5 |
| ff_100C_1v95 | ladder bench, met3_w0p3 refinement | 97.1 |
| ff_100C_1v95 | ladder bench, met3_w0p3 candidate tuning | 6.4 |
| ff_100C_1v95 | ladder bench, met3_w2 reference | 3.5 |
| ff_100C_1v95 | ladder bench, met3_w2 refinement | 47.9 |
| ff_100C_1v95 | ladder bench, met3_w2 candidate tuning | 6.1 |
| ff_100C_1v95 | ladder bench, met3_w10 reference | 5.5 |
| ff_100C_1v95 | ladder bench, met3_w10 refinement | 68.1 |
| ff_100C_1v95 | ladder bench, met3_w10 candidate tuning | 8.2 |
| ff_100C_1v95 | ladder bench, met4_w0p3 reference | 4.4 |
| ff_100C_1v95 | ladder bench, met4_w0p3 refinement | 77.4 |
| ff_100C_1v95 | ladder bench, met4_w0p3 candidate tuning | 6.3 |
| ff_100C_1v95 | ladder bench, met4_w2 reference | 3.0 |
| ff_100C_1v95 | ladder bench, met4_w2 refinement | 40.4 |
| ff_100C_1v95 | ladder bench, met4_w2 candidate tuning | 6.4 |
| ff_100C_1v95 | ladder bench, met4_w10 reference | 5.7 |
| ff_100C_1v95 | ladder bench, met4_w10 refinement | 61.2 |
| ff_100C_1v95 | ladder bench, met4_w10 candidate tuning | 7.2 |
| ff_100C_1v95 | ladder bench, met5_w1p6 reference | 5.3 |
| ff_100C_1v95 | ladder bench, met5_w1p6 refinement | 74.5 |
| ff_100C_1v95 | ladder bench, met5_w1p6 candidate tuning | 6.7 |
| ff_100C_1v95 | ladder bench, met5_w2 reference | 2.9 |
| ff_100C_1v95 | ladder bench, met5_w2 refinement | 39.6 |
| ff_100C_1v95 | ladder bench, met5_w2 candidate tuning | 6.3 |
| ff_100C_1v95 | ladder bench, met5_w10 reference | 3.0 |
| ff_100C_1v95 | ladder bench, met5_w10 refinement | 62.3 |
| ff_100C_1v95 | ladder bench, met5_w10 candidate tuning | 7.3 |
| ff_100C_1v95 | ladder bench, met5_w3p2 reference | 4.6 |
| ff_100C_1v95 | ladder bench, met5_w3p2 refinement | 45.3 |
| ff_100C_1v95 | ladder bench, met5_w3p2 candidate tuning | 7.0 |
| ff_100C_1v95 | wirefit bench | 12.3 |
| all | benches, total | 2217.8 |
| all | run, wall time | 757.4 |
