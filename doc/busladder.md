# busladder reference manual

## Design

busladder reduces the series impedance of a long sky130 wire on met3, met4 or met5 to a small RLK ladder that a transient simulator runs quickly, and holds that ladder to a filament reference over the band that the drivers excite. The flow runs in one direction. The technology reader builds a metal table from the kit, the driver edges fix the top frequency, the filament reference gives R(f) and L(f) per unit length, and the ladder is tuned on one set of frequencies and accepted on another. The same reference is fitted by a rational function whose partial fractions are written as passive R, L and K current loops, under the same split of the frequencies.

| stage | package | reads | gives |
|---|---|---|---|
| technology | `tech` | Magic technology file, technology LEF, the corner header's resistor models | metal table |
| device models | `models` | the kit's ngspice model library | model, temperature and supply lines of every transistor deck |
| drivers | `cells`, `liberty`, `drivers` | the kit's layouts extracted with R and C, kit Liberty, device models | delays and transitions against the kit's tables, 10 to 90 percent edges, f_top |
| band | `band` | f_top | tuning and held-out frequency sets |
| filament reference | `filament` | cross-section, metal table, band | R(f) and L(f) per metre |
| reduced ladder | `ladder` | cross-section, metal table, f_top | ladder subcircuit |
| exponential peer | `peer` | cross-section, metal table, band | R(f) and L(f) per metre |
| loop extraction | `levy`, `loops` | reference R(f) and L(f), Table I | passive R, L and K loop subcircuit |
| trunks | `trunk` | driver and receiver netlists, written ladder, metal table, the driver's f_top | far-end delay and slew on the ladder, filament and RC wires |
| timed paths | `spef`, `path` | driver and receiver netlists, the kit's Liberty, written ladder, metal table | SPEF, OpenSTA arrivals against ngspice stage by stage, the receiver's parts, late derate, inductance cost |
| bus reference | `bus` | bus cross-section, metal table, substrate, band | Z(f) of the signals per metre, its mesh checks |
| study and benches | `study`, `bench`, `report` | all of the above | sign-off figures, models, report |

The base packages are `tech`, `models` (the device model lines), `liberty` (the kit's Liberty, its tables and their lookup), `inductance` (closed forms), `matrix` (Cholesky factor and solution, Householder least squares), `ngspice` (runs and result files) and `knet` (the one writer of every R, L and K netlist).

## Technology data

All metal properties are read from the kit at run time. Heights, thicknesses and the nominal sheet resistance come from the `extract` section of Magic's technology file, in the `ngspice()` style selected by name. tc1, tc2, the reference temperature and the corner ratio of the sheet resistance come from the resistor models that the corner header includes. Area and edge capacitance and the cross-check values come from the technology LEF.

The sheet resistance at a corner is R_s(T) = R_s,nom · (rs_corner / rs_nom) · (1 + tc1 ΔT + tc2 ΔT²), with ΔT from the models' reference temperature of 30 °C. The conductivity is σ = 1 / (R_s(T) · t). The signoff headers include the nominal resistor parameters at all three corners, so the corner ratio is 1 and the corners differ by temperature alone.

The LEF thickness differs from Magic's by 5.6 percent on met3 and met4 and by 5.0 percent on met5. Magic's thickness is used, and the difference is reported by the tech bench without a limit. The thickness, height, sheet resistance and conductivity that a run used for each metal at each corner are printed in the Technology table of its report and in the tech bench log `tech.txt`.

## Device models

Every deck that holds a transistor reads the kit's ngspice model library, `libs.tech/ngspice/sky130.lib.spice`, at the section of the corner's process (tt, ss or ff), at the corner's temperature and supply. The kit's tables are reproduced best by its layouts extracted with resistance and capacitance on these models. A model study over the twelve drivers, nine points of each table and the four tables of each arc read median errors of 3.2 to 4.9 percent in each library at each corner with that pairing, and every other pairing missed 10 percent somewhere. The `libs.tech/combined` models read every hd driver 12 to 23 percent fast at ss_n40C_1v44 with capacitance only, and 21 to 24.5 percent slow at ff_100C_1v95 with resistance (shared design review, rows 23 to 28).

signoff's corner header includes the combined models. Under signoff the transistor decks therefore write their own model lines from `SIGNOFF_PROCESS`, `SIGNOFF_TEMP` and `SIGNOFF_VDD` in place of the header's, and the header serves the technology reader alone, which takes the metal data from its resistor models. An unset value, a process that the library has no section for, and a temperature or supply that is not a number stop the deck with a message that names it.

The whole section loads in about 30 s, against well under a second for the files that the drivers need, and every bench that needs f_top pays it at every corner. The `models` package therefore writes only the device files that the cells use, nfet_01v8 and pfet_01v8_hvt, taken from the section's own include list. It keeps the section's parameters, follows its MOSFET file `corners/<process>.spice` one level, and keeps of it the files named after each device (the binned models and their mismatch parameters) and, of the shared file `all.spice`, the scale option, the parameters and the parameter files. A path is never retyped. An edge of hdll buf_8 at tt_025C_1v80 with these lines equals that of the whole section to every printed digit, 42.202 ps (tests/models.test, models-4.1).

ngspice reads `set ngbehavior=hsa` from the `.spiceinit` that busladder writes into every run folder, which is read before the deck. Set in the control section it comes too late. Without it the same hdll edge reads 46.288 ps, 9.7 percent slower (models-4.2).

## Extraction

Each driver and receiver is simulated from the kit's layout extracted with resistance and capacitance. Under signoff each `[[cell]]` takes `parasitics = "rc"` and the netlist is `$SIGNOFF_NETLIST`. Standalone, busladder extracts the layout with Magic into its work folder by signoff's recipe. The hd cells are read from their `.mag` files, and the hdll cells are cut from the library's GDS, since Magic reads every structure of a stream.

| step | Magic |
|---|---|
| capacitance only | `extract no resistance`, `extract do aliases`, `ext2spice cthresh 0` |
| resistor network | `port makeall`, `extresist threshold 0`, `extresist tolerance 1e-6`, `ext2spice extresist on` |

The netlist keeps the transistors and resistors of the resistor network and drops its capacitors. It takes instead the capacitors of the extraction with capacitance only, 7.01 fF on hd buf_8 where the resistance extraction puts 12.07 fF on its own network (shared design review, row 26). Each capacitor between two nets is shared equally among as many pairs of their inner nodes as the smaller net has, and a net without inner nodes takes its device terminals. The netlist is read back, and its capacitors must add up to the extraction's within 10⁻⁶. A dot in a node name becomes a double underscore, since ngspice reads a dot as a hierarchy separator.

Magic numbers the pieces of an hdll cell's network, read from the GDS, differently from one extraction to the next, so the capacitors land on other pieces. Against the extraction of run 20261220k, a second extraction of hdll clkbuf_4, nand2_4, einvp_4 and mux2i_2 moved a cell's median at tt_025C_1v80 by at most 0.033 points (mux2i_2, 2.078 against 2.045 percent, with one session a cell), while the two extractions of each hd cell, read from its `.mag` file, held the same elements.

signoff's netlist spreads the same capacitors over fewer nodes of a reduced network, and the two give the same 10 to 90 percent edges within 2 percent on hd and hdll buf_8 at tt_025C_1v80 and ss_n40C_1v44. The largest difference is −1.91 percent, on the rise of hd buf_8 at tt_025C_1v80 (tests/cells.test, cells-7.4, against signoff's netlist kept in `tests/fixtures/signoff_rc_cells.spice`).

## Drivers

The drivers are clkbuf_4, buf_8, inv_6, nand2_4, mux2i_2 and einvp_4, each in sky130_fd_sc_hd and in sky130_fd_sc_hdll, at the corners that both libraries ship.

| driver | input | output | side inputs |
|---|---|---|---|
| clkbuf_4, buf_8 | A | X | none |
| inv_6 | A | Y | none |
| nand2_4 | A | Y | B high |
| mux2i_2 | A0 | Y | S low, A1 low |
| einvp_4 | A | Z | TE high |

The twin check reads both libraries' Liberty at the corner and their netlists (the hd SPICE netlist and the hdll CDL), and each of the twelve must be present in both with its input, output and side-input pins. A missing one is listed as `twin:CELL/CORNER` and is not measured.

### Kit comparison

Each driver is compared with the arc of its Liberty from the input to the output whose `when` holds at the side-input levels. A `when` that asks for a pin whose level the bench does not set fails, and so does a state under which no arc, or more than one, holds. The arc must be unate, and its sense decides which tables each input edge is held to. The four tables of the arc are cell_rise, cell_fall, rise_transition and fall_transition. A lookup interpolates bilinearly inside a table and extrapolates linearly from its first or last interval outside it.

The points are a 3 × 3 grid at the second, fourth and sixth index of each axis of the cell_rise table and one point off the grid in both axes, at the geometric mean of the third and fourth index of each. Delays are measured from 50 percent of the input to 50 percent of the output. Transitions are the 20 to 80 percent time divided by the library's `slew_derate_from_library`, 1.0 for hd and 0.75 for hdll. The input is a linear ramp whose full swing lasts the table's input transition times the derate over 0.6, so a table slew of 0.1224740 ns is a ramp of 204.12 ps in hd and 153.09 ps in hdll. The load is a capacitor of the table's load index. einvp_4's Z pin carries its own capacitance, and its tables' load index holds it (0.0053944 pF is 0.0005 pF and Z's 0.0048940 pF in hd), so the capacitor is the index less the pin's capacitance, since the extracted netlist already holds the output's own.

Each point holds the input high and then low for the input ramp, twice the table's delay and four full-swing output ramps, which leaves a first-order output well within 1 percent. An output not within 1 percent of its rail when the next edge starts, or one that never crosses its thresholds, is a measured miss of that cell and is listed with its value. It does not stop the bench. One ngspice session a driver pair and corner runs both libraries' cells side by side and steps through the points with `alter`, writing the waveforms of each point. Crossings are read from the waveforms by linear interpolation, and the time step follows a twentieth of the table's output transition, since ngspice takes a breakpoint at each corner of the input ramp.

The error of a delay or transition is (ngspice − table) / |table| in percent, since a slow input into a light load gives a negative delay at ff_100C_1v95. A cell's median is that of the absolute errors of its four tables over the ten points, and each table has its own median. Each table's signed median, the median of the errors with their signs, is reported beside it, so that a table read slow is told apart from one read fast. The two can differ widely. hd buf_8's fall_transition reads slow at light loads and fast at heavy ones, so its median of magnitudes stands well above its signed median. A cell whose median, or the median of any one table, is above 10 percent, or that has an unsettled point, misses at that corner. It is left out of every later study there and must stand in `signoff/pending` as `miss:CELL/CORNER` with the figure that missed. A table matters on its own because a path adds arcs. hd clkbuf_4 reads its median within the bound at ss_n40C_1v44 while its cell_fall misses (shared design review, row 24).

### Physical ramp and output stage

A further point sets hd and hdll side by side in the report on one physical input ramp. The libraries define a transition differently, so one table index would give hdll a ramp 25 percent shorter than hd's and read the same output edge 33 percent longer. The point therefore takes one full-swing ramp of 166.7 ps, 100 ps from 20 to 80 percent, in both libraries, which is an index of 100 ps in hd and 133.3 ps in hdll, into 50 fF. The hd against hdll table gives its 50 percent delays and the output's 20 to 80 percent times without derate, with hdll's table value, that time divided by 0.75, in brackets. The point is compared with the tables too and counts in no median. The trunks take the same ramp. The output stage of a driver is the sum of the widths of the NMOS and of the PMOS on its output net in the extracted netlist.

### Switched-off output

A three-state output is also measured switched off. The bench takes the side-input levels nearest the driver's own under which the Liberty's `three_state` condition holds at both input levels (TE low for einvp_4), ties the input low and then high, and sweeps the output with a source from 0 to the supply and back. The ramp lasts 100 ps and each level is held 4 ns, so that a capacitance behind tens of kilohms charges fully. The charge that the source gives on each edge, over the supply, is the capacitance of that edge. A charge that is not positive on either edge, as from a resistance to a rail, fails the measurement. The least and greatest of the four values stand beside the Liberty's pin capacitance in the drivers table, and all four in the bench log `drivers.txt` and the report.

### Causes

A driver whose median, or the median of any one table, is above 5 percent at a corner is probed in the main job. Each candidate below changes one thing, and the driver is compared again with the same points of the kit's tables in an ngspice session of its own. Every candidate's deck takes the model files of its own devices.

| candidate | change | applies to |
|---|---|---|
| `stage_NET_KIND`, KIND n or p | the transistors of one kind with their gate on one net widened by 1.25, with their junction areas and perimeters | every net that switches, the input and the inner nets |
| `bin_NET_KIND` | the fingers of that group joined in pairs of equal width into one transistor of twice the width, so that the total width stays and the model takes the bin of the wider transistor | groups on the output with at least two fingers of one width |
| `flavour_NET_p` | the group's pfet_01v8_hvt given the standard-threshold pfet_01v8 | groups that hold pfet_01v8_hvt |
| `side_S0_A11` and the like, each pin with its level | the side inputs at another level under which an arc's `when` holds and the Liberty's `function` still follows the input | mux2i_2 (A1 high) |
| `ramp_exponential` | exponential input edges whose 20 to 80 percent time is the table's transition and whose 50 percent crossing is the linear ramp's, each held until it is within 10⁻³ of its rail | every driver |
| `resistance` | every extracted resistor scaled by 0.01 | netlists with resistors |
| `capacitance` | every extracted capacitor removed | netlists with capacitors |

Gates on a supply or a side input are static and are not stepped. A side state that no arc's `when` allows, or one under which the output does not follow the input, fails. A point that does not settle under a candidate is left out of that candidate's medians, and the report counts it. The report gives for each probed driver the signed median of each table under each candidate, beside the cell as compared, and names the run nearest to the kit: the one whose largest signed table median, in magnitude, is least, or none where no candidate does better than the cell as compared. A candidate is a measurement of how a table moves and is not a fix. The causes that the runs point to are given under Known limits.

## Band

f_top is 0.5 divided by the fastest 10 to 90 percent output edge of the drivers that drive the wire, each driven through its own pins and side inputs by the smallest input transition of its library's tables and loaded by a clkbuf_4 input of its own library plus 2 fF. Each edge is held at least 600 ps, or longer where the driver's tables at that transition and load call for it by the rule of the kit comparison, since hdll mux2i_2 rises in 291.8 ps from 10 to 90 percent at tt_025C_1v80 (main job, run 20261220k). An output that is not within 1 percent of its rail when the next edge starts fails the edge. The drivers bench measures the f_top of every driver it compares, each in an ngspice session of its own, and a driver whose edge fails there is a miss of that driver with the reason. The band of a sign-off bench or of a user's wire takes its edges in one session, each driver's circuit loaded, run and removed in turn, and an edge that fails there fails the band. In the main job the band of a corner ends at the fastest f_top of the drivers that passed the kit comparison there. The sign-off benches take the hd and hdll inv_6, the drivers of the CI trunks, whose edges are the fastest of the twelve. The tuning set holds the points of a grid of 10 points per decade from 1 MHz to just below f_top. The held-out set holds the geometric midpoints between them and f_top itself. ngspice runs both sets in one sweep of 20 points per decade, or the held-out set alone in a sweep of 10 points per decade over the midpoints, with f_top as a point of its own.

## Filament reference

The reference follows Section II of the coupled-interconnect paper. The cross-section is cut into rectangular filaments graded toward its four faces. Cells start at the smallest size at a face and grow by 1.3 a cell up to twice that size. A remainder smaller than the first cell joins the last cell, or the two are split evenly where together they would pass twice the first size. The mesh is kept only where no cell is more than twice as wide as tall or the reverse. The mesh is folded about the centre line, so that each branch carries a filament and its mirror image, with half the resistance and the mean of its direct and mirrored loop inductances.

Loop inductances are taken over an ideal ground plane at the substrate surface through image filaments. A partial inductance is that of two parallel conductors with the geometric mean distance of the pair, at a length of 10⁴ times the largest cross-section dimension, and the loop value per metre is the partial inductance less that to the image, divided by the length. A pair whose centre distance is less than three times the largest side of either rectangle uses the exact geometric mean distance of two rectangles, and a pair further apart the centre distance. The largest side matters for the flat cells of the ladder, which reach 44 to 1. Measured against the shorter side, the same rule makes most ladder candidates indefinite. The closed form for rectangles cancels terms of the fourth power of the distance, so beyond 30 times the largest side it gives way to its expansion to second order. The same cancellation spoils a near pair of very unequal bars. The closed form keeps about 10⁻¹⁶ times L⁴ / (w1 h1 w2 h2) of its value, with L the largest corner span of the pair, and that loss is 3.4 × 10¹² for a 1 µm square beside a 15 mm bar, whose log GMD then reads 2 × 10⁻⁴ off (tests/inductance.test). That is more than the differences between the layers of the slab, whose matrix failed its Cholesky check before the rule below was added. Where the loss exceeds 10⁹ the longer bar is halved along its longest side, and the log GMD is the mean over the halves, each taken again by the same rule. A pair still past the limit after 100000 halvings stops the run. No candidate of met3 0.3 µm, met5 1.6 µm or met5 10 µm at top frequencies of 8 and 18 GHz is halved (tests/passivity.test), so in practice only the slab is.

The finest mesh is chosen whose branches stay at or under 128 and whose refinement by 1.5 stays at or under 288. Each loop inductance matrix must pass a Cholesky factorisation before its netlist is written, and the warning "is not positive definite" in an ngspice log fails the run. The reference is accepted when refinement changes R and L by less than 1 percent at every held-out frequency.

The accepted mesh must also hold at least two layers in each half of the thickness, and its refinement more layers than it. On a very wide wire the branch caps leave one layer a half in both meshes, and the refinement check then passes while the reference reads R several percent low (6.5 percent on met5 100 µm in the design review). A wire whose accepted mesh breaks the rule stops before its reference is solved, whether it is a sample wire or a user's. The rule sets the largest width of each metal, which is found by bisection in whole nanometres upward from the minimum width. It is 25.997 µm for met3 and met4 and 38.765 µm for met5 (tests/wire.test, wire-3.3).

## Reduced ladder

The ladder is the layered form of the skin-effect macromodel of Section IV-B of the PEEC skin-effect paper. The width is cut into 2m cells and the thickness into N layers. The first cell at each edge and the first layer at each face are δ(f_top) / 2, and further cells and layers grow toward the middle by the factor κ of the finite geometric series of eq. 29, κ ≥ 1. Where n · d1 ≥ t / 2 the sizes are equal. On met3 to met5 the layers are equal at every corner, while the width cells of the wide wires are graded.

Each layer of each width cell is one branch, a resistor from `in` to an inner node and an inductor from there to `out`. The ladder is folded about the centre line like the reference, so a branch carries a cell and its mirror image and the ladder has m · N branches.

| element | value per metre, folded branch of cell j and layer k |
|---|---|
| resistor | 1 / (σ · 2 w_j · d_k) |
| inductor and couplings | loop inductance matrix of the rectangles over the ground image, from the closed forms of the reference |

The branches are non-overlapping rectangles with exact near mutuals, so the matrix is positive definite. The Cholesky check still runs on every candidate. A candidate that fails it is dropped from the tuning deck and listed in the bench log and the report, so that it cannot fail the ngspice run that the other candidates share. Any other error stops the wire. The subcircuit has the ports `in`, `out` and `gnd`, and all values are multiplied by the parameter `length` in metres.

Tuning runs all 25 candidates (m from 2 to 6, N from 4 to 12, even) in one ngspice run. It picks the candidate with the fewest branches whose worst R and L error over the tuning set is at most 1 percent, the smaller tuning error among equal branch counts. Where no candidate is within 1 percent, the candidate with the smallest tuning error is taken. Fewer branches are preferred because a trunk runs one ladder a section. The chosen ladder is accepted when its R and L errors over the held-out set are within 5 percent. An accepted ladder is written to `models/<corner>/<wire>.sp` as a subcircuit named after the wire. A missed one is not written, and it must stand in `signoff/pending` as `miss:<wire>`.

Wire names spell the width in microns with `p` for the decimal point (`met5_w3p2`), because ngspice reads a dot in a subcircuit name as a hierarchy separator.

## Slab bench

The layers of a sky130 wire are equal at f_top, so the graded series of eq. 29 across the thickness is exercised by the slab bench alone. The slab is a plane 30 µm thick, the thickness of the seven-layer example of Section IV-B of the PEEC skin-effect paper, 1000 times wider than thick (30 mm) and 1 µm over the ground plane, at the conductivity of met5 at the typical corner. Its top frequency is the one where δ is a twentieth of the thickness. The ladder's own builder makes it with m = 2 and N = 12, so the first layer is 0.75 µm and the layers grow by about 1.48 toward the middle.

ngspice solves the slab ladder over the band from 1 MHz to that top frequency, and it is compared at the held-out frequencies with the exact one-sided slab.

| quantity | per metre |
|---|---|
| exact slab impedance | jωμ0 h / w + (k / (σ w)) coth(k t), k = (1 + j) / δ |
| coth((1 + j) a), a = t / δ | (sinh 2a − j sin 2a) / (cosh 2a − cos 2a) |

The exact form leaves out the edges, which lower the inductance of a uniform current by about 0.4 percent at this width, as the slab bench reads at 1 MHz (its log, `slab.txt`). A narrower plane reads further off, 3.2 percent low in R at 3 mm (row 16 of the review table). The configuration holds the worst R and L errors to 5 percent in the rows `slab_resistance` and `slab_inductance`. The bench has no corner, since no driver or corner of the specification bears on the plane.

## Exponential peer

The peer is the 1-D exponential model of Section III of the PEEC skin-effect paper. The current is taken to decay from every face with the skin depth δ(f), so the conducting area is the cross-section less a core that is 2δ narrower and 2δ thinner, and the core is empty once 2δ spans the width or the thickness.

| quantity | per metre |
|---|---|
| R_exp(f) | 1 / (σ (w t − max(w − 2δ, 0) · max(t − 2δ, 0))) |
| L_exp(f) | L_ext + (R_exp(f) − R_dc) / ω |
| L_ext | 1 / Σ_ij (M⁻¹)_ij over the outer cells of the reference mesh |

L_ext is the wire as a perfect conductor. The cells of the reference mesh that lie on the bottom, top and outer side faces are put in parallel at one voltage, so the current takes its least-energy share of them, and the matrix M of their folded loop inductances is solved through its Cholesky factor. The result holds to within the depth of one cell. Below the frequency where 2δ reaches the smaller of w and t, the peer is its DC resistance and L_ext, without the internal inductance of a uniform current.

The peer is computed for every sample wire at every corner and compared with the reference at the held-out frequencies. Its worst errors stand beside the ladder's in the bench log and the report, and the ladder bench prints them as `exp_r_err_pct` and `exp_l_err_pct`. The locked row `peer_resistance` is a stretch row, printed and never gated.

## Loop extraction

A loop model follows Section III of the coupled-interconnect paper. Each conductor is a series resistance R0 and inductance L0. Each effective current loop i is a resistance R_s,i in series with an inductance L_s,i, closed on the ground port, and coupled to conductor a by the mutual inductance M_a,i. The loops are not coupled to each other. With the other conductors open, the self impedance of conductor a has the form of eq. 9 and the mutual impedance of conductors a and b that of eq. 10.

| quantity | form |
|---|---|
| self impedance | z_aa(s) = R0 + s L0 − s² Σ M_a,i² / (R_s,i + s L_s,i) |
| mutual impedance | z_ab(s) = s M_ab − s² Σ M_a,i M_b,i / (R_s,i + s L_s,i) |
| fitted function (eq. 12) | (A_0 + A_1 s + … + A_n+1 s^(n+1)) / (1 + B_1 s + … + B_n s^n), s normalised to 1 GHz |
| expansion | q_1 s + q_0 + Σ k_i / (s − p_i) |
| loop residue | r_i = −k_i / p_i² |
| conductor | R0 = A_0, L0 = q_1 + Σ r_i |
| loop | R_s,i = −p_i L_s,i, M_a,i = sqrt(r_i L_s,i) |

The `levy` package fits eq. 12 to z(s) itself, with R0 and L0 among the unknowns. Levy's linearised residual N(s) − z D(s) is divided by |z| and by the last iteration's |D(s)|, so that each Sanathanan–Koerner iteration minimises the relative error of z. The first iteration takes D = 1. The iterations stop when no pole moves by more than 10⁻⁹ of its size, and a fit that has not settled after 50 iterations fails. The least-squares problem is solved by a Householder QR in `matrix`, with every column scaled to unit length, because the powers of s span many decades over the band. The poles are the roots of D, found by Weierstrass iteration (at most 500 steps) and one Newton step. A complex or unstable pole fails the fit, since no loop has it.

Where several conductors share the loops, their self impedances and the mutual impedance of every pair are fitted together with one denominator, so every impedance has the same poles. The mutuals of conductor 1 to the loops are taken as positive. The size of each other conductor's mutual comes from its own self impedance, and its sign from the residue of its mutual impedance with conductor 1. The mutual inductance M_ab is the L0 of the mutual impedance of a and b. The residues of the mutual impedances are not otherwise used. Their largest departure from M_a,i M_b,i / L_s,i, over that product, is kept with the model as its mismatch and printed in the loops bench log.

### Passivity

Each R and L must be positive, and the whole inductance matrix, conductors first and loops after them, must pass a Cholesky factorisation in Tcl. The smallest pivot over the largest diagonal entry is reported with the model. A model that fails is not written, and the reason names the failing pivot. The refitted Table I model is compared and never written, so its pivot is printed as a figure even where it is not positive.

The K writer of `knet` writes every loop netlist, as it writes the ladders and the filament references. It writes a K line for each non-zero mutual only, so the loops are coupled to the conductors and not to each other. ngspice prints a note on that incomplete set of couplings, which is not an error. It prints the line "is not positive definite" when the matrix of an incomplete set is indefinite, and that line fails every ngspice run of busladder but one. The Table I run of the loops bench counts such lines instead and prints the count as `indefinite_lines`, which the row `table1_netlist_definite` holds to 0. The run then goes on, so a netlist written with a wrong coupling shows in the recovered parameters and their pivot as well.

### Table I

The test case is Table I of the coupled-interconnect paper, two conductors and three loops with L_s = 10 nH/cm. Its values are kept in `tests/fixtures/table1.txt`, which the script `tests/fixtures/table1.tcl` writes from the text of the paper. The scanned text reads the mutual of conductor 1 to loop 1 as "4 806 nH/cm" with the decimal point lost, and the script writes it as 4.806 nH/cm and says so in the file.

The loops bench converts the table to SI units per metre, checks its passivity, writes its netlist and solves it with the deck `decks/coupled_impedance.sp`. The deck drives each conductor in turn with a 1 A AC current while the other is open, and gives z11, z21, z12 and z22 in one run, from 1 MHz to 100 GHz with 15 printed digits. The refit takes z11, z22 and z12 on the tuning set of a band whose top is 100 GHz (10 points a decade), with three poles and the table's L_s. The held-out set serves only the check of the refitted self impedances against the solution. Its loops are numbered by falling R_s, as in the table, and each of the 14 recovered parameters is compared with the table. The L_s are chosen and not recovered.

### Wire loop models

A wire's loop model has one conductor. It is fitted to the filament reference on the tuning set with 1, 2, 3 and 4 loops. L_s is chosen equal to the fitted L0, so each coupling coefficient is sqrt(r_i / L0). A loop count whose fit does not settle or is not passive is dropped and listed. The choice is the ladder's rule: the fewest loops whose worst R or L error on the tuning set is within 1 percent, or the least error where none is. The netlist that will be written is solved by ngspice at the held-out frequencies and compared with the reference. Within 5 percent it is written as `models/<corner>/<wire>.loops.sp`, beside the ladder, as the subcircuit `<wire>_loops` with the ports `in`, `out` and `gnd` and the length parameter of the ladder.

## Written models

The main job writes each accepted model of a wire into `models/<corner>/`, named after the wire. A model file begins with a comment that gives the wire, the corner and the f_top it was tuned for.

| file | subcircuit | ports | parameter |
|---|---|---|---|
| `<wire>.sp` | `<wire>` | `in out gnd` | `length` in metres, default 1e-4 |
| `<wire>.loops.sp` | `<wire>_loops` | `in out gnd` | `length` in metres, default 1e-4 |
| `<wire>_<length>.sp` | `<wire>_<length>` | `in out gnd` | none, the whole wire of the length in its name |

| port | use |
|---|---|
| `in` | near end of the wire, where the series current enters |
| `out` | far end of the wire |
| `gnd` | reference node of the subcircuit. The ladder leaves it unconnected, since its ground return is held in the loop inductances over the image plane. Each loop of a loop model starts and ends on it, so it carries no net current either. |

Every resistance and inductance is written per metre and multiplied by `length`, and the coupling coefficients of the K lines are not scaled. The files hold the series impedance alone, with no capacitance to ground.

A model file is never replaced by one made for another f_top. Before a writer writes over a file, it reads the f_top in the file's header and compares it with its own to the digits that the header gives (six in the files written now). Where the two differ, it stops with a message that names the file, and the file is left as it was.

A bench that holds a written model to a bound solves the file as written. It includes the file from `models/<corner>/`, places the subcircuit at lengths of 1 mm and 3.7 mm, and divides the solved impedance by the length. A value left per metre is right at 1 m and 1000 times too large at 1 mm, and a wrong length factor that passes at one length fails at the other. Each length must be a plain decimal number of metres, because ngspice reads `1e-3x` or `1mm` as 1e-3 without a word. A file that holds no subcircuit or more than one, and two files that define the same subcircuit, stop the solve.

## Trunks

A trunk is a driver at the near end of a wire and a receiver at its far end, both extracted with R and C and simulated on the kit's models as in the drivers bench. The wire runs in three variants side by side in one deck, each behind its own copy of the driver and ahead of its own copy of the receiver, all driven by one input source.

| variant | series model of a section | role |
|---|---|---|
| ladder | the ladder as written in `models/<corner>/`, included from its file | the product |
| filament | the transient filament mesh | the reference of the trunk rows |
| RC | the DC resistance ℓ / (σ w t) alone | the wire without inductance |

### Sections

A trunk is cut into equal sections no longer than 2π / (20 β), a twentieth of the wavelength on the wire at the f_top of its own driver. β is the phase constant Im sqrt((R + jωL) · jωC), taken from the reference's R and L at that f_top and from the capacitance C = CPERSQDIST · w + 2 · EDGECAPACITANCE of the technology LEF. On the narrow wires R exceeds ωL, and β is then larger than ω sqrt(LC), so a wavelength in the oxide would give too few sections. Each section carries C ℓ / N, half at each end. A trunk that needs more than 40 sections is listed and not run. The ladder bench log and the report give the count at the band for each trunk length (0.75, 1.5, 3 and 5 mm).

### Transient mesh

The filament wire takes the transient mesh of its driver. The accepted mesh of the reference is coarsened by 1.15 in its smallest cell at a time, and every coarser mesh is solved beside the accepted one in one AC run over the band of the driver's own f_top. The transient mesh is the one with the fewest branches whose R and L lie within 1 percent of the accepted mesh's at every frequency of that band, so only the fastest drivers pay for the finest mesh. A mesh whose inductance matrix fails its Cholesky check is passed over. The bench log and the report give each mesh's branches and error.

### Receivers

The receiver is the clkbuf_4 of the driver's library where that cell has no `miss:CELL/CORNER` row at the corner in `signoff/pending`, and the inv_6 of the library elsewhere. Every bench reads the list, since signoff runs each bench in a folder of its own. A driver with a miss row at a corner is not run there and stays listed. A cell's miss row must name a corner of the specification after a slash and give a reason, and any other form of it stops the bench, so that a row typed wrong cannot let a cell through. The trunk ends at the receiver's input, so the receiver's output drives nothing. The receiver's input capacitance is measured by charge over swing, as the switched-off output is, and printed beside its Liberty pin capacitance.

### Settling

Both edges run in one transient. The input is the physical ramp of 166.7 ps, held high and then low for the same spacing. The spacing follows the driver's kit tables at the physical ramp and the trunk's whole capacitance, C ℓ and the receiver's Liberty pin capacitance, by the rule of the kit comparison (the ramp, twice the delay and four output ramps), with four times the wire's own R ℓ · C ℓ added, since the far end lags the lumped load of the tables. The deck reads the far end of each variant where the input's fall begins and at the end of the run. A far end more than 1 percent of the supply from its rail prints an error line, which fails the run, and no number of that driver and wire is kept. The time step is at most a fortieth of the ramp, and the filament decks run with `.options klu`.

### Measurements

| figure | definition |
|---|---|
| delay | from the driver's input at 50 percent to the receiver's input at 50 percent |
| slew | the receiver input's 20 to 80 percent time, without derate |
| hdll table slew | the slew divided by hdll's `slew_derate_from_library`, 0.75 |
| error ratio | \|ladder − filament\| / max(5 percent of filament, 2 ps), for the delay and the slew of each edge |

The edges are named after the receiver's input, so an inverting driver's rising input gives a falling trunk. ngspice measures each figure in the control section of the session. The lengths run one after the other in one ngspice session for each driver, wire and corner, each loaded from a deck file of its own. A measure that finds no crossing fails the run. The ladder is tuned on frequencies alone, so no trunk length was seen by its fit.

### Speed benchmark

The main job times, at each corner, the ladder trunk against the trunk of the reference's accepted mesh itself, the model that the ladder replaces. Each runs alone, with both edges, in a session of its own, driven by the fastest driver of the corner on 1.5 mm of met5 3.2 µm. The ratio of the two wall times is a benchmark of one run, not a timed test.

## Timed paths

A path runs from the input port `in` through a driver, along a trunk to two receivers, one tapped at a quarter of the length and one at the far end, and on to the output ports `quarter_out` and `far_out`, each loaded with 5 fF. The driver must have passed the kit comparison at the corner and have no miss row there, and both receivers follow the trunks' rule (Receivers under Trunks). OpenSTA times the path from the kit's Liberty, the path netlist and the SPEF of the wire. ngspice simulates the same path with the extracted cells, once with the RC wire and once with the ladder wire.

| part | file | made from |
|---|---|---|
| path netlist | `path.v` in the path's work folder | the driver's pins and side inputs, tied to their levels, and the receivers' pins |
| SPEF | `models/<corner>/path_<driver>_<wire>_<length>.spef` | the RC wire, the DC resistance and C of each section |
| OpenSTA script | `sta/path.tcl`, with its values set by `sta.tcl` in the work folder, and by `sta_calculator_NAME.tcl` and `sta_derate.tcl` for the other runs | the corner's Liberty of the driver's library |
| ngspice deck | `decks/path.sp`, filled in the work folder | the RC wire netlisted from the wire model, and the ladder as written |
| receiver deck | `decks/receiver.sp`, filled in the path's folder `split` | the receiver alone on each tap's waveform and on a linear ramp |

### SPEF

The SPEF (IEEE 1481) holds one net, `trunk`, in the units 1 PS, 1 FF, 1 OHM and 1 HENRY, with `*DESIGN_FLOW "PIN_CAP NONE"`, since OpenSTA adds the pins' capacitance from the Liberty. The net takes the sections of the trunks (Sections under Trunks), rounded up to a multiple of four so that the quarter tap falls on a section boundary. The cap of 40 sections is itself a multiple of four, so a trunk within it stays within it. Each of the N sections carries the DC resistance ℓ / (σ w t N) and C ℓ / N, half at each end. The nodes run from the driver's output pin (`driver:Y`) through the inner nodes `trunk:1` to `trunk:N-1`, with the quarter receiver's input (`quarter:A`) at node N/4 and the far receiver's input (`far:A`) at the end.

busladder reads each written file back with its own reader. The reader takes the header and the net's connections, grounded capacitors and resistors, in any of the usual units, and fails on any other line, on a net whose total its capacitors do not add up to, on resistors that close a loop and on a pin that no resistor reaches. The resistance from the driver pin to each tap along the resistor tree, as written, must equal the wire model's, R_dc ℓ / 4 and R_dc ℓ, within 1 percent. The arrival check cannot see a net written the wrong way round, because the driver's output resistance dwarfs the wire's, while a net with its ends exchanged reads three times the wire model's resistance at the quarter tap.

### OpenSTA

`sta/path.tcl` reads the Liberty, the netlist and the SPEF, sets the input transition of the physical ramp in the library's own units (0.1 ns for hd and 0.1333 ns for hdll) on both edges, and sets 0.005 pF on each output. It reports the unconstrained longest path to each output on each edge as text with the fields `slew` and `input_pins` at six digits, and prints, in the library's units, the arrival and slew at the driver's output pin, at the receiver's input pin and the arrival at the output. OpenSTA's JSON form prints four significant digits whatever `-digits` asks for, so it is not used. busladder runs `sta -no_init -no_splash -exit` in the path's work folder and fails the path on a warning or error line in the log, on an exit status other than 0, on a trunk that OpenSTA finds without parasitics, on a path that does not start at `in` or end at its output, and on any missing line. The same script takes a delay calculator or a late derate when busladder names one, prints it back, and a log that gives another or none fails.

### Limits

Before a path runs, the driver's load must lie within its output pin's max_capacitance, and the receivers' input transition within their input pin's max_transition at the corner. The load is C ℓ with the Liberty pin capacitance of both receivers, and a three-state output's own capacitance. The input transition is read from the driver's rise_transition and fall_transition tables at the physical ramp and that load. A pin without the attribute stops the path. A path past either limit is not timed, since OpenSTA would extrapolate the kit's tables at a point that no bench compared, and the report lists it by name with its load and the limits that it passes.

### ngspice

The path runs in one ngspice session for each path and corner. The RC wire and the ladder wire run side by side in one deck, each behind its own copy of the driver and ahead of its own two receivers, all driven by one input source. The RC wire is netlisted from the wire model, the DC resistance ℓ / (σ w t) of each section, and not from the SPEF file. The ladder wire places the ladder as written in `models/<corner>/` in the same sections. The input is the physical ramp. The edge spacing is the trunks' with the receiver's settling at 5 fF added, by the rule of the kit comparison at the driver's table transition. The deck reads each output where the input's fall begins and at the end of the run, and an output more than 1 percent of the supply from its rail prints an error line, which fails the run. Arrivals run from the input at 50 percent to each output at 50 percent. On the RC wire the deck also measures the arrival and the 20 to 80 percent time at the driver's output and at each tap, and writes the taps' waveforms to `taps.txt` in the path's work folder. The main job keeps that file for a path past the arrival bound only.

### Stages

Each output of a timed path is split at the driver's output pin and at its receiver's input pin, where OpenSTA's points and ngspice's measures meet.

| stage | OpenSTA | ngspice, RC wire |
|---|---|---|
| driver | arrival at the driver's output pin | input at 50 percent to the driver's output at 50 percent |
| wire | receiver's input pin less the driver's output pin | tap less the driver's output |
| receiver | output port less the receiver's input pin | output less the tap |

The error of a stage is OpenSTA's less ngspice's, so the three add up to the arrival difference. OpenSTA's slews are table values, and busladder multiplies them by the library's `slew_derate_from_library` to set them against ngspice's 20 to 80 percent times. An OpenSTA point on another edge than ngspice's node fails the path, since it would mean a swapped sense.

The receiver stage of a path past the arrival bound is split once more. A deck template, `decks/receiver.sp`, runs the receiver alone with the path's 5 fF on its output, once on a copy of the tap's own waveform and once on a linear ramp of ngspice's tap slew through the same 50 percent crossing, for both taps and both edges in one session. The copy leaves out the points of a settled rail that move by less than 1 µV from both neighbours, so that ngspice does not take thousands of breakpoints there.

| part | definition |
|---|---|
| slew | the receiver's table at OpenSTA's tap slew less the table at ngspice's, both at 5 fF |
| cell | the table at ngspice's tap slew less the receiver's delay on the linear ramp |
| waveform | the linear ramp's delay less the delay on the tap's own waveform |

The three parts add up to the table at OpenSTA's slew less the delay on the copy, which is the stage error where OpenSTA's receiver delay is its table lookup and the copy reproduces the path. They must add up to the stage error within 1 ps, or the path fails with its figures. The path benches split every output of their path and hold the largest distance to 1 ps by the project's rows `path_hd_inv_6_receiver_split` and `path_hdll_inv_6_receiver_split`.

### Delay calculators

OpenSTA lists seven delay calculators (`sta::delay_calc_names`): arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit. The paths of the sign-off sample, the inv_6 pair on 5 mm of met5 3.2 µm, are timed under every one of them in the path benches and in the main job, each in an OpenSTA run of its own, and the report sets each beside the default. A calculator whose run warns is marked so and not compared. None warned on the kit's Liberty. busladder keeps dmp_ceff_elmore, OpenSTA's default, since no other calculator is nearer ngspice on every sign-off path (Known limits) and the default is what a user of the kit's Liberty gets without asking. The kit's Liberty holds no `output_current` groups, and ccs_ceff and prima give the default's figures to every printed digit.

### Late derate

A user who signs off with the kit's Liberty needs a margin on such trunks. For each corner and library the report gives the smallest late cell-delay derate, `set_timing_derate -late -cell_delay`, in steps of 0.01, with which OpenSTA's arrival is at least ngspice's on every timed output and edge of that library's drivers. A derate scales the delays of both cells and leaves the wire's, so the factor that an output needs is (ngspice's arrival − OpenSTA's wire delay) / (OpenSTA's driver and receiver delays). The pick takes the largest over the outputs, to a millionth of a step, and rounds it up to the step, so that an output exactly on a step is covered by that step. The main job's `derate-task` of each corner and library then times every one of those paths again with the factor, and lists any output whose derated arrival still lies below ngspice's by more than a unit of OpenSTA's sixth digit. The path benches do the same for their own path and hold the count of such outputs to 0 by the project's rows `path_hd_inv_6_derate_covers` and `path_hdll_inv_6_derate_covers`. A factor below 1 means the kit's Liberty is already late on every path of that library and corner.

### Figures

| figure | definition |
|---|---|
| arrival error | (OpenSTA − ngspice with the RC wire) / ngspice with the RC wire, in percent |
| SPEF tap error | \|written − wire model\| / wire model, of the resistance from the driver pin to each tap, in percent |
| inductance cost | (ngspice with the ladder wire − ngspice with the RC wire) / ngspice with the RC wire, in percent |
| stage error | OpenSTA's stage delay less ngspice's, in ps, for the driver, wire and receiver stages (Stages) |
| slew error | OpenSTA's slew, times the library's slew derate, less ngspice's 20 to 80 percent time, at the driver's output and at the tap, in ps |
| receiver parts | slew, cell and waveform parts of the receiver stage's error, in ps, and the distance of their sum from it |
| needed derate | (ngspice with the RC wire − OpenSTA's wire delay) / OpenSTA's cell delays, for each output and edge |

The arrival error and the inductance cost are taken on each output and edge, and a path's figure is the largest magnitude over them. The report's inductance cost map lists every driver, metal, length, corner, output and edge whose cost exceeds 10 percent, or says that none does and gives the largest cost found.

## A user's wire

`bin/busladder wire` models one wire of the user's metal, width and length. The wire goes through the stages of a sample wire at each corner: the driver edges for f_top, the reference on its accepted mesh with the mesh rule and the refinement check, the ladder tuned and held out, and the loop model fitted and held out. Each accepted model is written to `models/<corner>/` and solved from its file at 1 mm and 3.7 mm, and the ladder is then written once more as the whole wire of the given length.

| option | value | default |
|---|---|---|
| `--metal` | met3, met4 or met5 | required |
| `--width` | a decimal number with the unit `um` or `mm` (7.5um) | required |
| `--length` | a decimal number with the unit `um` or `mm` (4.2mm) | required |
| `--corner` | a corner of the specification | every corner |
| `--driver` | one of the twelve drivers | the fastest of the twelve drivers that have no miss or twin row at the corner |
| `--name` | the run's name, as for `run` | the date with the next free letter |

Thickness, height and conductivity come from the kit as for the sample wires. Without `--driver`, f_top at each corner is the fastest edge of the twelve drivers that have no `miss:CELL/CORNER` or `twin:CELL/CORNER` row in `signoff/pending` there, which is the band of the main job, since every driver that misses the kit comparison stands in that list. With `--driver`, it is the named driver's own edge. Each driver is loaded by the clkbuf_4 of its own library and 2 fF, and driven through the pins, side inputs and arc of the drivers bench (Drivers), so the band's edges and the kit comparison read one definition of each cell. The edges of a corner run in one ngspice session, each driver's circuit loaded, run and removed in turn, and the command prints the session's time and the driver that set f_top. The table that the command prints and writes names that driver for each corner.

A named driver must be one of the twelve. A cell outside them, a cell that the twin check finds missing at a chosen corner, and a cell with a `miss:CELL/CORNER` or `twin:CELL/CORNER` row at a chosen corner stop the command before any run, with a message that names the row. Without `--corner` every corner is chosen, so a driver listed at one corner is refused unless the command is given another corner.

### Limits

| argument | limit |
|---|---|
| width | at least the minimum width of the technology LEF, 0.3 µm for met3 and met4 and 1.6 µm for met5 |
| width | at most the largest width of the mesh rule, 25.997 µm for met3 and met4 and 38.765 µm for met5 |
| length | from 1 µm to 25 mm |

A width or length must carry its unit. A bare number and a SPICE `m` are refused, since many users read either as metres, and at 2 m a narrow wire would need thousands of sections. Every argument is checked before anything runs or is written. An unknown metal, corner or driver, a value out of range, and a value without a unit or with one that cannot be read each stop the command with a message that names the argument, and with exit status 1. The f_top of every corner is then measured, and a model file that an earlier run made for another f_top stops the command before the long runs.

### Outputs

| file | contents |
|---|---|
| `models/<corner>/<model>.sp` | the ladder, as for a sample wire |
| `models/<corner>/<model>.loops.sp` | the loop model |
| `models/<corner>/<model>_<length>.sp` | the whole wire |
| `reports/<run>/wire.md` | the command line and the table that the command prints |
| `work/<run>/<corner>/` | work files of the edge, ladder, loop and whole-wire runs |

The model is named after the cross-section (`met5_w7p5`). With `--driver` the library and the cell follow (`met5_w3p2_hdll_buf_8`), so that a model made for one driver's f_top never takes the place of the study's. The whole wire adds its length in millimetres, with `p` for the decimal point (`met5_w7p5_4p2mm`).

The whole wire is one subcircuit with the ports `in`, `out` and `gnd` and no parameter. It is cut into N equal sections by the rule of the trunk sections, with no cap on N. Each section places the written ladder at ℓ / N and carries C ℓ / N, half at each end, from its nodes to `gnd`. The ladder is copied into the file as the subcircuit `<model>_<length>_section`, because ngspice keeps the first of two subcircuits of one name and only warns. busladder fails any ngspice run whose log holds that warning. Once written, the file is read back. Its section lengths must add up to ℓ, its capacitors to C ℓ and its DC resistance from ngspice to R_s ℓ / w, each within 0.1 percent.

The command prints one progress line on stderr for each stage of each corner (`edge`, `ladder`, `loops` and `whole`), with the result and the seconds it took. At the end it prints a table on stdout.

| column | meaning |
|---|---|
| corner, f_top | the corner and its top frequency |
| reference branches, mesh change | the accepted mesh and the largest change of R or L on refining it |
| m, N, branches | the chosen ladder |
| sections | the whole wire's section count |
| ladder R, ladder L | the worst held-out errors of the written ladder |
| loops, loop model R, loop model L | the loop count and the worst held-out errors of the written loop model |
| files written | the files of this corner |

A model that misses its 5 percent is not written, and a written file whose solve misses is removed again. A reference that moves by more than 1 percent on refinement, or a whole wire that misses its read-back, writes nothing more at that corner. The command finishes the other corners, prints the table and then exits with 1, naming each miss with its worst error.

### Example deck

`decks/wire_example.sp` includes the whole wire `models/tt_025C_1v80/met5_w7p5_4p2mm.sp`, drives it with a 1.8 V step through 1 kΩ, loads its far end with 10 fF and measures the delay at half the swing. It is run from the project's root with `ngspice -b decks/wire_example.sp` after the command has written that wire. For another wire, the include line, the subcircuit name and the stop time are changed.

## Buses

A bus is 1 to 8 parallel conductors of one width on one metal, at one edge-to-edge spacing, placed symmetrically about the centre line. Its pattern names each conductor from left to right as a signal (`S`) or a shield (`G`), so a clock trunk between two VSS shields is `GSG`. A shield is tied to the return at both ends and carries induced current only. The signals are the ports of the bus's impedance matrix Z(f) per unit length, and the conductors take the metal data of Technology data at each corner.

| return | model | given by |
|---|---|---|
| ideal plane | the ground plane of the single wire at the substrate surface, by image filaments | the default |
| substrate | a slab of resistivity ρ_sub and thickness t_sub under the metal stack, cut into filaments that are shorted loops of unit length, with a ground plane under it by image filaments | both a resistivity and a thickness, since the kit gives neither |

The bus reference follows Section II of the coupled-interconnect paper, as the single wire's does. A bus carries unequal currents, so it is not folded.

### Mesh

Each conductor is cut as the single-wire reference is, into cells graded toward its four faces that grow by 1.3 from the first size up to twice it. The first size is the single-wire reference's cell of the narrowest conductor, coarsened in steps of 3 percent until the meshes fit their caps.

The substrate is cut into columns of 2 µm over a band that reaches 4 µm beyond the outer conductors, and into columns that grow by 1.6 outward from the band to the substrate width W_sub of 2 mm, centred on the bus. Its layers start at 1 µm under the surface and grow by 1.6 down to the ground plane. Each graded series is scaled down so that it fills its length exactly.

Loop inductances are taken as in Filament reference, with the ground plane at the bottom of the substrate where there is one. A pair nearer than three times the largest side of either rectangle takes the exact geometric mean distance of two rectangles. A pair further apart takes its centre distance d with the second-moment term of the far-field expansion, ln GMD = ln d + (h1² + h2² − w1² − w2²)(dx² − dy²) / (24 d⁴). Far from the bus the substrate cells are flat, and bare thin-filament mutuals between such cells can make the matrix indefinite. The case `tests/cases/bus/flat_cells.txt`, 21 flat cells at the top of a slab, has a smallest pivot of −1.98 of its largest diagonal entry with bare far mutuals and +0.0106 with the second-moment term (tests/bus.test, bus-2.1 to bus-2.3). The Cholesky check runs before every netlist. A mesh of the same shapes as the last one, such as the same bus at another resistivity, reuses its matrix and its check.

| mesh | filaments, at most |
|---|---|
| accepted | 800 (conductors, shields and substrate) |
| refined by 1.5 | 1,600 |
| twice the substrate width | 1,600 |

The counts are taken in Tcl from the mesher before any run. Where a coarser conductor cell would leave fewer than two layers in each half of the thickness, the bus is refused with its counts. Eight met5 conductors 38 µm wide are refused that way, and 20 µm met5 conductors fit up to five (tests/bus.test, bus-5.2 and bus-5.4).

### Solve

The netlist holds a section of one metre. Each signal's filaments run from its port to `gnd`, and each shield and substrate filament from `gnd` to `gnd`. ngspice solves it by its S-parameter analysis (`sp`), which is its AC solve with a port of 1 kΩ on each signal, with KLU. That analysis factors the matrix once a frequency for all the ports, where an AC sweep with one driven signal would factor it once a signal. Z = z0 (I − S)⁻¹ (I + S) follows in Tcl, and R(f) = Re Z and L(f) = Im Z / ω entry by entry. The analysis needs two ports at least, so a bus of one signal is driven by 1 A in an AC sweep instead, and its Z is the port's voltage. A test holds the pair's Z from S to an AC sweep with one signal driven within 10⁻⁶, and a lone signal's R and L at 1 MHz to its DC resistance and its hand inductance (tests/bus.test, bus-9.1 and bus-9.2). On the 727 filaments of a mesh of the paper's pair at five frequencies, two AC sweeps took 8.9 s and one S-parameter sweep 5.5 s, of which about 4 s is the reading of the deck. KLU fails to factor with `.option noopac` ("KLUnumeric object is NULL"), so the operating point is solved first. The accepted mesh is solved at every frequency asked, and the checks at the held-out set only. Where a set holds both grid points and midpoints, or points off the grid, each kind gets sweeps of its own, so that no point outside the set is solved.

### Acceptance

A bus reference is accepted when two checks each move every entry of R(f) and L(f) by less than 1 percent at every held-out frequency. The first refines both meshes by 1.5, with the first cells divided by 1.5 and each growth taken to the power 1 / 1.5. The second, over a substrate only, doubles W_sub. A self entry's move is taken relative to the entry, and a mutual's relative to the geometric mean of its two self entries, all from the accepted mesh. The low-frequency inductance is also held to the hand value of the cross-section, each conductor one bar with its exact GMD and the ground plane by its image, which at 1 MHz carries uniform current and sees no substrate current.

### Substrate bench

The substrate bench solves the Section IV pair of the coupled-interconnect paper, two aluminium conductors of 4 × 1 µm and 1 × 1 µm at 2 µm spacing on 2 µm of oxide over 500 µm of silicon. The metal's resistivity, 2.825 µΩ·cm, follows from Table I's R1,0 and R2,0. The band runs from 1 MHz to 10 GHz, the band that the paper shows, and the pair is solved at 1 MHz and the held-out set. At 0.01 Ω·cm it is held to Table I's model, whose response is taken in closed form from eqs. 9 to 11 of the paper. R11 and R22 are held entry by entry. Table I's L1,0 and L2,0 lie below the low-frequency loop inductances of the stated cross-section, so inductance is held by its fall, each of L11, L22 and L12 over its value at 1 MHz against the same ratio of the model. At 6 Ω·cm the pair is solved at 1 MHz and 10 GHz, and L11 must not move by more than 1 percent, since the paper finds the substrate skin effect negligible there.

| figure | limit | sign-off run at the commit that moved the substrate rows to the typical corner |
|---|---|---|
| R11 against Table I's model | 5 % | +3.46 % at 10 GHz |
| R22 against Table I's model | 5 % | +2.50 % at 10 GHz |
| L(f) / L(1 MHz) against the model's | 5 % | +2.70 %, L11 at 10 GHz |
| L at 1 MHz against the hand values | 0.1 % | −0.002 %, L11 (13.6014 nH/cm against 13.6016, L22 15.4354 nH/cm) |
| L11 at 10 GHz over L11 at 1 MHz, 6 Ω·cm | 1 % | −0.41 % |
| refinement by 1.5 | 1 % | 0.125 %, L11 at 178 MHz |
| twice the substrate width | 1 % | 0.192 %, L11 at 112 MHz |

The accepted mesh holds 714 filaments, 272 in the conductors from cells of 0.0855 µm and 442 in the substrate, its refinement 1,536 and the mesh of twice the width 766. R11 at 10 GHz reads 167.8 Ω/cm. The bench log `substrate.txt` gives the checks and every Z entry at each frequency.

### Bus bench

The bus bench solves the met5 3.2 µm pair at 3.2 µm spacing over the ideal plane at every corner, up to the band of the inv_6 pair. It prints the reference's mesh change, the low-frequency inductance against the hand values, and R and L of each entry at 1 MHz, 1 GHz and f_top per millimetre. The accepted mesh holds 480 filaments and its refinement 1,088. In the sign-off run at the commit that moved the substrate rows to the typical corner, refinement moved no entry by more than 0.396, 0.288 and 0.344 percent at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 (f_top 42.21, 24.44 and 47.08 GHz), each time in R11 or R22 at f_top, and the inductance at 1 MHz lay 0.0066 percent below the hand values. At tt_025C_1v80 L11 reads 0.4985 nH/mm at 1 MHz and 0.4791 nH/mm at f_top, L12 0.1549 and 0.1560 nH/mm, and R11 rises from 8.904 to 13.58 Ω/mm. The bench took 146 to 154 s a corner, the edges of its band included. The bench log `bus.txt` gives the table of every entry.

### Sample buses

The main job solves the sample buses below at each corner's band, in workers of their own ahead of the trunks, and the report gives every bus's checks and, at tt_025C_1v80, R11 and L11 of the met5 pair and of the single met5 wire over each substrate beside the same bus over the ideal plane.

| bus | return | corners |
|---|---|---|
| met5 3.2 µm pair at 3.2 µm | ideal plane | every corner |
| met5 3.2 µm pair at 3.2 µm | 300 µm of 0.01, 0.1, 1 and 10 Ω·cm | tt_025C_1v80 |
| met5 3.2 µm signal between two met5 3.2 µm shields at 3.2 µm (`GSG`) | ideal plane, and 300 µm of 10 Ω·cm | every corner |
| met4 2 µm, four signals at 2 µm | ideal plane | every corner |
| met5 3.2 µm, one signal | ideal plane, and 300 µm of 0.01, 0.1, 1 and 10 Ω·cm | tt_025C_1v80 |

In run 20261221c every sample bus was accepted at every corner. Refinement moved no entry by more than 0.690 percent (the single wire over 10 Ω·cm) and the doubled substrate width none by more than 0.225 percent, and the inductance at 1 MHz lay within 0.007 percent of the hand values. Over 300 µm of substrate, L11 of the met5 pair is 1.52 to 2.63 times its value over the ideal plane at 1 GHz, 10 GHz and f_top, and R11 at 10 GHz is 88 and 102 percent higher at 0.01 and 0.1 Ω·cm. The single wire's L11 ratios lie within 0.013 of the pair's. The ideal plane of the single wire is therefore the least inductive return that busladder models, and every single-wire figure of this manual is taken over it.

## Samples

| sample | wires | drivers compared | used by |
|---|---|---|---|
| `ci` | met4 2 µm, met5 3.2 µm, met5 10 µm, met3 0.3 µm | clkbuf_4, buf_8 and inv_6 of both libraries | the sign-off benches |
| `main` | met3, met4 and met5 each at its minimum width from the technology LEF, at 2 µm and at 10 µm, and met5 3.2 µm | all twelve | the main job |

The minimum widths are 0.3 µm for met3 and met4 and 1.6 µm for met5, so the main sample holds ten wires. A minimum width that equals 2 µm or 10 µm is run once. The CI trunks are the inv_6 pair on met4 2 µm and met5 3.2 µm at 1.5 mm and 5 mm, and the CI paths the inv_6 pair on 5 mm of met5 3.2 µm. The main job drives every wire of its sample at 0.75, 1.5, 3 and 5 mm with every driver that passed at the corner, in trunks and in paths.

## Commands

| command | does |
|---|---|
| `bin/install-packages` | installs the packages that busladder uses, checks the tools and kits that come with the machine, and prints one line naming both |
| `bin/busladder run ?--jobs N? ?--name RUN? ?--sample main\|ci?` | the slab and loops benches, the drivers, ladder, wirefit and tech benches of every corner, one worker a corner, then the sample buses, one worker a bus and corner, the trunks and the paths, one worker a driver, wire and corner for each, then the late derate, one worker a library and corner, and the report |
| `bin/busladder bench tech\|ladder\|wirefit\|drivers ?--corner NAME? ?--dir FOLDER? ?--sample ci\|main?` | one bench, which under signoff takes its corner and folder from signoff's environment |
| `bin/busladder bench trunk\|path --driver CELL ?--corner NAME? ?--dir FOLDER?` | the trunk bench of one driver on the CI trunks, or its path bench on the CI path |
| `bin/busladder bench bus ?--corner NAME? ?--dir FOLDER?` | the bus bench, the met5 3.2 µm pair over the ideal plane |
| `bin/busladder bench slab\|loops\|substrate ?--dir FOLDER?` | a bench that takes no corner |
| `bin/busladder wire --metal NAME --width W --length L ?--corner NAME? ?--driver CELL? ?--name RUN?` | one wire of the user's, its ladder, loop model and whole wire at every corner or at one |
| `bin/busladder corner NAME --dir FOLDER ?--sample main\|ci?` | one worker of `run` |
| `bin/busladder trunk-task NAME --study FILE --driver CELL --metal NAME --width W --dir FOLDER` | one trunk worker of `run`, a driver on one wire at every length, reading the corner's results from FILE |
| `bin/busladder trunk-corner NAME --study FILE --driver CELL --dir FOLDER` | one worker of `run`, the receivers' input capacitance and the speed benchmark of a corner |
| `bin/busladder path-task NAME --study FILE --driver CELL --metal NAME --width W --dir FOLDER` | one path worker of `run`, a driver on one wire at every length |
| `bin/busladder bus-task NAME --study FILE --bus BUS --dir FOLDER` | one bus worker of `run`, a sample bus of the corner solved at the corner's band, with the bus named as `met5_w3p2_s3p2_GSG_plane` or `met5_w3p2_s3p2_SS_sub300um_0p01ohmcm` |
| `bin/busladder derate-task NAME --library hd\|hdll --dir FOLDER` | one worker of `run`, the late derate of one library's timed paths at a corner, with each path timed again by it, reading the path tasks under FOLDER |
| `bin/busladder report --name RUN` | writes the report of a finished run from its work folder, where `reports/RUN` is missing, and says so in the report's first line |
| `bin/busladder pending-check` | fails when `signoff/pending` holds a gating spec row open |
| `bin/busladder --help` | prints the usage on stdout and exits with 0 |

`run` takes the `main` sample and a bench the `ci` sample unless told otherwise. busladder loads the package `cmdline` of tcllib before anything else, and stops with a message that names it where it is missing. An unknown command or option prints the usage on stderr and exits with 2.

### Runs

A run writes its work files to `work/<run>/`, its report to `reports/<run>/` and its models to `models/<corner>/`. A run never writes over the work folder or the report of an earlier run. Without `--name` it is named after the date, with the next free letter from b to z where the date is taken (20261220, 20261220b, 20261220c and so on). A name is taken when either of its folders exists. A run claims its name by creating a marker file in its work folder, which only one of two runs started together can do, so the other takes the next letter. A `--name` that is taken, or that holds anything but letters, digits, `_`, `.` and `-`, is refused with a message that names it, before anything is written.

While it runs, `run` prints one line on stderr as each stage of each wire and corner finishes: the stage, the wire, the corner, the result, the seconds it took and the count done of the total. The corners run in workers side by side, so their lines come in the order in which the stages finish. A worker that fails stops the others, and its output is printed. The sample buses, the trunks and the paths start when every corner has finished. The buses go first, the heaviest ahead (the most conductors, over a substrate), then the trunks, the heaviest first (the fastest driver and the widest wire), and the paths last. A bus whose solve fails is kept as failed with its message. A trunk whose run fails its settling check or a measure, or whose wire has no written ladder, is kept as failed with its message, and the report lists it. So is a path whose run fails, while a path past its limits is kept as outside them. Each timed path writes its SPEF beside the ladders of its corner. When every path has finished, each library's late derate is taken at each corner and its paths are timed again with it. At the end `run` prints where the models, the report and the work files went.

The report of a run is two parts. `reports/<run>/summary.md`, which is committed, holds the choice between the twins (one row for each driver pair, wire and corner, at the length where the twins differ most), the drivers, wires and paths that missed with the stage and parts of each driver's worst path, the timed paths' stages, late derate and delay calculators, the inductance cost map, the sample buses with the substrate against the ideal plane, and the run times, and must lie within 60,000 bytes. The writer fails on a larger summary and leaves it in the work folder. `work/<run>/report/details.md` holds every table, those of each length and of each path among them, and `work/<run>/report/figures.csv` every figure, and neither is committed. `bin/busladder report` writes all three.

| stage | once for | result |
|---|---|---|
| `slab` | the run | solved |
| `Table I` | the run | refitted |
| `drivers` | each driver and corner | passed or missed |
| `causes` | each corner | probed |
| `ladder` | each wire and corner | written or missed |
| `loops` | each wire and corner | written or missed |
| `tech` | each corner | checked |
| `trunk` | each driver, wire and corner | measured or failed |
| `path` | each driver, wire and corner | timed, or failed where a length failed, with each length kept as timed, missed, outside its limits or failed |
| `speed` | each corner | timed |
| `derate` | each library and corner | the factor, or none where the library has no timed path |
| `bus` | each sample bus and corner | solved, or failed with its message |

## Sign-off benches

Each bench prints `name = value` lines. The figures named by spec rows are the worst over the sample.

| bench | figure | meaning |
|---|---|---|
| tech | `rs_vs_lef_pct` | worst R_s against the LEF's RPERSQ over met3 to met5 |
| tech | `rdc_err_pct` | worst DC resistance (ngspice AC at 1 Hz) of every written ladder and loop model, solved from its file at 1 mm and 3.7 mm, against R_s ℓ / w |
| tech | `ladder_rdc_err_pct`, `loops_rdc_err_pct`, `written_files` | the same for the ladders and the loop models apart, and the count of files |
| tech | `wire_length_err_pct`, `wire_cap_err_pct`, `wire_rdc_err_pct` | worst error of the whole wires cut from each written ladder at 1 mm and 3.7 mm and read back, in the sum of their section lengths against ℓ, of their capacitors against C ℓ and of their DC resistance from ngspice against R_s ℓ / w |
| tech | `wire_files`, `wire_sections` | the count of whole wires and the most sections of any |
| ladder | `r_err_pct`, `l_err_pct` | worst held-out R and L error of the written ladders, each solved from its file at 1 mm and 3.7 mm |
| ladder | `mesh_change_pct` | worst change of any sample wire's reference on refinement |
| ladder | `unlisted_misses` | sample wires that miss the bound and have no `miss:` row of their own |
| ladder | `WIRE_r_err_pct`, `WIRE_l_err_pct`, `WIRE_written` | each sample wire, written or not |
| ladder | `exp_r_err_pct`, `exp_l_err_pct` | worst held-out R and L error of the exponential peer over every sample wire |
| ladder | `WIRE_exp_r_err_pct`, `WIRE_exp_l_err_pct` | the peer's errors on each sample wire |
| slab | `r_err_pct`, `l_err_pct` | worst held-out R and L error of the layered slab, written and solved from its file at 1 mm and 3.7 mm, against the exact slab |
| slab | `kappa`, `branches`, `min_pivot_ratio`, `f_top_ghz` | the slab ladder's growth across the thickness, its size, its smallest Cholesky pivot over the largest diagonal entry and its top frequency |
| loops | `table1_err_pct` | worst error of a recovered Table I parameter |
| loops | `min_pivot_ratio` | smallest Cholesky pivot of the recovered Table I model over its largest diagonal entry, or the first pivot that is not positive |
| loops | `indefinite_lines` | lines of the Table I ngspice log that find the written matrix not positive definite |
| loops | `table1_fit_err_pct`, `table1_iterations` | worst held-out R or L error of the recovered model against the solved self impedances, and the iterations of the fit |
| wirefit | `r_err_pct`, `l_err_pct` | worst held-out R and L error of the written loop models, each solved from its file at 1 mm and 3.7 mm |
| wirefit | `min_pivot_ratio` | smallest Cholesky pivot of a written loop model |
| wirefit | `unlisted_misses` | sample wires whose loop model is not written and that have no `miss:WIRE.loops` row |
| wirefit | `WIRE_loops`, `WIRE_r_err_pct`, `WIRE_l_err_pct`, `WIRE_pivot`, `WIRE_written` | each sample wire's loop count, errors, pivot and whether its model is written |
| drivers | `kit_median_pct` | median absolute error of every delay and transition of the bench's drivers against the kit's tables |
| drivers | `cell_rise_median_pct`, `cell_fall_median_pct`, `rise_transition_median_pct`, `fall_transition_median_pct` | the same over one table of every driver |
| drivers | `CELL_median_pct`, `CELL_worst_table_median_pct`, `CELL_f_top_ghz`, `CELL_passed` | each driver's median, its worst table's median, its f_top and whether it passed, with the cell named as `hd__buf_8` |
| drivers | `f_top_ghz` | the fastest f_top of the drivers that passed |
| drivers | `measured_cells`, `missed_cells` | drivers compared and drivers that missed |
| drivers | `CELL_TABLE_signed_median_pct` | each table's signed median, positive where ngspice is slower than the table |
| drivers | `CELL_off_LEVEL_EDGE_ff`, `CELL_off_liberty_ff` | a three-state output's capacitance switched off, with the input low or high, on the rising or falling sweep, and the Liberty's pin capacitance |
| drivers | `missing_twins`, `unlisted_twins` | drivers of either library missing at the corner, and those without a `twin:CELL/CORNER` row |
| drivers | `unlisted_misses` | drivers that missed without a `miss:CELL/CORNER` row |
| trunk | `delay_ratio`, `slew_ratio` | worst error ratio of the ladder against the filament wire over the bench's wires, lengths and edges |
| trunk | `WIRE_delay_ratio`, `WIRE_slew_ratio`, `WIRE_mesh_branches`, `WIRE_mesh_error_pct` | the same on one wire, and its transient mesh |
| trunk | `WIRE_LENGTH_EDGE_VARIANT_delay_ps`, `..._slew_ps`, `WIRE_LENGTH_EDGE_sections` | each trunk's delay and slew on each variant, with the length as `5mm` and the receiver's edge |
| trunk | `f_top_ghz`, `band_ghz` | the driver's own f_top, which sets its sections and mesh, and the band of the ladders |
| trunk | `receiver_inv_6`, `receiver_rise_ff`, `receiver_fall_ff`, `receiver_liberty_ff` | whether the receiver is the inv_6, and its input capacitance by charge over swing and in its Liberty |
| trunk | `listed` | 1 where the driver has a miss row at the corner and was not run |
| path | `arrival_error_pct` | largest magnitude of the arrival error over both outputs and both edges |
| path | `spef_tap_error_pct` | worst SPEF tap error over both taps |
| path | `inductance_cost_pct` | largest magnitude of the inductance cost over both outputs and both edges |
| path | `TAP_EDGE_sta_ps`, `TAP_EDGE_rc_ps`, `TAP_EDGE_ladder_ps` | each output's arrival from OpenSTA, and from ngspice with the RC and the ladder wire, with the tap as `quarter` or `far` and the output's edge |
| path | `TAP_tap_ohm` | the resistance from the driver pin to each tap as written |
| path | `f_top_ghz`, `band_ghz`, `sections`, `load_ff`, `receiver_inv_6`, `listed` | the driver's own f_top, the band of the ladder, the sections of the SPEF, the driver's load, whether the receivers are inv_6, and 1 where the driver is listed at the corner |
| path | `driver_stage_error_ps`, `wire_stage_error_ps`, `receiver_stage_error_ps` | each stage's error largest in magnitude over both outputs and edges, signed |
| path | `driver_slew_error_ps`, `tap_slew_error_ps` | the slew error at the driver's output and at the tap, largest in magnitude |
| path | `receiver_slew_part_ps`, `receiver_cell_part_ps`, `receiver_waveform_part_ps` | the parts of the receiver stage of the output whose receiver stage errs most |
| path | `receiver_split_residual_ps` | largest distance over both outputs and edges between the receiver stage's error and the sum of its parts |
| path | `late_derate`, `derate_short_outputs` | the path's own late cell-delay derate, and the outputs and edges still short when OpenSTA times the path again with it |
| path | `CALCULATOR_arrival_error_pct`, `calculators_warned` | the arrival error under each delay calculator that ran without a warning, and the count that warned |
| substrate | `r11_err_pct`, `r22_err_pct` | worst held-out error of R11 and R22 of the paper's Section IV pair over 500 µm of 0.01 Ω·cm against Table I's model, 1 MHz to 10 GHz |
| substrate | `l_fall_err_pct` | worst held-out error of L11, L22 and L12 over their values at 1 MHz against the same ratios of the model |
| substrate | `l_hand_err_pct` | worst error of the inductance entries at 1 MHz against the hand values of the cross-section, a mutual relative to the geometric mean of its self values |
| substrate | `l11_fall_6ohm_pct` | move of L11 from 1 MHz to 10 GHz over 500 µm of 6 Ω·cm |
| substrate | `mesh_change_pct`, `width_change_pct` | largest move of any entry at a held-out frequency on refining both meshes by 1.5 and on doubling the substrate width |
| substrate | `filaments`, `substrate_filaments`, `refined_filaments`, `widened_filaments`, `min_pivot_ratio` | the meshes' sizes and the smallest Cholesky pivot over the largest diagonal entry |
| substrate | `r11_top_ohm_per_cm`, `r22_top_ohm_per_cm`, `l11_low_nh_per_cm`, `l22_low_nh_per_cm`, `seconds` | R at 10 GHz and L at 1 MHz in the paper's units, and the bench's time |
| bus | `mesh_change_pct` | largest move of any entry of the met5 3.2 µm pair over the ideal plane at a held-out frequency on refining its mesh by 1.5 |
| bus | `l_hand_err_pct` | worst error of its inductance at 1 MHz against the hand values |
| bus | `rIJ_AT_ohm_per_mm`, `lIJ_AT_nh_per_mm` | each entry at 1 MHz, 1 GHz and f_top, with the frequency as `low`, `1ghz` or `top` |
| bus | `f_top_ghz`, `filaments`, `refined_filaments`, `min_pivot_ratio`, `seconds` | the band, the meshes' sizes, the smallest pivot and the bench's time |

The tech, ladder and wirefit benches run the `ci` sample, each wire at its Magic height. Under signoff each bench runs in a folder of its own and writes its models to `models/<corner>/` there. The tech bench therefore tunes and writes the ladder and the loop model of each sample wire itself, by the rules of the ladder and wirefit benches, and solves every file it wrote at DC. In the main job it comes after them and solves the files that they wrote. It also writes the whole wire of each written ladder at 1 mm and 3.7 mm with the writer of the `wire` command, beside the ladder, and reads it back. Its log `tech.txt` gives the thickness, height, sheet resistance and conductivity of each metal at the corner, the DC resistance of each written file at each length, and the read-back of each whole wire. The wirefit and tech benches build each reference on its accepted mesh without the refinement, which the ladder bench alone runs. A chosen ladder or loop model is accepted on the run that tuned it, at one metre, and the figures of an accepted model come from its written file. The ladder bench log also holds the trunk sections of each wire and the error histograms of each metal, the same tables that the report gives for all corners together. Besides the locked rows, the project's configuration holds `unlisted_misses` to 0 by the row `ladder_sample_listed`, so a sample wire is either written and measured by the accuracy rows or listed by name with its error. The row `wirefit_sample_listed` does the same for the loop models. The rows `wire_section_length`, `wire_capacitance` and `wire_dc_resistance` hold the whole wires' read-back to 0.1 percent. The rows `table1_recovery` (at most 1 percent), `table1_passive` (at least 10⁻⁹) and `table1_netlist_definite` (0 lines) judge the loops bench, and `wirefit_resistance`, `wirefit_inductance` (at most 5 percent) and `wirefit_passive` (at least 10⁻⁹) the wirefit bench.

The drivers bench runs the twin check of all twelve drivers and compares the hd and hdll clkbuf_4, buf_8 and inv_6 with the kit's tables, the main job all twelve. The locked row `drivers_kit_median` holds `kit_median_pct` to 10 percent at every corner. The project's rows `drivers_twins_listed` and `drivers_listed` hold `unlisted_twins` and `unlisted_misses` to 0, and `drivers_rise_transition_median` holds `rise_transition_median_pct` to 10 percent, the row that catches the PMOS fault. Under signoff the six cells take `parasitics = "rc"`, and the bench writes its log `drivers.txt` with every driver's medians, output stage and f_top, the hd against hdll table and each point's signed errors.

The benches `trunk_hd_inv_6` and `trunk_hdll_inv_6` run the trunk bench of one driver each at every corner. Each measures the edges of the inv_6 pair for the band, builds and writes the ladders of met4 2 µm and met5 3.2 µm at that band as the ladder bench does, without the refinement, and drives each at 1.5 mm and 5 mm. The rows `trunk_hd_inv_6_delay`, `trunk_hd_inv_6_slew`, `trunk_hdll_inv_6_delay` and `trunk_hdll_inv_6_slew` hold the worst ratios to 1. A CI wire whose ladder misses, or a CI trunk over 40 sections, stops the bench, since its rows would otherwise judge less than the sample. The bench log `trunk.txt` gives the receiver, the table of every trunk and the transient meshes.

The benches `path_hd_inv_6` and `path_hdll_inv_6` run the path bench of one driver each at every corner. Each measures the edges of the inv_6 pair for the band, builds and writes the ladder of met5 3.2 µm at that band as the trunk bench does, and times the path on 5 mm of it. The rows `path_hd_inv_6_arrival` and `path_hdll_inv_6_arrival` hold the arrival error to 10 percent, and `path_hd_inv_6_spef_taps` and `path_hdll_inv_6_spef_taps` the SPEF tap error to 1 percent. The stretch rows `path_hd_inv_6_inductance_cost` and `path_hdll_inv_6_inductance_cost` hold the inductance cost to the 10 percent of the cost map and gate nothing. The bench also splits every output's receiver stage, takes its path's own late derate and times the path again with it, and times it under every delay calculator. The project's rows `path_hd_inv_6_receiver_split` and `path_hdll_inv_6_receiver_split` hold the receiver's parts to their stage error within 1 ps, and `path_hd_inv_6_derate_covers` and `path_hdll_inv_6_derate_covers` hold to 0 the outputs that the derate leaves short. A CI path past its limits stops the bench, since it would have no figure to give. The bench log `path.txt` gives the load against the limits, the arrivals of both outputs and edges, the tap resistances, the stages and the receiver's parts of each output, the derate and the calculators.

The substrate bench takes no corner, and the bus bench runs at every corner. The project's rows `substrate_r11` and `substrate_r22` (at most 5 percent), `substrate_inductance_fall` (at most 5 percent), `substrate_low_frequency_inductance` (at most 0.1 percent), `substrate_6ohm_fall` (at most 1 percent), `substrate_mesh` and `substrate_width` (at most 1 percent) judge the substrate bench, and `bus_reference_mesh` (at most 1 percent) and `bus_low_frequency_inductance` (at most 0.1 percent) the bus bench. The bus bench measures the edges of the inv_6 pair for its band, as the trunk benches do.

## Faults

| fault | patch | caught by |
|---|---|---|
| conductivity off by 1000 | the reader's milliohm to ohm conversion is dropped | tech bench, `tech_sheet_resistance` |
| layer growth inverted | the geometric series returns its sizes in reverse order | slab bench, `slab_resistance` |
| one mutual inductance negated | the K writer negates the first coupling it writes | loops bench, `table1_recovery` |
| written resistance unscaled | the writer scales L by the length but leaves R per metre | tech bench, `tech_dc_resistance` |
| section takes the whole length | the whole-wire writer gives every section the whole length | tech bench, `wire_dc_resistance` |
| driver PMOS length doubled | the cell netlist reader doubles l on every pfet as it writes a driver into the run folder | drivers bench, `drivers_rise_transition_median` |
| SPEF near and far ends swapped | the SPEF writer exchanges the driver and far-end nodes of the net | path bench of hd inv_6, `path_hd_inv_6_spef_taps` |
| receiver table of the other edge | the receiver's split looks up cell_fall for a rising output and cell_rise for a falling one | path bench of hd inv_6, `path_hd_inv_6_receiver_split` |
| derate on net delay | the OpenSTA script applies the late derate to net delays instead of cell delays | path bench of hd inv_6, `path_hd_inv_6_derate_covers` |
| substrate loops open | the bus netlist leaves each substrate filament open at its near end instead of tying it to the return | substrate bench, `substrate_r11` |

The negated coupling is the one between the two conductors of Table I. It leaves the written inductance matrix indefinite, which ngspice reports twice in its log. The refit reads M_12 turned round, an error of −200 percent, and the recovered matrix has a negative pivot, so the rows `table1_recovery`, `table1_passive` and `table1_netlist_definite` all fail (loops bench on a patched copy).

With every section placed at the whole length, a whole wire of N sections holds N times its series impedance, while its capacitors keep their shares. At the inv_6 band the whole wires of the CI sample take at most 26 sections at tt_025C_1v80, 16 at ss_n40C_1v44 and 29 at ff_100C_1v95, and the row `wire_dc_resistance` reads +2500, +1500 and +2800 percent there (the faults check of signoff on the CI sample, at the commit that added the trunks).

With the ends of the SPEF exchanged, the driver pin sits at the far end of the net, and the quarter tap reads 33.389 Ω against the wire model's 11.130 Ω at tt_025C_1v80, an error of 200 percent at every corner, while the far tap stays right. OpenSTA's arrival at the quarter output moves by 0.1 to 1.6 percent, and the arrival error of the patched path stays at 3.4 to 6.1 percent, within the 10 percent of its row (the faults check of signoff at the commit that added the paths, path bench of hd inv_6).

With the receiver's table of the other edge, the slew and cell parts stand for an arc that OpenSTA did not time, and the parts lie 118.5, 914.8 and 40.4 ps from the receiver stage's error at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, against the clean path's 0.03 to 0.09 ps. With the derate on net delays, OpenSTA's arrival moves by the wire's few picoseconds only, and the path's own factor leaves 4, 4 and 2 of its outputs short at those corners (the faults check of signoff at the commit that added the stages, path bench of hd inv_6, two cores beside the main job of run 20261221b).

With the substrate loops open, the substrate carries no eddy current, so the pair's R11 at 10 GHz reads 76.3 Ω/cm against 167.8 Ω/cm, and the rows `substrate_r11` (52.9 percent), `substrate_r22` (21.9 percent) and `substrate_inductance_fall` (96.8 percent) fail, while the low-frequency inductance, the 6 Ω·cm fall and the mesh change still pass (the faults check of signoff at the commit that moved the substrate rows to the typical corner).

With the resistance left unscaled, every written file is right at one metre, where the tuning runs place the candidates, and 1000 times too resistive at 1 mm. The tech bench reads its DC resistance against R_s ℓ / w, and the ladder, slab and wirefit benches read it in their held-out R errors as well.

## Budget

CI runs `.ci/run` on a clean clone within 60 minutes on two cores. A clean clone of the tree at the commit that gave the manual this budget's first version, beside a copy of the shared folder, with an empty HOME and pinned to two cores with `taskset`, took 2196 s while the paths of the main job of run 20261221c held the six other cores. signoff printed the times of its own steps, and the first row is the remainder.

| step | seconds |
|---|---|
| `bin/install-packages` with its packages already on the machine, `tclsh tests/all.tcl` with 875 tests, the pending list and its check | 187 |
| signoff, spec rows of the tech, ladder, slab, loops, wirefit, drivers, both trunk and both path benches at three corners, the substrate bench once and the bus bench at three corners | 1041 |
| signoff, the ten faults, each re-running the bench behind its row | 968 |

The substrate bench took 354 s on its core, of which the Tcl matrices and Cholesky checks of its meshes take about a quarter and ngspice most of the rest, and the substrate loops fault re-ran it whole in 348 s. The bus bench took 91 to 106 s a corner. These two benches and the fault add about 1,000 core-seconds. Every bench runs at every corner unless each of its rows names its corners, so the substrate rows name the typical corner with their reason. A run of the commit that added the buses, whose substrate rows named no corner, ran the substrate bench at all three corners, and its spec rows took 1961 s. It was stopped during the faults. A clone of the commit before this budget's took 3023 s (spec rows 1472 s, faults 1364 s) while the main job and eleven bus tasks of run 20261221c held the six other cores, so the load of the other cores moves a run of one tree by more than ten minutes. The margin to 60 minutes is therefore smaller than the 2196 s suggest, and the parts still to come in the next release must be sized from these runs.

The run before the buses, at the commit that gave the manual its timed paths from run 20261221b, took 1569 s on an otherwise idle machine: 191 s for the set-up and 807 tests, 707 s for the spec rows and 671 s for the nine faults.

In that run each path bench's receiver split took 3.1 to 15.7 s, the longest at ss_n40C_1v44, its ngspice session of both wires 5.4 to 20.5 s and each OpenSTA run 0.4 to 0.6 s, with nine OpenSTA runs a corner for the calculators and the derate (the bench log `path.txt` of each corner). The three faults of the path benches re-run the path bench of hd inv_6 at every corner. The same tree's first run, at the commit that added the stages, took 1745 s while the main job of run 20261221b held six other cores, 674 s of it the spec rows and 893 s the faults, and the tree of the paths before the stages took 1481 s on an idle machine, so runs of one tree on this machine vary by a few minutes.

The causes of the drivers run in the main job and not in CI. In run 20261220l they took 283 s at tt_025C_1v80, 769 s at ss_n40C_1v44 and 241 s at ff_100C_1v95, for four, six and four drivers, and the whole run took 1373 s in three workers.

The drivers bench is the longest of the sign-off benches at ss_n40C_1v44, where the buf_8 pair took 188 s in run 20261220k, whose report gives every bench's time. The whole `libs.tech/ngspice` section would add about 30 s to every session that holds a transistor, and the benches make one such session for each driver edge and each driver pair.

## Differences from the architecture

The architecture was followed except where a measurement contradicted it. Each difference below names the run that showed it.

| subject | architecture | as built | reason |
|---|---|---|---|
| LEF thickness check | a cross-check beside RPERSQ | reported, not held to a limit | Magic and the LEF differ by 5.6 percent in thickness on met3 and met4 and by 5.0 percent on met5, while R_s agrees within 1.8 percent (tech bench). |
| corner ratio of R_s | rs_corner over rs_nom per corner | 1 at every corner | The corner headers include the nominal resistor parameters at tt, ss and ff alike, so the corners differ by temperature alone. |
| trunk sessions | one ngspice session for each driver and corner, looping over the lengths | one session for each driver, wire and corner, looping over the lengths | The main job gives each driver and wire a worker of its own, so that the wires of one driver run side by side. A session loads the device files of its cells in well under a second (Device models), so the split costs almost nothing. |
| bus solve | ngspice AC with KLU | ngspice's S-parameter analysis with KLU, a port of 1 kΩ on each signal, Z from S in Tcl | The analysis factors each frequency once for all the ports. On 727 filaments of the paper's pair at five frequencies, one S-parameter sweep took 5.5 s against 8.9 s for the two AC sweeps of its two signals, about 4 s of each the reading of the deck (Buses). |
| path sections | the same sections as the wire model | the trunks' count rounded up to a multiple of four | The quarter receiver must sit on a node of the SPEF and of the ngspice wire alike, and the rounding makes each section shorter, never longer, than the trunks' rule asks. |

## Known limits

The figures below are from the reports `reports/20261220l`, made by `bin/busladder run --jobs 3 --name 20261220l`, `reports/20261220m`, made by `bin/busladder run --jobs 6 --name 20261220m`, `reports/20261221`, made by `bin/busladder run --jobs 6 --name 20261221`, `reports/20261221b`, made by `bin/busladder run --jobs 6`, and `reports/20261221c`, made by `bin/busladder run --jobs 6 --name 20261221c`, all on the main sample with all twelve drivers. Run 20261221c adds the sample buses, and every figure of run 20261221b recurs in it within 3.8 × 10⁻⁹ of its value. It ran at the commit that added the buses, from a copy of the tree outside the repository, in 8840.7 s. Its eleven sample buses of one signal failed there, since ngspice's S-parameter analysis needs two ports, and they were solved again by `bin/busladder bus-task` at the commit that drives a lone signal by an AC sweep, into the same work folders, while the run went on. Its summary was then written again from its work files by `bin/busladder report --name 20261221c`, as its first line says. Run 20261221 adds the timed paths, and every figure of run 20261220m recurs in it within 1.3 × 10⁻⁹ of its value. Run 20261221b adds the stages of the paths, the receivers' parts and the late derate. Every figure of run 20261221 recurs in it, the trunks, ladders, loop models and inductance costs to every digit and the drivers and causes within 6.2 × 10⁻⁸, except the arrival errors, which move by up to 0.04 points since OpenSTA now gives six digits where its JSON gave four. The run's own report came from the writer of the long report, which its parent process had loaded before the summary changed, so its summary and work-folder tables were written again from its work files by `bin/busladder report --name 20261221b`, as its first line says. Their drivers ran on the kit's ngspice models and layouts extracted with R and C, and the band of each corner ends at the fastest driver that passed. Every figure of the earlier run 20261220k recurs in run 20261220l within 10⁻⁶, except the count of unlisted misses, since the pending list now holds hd mux2i_2, and every figure of run 20261220l recurs in run 20261220m within 6.2 × 10⁻⁸ of its value. Run 20261220m adds the trunks. Its own writer gathered only one trunk of each corner into its report, a fault in the gathering that the commit after it corrects, so its report was written again from its work files by `bin/busladder report --name 20261220m`, as its first line says. The run predates the file `run.dict`, in which a run now keeps its command, sample and wall time for that command, so the file of run 20261220m was made afterwards from the command and the wall time of 5887.7 s that its own report printed. Runs 20261220 to 20261220e took the buf_8 pair's band on layouts extracted with capacitance only and the combined models, and they are kept as they were. The ladder and loop-model errors come from the written files, solved at 1 mm and 3.7 mm.

### Drivers

The median over every delay and transition of the twelve drivers is 2.02 percent at tt_025C_1v80, 2.35 percent at ss_n40C_1v44 and 2.26 percent at ff_100C_1v95, and that of the rise transitions 2.19, 3.68 and 2.23 percent. Five driver-corners miss on one table or two, while every cell's own median is within 6.1 percent. The signs are those of the table's signed median, positive where ngspice is slower.

| driver | corner | missed table medians | own median |
|---|---|---|---|
| hd mux2i_2 | tt_025C_1v80 | cell_rise 12.08 percent, fast | 2.81 percent |
| hd mux2i_2 | ff_100C_1v95 | cell_fall 11.33 percent, slow | 1.99 percent |
| hd clkbuf_4 | ss_n40C_1v44 | cell_fall 12.93, fall_transition 10.71 percent, both slow | 6.06 percent |
| hdll clkbuf_4 | ss_n40C_1v44 | cell_fall 12.47, fall_transition 10.62 percent, both slow | 5.89 percent |
| hdll buf_8 | ss_n40C_1v44 | fall_transition 11.25 percent, slow | 3.13 percent |

The same three cells miss at ss_n40C_1v44 on signoff's RC netlist in the sign-off run of the CI sample, with the figures that `signoff/pending` gives. einvp_4 passes at every corner in both libraries, with medians of 1.26 to 3.07 percent, once its load index is taken less the Z pin's Liberty capacitance. The model study behind the plan had read it 16 to 22 percent slow.

The band ends at 43.39 GHz at tt_025C_1v80 and 25.29 GHz at ss_n40C_1v44, the f_top of hd inv_6, and at 48.06 GHz at ff_100C_1v95, that of hdll inv_6. A single stage edges far faster than a buffer, whose f_top is 14.94 GHz for hd buf_8 at tt_025C_1v80. The sign-off benches take the inv_6 pair's band, which on signoff's RC netlist ends at 42.21, 24.44 and 47.08 GHz at the three corners (sign-off run on the CI sample at the commit that added the trunks).

### Causes of the drivers above 5 percent

Fourteen driver-corners have a median or a table's median above 5 percent. Each was probed with every candidate of its cell (Causes under Drivers), and the report gives the signed median of every table under every candidate. No cause was found in the bench, so the bench is unchanged and every miss stays listed. The findings below come from those runs.

clkbuf_4 reads slow on cell_fall in both libraries at every corner, +7.20 to +12.93 percent, and on fall_transition by +3.57 to +10.71 percent, while cell_rise stays within +2.45 percent. The miss lies in the first stage's rise, one 1 µm pfet_01v8_hvt that charges the gates of the four output fingers. Widening that transistor by 1.25 brings cell_fall to −0.16, +2.51 and +1.20 percent in hd at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, and to −0.66, +9.94 and −1.72 percent in hdll. At ss_n40C_1v44 hdll needs more, and the same transistor as the standard-threshold pfet_01v8 puts all four of its tables within 5 percent there (+2.32, −1.32, +4.96 and +3.20 percent), while in hd that flavour overshoots to −12.94 percent. The kit's layouts and netlists both give that transistor as pfet_01v8_hvt, so the simulated circuit differs from the one that the kit's tables describe in its first stage, and not in the bench. The other candidates were ruled out. The output NMOS of 0.42 µm in fingers of twice the width moves cell_fall by −2.96 to +1.81 points, so the narrow width bin is not the cause. Widening the output NMOS by 1.25 corrects fall_transition but leaves cell_fall at +11.86 percent in hd at ss_n40C_1v44. An exponential input moves cell_fall 4.9 to 26.9 points further slow. Extracted resistance scaled by 0.01 leaves cell_fall at +8.33 percent in hd at ss_n40C_1v44 and takes rise_transition to −16.59 percent at tt_025C_1v80, and removing the extracted capacitors speeds every table and takes cell_rise to −7.65 to −11.68 percent.

hd mux2i_2 depends on the level of A1, which does not select its output while S is low. Its Liberty gives the A0 arc no `when`, so the state in which the kit characterised it is not stated. With A1 high, cell_rise moves from −12.08 to +3.53 percent at tt_025C_1v80 while cell_fall moves from −2.01 to −16.35 percent. At ff_100C_1v95 cell_fall moves from +11.33 to −2.75 percent while cell_rise moves from +0.98 to +14.69 percent. Each table is met by one level of A1 or the other, and the level that meets each table differs between the two corners, so no static state reproduces the kit's tables. hdll mux2i_2, probed at ss_n40C_1v44, moves by at most 0.88 points with A1. The cause lies in the kit's characterisation of hd mux2i_2, and the bench keeps A1 low. Of the other candidates at tt_025C_1v80 only the exponential input brings cell_rise within 10 percent, to −1.34 percent, and it takes rise_transition to +19.87 percent.

buf_8 reads fast at the heaviest loads and slow at the lightest (the bench log `drivers.txt` of run 20261220l gives each point), so its medians of magnitudes stand above its signed medians. hd buf_8's fall_transition reads 6.55 percent at tt_025C_1v80 with a signed median of +0.09 percent. At tt_025C_1v80 and ff_100C_1v95 every signed median of hd buf_8 is within 4.81 percent already, and the nearest run, its output PMOS in fingers of twice the width, moves its median of magnitudes only from 3.43 to 3.34 and from 3.56 to 3.19 percent. At ss_n40C_1v44 hd buf_8 reads rise_transition −5.29 and fall_transition +5.20 percent signed, and widening its output NMOS by 1.25 brings every signed median within 3.78 percent. hdll buf_8's fall_transition at ss_n40C_1v44, +11.25 percent, falls to +7.67 percent with its output NMOS of 0.65 µm in fingers of twice the width and to +8.76 percent with its first-stage PMOS widened, and to +1.15 percent with that PMOS as pfet_01v8 while its cell_fall then reads −11.36 percent. No candidate removes the spread with load, and no cause is found.

hdll mux2i_2 at ss_n40C_1v44 reads cell_rise +6.73 and rise_transition +7.45 percent. Only removing the extracted capacitors brings it nearer, to a largest signed median of 6.42 percent, and it passes the 10 percent bound. hd mux2i_2 at ss_n40C_1v44 reads cell_rise −5.07 percent, and no candidate moves it by more than 1.6 points toward the kit. The rule of the nearest run takes the least value however small the margin, so it names flavour_a_27_47_p there for a change of 0.002 point.

The input shape was ruled out for every driver. An exponential edge with the table's 20 to 80 percent time reads slower than the linear ramp on 54 of the 56 tables probed, by up to 26.88 points (hd clkbuf_4's cell_fall at ss_n40C_1v44), and faster by less than 0.5 point on the other two.

### Switched-off output of einvp_4

With TE low, einvp_4's Z pin takes 7.09 to 10.64 fF by charge over swing across both libraries, both input levels and all three corners, 1.52 to 1.95 times its Liberty capacitance (4.183 to 5.460 fF). With the input low it reads up to 2.30 fF more on the rise than with the input high, since the PMOS that A then turns on join the node between the stacked PMOS to Z. With the input low the rise also takes up to 0.97 fF more than the fall, since those PMOS stop conducting as Z falls toward their threshold and leave that node partly charged. The tables' first load index is 0.0005 pF plus the Liberty's pin capacitance at every corner in both libraries, so the bench takes the Liberty's value off the index, and einvp_4 then reads 1.26 to 3.07 percent. The charge shows that the extracted output holds a capacitance of its own, which the netlist carries, but not that it equals the Liberty's value. Taking the measured capacitance off instead would leave a negative load at the first index.

### Wire models

Every written file reads its DC resistance against R_s ℓ / w at both lengths. The ladders agree within 7.2 × 10⁻¹⁴ percent. The loop models read up to 0.0051 percent high (tt_025C_1v80), because their R0 is the value of the rational fit at zero frequency rather than the reference's DC resistance.

Every written ladder of the main sample is also written whole at 1 mm and 3.7 mm and read back. The section lengths, the capacitors and the DC resistance from ngspice agree with ℓ, C ℓ and R_s ℓ / w within 1.1 × 10⁻¹¹ percent. The most sections are 30, at ff_100C_1v95.

Every wire of the main sample is written at every corner, with a wide margin to the bound. The worst held-out errors are R −1.09 percent on met3 2 µm and met4 2 µm and L +0.53 percent on met3 10 µm, all at tt_025C_1v80. The reference moves by at most 0.40 percent on refinement (met5 10 µm at tt_025C_1v80). Tuning picks m from 2 to 5 and N from 4 to 10, and four of the 30 choices have a tuning error within 0.1 point of the 1 percent of the tuning choice (0.99 percent on met4 10 µm at ss_n40C_1v44), so a small change of the reference can move them to a candidate with more branches.

At the bands of this run the first layer, δ(f_top) / 2, is thinner than a quarter of met5's thickness, so the layers of met5 10 µm grow toward the middle by 1.40 to 1.75. On every other wire the chosen layers are equal. The slab still exercises a steeper grading, and it reads R −1.29 percent and L +1.27 percent at its top frequency of 4.04 GHz.

The exponential peer misses the 5 percent of the stretch row `peer_resistance` wherever the skin depth at f_top is small beside the width. It reads R −32.1 percent on met5 10 µm at ss_n40C_1v44, −31.8 percent at tt_025C_1v80 and −31.7 percent at ff_100C_1v95, and −30.5 percent on met4 10 µm at tt_025C_1v80. The 1-D model spreads the current evenly around the faces, where the reference crowds it toward the ground plane and the edges. Its L is 6.6 to 11.2 percent low, because below the frequency where 2δ reaches the thickness it has no internal inductance. The row stands in `signoff/pending` with the figures of the sign-off sample at its own band.

Every wire of the main sample has a passive loop model at every corner, 30 in all. Twenty-one take one loop and the 10 µm wires two. The worst held-out errors are R −0.67 percent and L −0.23 percent, both on met5 3.2 µm at tt_025C_1v80. The smallest pivot ratio is 0.936 (met3 2 µm at tt_025C_1v80). Loop counts above the chosen one mostly fail to settle within 50 iterations, because the reference holds no more poles for them to fit. They are dropped, counted in the report and listed in the run's `candidates.md`, and they do not bear on the choice.

The loops bench recovers Table I in 2 iterations with a worst error of 9.3 × 10⁻¹³ percent (M_1s,3), so 15 printed digits are far more than the fit needs. Rounded to 9 and to 7 digits, the same data come back within 1.8 × 10⁻⁶ and 2.6 × 10⁻⁴ percent (tests loops-2.2 and loops-2.3), against the 2.85 percent on R_s,1 that the review predicted at 7 digits.

At the inv_6 band a 5 mm trunk of met3 0.3 µm at ff_100C_1v95 takes 40 sections, the most that a trunk runs, and the same trunk of met4 0.3 µm takes 39. Each trunk takes its sections at its own driver's f_top, which is at most the band's, and no trunk of run 20261220m needed more than 40.

### Trunks

Run 20261220m drove every wire of the main sample at 0.75, 1.5, 3 and 5 mm with every driver that passed at the corner and has no miss row there, 31 driver-corners and 310 trunks of 2480 rows in all, and none failed its settling check or a measure. The worst error ratio of the ladder against the filament wire is 0.0008, on the slew of hdll mux2i_2 on met5 1.6 µm at 1.5 mm, falling, at tt_025C_1v80, so every trunk row passes with a wide margin. The sign-off run of the CI sample reads at most 0.00021 on delay and 0.00023 on slew.

The trunk rows cannot tell the ladder from a wire without inductance. The RC wire, which keeps only the DC resistance, reads an error ratio of at most 0.31 against the filament wire by the same bound (the slew of hd buf_8 on met4 0.3 µm at 1.5 mm, falling, at ff_100C_1v95, in the Worst ratios table of the report). The driver's output resistance dwarfs the few ohms of wire in each section, so the far end follows the driver charging the trunk's capacitance, as the architecture expected. The bound of the trunk rows is applied as written all the same, and the ladder's own R and L are held by the ladder bench.

On the physical ramp hdll is slower than hd at the far end at tt_025C_1v80, by 0.3 to 11.3 percent in delay over the five driver pairs that passed in both libraries, the ten wires, the four lengths and both edges, and at ff_100C_1v95 by 0.3 to 16.1 percent, where the difference is largest for buf_8 and einvp_4. At ss_n40C_1v44, behind the inv_6 receivers, the twins of inv_6, nand2_4, mux2i_2 and einvp_4 lie within −4.8 and +1.2 percent of each other, and hdll einvp_4 is the faster there by up to 4.8 percent. The trunk tables of the report give each driver, wire and length.

The receivers take more than their Liberty pin capacitance by charge over swing. The clkbuf_4 inputs take 2.43 to 2.59 fF against 2.11 to 2.27 fF in their Liberty at tt_025C_1v80 and ff_100C_1v95, and the inv_6 inputs at ss_n40C_1v44 take 14.02 fF in hd and 14.33 fF in hdll against 11.52 and 11.65 fF. The charge counts all that the input takes over a full swing of a 100 ps ramp, while the receiver's output switches, and the trunks load the far end with the extracted receiver itself and not with either value.

The transient meshes follow their drivers. Behind the inv_6 pair at tt_025C_1v80 and ff_100C_1v95 they take 2 branches on met3 and met4 0.3 µm, 16 on met3 and met4 2 µm, 24 on met5 1.6 µm and 2 µm, 36 on met5 3.2 µm, 56 on met3 and met4 10 µm and 84 on met5 10 µm, against 108 to 126 branches of the accepted reference meshes. Behind the slowest drivers, mux2i_2 at 4.06 to 7.77 GHz, the same wires take 2 to 10 branches. Every chosen mesh lies within 0.993 percent of its reference mesh.

The speed benchmark timed the ladder trunk against the trunk of the reference mesh itself on 1.5 mm of met5 3.2 µm, with 18 ladder branches against 120. The reference trunk took 41.6 times as long at tt_025C_1v80 (53.9 s against 1.3 s), 34.4 times at ss_n40C_1v44 and 44.7 times at ff_100C_1v95, while five other workers of the run shared the machine.

The trunks took 27,090 s of single-thread time in run 20261220m, 14,577 s of it at ss_n40C_1v44, where the weakest drivers need the longest edge spacing, and the whole run took 5888 s in six workers.

### Timed paths

Run 20261221b timed every driver that passed at each corner on every wire of the main sample at 0.75, 1.5, 3 and 5 mm, 1240 paths in 310 tasks, of which 876 lay within their limits and were timed, 364 lay outside them and none failed, as in run 20261221. The table of paths outside the limits in its work folder lists the 364 with their loads. Most are the weakest drivers, mux2i_2 and einvp_4 with 273 of them. hdll inv_6 on 5 mm of met5 10 µm carries 708.8 fF against its 543.1 fF at tt_025C_1v80.

Every SPEF read back within 3.6 × 10⁻⁷ percent of the wire model at every tap. The inductance cost is nowhere near 10 percent. The largest is −0.250 percent, on the far output's fall behind hd buf_8 on 3 mm of met4 0.3 µm at tt_025C_1v80, so dropping the wire's inductance costs these trunks and paths nothing that matters. The driver's output resistance dwarfs the wire's impedance at every sample width, as the trunks showed (review row 46).

The arrival error lies within 10 percent on 826 of the 876 timed paths and exceeds it on the same 50 paths as in run 20261221, up to 12.96 percent, always with OpenSTA early. Each of the 50 stands in `signoff/pending` under a `miss:path:CELL/CORNER` row of its driver and corner, which names the stage and parts of the driver's worst path. The receiver stage carries the largest part of every one of them. The ranges below are over the worst output of each missed path, in ps, OpenSTA less ngspice.

| group | corner | paths | error (%) | driver stage | wire stage | receiver stage | slew part | cell part | waveform part |
|---|---|---|---|---|---|---|---|---|---|
| quarter tap of met3 and met4 0.3 µm at 1.5 to 5 mm, behind inv_6 and hdll buf_8, into clkbuf_4 | tt_025C_1v80 | 15 | −10.1 to −13.0 | +2.1 to +12.9 | −0.2 to −8.2 | −34.1 to −91.3 | +0.1 to −21.7 | −14.0 to −30.2 | −19.6 to −45.3 |
| 0.75 mm into clkbuf_4 | tt_025C_1v80 | 11 | −10.0 to −10.7 | +2.8 to −18.3 | 0.0 | −30.6 to −43.6 | +0.1 to −2.2 | −14.4 to −16.0 | −14.2 to −27.0 |
| 0.75 and 1.5 mm into inv_6 | ss_n40C_1v44 | 24 | −10.0 to −12.0 | +3.0 to −1.4 | 0.0 to +0.1 | −39.7 to −70.2 | +3.6 to −1.4 | −3.6 to −7.0 | −36.2 to −61.9 |

At tt_025C_1v80 the clkbuf_4 receiver's cell_fall table is 14 to 30 ps fast against ngspice on a linear ramp of the tap's own slew, which the drivers bench's signed cell_fall medians of +9.0 percent in hd and +8.1 percent in hdll foretold. The tap's own edge then costs as much again against that ramp. On the 0.3 µm wires at 1.5 mm and beyond, OpenSTA's slew at the quarter tap is also up to 54.5 ps short of ngspice's, which the slew part carries. The driver stage there is OpenSTA late by up to 12.9 ps, and where clkbuf_4 drives, early by up to 18.3 ps. At ss_n40C_1v44 the inv_6 receiver's table meets ngspice on a linear ramp within 7 ps, OpenSTA's tap slew is right within 6 ps, and the waveform part alone carries the miss: the tap's edge reaches the receiver's threshold in a shape that no single slew describes. The parts add up to the receiver stage's error within 0.11 ps on every output of every missed path. Nothing misses at ff_100C_1v95, where the worst error is 8.84 percent.

The driver stage errs most on paths that still pass. At ss_n40C_1v44 hd buf_8 reads OpenSTA late by 155 to 249 ps at its own rising output on 3 and 5 mm of the 2 µm and 10 µm wires and of met5 3.2 µm, with loads of 513 to 811 fF, and mux2i_2 reads it early by 150 to 211 ps at 0.75 mm, with loads of 80 to 103 fF against a max_capacitance of 84 fF in hdll and 114 fF in hd. Those paths are long, and their arrival errors stay at +5.65 to +6.63 percent behind buf_8 and −6.47 to −7.40 percent behind mux2i_2.

The late derate that covers ngspice on every timed output is 1.16 in hd and 1.17 in hdll at tt_025C_1v80, 1.14 in both at ss_n40C_1v44, and 1.11 in hd and 1.13 in hdll at ff_100C_1v95. Each is set by an inv_6 on met3 or met4 0.3 µm, at 5 mm at tt_025C_1v80 and ff_100C_1v95 and at 0.75 mm at ss_n40C_1v44. OpenSTA timed all 876 paths again with their factor, and no output was left short. A user who times such trunks with the kit's Liberty under OpenSTA's default calculator therefore needs a late cell-delay derate of 1.17 at tt_025C_1v80 to cover ngspice on every path of the main sample, and a path of another wire, length or driver may need less.

The paths of the sign-off sample read −2.72 to −5.98 percent under dmp_ceff_elmore. ccs_ceff and prima give the same figures to every printed digit, and dmp_ceff_two_pole differs by at most 0.01 points. arnoldi is nearer ngspice by 0.11 to 0.25 points at four of the six corner-drivers and further by 0.10 points at the other two, lumped_cap reads 0.7 to 1.4 points earlier, and unit, which gives every arc 1 ns, reads 68 to 340 percent late. No calculator is nearer ngspice on every sign-off path, so busladder keeps OpenSTA's default, the one that a user of the kit's Liberty gets without asking. The calculators were not run on the missed paths, since the main job times only the sign-off sample's paths under each.

A path that misses keeps its SPEF and its tap waveforms in its work folder, and only the SPEF of a path within the bound is written to `models/<corner>/`.

The receivers' input transition for the limits is read from the driver's tables at the whole load, without the wire's own slowing of the edge. In run 20261221b OpenSTA's slew at each receiver input of every timed path still lay within max_transition.

The paths took 10,422 s of single-thread time, 5025 s of it at ss_n40C_1v44, the derate tasks 602 s, and the whole run took 7742 s in six workers, while a CI run held two more cores for half an hour.

### A user's wire

A user's wire goes through the same stages and bounds. Runs 20261220f to 20261220h were made before the drivers moved to the kit's ngspice models and R and C extraction, at the buf_8 pair's band of that time, and are kept as they were. Run 20261220f, `bin/busladder wire --metal met5 --width 7.5um --length 4.2mm --corner tt_025C_1v80`, took a width that no sample holds. Its ladder (m = 3, N = 4, 12 branches) reads R −0.53 percent and L +0.21 percent held out, its loop model (one loop) R −1.42 percent and L −0.30 percent, and its whole wire takes 10 sections. The example deck, run on that whole wire, prints a delay of 374.7 ps, against 374.1 ps from the Elmore time constant of the source, the wire and the load. Run 20261220h took met3 at its largest width, 25.997 µm, and the longest length, 25 mm, at every corner. Its worst held-out errors are R +0.30 percent and L +0.39 percent for the ladder and R −1.48 percent for the loop model, its reference moves by at most 0.28 percent on refinement, and its whole wire takes 28 to 62 sections. Run 20261220g wrote met5 3.2 µm for the hdll buf_8 at every corner beside the sample model. Each corner of a wire runs after the other, and at the largest width one takes about two minutes.

The runs named 20261221-CELL, such as 20261221-hd_inv_6 made by `bin/busladder wire --metal met4 --width 5.5um --length 2.3mm --driver sky130_fd_sc_hd__inv_6 --name 20261221-hd_inv_6`, modelled that wire for each of the twelve drivers at every corner where it has no row in `signoff/pending`, with `--corner` for the five driver-corners that stand there (hd and hdll clkbuf_4 and hdll buf_8 at ss_n40C_1v44, hd mux2i_2 at tt_025C_1v80 and ff_100C_1v95). Each of the 31 driver-corners wrote its ladder, its loop model and its whole wire. The ladder's worst held-out errors are R −1.13 percent (hdll clkbuf_4 at ff_100C_1v95) and L +0.23 percent, and the loop model's R −1.62 percent (hdll inv_6 at ff_100C_1v95). The wire takes from 2 sections behind mux2i_2 at ss_n40C_1v44 to 15 behind either inv_6 at ff_100C_1v95. Each run took 31 to 115 s. Run 20261221-default made the same wire without `--driver`, and its band ends at 43.3852655, 25.29143318 and 48.05913196 GHz at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, set by hd inv_6, hd inv_6 and hdll inv_6, which equals the band of the main job of run 20261221 to every printed digit (the drivers bench of each corner).

The edges of the band run in one ngspice session. In run 20261221-default the session took 30.7 s for the eleven edges at tt_025C_1v80, 44.1 s for nine at ss_n40C_1v44 and 24.6 s for eleven at ff_100C_1v95, while the main job held six other cores (a benchmark, not a timed test). A script outside the repository that ran the same eleven edges at tt_025C_1v80 in one session each took 34.7 s beside the main job, so the single session saves little. The transient of each edge takes nearly all of the time, and a session loads the device files again for each circuit that it sources.

A model file is never replaced by one made for another f_top, and the bands of this run differ from those of the earlier runs. Models written before must therefore be moved out of `models/` before the main job writes its own, and a run that meets one stops with a message that names the file.

### Buses

The bus reference is built, and the bus models, Magic's capacitance of a bus and the bus trunks are not, so `todo:coupled_buses` and `todo:magic_crosscheck` stay in `signoff/pending`. A bus has no capacitance in busladder yet.

The Cholesky check and the inductance matrix run in Tcl, whose cost grows with the cube and the square of the count. At the 1,536 filaments of the paper's refined mesh the Cholesky factorisation takes about 77 s and the matrix 21 s on one core, against about 2.5 min of ngspice, and the substrate bench spends about a quarter of its time in Tcl. The same bus at a second resistivity reuses the matrix of the first.

The substrate's band columns are 2 µm wide, twice the first layer, over conductors as narrow as 1 µm. Refinement by 1.5 narrows them to 1.33 µm and moves the paper's pair by at most 0.125 percent, and a band of 1 µm columns (773 filaments against 714) moved it by at most 0.012 percent at the held-out frequencies (a script outside the repository on the bus package, at the commit that added the buses).

### Older runs

Run 20261219 was made with the thin-conductor form that the layered form replaced (row 13 of the review table). Its report is kept as it was.

## References

| short name | title | used for |
|---|---|---|
| the PEEC skin-effect paper | A. E. Ruehli, G. Antonini, L. J. Jiang, "Skin-Effect Loss Models for Time- and Frequency-Domain PEEC Solver", Proceedings of the IEEE, vol. 101, no. 2, 2013 | the layered skin-effect ladder and its geometric series (Section IV-B, eq. 29) |
| the coupled-interconnect paper | J. Zheng, V. K. Tripathi, A. Weisshaar, "Characterization and Modeling of Multiple Coupled On-Chip Interconnects on Silicon Substrate", IEEE Transactions on Microwave Theory and Techniques, 2001 | the filament reference and the per-unit-length loop inductance (Section II, eqs. 2 to 4), the effective current loops and their rational fit (Section III, eqs. 6 to 12), Table I |
