Design review findings
======================

The plan was reviewed before any design work, and a second review of the plan raised further cases. This table keeps each finding with its failing case, its severity, the fix taken or the reason for none, and the test or run that covers it. A part that is not built yet says so, and its rows stand in ``signoff/pending`` as ``todo:NAME``.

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
     - The thin-conductor form: a top and a bottom sheet per width cell, each a zero-thickness strip with its loop inductance over the image, joined by the z-direction ladder. Every candidate's sheet matrix passes a Cholesky check before it is written.
     - ``tests/passivity.test`` (every candidate sheet matrix of met3 0.3 µm, met5 1.6 µm and met5 10 µm); ladder bench, where a candidate that fails the check drops out of tuning.
   * - 3
     - Ladder accuracy on met5 10 µm with top and bottom tied behind one inductance; layer grading never exercised on sky130 wires because κ is 1.
     - high
     - Separate top and bottom sheets. Tuning picks the passive (m, N) with the smallest tuning error. The slab case for the graded layers and side-face sheets for a missed wire are not built yet.
     - Ladder bench with met5 10 µm at all corners (worst held-out R error −4.71 percent at tt_025C_1v80 in run 20261219); slab bench not built yet.
   * - 4
     - Refinement of a 256-filament reference needs 576 filaments and 15 to 37 minutes a run, over the CI budget.
     - high
     - The cross-section is folded about its centre line, the reference has at most 128 branches and its refinement at most 288, and every frequency runs in one ngspice sweep.
     - CI run time; the run times of each stage in every report.
   * - 5
     - Transient filament mesh fixed at 32 filaments is 3.7 percent off in R at f_top.
     - high
     - The transient mesh is the smallest folded mesh within 1 percent of the reference.
     - Not built yet (trunks).
   * - 6
     - Driver edges compared at 10 to 90 percent pass hdll buf_8 where like-for-like thresholds fail it.
     - high
     - Edges at each library's thresholds and derate, with the input ramp built from the table index.
     - The input ramp of the edge bench and its conversion test in ``tests/cells.test``; the drivers bench is not built yet.
   * - 7
     - Plain SPICE netlists switch 25 to 40 percent faster than the kit's tables.
     - high
     - Every driver and receiver is simulated from its layout extracted with capacitance, by signoff under sign-off and by Magic standalone.
     - Tech and ladder benches (both read signoff's extracted netlists); the comparison of both netlist sources and the drivers bench median are not built yet.
   * - 8
     - SPEF with near and far ends swapped passes the 10 percent arrival check.
     - high
     - SPEF read back and the tap resistance held to the wire model within 1 percent.
     - Not built yet (timed paths).
   * - 9
     - A reader that keeps the last ``resist`` line of Magic's extract section takes the low-resistance block, 19 and 28 percent low on met3 and met5.
     - medium
     - The nominal style is selected by name, a second value in one style fails, and R_s is held to the technology LEF within 3 percent. The conductivity fault is planted at the reader's unit conversion.
     - Tech bench; ``tests/tech.test`` on duplicated, garbled and missing ``resist`` input; the fault ``conductivity_off_by_1000``.
   * - 10
     - Levy fit of Table I loses the loop data to cancellation with R0 and L0 read at 1 MHz and 7 printed digits.
     - high
     - Fit z directly with R0 and L0 among the unknowns, 15 printed digits, Householder QR.
     - Not built yet (loop extraction).
   * - 11
     - Section count from the oxide wavelength undercounts narrow wires, where R exceeds ωL.
     - medium
     - Sections from β(f_top) with the wire's own R, L and C.
     - Not built yet (section rule).
   * - 12
     - No met3 ladder was measured by the ladder rows, so a met3 model could be wrong or dropped while sign-off passed.
     - high
     - met3 0.3 µm joins the fixed sample of the ladder bench at every corner. The bench counts the sample wires that have neither a written ladder nor a ``miss:`` row of their own, and the project's spec row ``ladder_sample_listed`` holds that count to 0.
     - Ladder bench (met3 0.3 µm reads L 19.2 percent high at every corner in run 20261219 and stands as ``miss:met3_w0p3``); ``tests/study.test`` on the unlisted-miss count.
   * - 13
     - Found while building the ladder: the sheets on the real faces and the layer ladder between them both carry the flux between the faces for current that moves from one sheet to the other, so the ladder resists crowding toward the ground plane. The wide wire's R error grows with N (met5 10 µm at tt_025C_1v80, m = 3: −4.71 percent at N = 4, −6.43 percent at N = 12, run 20261219).
     - medium
     - None yet. Tuning picks the small N, and every written wire meets the bound. A form without the double count needs couplings between the layers and the sheets, and is left to the side-face work.
     - Ladder bench; the candidate tables of each report.
