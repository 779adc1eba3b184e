# busladder

busladder models the long clock and reset trunks that run on the thick top metals of sky130 (met3, met4 and met5) and tells whether a sky130_fd_sc_hd driver or its sky130_fd_sc_hdll twin serves a trunk better. A wire's series impedance is reduced to a skin-effect ladder in the layered form of the PEEC literature, every layer of every width cell a coupled branch, tuned against a filament reference and accepted only on frequencies that the tuning never saw. The same reference is also fitted by a rational function and written as passive R, L and K current loops. The twelve drivers are simulated from the kit's layouts extracted with resistance and capacitance, on the kit's ngspice models, and held to the kit's own timing tables. Each driver that passes then drives trunks of every sample wire into a receiver of its library, on one physical input ramp for both libraries, with the ladder, the filament mesh and the wire's DC resistance alone side by side, so that hd and hdll are compared on the far-end delay and slew that a trunk sees. The RC part of each trunk is written as SPEF, and OpenSTA times whole paths with it and the kit's Liberty against ngspice, which runs the same path with the RC wire and with the ladder, so that the report states where dropping the wire's inductance would cost more than 10 percent. Each path is split at the driver's output and the receiver's input, a receiver stage that misses is split into the parts that its input slew, the cell and the shape of its input edge carry, and the report gives the late cell-delay derate with which OpenSTA covers ngspice on every timed path. A driver that reads more than 5 percent from a table at a corner is run again once for each candidate cause, one change at a time, and the report gives how each table moves. The top frequency of the band comes from the fastest edge of the drivers that pass.

The flow reads every metal property from the kit at run time, computes closed-form partial inductances in Tcl, and leaves all circuit solutions to ngspice. The design is described in `doc/busladder.md`, and the findings of its review are tracked in `doc/design_review.rst`.

## Set-up

busladder needs Tcl 8.6 with tcllib, ngspice, Magic, OpenSTA (`sta`) and the sky130A kit under `$PDK_ROOT`, with the sky130_fd_sc_hdll library beside it. It is signed off by `signoff`, the sign-off command of this machine, which must be on `PATH`.

Every package that busladder uses is installed by one command, the same one that CI's `.ci/run` calls. It must be run as root:

    bin/install-packages

ngspice, Magic, OpenSTA (`sta`), `signoff` and the sky130A and sky130_fd_sc_hdll kits under `$PDK_ROOT` come with the machine and are not installed by it. It only checks that they are present, and it fails with the name of each one that is missing. On success it prints one line naming what it installed and what it found.

Run the main job on the built-in default sample (the twelve drivers, and met3, met4 and met5 each at its minimum width, at 2 µm and at 10 µm, and met5 3.2 µm, at the three corners of the specification):

    bin/busladder run

Run the tests:

    tclsh tests/all.tcl

The main job writes the accepted ladder models and the passive loop models beside them to `models/<corner>/`, its work files to `work/<run>/` and a short report to `reports/<run>/summary.md`. A run is named after the date with the next free letter (20261220, 20261220b and so on) and never writes over an earlier run. It prints a progress line on stderr as each wire and corner finishes, and at the end where its models and report went. `bin/busladder --help` lists every command and option. The main job also runs the trunks and the timed paths of every driver that passed on every sample wire at 0.75, 1.5, 3 and 5 mm, splits each path into its driver, wire and receiver stages, and finds the late derate that a user of the kit's Liberty needs on such trunks. It writes the SPEF of each timed path to `models/<corner>/`. The summary holds the choice between hd and hdll, the misses, the timed paths' stages and derate, the inductance cost map and the run times, and every per-length table and `figures.csv` stay in `work/<run>/report/`. It also solves the sample buses, a bus being up to eight parallel signals and shields on one metal over the ideal plane or over a meshed silicon substrate of given resistivity and thickness, and the summary sets R11 and L11 over each substrate beside the ideal plane. The sign-off benches run a fixed sample of four of these wires (met4 2 µm, met5 3.2 µm, met5 10 µm and met3 0.3 µm) and the hd and hdll buf_8, clkbuf_4 and inv_6, which `bin/busladder run --sample ci` also takes, the trunks of the inv_6 pair on met4 2 µm and met5 3.2 µm at 1.5 and 5 mm, the paths of the inv_6 pair on 5 mm of met5 3.2 µm, the met5 3.2 µm pair over the ideal plane, and the Section IV pair of "Characterization and Modeling of Multiple Coupled On-Chip Interconnects on Silicon Substrate" over its substrate against that paper's Table I.

Model one wire of your own, here met5 7.5 µm wide and 4.2 mm long at the typical corner (widths and lengths take the unit `um` or `mm`):

    bin/busladder wire --metal met5 --width 7.5um --length 4.2mm --corner tt_025C_1v80

It writes the ladder, the loop model and the whole wire of that length to `models/tt_025C_1v80/` and prints their errors. Without `--corner` it runs every corner of the specification. `decks/wire_example.sp` shows how a deck includes the whole wire.

## Sign-off

    signoff run signoff/busladder.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason. That list also holds, as `todo:NAME`, each part of the specification that is not built yet, and, as `miss:NAME`, each sample wire whose ladder or loop model misses its bound and is therefore not written, each driver and corner whose timing misses the kit's tables and is therefore left out, and each driver and corner of the main job whose timed paths miss the arrival bound. CI runs `.ci/run`, which installs the packages, runs the tests and the whole sign-off, prints the pending list and fails if sign-off fails or if the pending list holds an accuracy row open.

## Layout

| path | contents |
|---|---|
| `bin/busladder` | command-line entry |
| `bin/install-packages` | installs the packages and checks the tools |
| `lib/busladder/` | Tcl packages, one per stage |
| `decks/` | SPICE deck templates |
| `sta/` | OpenSTA scripts |
| `signoff/` | sign-off configuration, locked limits and pending list |
| `tests/` | tcltest files, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | reference manual and review findings |
| `reports/` | committed short reports |
