# busladder reference manual

## Design

busladder reduces the series impedance of a long sky130 wire on met3, met4 or met5 to a small RLK ladder that a transient simulator runs quickly, and holds that ladder to a filament reference over the band that the drivers excite. The flow runs in one direction. The technology reader builds a metal table from the kit, the driver edges fix the top frequency, the filament reference gives R(f) and L(f) per unit length, and the ladder is tuned on one set of frequencies and accepted on another.

| stage | package | reads | gives |
|---|---|---|---|
| technology | `tech` | Magic technology file, technology LEF, the corner header's resistor models | metal table |
| driver edge | `cells` | extracted cell netlists, kit Liberty, corner header | 10 to 90 percent edges, f_top |
| band | `band` | f_top | tuning and held-out frequency sets |
| filament reference | `filament` | cross-section, metal table, band | R(f) and L(f) per metre |
| reduced ladder | `ladder` | cross-section, metal table, f_top | ladder subcircuit |
| study and benches | `study`, `bench`, `report` | all of the above | sign-off figures, models, report |

The base packages are `tech`, `inductance` (closed forms), `matrix` (Cholesky), `ngspice` (runs and result files) and `knet` (the one writer of every R, L and K netlist).

## Technology data

All metal properties are read from the kit at run time. Heights, thicknesses and the nominal sheet resistance come from the `extract` section of Magic's technology file, in the `ngspice()` style selected by name. tc1, tc2, the reference temperature and the corner ratio of the sheet resistance come from the resistor models that the corner header includes. Area and edge capacitance and the cross-check values come from the technology LEF.

The sheet resistance at a corner is R_s(T) = R_s,nom · (rs_corner / rs_nom) · (1 + tc1 ΔT + tc2 ΔT²), with ΔT from the models' reference temperature of 30 °C. The conductivity is σ = 1 / (R_s(T) · t). The signoff headers include the nominal resistor parameters at all three corners, so the corner ratio is 1 and the corners differ by temperature alone.

The LEF thickness differs from Magic's by 5.6 percent on met3 and met4 and by 5.0 percent on met5. Magic's thickness is used, and the difference is reported by the tech bench without a limit.

## Band

f_top is 0.5 divided by the fastest 10 to 90 percent output edge of the drivers that drive the wire, each loaded by a clkbuf_4 input of its own library plus 2 fF and driven by the smallest input transition of its library's tables. The tuning set holds the points of a grid of 10 points per decade from 1 MHz to just below f_top. The held-out set holds the geometric midpoints between them and f_top itself. ngspice runs both sets in one sweep of 20 points per decade, or the held-out set alone in a sweep of 10 points per decade over the midpoints, with f_top as a point of its own.

## Filament reference

The reference follows Section II of the coupled-interconnect paper. The cross-section is cut into rectangular filaments graded toward its four faces. Cells start at the smallest size at a face and grow by 1.3 a cell up to twice that size. A remainder smaller than the first cell joins the last cell, or the two are split evenly where together they would pass twice the first size. The mesh is kept only where no cell is more than twice as wide as tall or the reverse. The mesh is folded about the centre line, so that each branch carries a filament and its mirror image, with half the resistance and the mean of its direct and mirrored loop inductances.

Loop inductances are taken over an ideal ground plane at the substrate surface through image filaments. A partial inductance is that of two parallel conductors with the geometric mean distance of the pair, at a length of 10⁴ times the largest cross-section dimension, and the loop value per metre is the partial inductance less that to the image, divided by the length. A pair nearer than three cell sizes uses the exact geometric mean distance of two rectangles, and a pair further apart the centre distance. The closed form for rectangles cancels terms of the fourth power of the distance, so beyond 30 cell sizes it gives way to its expansion to second order.

The finest mesh is chosen whose branches stay at or under 128 and whose refinement by 1.5 stays at or under 288. Each loop inductance matrix must pass a Cholesky factorisation before its netlist is written, and the warning "is not positive definite" in an ngspice log fails the run. The reference is accepted when refinement changes R and L by less than 1 percent at every held-out frequency.

## Reduced ladder

The ladder has the thin-conductor form of Section IV-B of the PEEC skin-effect paper. The width is cut into 2m cells and the thickness into N layers. The first cell at each edge and the first layer at each face are δ(f_top) / 2, and further cells and layers grow by the factor κ of the finite geometric series, κ ≥ 1. Where n · d1 ≥ t / 2 the layers are equal. On met3 to met5 this holds at every corner.

| element | value per metre, folded cell j |
|---|---|
| top and bottom sheet | loop inductance of zero-thickness strips over their images, coupled to every other sheet |
| layer resistance, layer node k to `out` | 1 / (σ · 2 w_j · d_k) |
| ladder inductance, layer node k to k + 1 | μ0 (d_k + d_k+1) / (4 w_j) |

The top sheet runs from `in` to the top layer node and the bottom sheet to the bottom layer node. All values are multiplied by the subcircuit parameter `length` in metres.

Tuning runs all 25 candidates (m from 2 to 6, N from 4 to 12) in one ngspice run and picks the candidate with the smallest worst R or L error over the tuning set. A candidate whose sheet matrix fails the Cholesky check drops out. The chosen ladder is accepted when its R and L errors over the held-out set are within 5 percent. An accepted ladder is written to `models/<corner>/<wire>.sp`. A missed one is not written, and it must stand in `signoff/pending` as `miss:<wire>`.

Wire names spell the width in microns with `p` for the decimal point (`met5_w3p2`), because ngspice reads a dot in a subcircuit name as a hierarchy separator.

## Commands

| command | does |
|---|---|
| `bin/busladder run ?--jobs N? ?--name RUN?` | the tech and ladder benches of every corner, one worker a corner, and the report |
| `bin/busladder bench tech\|ladder ?--corner NAME? ?--dir FOLDER?` | one bench, which under signoff takes its corner and folder from signoff's environment |
| `bin/busladder corner NAME --dir FOLDER` | one worker of `run` |
| `bin/busladder pending-check` | fails when `signoff/pending` holds a gating spec row open |

## Sign-off benches

Each bench prints `name = value` lines. The figures named by spec rows are the worst over the sample.

| bench | figure | meaning |
|---|---|---|
| tech | `rs_vs_lef_pct` | worst R_s against the LEF's RPERSQ over met3 to met5 |
| tech | `rdc_err_pct` | worst DC resistance (ngspice AC at 1 Hz) of every candidate ladder of every sample wire against R_s / w |
| ladder | `r_err_pct`, `l_err_pct` | worst held-out R and L error of the written ladders |
| ladder | `mesh_change_pct` | worst change of any sample wire's reference on refinement |
| ladder | `unlisted_misses` | sample wires that miss the bound and have no `miss:` row of their own |
| ladder | `WIRE_r_err_pct`, `WIRE_l_err_pct`, `WIRE_written` | each sample wire, written or not |

The sample is met4 2 µm, met5 3.2 µm, met5 10 µm and met3 0.3 µm, each at its Magic height. Besides the locked rows, the project's configuration holds `unlisted_misses` to 0 by the row `ladder_sample_listed`, so a sample wire is either written and measured by the accuracy rows or listed by name with its error.

## Faults

| fault | patch | caught by |
|---|---|---|
| conductivity off by 1000 | the reader's milliohm to ohm conversion is dropped | tech bench, `tech_sheet_resistance` |

## Differences from the architecture

The architecture was followed except where a measurement contradicted it. Each difference below names the run that showed it.

| subject | architecture | as built | reason |
|---|---|---|---|
| f_top at tt_025C_1v80 | about 16 GHz from a 31 ps edge of hd buf_8 | 17.62 GHz | 31 ps is the rise of hd buf_8 (30.87 ps). Its fall is 28.38 ps, and the fastest edge sets f_top (run 20261219). |
| LEF thickness check | a cross-check beside RPERSQ | reported, not held to a limit | Magic and the LEF differ by 5.6 percent in thickness on met3 and met4 and by 5.0 percent on met5, while R_s agrees within 1.8 percent (tech bench). |
| corner ratio of R_s | rs_corner over rs_nom per corner | 1 at every corner | The corner headers include the nominal resistor parameters at tt, ss and ff alike, so the corners differ by temperature alone. |
| CI sample | met4 2 µm, met5 3.2 µm, met5 10 µm | met3 0.3 µm added | Without it no met3 ladder is measured by the ladder rows. It misses and stands as `miss:met3_w0p3`. |

## Known limits

The figures below are from the report `reports/20261219`, made by `bin/busladder run` on the built-in sample.

The sheets sit on the real top and bottom faces while the layer ladder spans the thickness between them. The flux between the two faces is therefore counted by the sheet matrix and again by the ladder for any current that moves between the top and the bottom sheet, and the ladder resists the crowding of current toward the ground plane. The held-out R error of the wide wire is low and grows with N, as that predicts: met5 10 µm at tt_025C_1v80 with m = 3 reads −4.71 percent at N = 4 and −6.43 percent at N = 12. Tuning picks N = 4, and the chosen ladders meet the bound on every written wire, so the form is kept as planned.

met3 0.3 µm reads L 19.2 percent high at N = 4 and 37.0 percent high at N = 12, the same at every corner, so the error lies at low frequency. The layer ladder gives a uniform current the internal inductance μ0 t / (12 w) of a wide slab, which assumes a field uniform across the width. A wire a third as wide as it is thick has no such field, so its ladder models the wrong direction of crowding. The wire is not written and stands in the pending list as `miss:met3_w0p3`.

## References

| short name | title | used for |
|---|---|---|
| the PEEC skin-effect paper | A. E. Ruehli, G. Antonini, L. J. Jiang, "Skin-Effect Loss Models for Time- and Frequency-Domain PEEC Solver", Proceedings of the IEEE, vol. 101, no. 2, 2013 | the thin-conductor ladder and its geometric series (Section IV-B, eq. 29) |
| the coupled-interconnect paper | J. Zheng, V. K. Tripathi, A. Weisshaar, "Characterization and Modeling of Multiple Coupled On-Chip Interconnects on Silicon Substrate", IEEE Transactions on Microwave Theory and Techniques, 2001 | the filament reference and the per-unit-length loop inductance (Section II, eqs. 2 to 4) |
