Design review findings
======================

The plan was reviewed before any design work, and a second review of the plan raised further cases. The change from the thin-conductor ladder to its layered form was reviewed once more, and rows 12 to 17 hold the findings of that review. Row 18 was found while the slab bench was built, and rows 19 and 20 while the loop extraction was built. Rows 21 to 23 come from a review of the landed tree, which tried it as a new user would. Rows 24 to 28 are findings 18 to 22 of the review of a user's wire, which read the plan for the ``wire`` command against the landed code. Rows 29 to 34 are findings 23 to 28 of the review of the device models, which read the plan for drivers on the kit's ngspice models and layouts extracted with R and C against a model study and the landed code. Rows 35 to 40 come from probing every driver-corner above 5 percent for its cause, one change at a time, in the main job of run 20261220l. Rows 41 to 45 are rows 29 to 33 of the review of the changed plan for the trunks and paths, row 46 was found in the trunks of run 20261220m and row 47 in the paths of run 20261221. Row 48 is the stage split of the paths that missed, and row 49 a fault that a review planted with a new seed and that no check caught. Rows 50 and 51 are findings 34 and 37 of the review of the timed paths' split and the next release, which the bus reference answers. This table keeps each finding with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A part that is not built yet says so, and its rows stand in ``signoff/pending`` as ``todo:NAME``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Filament reference of met5 10 µm on a uniform 32 × 8 mesh with thin-filament mutuals at centre distance: the loop inductance matrix is indefinite, and ngspice only warns.
     - high
     - Exact rectangular-bar mutuals for pairs nearer than three cell sizes, cell aspect at most 2, a Cholesky factorisation in Tcl before every netlist, and the warning "is not positive definite" in an ngspice log treated as a failed run.
     - ``tests/matrix.test`` on the met5 10 µm meshes of ``tests/cases/meshes`` (thin-filament matrix fails, exact matrix and the graded folded mesh pass) and on indefinite matrices; ``tests/ngspice.test`` on an indefinite K deck; ladder bench.
   * - 2
     - Reduced ladder with one full-thickness external inductance less the ladder's DC inductance: coupling above 1 and negative eigenvalues on met5 10 µm, met5 1.6 µm and met3 0.3 µm.
     - high
     - The thin-conductor form was built first and replaced by the layered form (row 13). Its branches are non-overlapping rectangles with exact near mutuals, so the loop inductance matrix is positive definite. Every candidate's matrix passes a Cholesky check before it is written, and a candidate that fails is dropped and listed (row 14).
     - ``tests/passivity.test`` (every candidate's loop inductance matrix of met3 0.3 µm, met5 1.6 µm and met5 10 µm at two top frequencies); ladder bench.
   * - 3
     - Ladder accuracy on met5 10 µm with top and bottom tied behind one inductance; layer grading never exercised on sky130 wires because κ is 1.
     - high
     - Separate top and bottom sheets at first, then the layered form (row 13), under which met5 10 µm reads R −0.56 percent and L −0.25 percent at tt_025C_1v80 (ladder bench of the sign-off run). Side-face sheets are no longer needed. Tuning picks the fewest branches within 1 percent over the tuning set. The graded layers are exercised by the slab bench (row 16).
     - Ladder bench with met5 10 µm at all corners; slab bench.
   * - 4
     - Refinement of a 256-filament reference needs 576 filaments and 15 to 37 minutes a run, over the CI budget.
     - high
     - The cross-section is folded about its centre line, the reference has at most 128 branches and its refinement at most 288, and every frequency runs in one ngspice sweep.
     - CI run time; the run times of each stage in every report.
   * - 5
     - Transient filament mesh fixed at 32 filaments is 3.7 percent off in R at f_top.
     - high
     - The transient mesh of each trunk is the mesh with the fewest branches whose R and L lie within 1 percent of the accepted reference mesh over the band of the trunk's own driver, chosen in one AC run from meshes coarsened by 1.15 at a time.
     - Trunk benches, which print each mesh and its error. met4 2 µm takes 16 of the reference's 110 branches at 0.51 to 0.81 percent and met5 3.2 µm 36 of 120 at 0.67 to 0.92 percent, behind both inv_6 at every corner (sign-off run on the CI sample at the commit that added the trunks). The trunk table of run 20261220m gives every wire of the main sample.
   * - 6
     - Driver edges compared at 10 to 90 percent pass hdll buf_8 where like-for-like thresholds fail it.
     - high
     - Delays at each library's 50 percent points and transitions at its 20 and 80 percent points divided by its ``slew_derate_from_library``, with the input ramp built from the table index the same way. The 10 to 90 percent edge serves only f_top.
     - Drivers bench at every corner; ``tests/liberty.test`` (a 0.1224740 ns table slew as a 153.09 ps hdll ramp, a 30 ps measured time as a 40 ps hdll transition, the kit's derates of 1.0 and 0.75); ``tests/drivers.test`` (a linear waveform by hand, both edges of an RC stage against its ramp response by hand within 0.5 percent).
   * - 7
     - Plain SPICE netlists switch 25 to 40 percent faster than the kit's tables.
     - high
     - Every driver and receiver is simulated from its layout extracted with resistance and capacitance (rows 29 and 32), by signoff under sign-off and by Magic standalone by signoff's recipe.
     - Drivers bench, locked row ``drivers_kit_median`` at every corner; ``tests/cells.test`` (cells-7.4, the two netlist sources within 2 percent on hd and hdll buf_8 at tt_025C_1v80 and ss_n40C_1v44).
   * - 8
     - SPEF with near and far ends swapped passes the 10 percent arrival check.
     - high
     - busladder reads every written SPEF back with its own reader, and the resistance from the driver pin to each tap along the resistor tree, as written, is held to the wire model's within 1 percent by the rows ``path_hd_inv_6_spef_taps`` and ``path_hdll_inv_6_spef_taps``. A net written with its ends exchanged reads three times the wire model's resistance at the quarter tap, an error of 200 percent.
     - ``tests/paths.test`` (paths-1.1, the writer's node order and units against a hand-written three-section net; paths-2.1 and paths-2.2, the tap resistance of a branched net in kilohms and of the three-section net against values worked by hand; paths-2.12, a net with its ends exchanged reads 200 percent at the quarter tap; paths-2.3 to paths-2.11, garbled, looped, open and incomplete files fail); the fault ``spef_ends_swapped`` in the faults check of the sign-off run, caught by ``path_hd_inv_6_spef_taps``. On the sign-off sample the written taps read within 1.8 × 10⁻⁷ percent of the wire model at every corner.
   * - 9
     - A reader that keeps the last ``resist`` line of Magic's extract section takes the low-resistance block, 19 and 28 percent low on met3 and met5.
     - medium
     - The nominal style is selected by name, a second value in one style fails, and R_s is held to the technology LEF within 3 percent. The conductivity fault is planted at the reader's unit conversion.
     - Tech bench; ``tests/tech.test`` on duplicated, garbled and missing ``resist`` input; the fault ``conductivity_off_by_1000``.
   * - 10
     - Levy fit of Table I loses the loop data to cancellation with R0 and L0 read at 1 MHz and 7 printed digits.
     - high
     - Fit z directly with R0 and L0 among the unknowns, 15 printed digits, Householder QR. As built, the self and mutual impedances share one denominator and each Sanathanan–Koerner iteration weights a point by 1 / |z D|, so the fit minimises the relative error of z. With that fit the data rounded to 9 and to 7 digits come back with worst errors of 1.8 × 10⁻⁶ and −2.6 × 10⁻⁴ percent, both on M_2s,3 (tests loops-2.2 and loops-2.3), so the predicted 2.85 percent miss did not occur.
     - Loops bench, rows ``table1_recovery`` and ``table1_passive``; ``tests/loops.test`` (Table I solved by ngspice and refitted from 15, 9 and 7 digits); ``tests/levy.test`` (a known rational function, the iteration limit, the mutual's sign both ways).
   * - 11
     - Section count from the oxide wavelength undercounts narrow wires, where R exceeds ωL.
     - medium
     - Sections from β(f_top) with the reference's R and L at f_top and the LEF capacitance, at most 40 sections, and a longer trunk listed and not run. The trunk benches that will use the rule are not built yet.
     - ``tests/trunk.test`` (met4 0.3 µm at ff_100C_1v95 against a hand calculation, 19 sections at 5 mm where ω sqrt(LC) would give 14, a trunk just past 40 sections, a lossless wire against ω sqrt(LC)); the section table of every ladder bench log and report.
   * - 12
     - No met3 ladder was measured by the ladder rows, so a met3 model could be wrong or dropped while sign-off passed.
     - high
     - met3 0.3 µm joins the fixed sample of the ladder bench at every corner. The bench counts the sample wires that have neither a written ladder nor a ``miss:`` row of their own, and the project's spec row ``ladder_sample_listed`` holds that count to 0.
     - Ladder bench, where met3 0.3 µm is written at every corner, as it is in the main job (worst held-out R −0.02 percent and L −0.02 percent at tt_025C_1v80, run 20261220d). Under the thin-conductor form it read L 19.2 percent high at every corner in run 20261219 and stood as ``miss:met3_w0p3``, a row removed once the layered form met the bound. ``tests/study.test`` on the unlisted-miss count.
   * - 13
     - Thin-conductor form on trunk wires. The sheets on both faces and the layer ladder between them count the flux between the faces twice wherever a cell is narrower than the wire is thick, so the ladder resists crowding toward the ground plane. met5 10 µm at tt_025C_1v80 read R −4.71 percent at N = 4 and −6.43 percent at N = 12, and met3 0.3 µm read L +19.2 percent at every corner (run 20261219).
     - high
     - The layered form. Each layer of each width cell is one branch with the layer's resistance, and all branches are coupled by the loop inductances of their rectangles over the ground image. Tuning picks the fewest branches within 1 percent over the tuning set.
     - Ladder bench on the sign-off sample at every corner, where every wire is written (worst held-out R −1.07 percent on met5 3.2 µm and L −0.25 percent on met5 10 µm, both at tt_025C_1v80); main job on every sample width (run 20261220); ``tests/ladder.test`` (branch count, tiling, DC resistance of every candidate, one branch resistance against a hand calculation).
   * - 14
     - Far pairs of flat ladder cells. The near test against three cell sizes, with the size taken as the shorter side or the square root of the area, turns most met5 10 µm candidates indefinite and moves the error of m = 3, N = 4 from R −0.5 to −3.0 percent (the review's prototype). One indefinite candidate in the shared tuning deck would fail the whole wire.
     - high
     - The near test measures the centre distance against the largest side of either rectangle. A candidate that still fails its Cholesky check is dropped from the tuning deck and listed in the bench log and the report, and any other error stops the wire.
     - ``tests/passivity.test`` (every candidate of met3 0.3 µm, met5 1.6 µm and met5 10 µm); ``tests/inductance.test`` (flat bars just inside and just past three sizes, both orders); ``tests/study.test`` (an indefinite candidate dropped and listed while the others run, and another error stopping the wire).
   * - 15
     - CI time. Six benches each rebuilding the reference and its refinement, with the filament transients and the faults check on top, would take about 90 minutes on two cores (the review's estimate).
     - high
     - Only the ladder bench refines the reference. Each fault names its cheapest catching row, which for the conductivity fault is the tech bench. The report prints every stage's and bench's time and their total.
     - CI run time; the run times of every report (run 20261220); ``tests/study.test`` on the bench total.
   * - 16
     - Slab bench geometry. A plane only 300 µm wide reads R −17.7 percent against the infinite slab, 3 mm −3.2 percent and 30 mm −1.45 percent (the review's calculation).
     - medium
     - The plane is 1000 times wider than thick and 1 µm over the ground plane, built by the ladder's own builder with m = 2 and N = 12, and held to 5 percent in R and L by the rows ``slab_resistance`` and ``slab_inductance``. It reads R −1.29 percent and L +1.27 percent at its top frequency, and −48.5 percent in R with the layer growth inverted (slab bench).
     - Slab bench; the fault ``layer_growth_inverted``; ``tests/inductance.test`` (the exact slab against a hand calculation); ``tests/slab.test`` (the slab ladder at 1 MHz against the DC resistance and the inductance of a uniform current).
   * - 17
     - Loop netlists couple each loop to the conductors but not to each other, and ngspice prints a block on the incomplete set of couplings. A log check keyed on that block would fail every loops run.
     - low
     - A run fails only on the line "is not positive definite", which ngspice still prints for an incomplete set when the matrix is indefinite. The Table I run of the loops bench counts that line as a figure and goes on.
     - Loops bench, whose Table I netlist runs with the note on its incomplete set. Its run counts the line instead of failing, and the row ``table1_netlist_definite`` holds the count to 0, so that the fault ``negated_mutual`` also shows as a recovery error. ``tests/loops.test`` (loops-4.3, Table I with its first coupling negated).
   * - 18
     - The closed form of two rectangles on a near pair of very unequal bars. A 1 µm square beside a 15 mm bar loses 2 × 10⁻⁴ in its log GMD to cancellation (tests/inductance.test), which is more than the differences between the slab's layers, and the slab's loop inductance matrix failed its Cholesky check.
     - high
     - Where the fourth power of the pair's largest corner span exceeds 10⁹ times the product of its four sides, the longer bar is halved along its longest side until the halves are far or the loss is small. No candidate of met3 0.3 µm, met5 1.6 µm and met5 10 µm at top frequencies of 8 and 18 GHz is halved, and the ladder bench's figures of the sign-off sample are unchanged by the halving rule.
     - ``tests/inductance.test`` (a 1 µm square beside a 15 mm bar against the closed form in 60-digit arithmetic, both orders, and pairs just inside and just past the limit); ``tests/passivity.test`` (no halving on the sky130 candidates); slab bench.
   * - 19
     - ngspice result files read with Tcl's ``string is double``, which takes ``nan``, ``inf`` and hexadecimal. A NaN in an imaginary column stopped the loops stage with a bare arithmetic error, and in a real column it passed on as R. A row holding a brace or a quote stopped the reader outside its own checks.
     - medium
     - A result word must be a finite decimal number, and a row is split on white space rather than read as a Tcl list. The Table I reader holds its values to the same pattern.
     - ``tests/loops.test`` (nan, inf, hexadecimal, brace and quote in a result file and in the Table I file).
   * - 20
     - A test file that stopped with an error outside its tests counted no failed test, and ``tests/all.tcl`` exited with 0. The Table I run at the top of a test file failed that way under the negated-mutual patch and went unseen.
     - medium
     - ``tests/all.tcl`` fails when ``runAllTests`` reports a test file error, and the ngspice runs of the loops tests sit in the setup of a test.
     - CI's test step.
   * - 21
     - Written models judged at one metre. The tech, ladder and slab benches placed the ladder text at ``length=1``, and the wirefit bench solved the per-metre loop netlist rather than the written file. A writer that scales L by the length but leaves R per metre is right at one metre, so sign-off passed it while a written 1 mm ladder gave the resistance of 1 m. Only unit tests of the writer caught it.
     - high
     - Every bench that holds a written model to a bound writes it with the models' own writer, includes the file from ``models/<corner>/`` and solves it at 1 mm and 3.7 mm, each result divided by its length. The tech bench writes the ladder and the loop model of each sample wire and holds both files at DC to R_s ℓ / w. A length must be a plain decimal number, since ngspice reads ``1e-3x`` and ``1mm`` as 1e-3 without a word. The fault ``written_resistance_unscaled`` plants the writer of the finding.
     - Tech bench, row ``tech_dc_resistance``, which catches the fault at every corner; ladder, slab and wirefit benches; ``tests/written.test`` (both files of met5 3.2 µm at 1 mm and 3.7 mm against R_s times 312.5 and 1156.25 squares, the per-metre R and L of both lengths against the text at one metre, garbled lengths, missing and doubled subcircuits).
   * - 22
     - A run overwrote the history of earlier runs. ``bin/busladder run`` named its run after the date alone, so a second run on 2026-12-20 rewrote the committed report ``reports/20261220`` in place without a word, and ``--name`` took any existing name.
     - medium
     - The default name is the date with the next free letter, and a name is taken when its report or work folder exists. A ``--name`` that is taken, or that holds a path, is refused with a message that names it before anything is written.
     - ``tests/jobs.test`` (no earlier run, one and two, a work folder alone, every letter taken); ``tests/setup.test`` (``--name 20261220`` refused with the committed report unchanged); the main job of run 20261220d.
   * - 23
     - A new user's first run. The main job printed nothing for minutes and did not say where its models went, ``--help`` went to stderr with exit 2, ``bin/install-packages`` printed nothing on success, the metal data in use were printed nowhere, the manual did not give the ports and the unit of the written subcircuits, and report 20261220c ran to 767 lines, mostly candidate tables.
     - low
     - The run prints a progress line on stderr as each stage of each wire and corner finishes, counted as the stages finish, and at the end where the models, the report and the work files went. ``--help`` prints on stdout with exit 0. The install command prints one line. The report and the tech bench log give the thickness, height, sheet resistance and conductivity of each metal at each corner. The manual gives the ports, the unit and the default of each written subcircuit. The candidate tables and the dropped candidates move to ``candidates.md`` in the run's work folder, which the summary names.
     - ``tests/jobs.test`` (workers finishing in either order, a failed worker); ``tests/setup.test`` (``--help``); ``tests/written.test`` (the tech log's metal row); report 20261220d.
   * - 24
     - Wide user widths (review finding 18). On met5 100 µm the accepted reference mesh holds one layer in each half of the thickness, and so does its refinement, so the refinement check passes while the reference reads R 6.5 percent low (the review's runs).
     - high
     - The accepted mesh must hold at least two layers a half and its refinement more, within the caps of 128 and 288 branches. The rule is part of every reference, samples included, and it sets the largest width, found by bisection in whole nanometres before any run: 25.997 µm for met3 and met4 and 38.765 µm for met5. The ``wire`` command refuses a wider wire before anything runs.
     - ``tests/wire.test`` (two layers a half passing and one failing, met5 100 µm failing, the largest width passing and one nanometre more failing on met3 and met5, the command just over the largest width of met5); every bench's references.
   * - 25
     - The whole-wire file read by no bench (review finding 19). A writer that gives every section the whole length writes ten times the DC resistance of met5 3.2 µm at 3.7 mm (10 sections at tt_025C_1v80), and one that drops the capacitors or puts all of C ℓ at every node passes as well.
     - high
     - The tech bench writes the whole wire of each written sample ladder at 1 mm and 3.7 mm with the command's writer and reads it back. The rows ``wire_section_length``, ``wire_capacitance`` and ``wire_dc_resistance`` hold the sum of the section lengths against ℓ, the sum of the capacitors against C ℓ and the DC resistance from ngspice against R_s ℓ / w to 0.1 percent. The fault ``wire_section_whole_length`` plants the writer of the finding.
     - Tech bench at every corner, which reads the fault as +1500 to +2800 percent in ``wire_dc_resistance`` at the inv_6 band (faults check of the sign-off run at the commit that added the trunks); ``tests/wire.test`` (section count and one section's capacitance by hand, a 3.7 mm whole wire against R_s times 1156.25 squares and the LEF formula, unread lines, a missing ``.ends``, other ports and an undefined section).
   * - 26
     - No maximum width in the technology LEF (review finding 20). The LEF gives met3 to met5 a minimum width only, so a check against a LEF maximum either fails every wire or has no upper limit.
     - medium
     - Only the minimum comes from the LEF. The maximum is the mesh rule of row 24, checked in Tcl before any run.
     - ``tests/wire.test`` (the command just under the minimum and just over the largest width, and the minimum and the largest themselves taken).
   * - 27
     - A user's wire overwriting a sample model (review finding 21). A met5 3.2 µm wire for the hdll buf_8 (f_top 16.26 GHz at tt_025C_1v80, run 20261220g) would write over the sample model tuned to 17.62 GHz, and a whole-wire file that carried its section under the wire's name would be shadowed by the ladder in a deck that includes both, with only a warning from ngspice.
     - medium
     - A named driver joins the model's name. Every writer reads the f_top in the header of a file it would replace and stops when it differs. The whole wire's section has a name of its own, and ngspice's warning on a redefined subcircuit fails the run.
     - ``tests/wire.test`` (a ladder of another f_top refused in both orders and left unchanged, the same f_top replaced, a header without f_top, the named driver's model beside the sample's, the whole-wire writer, ngspice's warning, a ladder and two whole wires cut from it in one run); run 20261220g, which wrote ``met5_w3p2_hdll_buf_8`` at every corner beside the sample model of run 20261220e.
   * - 28
     - No bound on the length once the 40-section cap is lifted (review finding 22). met3 0.3 µm at ff with a length of "2m", meant as millimetres and read as metres, gives 7,518 sections and 210,504 K lines, written without an error.
     - medium
     - Widths and lengths carry the unit ``um`` or ``mm``, a bare number and a SPICE ``m`` are refused, and lengths run from 1 µm to 25 mm.
     - ``tests/wire.test`` (7.5um, 4.2mm, 4.2m, 4.2e-3 and garbled values in the parser, and the command on 2m, 4.2e-3, 7,5um, 25.001mm and 0.999um).
   * - 29
     - Device models (review finding 23). Layouts extracted with capacitance only on the ``libs.tech/combined`` models read every hd driver 12 to 23 percent fast at ss_n40C_1v44, and with resistance on the same models 21 to 24.5 percent slow at ff_100C_1v95, so no extraction passed all three corners.
     - high
     - Every transistor deck reads the kit's ``libs.tech/ngspice`` library at the corner's process, temperature and supply, on layouts extracted with R and C. Under signoff the process, temperature and supply come from ``SIGNOFF_PROCESS``, ``SIGNOFF_TEMP`` and ``SIGNOFF_VDD`` in place of the header's combined models, and an unset or unknown value fails.
     - Drivers bench, locked row ``drivers_kit_median``, which reads 2.26 to 3.33 percent over the three corners on the CI drivers with the inv_6 pair, the most at ss_n40C_1v44 (sign-off run on the CI sample at the commit that added the trunks), and read 3.07, 4.66 and 2.87 percent at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95 on the buf_8 and clkbuf_4 pairs alone (an earlier sign-off run); ``tests/models.test`` (the typical and slow sections' files, the process nokit, an unset ``SIGNOFF_PROCESS``, an empty ``SIGNOFF_TEMP``, a supply that is no number).
   * - 30
     - A table that misses while the cell's median passes (review finding 24). hd clkbuf_4 reads its median at 5.8 percent at ss_n40C_1v44 while its cell_fall reads 16 to 22 percent slow at 1.6 to 16 fF, and a path through it read 14.5 percent long.
     - high
     - Each of a cell's four tables is judged by its own median as well as the cell's, and a cell that misses on any table is listed as ``miss:CELL/CORNER`` and left out of every later study at that corner. The project's row ``drivers_listed`` holds the unlisted misses to 0.
     - Drivers bench. At ss_n40C_1v44 hd clkbuf_4 reads cell_fall 13.00 and fall_transition 10.66 percent with its own median at 5.97 percent, hdll clkbuf_4 12.52 and 10.45 percent, and hdll buf_8 fall_transition 10.74 percent, all three listed (sign-off run on the CI sample). ``tests/drivers.test`` (a table just past 10 percent with the median within, the bound itself, a missed cell with and without its row).
   * - 31
     - CI budget (review finding 25). The whole ``libs.tech/ngspice`` section loads in about 30 s, and some 66 sessions of it would take CI to 64 to 67 minutes on two cores.
     - high
     - Decks include only the device files of nfet_01v8 and pfet_01v8_hvt from the section's own include list, which load in well under a second. Both cells of a driver pair run in one session, stepping through their points with ``alter``.
     - ``tests/models.test`` (models-4.1, one edge with the device files equal to that of the whole section, 42.202 ps on hdll buf_8 at tt_025C_1v80); ``.ci/run`` on a clean clone pinned to two cores in 1758 s, 790 s of it the spec rows and 715 s the faults; the bench times of report 20261220k.
   * - 32
     - Extra capacitance in the study's RC netlists (review finding 26). They kept the capacitors of Magic's resistance extraction, 12.07 fF on hd buf_8 against the 7.01 fF of the extraction with capacitance only, and their edges differed from signoff's by 3 to 9.8 percent.
     - medium
     - The standalone extraction repeats signoff's recipe. The resistor network at threshold 0 carries the capacitors of the extraction with capacitance only, shared among the inner nodes of each net, and its capacitors are read back against the extraction's total.
     - ``tests/cells.test`` (cells-7.1, the network's resistors and its 7.01 fF equal to the extraction with capacitance only; cells-7.3, a coupling shared by hand; cells-7.4, the standalone and signoff netlists within 2 percent on hd and hdll buf_8 at tt_025C_1v80 and ss_n40C_1v44, worst −1.91 percent on the hd rise at tt_025C_1v80).
   * - 33
     - einvp_4 slow at every corner (review finding 27). The model study read it 16 to 22 percent slow in both libraries, and at its first point the RC output did not settle within 1 percent, which would have stopped the main job.
     - medium
     - An output that has not settled within its hold, or that never crosses its thresholds, is a measured miss of that cell with its value and does not stop the bench. einvp_4's tables count its Z pin's own capacitance in their load index (0.0053944 pF is 0.0005 pF and the pin's 0.0048940 pF in hd), so the bench's load is the index less that capacitance, which the extracted netlist already holds.
     - Main job, runs 20261220k and 20261220l, where einvp_4 passes at every corner in both libraries with medians of 1.26 to 3.07 percent and its worst table at 4.55 percent (hdll cell_fall at ff_100C_1v95). The study's 16 to 22 percent was not seen, and no driver left a point unsettled. Switched off with TE low, the Z pin takes 7.09 to 10.64 fF by charge over swing, 1.52 to 1.95 times its Liberty capacitance, in both libraries at every corner (run 20261220l). The extracted output therefore holds a capacitance of its own, as the subtraction assumes, but not the Liberty's value, which is what the tables' load index adds to its 0.0005 pF. Taking the measured value off instead would leave a negative load at the first index. ``tests/drivers.test`` (an output 0.9 and 1.1 percent short of its rail on both edges, an RC stage too slow for its hold listed as a miss, an f_top edge that never crosses listed as a miss, a plain capacitor and one behind 20 kΩ by charge over swing within 1 percent, the case inverter switched off at 6 fF on both edges and levels); ``tests/liberty.test`` (a three-state arc with its own capacitance, its function and three-state condition).
   * - 34
     - The tech reader and the transistor model lines (review finding 28). A ``.lib`` line of the ngspice library in the corner header stops the reader with "unparsed line", and that library names the resistor parameters differently.
     - low
     - The metal data stay on signoff's corner header, and the transistor decks write their own model lines, which the reader never sees.
     - ``tests/models.test`` (models-3.1, R_s unchanged when the transistor model line changes; models-4.1, no edge deck that includes a combined model file).
   * - 35
     - Medians of magnitudes hide which way a table errs. hd buf_8 reads fall_transition 6.55 percent at tt_025C_1v80 while its errors with their signs have a median of +0.09 percent, since its light loads read slow and its heaviest fast.
     - low
     - Every table's signed median is reported beside its median of magnitudes, in the report's drivers tables, the bench log and the bench figures ``CELL_TABLE_signed_median_pct``. The bound still judges the median of magnitudes.
     - ``tests/drivers.test`` (drivers-3.12, signed medians of unequal values in both orders and of an even count); ``tests/report.test`` (report-4.1); report 20261220l.
   * - 36
     - clkbuf_4 slow on cell_fall in both libraries at every corner, +7.20 to +12.93 percent, and on fall_transition, +3.57 to +10.71 percent, with cell_rise within +2.45 percent. Both cells miss at ss_n40C_1v44.
     - high
     - No fix in the bench. The miss lies in the first stage's rise, a single 1 µm pfet_01v8_hvt charging the gates of the output stage: widening it by 1.25 brings hd cell_fall to −0.16, +2.51 and +1.20 percent at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95. The output NMOS of 0.42 µm in fingers of twice the width moves cell_fall by −2.96 to +1.81 points, an exponential input moves it 4.9 to 26.9 points further slow, resistance scaled by 0.01 leaves it at +8.33 percent in hd at ss_n40C_1v44, and removing the capacitors takes cell_rise to −7.65 to −11.68 percent. The kit's layout and netlists give that transistor as pfet_01v8_hvt. Both cells stay listed at ss_n40C_1v44 with the measured reason.
     - Causes of the main job, run 20261220l; ``tests/causes.test`` (the stage step, the joined fingers, the flavour, the scaled resistors and the removed capacitors on a case netlist, every candidate of a two-stage buffer run on the kit's models); rows ``miss:`` of both clkbuf_4 at ss_n40C_1v44.
   * - 37
     - hdll clkbuf_4 at ss_n40C_1v44 needs more than the 1.25 step of its first-stage PMOS (cell_fall +9.94 percent with it). With that transistor as the standard-threshold pfet_01v8 all four tables fall within 5 percent (+2.32, −1.32, +4.96 and +3.20 percent), while hd overshoots to −12.94 percent on cell_fall.
     - medium
     - None. The flavour is a measurement of how far the first stage is from the kit's tables, and it does not say which circuit the kit characterised. The candidate is kept in every probe of a cell that holds pfet_01v8_hvt.
     - Causes of the main job, run 20261220l; ``tests/causes.test`` (causes-2.8 and causes-2.9).
   * - 38
     - hd mux2i_2 follows the level of A1, which does not select its output while S is low. A1 high moves cell_rise from −12.08 to +3.53 percent and cell_fall from −2.01 to −16.35 percent at tt_025C_1v80, and at ff_100C_1v95 cell_fall from +11.33 to −2.75 percent and cell_rise from +0.98 to +14.69 percent. The kit's A0 arc has no ``when``.
     - medium
     - None in the bench. Each table is met by one level of A1 or the other, and the level differs between the two corners, so no static state reproduces the kit's tables and the cause lies in its characterisation. The bench keeps A1 low, and the probes try every side state that an arc's ``when`` allows and under which the Liberty's ``function`` still follows the input. A state against the ``when`` or the function fails. hd mux2i_2 stays listed at tt_025C_1v80 and ff_100C_1v95.
     - ``tests/drivers.test`` (drivers-8.1 to drivers-8.4 on a case Liberty, A1 taken high and S high or TE low refused); ``tests/liberty.test`` (liberty-4.10 to liberty-4.12); causes of the main job, run 20261220l.
   * - 39
     - buf_8 reads fast at its heaviest loads and slow at its lightest, and hdll buf_8 misses on fall_transition at ss_n40C_1v44, +11.25 percent.
     - medium
     - No cause found. Its output NMOS in fingers of twice the width brings that table to +7.67 percent, its first-stage PMOS widened to +8.76 percent, and that PMOS as pfet_01v8 to +1.15 percent while cell_fall then reads −11.36 percent. No single change removes the spread with load. hdll buf_8 stays listed at ss_n40C_1v44.
     - Causes of the main job, run 20261220l; row ``miss:sky130_fd_sc_hdll__buf_8/ss_n40C_1v44``.
   * - 40
     - The input ramp's shape. The kit's characterisation may have driven its cells with a curved edge rather than the bench's linear ramp.
     - low
     - None needed. An exponential edge with the table's 20 to 80 percent time and the ramp's 50 percent crossing reads slower on 54 of the 56 tables probed, by up to 26.88 points, and faster by less than 0.5 point on the other two, so the linear ramp stays.
     - ``tests/drivers.test`` (drivers-6.3, the RC stage behind exponential edges against the response by hand within 0.5 percent; drivers-6.4 and drivers-6.5); causes of the main job, run 20261220l.
   * - 41
     - One table index for both libraries. hdll's table value is its 20 to 80 percent time divided by 0.75, so an index of 100 ps gives hdll a 125 ps ramp against hd's 166.7 ps and reads the same output edge 33 percent longer. hd buf_8 at tt_025C_1v80 read a 87.0 ps rise transition against hdll's 129.5 ps, which is 97.1 ps from 20 to 80 percent.
     - high
     - Every comparison of the twins drives both with one full-swing ramp of 166.7 ps, 100 ps from 20 to 80 percent, an index of 100 ps in hd and 133.3 ps in hdll. The drivers' shared point and the trunks report 50 percent delays and 20 to 80 percent times without derate, with hdll's table value beside them.
     - ``tests/drivers.test`` (drivers-10.1 to drivers-10.7, the ramp, the index and hdll's table value of a 75 ps time by hand); ``tests/report.test`` (report-5.1 to report-5.3 and report-6.1, the hd against hdll tables with hdll's table value); the drivers and trunk tables of run 20261220m.
   * - 42
     - CI trunks at the inv_6 band. 5 mm of met5 3.2 µm needs 36 filament branches and 30 sections at 43.4 GHz, and met5 10 µm 84 branches and 29 sections, which would take CI near 59 minutes on two cores.
     - high
     - The CI trunks run on met4 2 µm and met5 3.2 µm at 1.5 mm and 5 mm, and met5 10 µm runs in the main job only. Each trunk's mesh and sections follow its own driver's f_top.
     - ``.ci/run`` on a clean clone pinned to two cores in 1240 s, 530 s of it the spec rows and 551 s the faults, at the commit that added report 20261220m; the session times in each trunk bench's log and the run times of report 20261220m.
   * - 43
     - Stop times taken from buf_8. inv_6 is 18 to 25 percent weaker than buf_8, so its 5 mm trunk settles later at ss_n40C_1v44 than the spacing taken from hdll buf_8, and the deck's 1 percent check would fail the CI run.
     - medium
     - The edge spacing of each trunk comes from its own driver's kit tables at the physical ramp and the trunk's whole capacitance, by the rule of the kit comparison, with four times the wire's own R ℓ · C ℓ added. The 1 percent check stays in the deck, and a far end off its rail fails the run with no number.
     - ``tests/trunks.test`` (trunks-7.1, a far end 1.5 percent short of its rail when the next edge begins fails the run; trunks-7.2, one 0.5 percent short passes); both trunk benches at ss_n40C_1v44 in the sign-off run.
   * - 44
     - Both clkbuf_4 are listed at ss_n40C_1v44 while the plan kept them as trunk receivers there, so the hd against hdll trunks at ss ended at a cell that the record leaves out.
     - low
     - A receiver must have passed at its corner. It is the clkbuf_4 of the driver's library where that cell has no miss row at the corner, and the inv_6 of the library elsewhere. The bench reads ``signoff/pending``, a cell's miss row of any other form than ``miss:CELL/CORNER`` with a reason stops it, and the report names the receiver and gives its input capacitance by charge over swing beside the Liberty's.
     - ``tests/trunks.test`` (trunks-3.1 to trunks-3.6, a miss at the corner, one at another corner only, both clkbuf_4 listed, every receiver listed, three garbled lists, a listed driver left out in both orders; trunks-5.1, a plain 10 fF receiver by charge over swing). In the sign-off run both trunk benches end at the inv_6 of their library at ss_n40C_1v44, which takes 14.02 fF in hd and 14.33 fF in hdll by charge over swing against 11.52 and 11.65 fF in the Liberty.
   * - 45
     - Paths off the kit's tables. hdll inv_6 on 5 mm of met5 10 µm puts 709 fF on a pin whose max_capacitance is 543 fF at tt_025C_1v80, so OpenSTA would time it by extrapolation.
     - low
     - Before a path runs, the driver's load must lie within max_capacitance and each receiver's input transition within max_transition at that corner, and a path outside is listed with its load. The load is C ℓ with both receivers' Liberty pin capacitance, and the input transition is read from the driver's tables at the physical ramp and that load. A pin without the attribute stops the path.
     - ``tests/paths.test`` (paths-5.1 and paths-5.2, a load and a transition just inside and just past their limits on either edge; paths-5.3, a load that is not a number; paths-5.4, a pin without either limit; paths-5.5, hdll inv_6 on 5 mm of met5 10 µm at 708.8 fF against 543.1 fF and past max_transition, and hd inv_6 on met5 3.2 µm within both). On the sign-off sample the CI paths lie within both limits at every corner, 493.9 fF at tt_025C_1v80 against 782.8 fF in hd and 543.1 fF in hdll, and the Paths outside the limits table of report 20261221 lists the 364 of its 1240 paths that were not timed.
   * - 46
     - The trunk rows pass a wire without inductance. Held to the filament wire by the same bound, the RC wire of DC resistance alone reads an error ratio of at most 0.31, on the slew of hd buf_8 on met4 0.3 µm at 1.5 mm at ff_100C_1v95, because the driver's output resistance dwarfs the wire's.
     - medium
     - None in the trunk bench, whose bound is the specification's. The report prints the RC wire's worst ratio beside the ladder's for every driver and corner, so that the margin is read for what it is. The ladder's R and L stay held by the ladder bench over the band, and the inductance cost of the timed paths is to state where the wire's inductance matters.
     - The Worst ratios table of report 20261220m; ``tests/report.test`` (report-6.1 and report-6.2, the trunk table).
   * - 47
     - Timed paths of the main job past the arrival bound. In run 20261221, 50 of the 876 timed paths read OpenSTA early by more than 10 percent, up to 12.96 percent (hdll inv_6 on 5 mm of met4 0.3 µm at tt_025C_1v80, at the quarter output's fall). At tt_025C_1v80 each is on the output's fall behind a clkbuf_4 receiver, whose cell_fall the drivers bench reads 8.1 to 9.0 percent slow, and on the narrow wires at the quarter tap. At ss_n40C_1v44 each is on the output's rise behind an inv_6 receiver at 0.75 or 1.5 mm. The CI paths read 2.9 to 6.1 percent.
     - medium
     - A timed path whose arrival error exceeds the bound is judged missed, its SPEF is kept out of the written models, and the report lists it with its worst output. Each driver and corner with a missed path stands in ``signoff/pending`` as ``miss:path:CELL/CORNER`` with its worst error. No cause was measured.
     - ``tests/paths.test`` (paths-3.5, an error just past and just inside the bound); ``tests/report.test`` (report-7.3, the missed path listed with its worst output); the Paths past the arrival bound table of report 20261221.
   * - 48
     - The cause of the paths past the arrival bound (row 47). Split at the driver's output pin and the receiver's input pin, every one of the 50 puts the largest part of its error in the receiver stage, 30.6 to 91.3 ps early (run 20261221b). At tt_025C_1v80 the clkbuf_4 receiver's cell_fall table reads 14.0 to 30.2 ps fast against ngspice on a linear ramp of the tap's slew, the tap's own edge costs 14.2 to 45.3 ps more against that ramp, and on the 0.3 µm wires at 1.5 mm and beyond OpenSTA's tap slew is up to 54.5 ps short, a slew part of up to 21.7 ps. At ss_n40C_1v44 the inv_6 receiver's table meets ngspice within 7 ps on a ramp, and the tap's edge alone costs 36.2 to 61.9 ps. The driver stage errs most on paths that pass, up to +249 ps behind hd buf_8 at ss_n40C_1v44.
     - medium
     - None in the bench, since neither the kit's tables nor a single slew at the receiver's pin can carry the tap's edge, and no delay calculator of OpenSTA is nearer ngspice on every sign-off path. Each ``miss:path:`` row names the stage and parts of its driver's worst path, the paths stay missed, and the report gives the late cell-delay derate that covers ngspice on every timed path, 1.16 and 1.17 at tt_025C_1v80, 1.14 at ss_n40C_1v44 and 1.11 and 1.13 at ff_100C_1v95 in hd and hdll, each timed again by OpenSTA with no output left short.
     - ``tests/paths.test`` (paths-8.1 to paths-8.5, a made-up path split by hand, a swapped edge, a missing stage; paths-9.1 to paths-9.6, the parts by hand, 1.01 and 0.99 ps apart, a garbled or short waveform file, the flat step; paths-10.1 to paths-10.5, the derate pick in both orders, on a step and just past it, one step short, a missing derated arrival and OpenSTA's sixth digit; paths-11.1, the receiver on a PWL copy of a ramp against a pulse deck within 0.5 ps; paths-11.2, a derate of 1.1 on OpenSTA's driver delay); the rows ``path_hd_inv_6_receiver_split``, ``path_hdll_inv_6_receiver_split``, ``path_hd_inv_6_derate_covers`` and ``path_hdll_inv_6_derate_covers`` with the faults ``receiver_table_other_edge`` and ``derate_on_net_delay``; report 20261221b.
   * - 49
     - A fault that survived. The review planted, with a new seed, an ``f_top_ghz`` of ``::busladder::bench::trunk_figures`` printed 1000 times too large at every corner, and every test and sign-off row passed, since no test called that procedure and the path bench's test did not read its ``f_top_ghz`` either. A bench that printed the band, or a figure in the wrong unit, would have gone the same way.
     - medium
     - Both figure procedures are tested on made-up outcomes whose driver's f_top (42 GHz) and sample's band (43.5 GHz) differ, and the path bench now prints the band as ``band_ghz`` beside its own f_top, as the trunk bench does.
     - ``tests/trunks.test`` (trunks-12.1, f_top and band of the trunk bench apart in GHz; trunks-12.2, the worst ratios of each wire and of all, and a listed driver); ``tests/paths.test`` (paths-7.1, f_top and band of the path bench apart; paths-7.2, its stage, part, derate and calculator figures).
   * - 50
     - CI cost of the buses. A bus is not folded, so the met5 3.2 µm pair's filament section holds four times the branches of the single trunk, and dense filament decks grow with the count to the power 2.94. The budget of the next release had left out the whole benches that the new faults re-run, and the pair's bus trunks alone would have put CI past 100 minutes.
     - high
     - The bus reference runs ngspice's S-parameter analysis, which factors each frequency once for all the signals' ports, where one AC sweep a signal would factor it once a signal. The substrate bench solves the paper's pair at 1 MHz and the held-out set only, and the 6 Ω·cm pair at 1 MHz and 10 GHz on the matrix of the 0.01 Ω·cm mesh, which has the same shapes. The budget counts the substrate loops fault as the whole substrate bench that it re-runs, and it is restated from a measured two-core CI run. The bus trunks' transient mesh, chosen by its effect on the victim, lands with the bus trunks and stands in ``signoff/pending`` under ``todo:coupled_buses``.
     - The Budget section of the manual, from a clean clone's ``.ci/run`` pinned to two cores at the commit that added the buses; the bench times in the logs ``substrate.txt`` and ``bus.txt``.
   * - 51
     - A user's bus of eight. Eight met5 conductors just under the 38 µm width limit hold 256 branches each unfolded and 576 in refinement, 4,608 branches with 10.6 million K elements, about 11.5 GB and 9,300 s a corner, and nothing bounded the product of conductors and mesh.
     - medium
     - The accepted mesh holds at most 800 filaments in all (conductors, shields and substrate), and its refinement and the mesh of twice the substrate width at most 1,600. The counts are taken in Tcl from the mesher before any run. The conductors start from the single-wire reference's cell and are coarsened in steps of 3 percent until the counts fit, and a bus that still does not fit where a coarser cell would leave fewer than two layers in each half of the thickness is refused with its counts.
     - ``tests/bus.test`` (bus-5.1, counts at both caps and one past either; bus-5.2, eight 38 µm conductors refused with their counts; bus-5.3, the met5 3.2 µm pair accepted at 480 and 1,088 filaments; bus-5.4, 20 µm conductors that fit up to five at 680 and 1,560 and are refused at six at 816 and 1,872).
