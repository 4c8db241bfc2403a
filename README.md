# Ervolt

Ervolt characterises ASAP7 combinational cells below the nominal supply and tells you which entry of the kit's shipped timing tables is wrong and why. It is a Tcl application that runs inside OpenSTA (`sta`). It prepares each cell's netlist from the kit, drives ngspice in batch mode with the kit's BSIM-CMG models (`bsimcmg.osdi` and `7nm_TT.pm`, with `7nm_SS.pm` and `7nm_FF.pm` for the device fits of the other processes), and writes Liberty that OpenSTA and Yosys read. Every number in a written library comes from Ervolt's own ngspice runs. No table is copied from a shipped library.

The shipped NLDM tables of ASAP7 hold one corner (TT, 0.70 V, 25 C). Ervolt characterises the cells from 0.70 V down to 0.60 V, the low end of the low-Vdd range of 0.6 to 1.0 V named in "Advanced Compact Models: Gateway to Modern CMOS Design" (Introduction).

## Quick start

On a machine with the tools listed below, these two commands characterise the sample set and run the tests:

```
make
make test
```

`make` writes one library per flavour and corner under `build/lib/sample/`, maps a 4-bit adder (`designs/add4.v`) with each library in Yosys, proves the mapped netlist equal to the RTL, compares the adder's three worst paths in OpenSTA with ngspice (see Path correlation), and prints the run counts of the set. It also sweeps the devices of each flavour in each process (TT, SS and FF), writes their study, and fits them (see Device sweeps and Device fits). `make test` runs the tcltest suites and ends with a line `N passed, N failed`. On its first run it makes the Python environment of the numerics references in `build/venv` from `tests/requirements.txt`, which needs PyPI. To sign the libraries and the device fits off, run the sign-off command on each configuration of what `make` has just built, and summarise the libraries' report:

```
signoff run signoff/ervolt.toml
signoff run signoff/ervolt-devices.toml
make report
```

For the full set, add `SET=full` to `make` and `-D set=full` to `signoff run`. `signoff` compares the committed `lib/ervolt_R_tt0p70.lib` with the sample's R library at tt0p70 whatever the set, so `make SET=full` also assembles that library from the full set's fragments, which hold every sample cell.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, with its reason. No release is cut while that list holds a row, and its last line reads `SIGNOFF PASS` while the list still holds parts that are not built (see Sign-off and the pending list).

## Tools

| Tool | Use |
|---|---|
| OpenSTA (`sta`) | runs Ervolt, reads the written Liberty |
| ngspice 45 with OSDI | every simulation, one thread a session |
| `signoff` | the project's sign-off: reads the libraries with OpenSTA and Yosys, simulates every cell again, compares with the kit's tables |
| ASAP7 in `$PDK_ROOT/asap7` | cell netlists (`netlist/*.sp`), device models (`models/ngspice/7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm`, `models/osdi/bsimcmg.osdi`) |
| OpenROAD-flow-scripts in `$FLOW_HOME` | the shipped Liberty (`platforms/asap7/lib/NLDM`) and LEF (`platforms/asap7/lef`) |
| Yosys with ABC | maps the adder with each written library |
| GNU Make | runs the jobs, as many at once as there are cores |
| gnuplot | draws the error histograms of the findings |
| Python 3 with venv | the numerics references of the tests (numpy and scikit-learn, pinned in `tests/requirements.txt`) |

`signoff` is a tool that the project needs. It is installed on the machine and is not part of this repository. `.ci/run` installs the Debian packages that CI uses, then runs `make test` (which makes the Python environment), `make`, `signoff run signoff/ervolt.toml`, `signoff run signoff/ervolt-devices.toml` and `make findings`, prints the device sweep study and fit report, the path correlation report, the sign-off summary, the findings and the pending list, and fails if that list holds an accuracy check or misses a corner with no library.

## Cells, flavours and corners

The cells are AOI22xp5, OAI21xp5, FAx1, XNOR2xp5, NAND3xp33 and BUFx8, with INVx1 and NAND2xp5 as supporting cells, because Yosys cannot map a design without an inverter and a two-input NAND or NOR. Each cell is built in the three threshold flavours.

| Flavour | Cell suffix | Kit netlist | Devices | Shipped Liberty |
|---|---|---|---|---|
| R | `_ASAP7_75t_R` | `asap7sc7p5t_28_R.sp` | `nmos_rvt`, `pmos_rvt` | `*_RVT_TT_*` |
| L | `_ASAP7_75t_L` | `asap7sc7p5t_28_L.sp` | `nmos_lvt`, `pmos_lvt` | `*_LVT_TT_*` |
| SL | `_ASAP7_75t_SL` | `asap7sc7p5t_28_SL.sp` | `nmos_slvt`, `pmos_slvt` | `*_SLVT_TT_*` |

The flavour table in `tcl/ervolt/kit.tcl` is the only place that maps a flavour to its files and devices.

A cell set is the cell list of its sign-off file, `signoff/cells-SET.toml`, in full cell names. Make reads it through `bin/ervolt cells SET`, and `signoff` includes it, so a cell added to a set is built and judged alike.

| Set | Cells | Use |
|---|---|---|
| sample | INVx1, NAND2xp5, NAND3xp33 and XNOR2xp5 in every flavour, and BUFx8 R | CI, on every landing (`make`) |
| full | all eight cells in every flavour | `make SET=full`, before a release |

OAI21xp5 L and AOI22xp5 SL left the sample with the path correlation, which adds the path runs to `make` and the path bench to `signoff`. With them, `.ci/run` on two cores of this machine had spent 39 minutes and was still in `make`, short of the interpolated corners, so it would have passed 45 minutes. They are judged with every other cell in the full set. FAx1 is not in the sample. One flavour of it is 18 side-state jobs of 49 grid points, 11 to 15 CPU minutes at 0.70 V, which is 5.5 to 7.5 minutes of wall time on two cores, against the 3 minutes a corner that the sample can spend on it. It is judged in the full-set run, and the test suite runs points of its arcs on every landing (`tests/cells.test`).

| Corner | Supply | Temperature | Made by | State |
|---|---|---|---|---|
| tt0p70 | 0.70 V | 25 C | direct ngspice runs | built |
| tt0p65 | 0.65 V | 25 C | direct ngspice runs | built |
| tt0p60 | 0.60 V | 25 C | direct ngspice runs | built |
| tt0p675 | 0.675 V | 25 C | supply interpolation | built |
| tt0p625 | 0.625 V | 25 C | supply interpolation | built |

The corners and limits are in `signoff/ervolt.limits.toml`, a locked copy that must not be edited.

## How a cell is characterised

A cell in one flavour at one supply is characterised by several make jobs, so that a cell with many side states (FAx1 has 18) spreads over the cores:

| Job | Command | Writes |
|---|---|---|
| plan | `bin/ervolt plan CELL FLAVOUR CORNER` | `build/cells/CORNER/FLAVOUR/CELL/plan.tcl` (pins, grid, units and the deck settings of every side state), `jobs.mk` (the make rules of the jobs below), and one spec file per job (`leakage.spec.tcl`, `ARC.STATE.spec.tcl`), each rewritten only when its content changes |
| leakage | `bin/ervolt leakage CELL FLAVOUR CORNER` | `leakage.tcl` in the same folder |
| side state | `bin/ervolt state CELL FLAVOUR CORNER ARC STATE` | `ARC.STATE.tcl`, for example `CI_SN.s2.tcl`, from two ngspice sessions, one per input edge, in `build/runs/CORNER/CELL/ARC/STATE/` |
| fragment | `bin/ervolt finish CELL FLAVOUR CORNER` | `build/cells/CORNER/FLAVOUR/CELL.lib` and `CELL.tcl` |

Each job depends on its own spec file, on the prepared netlist and on the sources that shape a run, not on the plan as a whole. A new index for one arc therefore reruns only that arc's side states.

`bin/ervolt characterise CELL FLAVOUR CORNER` runs the same steps one after another in one process. The steps are:

1. **Netlist.** The cell's subcircuit is cut out of the kit's `.sp` netlist, and its `PM_` parasitic subcircuits are flattened into it (write_path_spice cannot read the nested calls). Devices are renamed from `M` to `N`, because ngspice gives OSDI devices that prefix, and `W=` is dropped, because BSIM-CMG takes `nfin`. Each device's model is written from the flavour table. Every resistor below 1 Ω is written at 1 Ω, as in the netlist that `signoff` simulates for leakage. The kit's parasitic networks hold resistors down to 1e-5 Ω, which left FAx1's operating point to gmin stepping and stalled its first time steps, and made the leakage of NAND3xp33 R at 0.60 V 45 % high. The result is `build/netlists/FLAVOUR/CELL.sp`.
2. **Header and grid.** The shipped TT Liberty of the same flavour gives the units, thresholds, slew derate, templates, pin directions and function strings. The slew and load index of each arc come from the cell's grids file, `tcl/ervolt/cells/grids/CELL-FLAVOUR.tcl`. That file holds the arc's shipped index (read from the arc's own tables, because a cell may override its template's index) with the points that the grid study added (see Grid study). Every direct supply uses the same index. The plan fails if an index lacks a shipped value or runs outside the shipped range. Every table gives its own `index_1` and `index_2`. A table that gained points names a template of its own size (`ervolt_delay_template_8x9`, for example), which the library defines beside the shipped ones, because ABC stops on a table whose index is longer than its template's (design review, row G7). Area comes from the kit's LEF.
3. **Arcs.** For each output and input, every assignment of the other inputs under which the output follows the input is a side state, with its own sense. A cell with one side state per arc (INVx1, NAND2xp5, NAND3xp33) gets one timing group per arc. A cell with several side states gets a `when` group for each state, and one default group per sense that holds, entry by entry, the slowest delay and the slowest transition among the states of that sense. The transition is each entry's own largest, not that of the state with the slowest delay, because where the slowest delay passes from one state to another their transitions differ (AOI22xp5 SL, B2 to falling Y at 0.65 V, 140 ps and 1.08 fF: 46.8 ps against 43.6 ps), and a default transition that followed the delay's state jumped between grid points where no index point could mend it. XNOR2xp5 therefore has a positive-unate and a negative-unate default arc from each input, rather than one `non_unate` arc that would mix a rising path with a falling one. FAx1 has arcs from A, B and CI to CON and to SN. The kit's Liberty also times SN from CON, but CON is an output, and an arc from an output cannot be characterised by driving a pin of the cell, so those arcs are left out. The delay through CON is inside every arc to SN.
4. **Decks.** One ngspice session runs one edge of the active input for one arc and side state over the whole grid (`templates/arc.sp`), so a side state takes two sessions, one with the input rising and one with it falling. Every point's transient starts from the DC operating point of the input state before its edge, so no edge inherits the charge that another edge left on internal nodes. The side inputs are tied to the rails, the active input is a straight ramp whose 10 to 90 % time is the index slew, and the output carries the index load. A second output (FAx1) carries the same load as the timed output at every grid point, because that is how the decks of `signoff`'s arcs check load it. That check also runs the other output at 0 and at 0.72 fF and accepts the range between. The SN delay of FAx1 depends strongly on the load on CON (CI to SN of FAx1 SL at 40 ps and 2.88 fF: 54.4 ps with CON loaded, 33.2 ps with CON open), which NLDM cannot express, so these tables are the pessimistic end. The window of an edge starts from the settling time of a weak cell, 100 ps plus 40 ps/fF, taken at the load's share of the largest load of the cell's own index, because the kit sizes that index to the cell's drive (BUFx8 runs to 368.64 fF).
5. **Time step.** The largest step of a transient follows its output edge. The edge's 10 to 90 % time is first taken as a tenth of the larger of the settling estimate and the ramp, and the step is a 50th of that. An edge that ends with fewer than 40 steps on its output transition is run again at a 50th of the transition it measured, at most twice. The ramp is drawn with eight corners inside it, and ngspice restarts with a short step at each corner, so the input stays resolved however long the largest step is. The decks set `chgtol=1e-17`, because ngspice's default charge tolerance of 1e-14 C is more than a cell's internal node holds, so its truncation-error control never shortened a step. At 1e-17 C it does, where an internal stage switches inside a long output edge (XNOR2xp5 R, A to rising Y with B high at 5 ps and 23.04 fF: delay 0.162 ps from the fine step at the default, 0.047 ps at 1e-17 C). A fast ramp into a large load therefore no longer pays for thousands of steps over a slow output edge, and a slow ramp into a light load gets the steps that its fast output edge needs. `make step-check SET=full` checks the choice against a fixed step of a quarter of the old step of a 25th of the ramp (a 100th of the ramp, 0.0125 to 0.5 ps), at the four corner points and the centre of every side state of one flavour (see Figures).
6. **Measures.** Delay runs from 50 % of the input to 50 % of the output, and transition from 10 % to 90 % of the output. Each output threshold is taken at the output's last crossing of it, on the edge that settles. With a fast CI ramp, FAx1's SN dips before its edge (R at 0.70 V, CI falling at 5 ps into 0.72 fF: to 0.608 V, 87 % of the supply, 7 ps after the ramp), and a first crossing of the 90 % threshold at the dip made the transition 46.5 ps where the edge itself takes 21.8 ps. The first-crossing transition jumped wherever the dip's depth passed the threshold (21.8 ps at 10 ps), so no index could interpolate it: the grid study found FAx1 CI to SN transitions 1.6 to 8.5 times the bound at the centres of the first cell of the grid. `signoff`'s range at those points runs from the one reading to the other (21.9 to 46.6 ps). The charge drawn from the supply and from the input since the ramp started is integrated in the deck by a capacitor (`csupply`, `cinput`), with the circuit's own integration method. A trapezoid over the supply current at the simulator's time points misses the charge stored in the cell by an amount that grows with the step (AOI22xp5 R, A1 to rising Y at 5 ps and 23.04 fF: internal energy -1.4 % at a 2.3 ps step), while the capacitor keeps it to within 0.01 % at the same step.
7. **Leakage, capacitance, internal power.** Leakage is the supply current times the supply in every input state (`templates/leakage.sp`), with `abstol` at 1e-15 A because the currents are a few pA. Pin capacitance is the charge drawn from the input source from the start of the ramp until the cell's output crosses its delay threshold, at the first grid point, divided by the supply. The largest value over the pin's side states is written, for rise and fall. The charge that an input draws after its cell has switched is the Miller charge of the output's swing, and it comes after the driver's delay is over. This holds where the receiver switches after its driver's edge. A receiver that switches within that edge, as a lightly loaded one does, draws more than the written capacitance before the driver's delay is over, so STA can time the driver early. With the whole swing's charge, as the kit's libraries write it, a NAND2xp5 L driving its two receivers at 0.70 V (an INVx1 and a NAND2xp5 B input, 20 ps ramp) was timed at 12.40 ps into their 1.173 fF where ngspice gave 10.66 ps with the receivers as a path deck holds them (see Path correlation), where the NAND2xp5 never switches, the delay of a lumped 0.84 fF, and STA read the sample's L adder 10.6 % slow against its path decks. At the first grid point (5 ps into 0.72 fF, 5.76 fF for BUFx8) the charge to the output's crossing is 0.85 to 0.86 of the whole swing's for INVx1 A, 0.84 to 0.85 for NAND2xp5 B and 0.92 to 0.95 for BUFx8 A, in every flavour at 0.70 and 0.60 V (short decks of the prepared netlists), inside the factor of 1.35 to which `signoff` holds capacitance against the whole swing's charge. Internal energy is the supply energy of an edge less the energy of the charge drawn into the load of every output that rises in it (its capacitance times its measured swing, times the supply), and less the leakage over the window.
8. **Library.** Each cell is written as a fragment under `build/cells/CORNER/FLAVOUR/`, and `bin/ervolt assemble` joins the fragments of a set under the header of the shipped Liberty, with only the supply changed. A cell that stands on the pending list as `ervolt:liberty:CELL/CORNER/present` is left out of that corner's library.

Each side-state job prints, at its end, the grid points it had to produce, their edges (two a point: the input rises, the input falls) and the transients it ran, reruns after a doubled window or at a shorter step included. One transient measures one edge of a grid point from its own DC state, so the floor is 1.0 transient per edge. The fragment holds the cell's sums, and `bin/ervolt runs SET CORNER...` (or `make runs`) adds them up over a set, one row per corner.

Each deck sets `.temp` to the corner's temperature (ngspice's default is 27 C) and runs with `.option klu method=gear` and a `.nodeset` of the outputs from the logic state before the edge. The header carries no `normalized_driver_waveform`, so OpenSTA and `signoff` apply the same straight ramp as the decks.

### When a job fails

A job writes no table unless every point of it has passed. These failures stop the job and name the cell, arc, side state and point:

| Failure | Rule |
|---|---|
| output not settled | the window of an edge starts from an estimate and doubles, at most three times, until every output lies within 1 % of its rail at the window's end |
| coarse step | an output edge still has fewer than 40 steps after two reruns at a shorter step |
| output already switched | an output is not at its starting rail when the input ramp starts |
| short transition | an output transition below 1 ps |
| failed measure | any measure that ngspice cannot make |
| simulator error | any ngspice error, a convergence failure, or a session that runs past the 10-minute watchdog |

Negative delays are physical and are kept. With a 320 ps input slew into a light load, the output of a fast cell crosses 50 % before its input does. The watchdog only turns a hang into a failure, and no result depends on it.

## Grid study

`signoff` checks one point between grid points per table, and the bound holds at every unseen slew and load, so Ervolt measures the rest itself. The grid study runs every side state at the arithmetic centre of each cell of its arc's index (36 centres on a 7 by 7 grid), at every direct supply. Each centre edge starts from the DC state of its inputs, as on the grid, and the centres of a side state are a make job of their own (`bin/ervolt centres`, `ARC.STATE.centres.tcl`), run beside the grid jobs.

`bin/ervolt grid-check CELL FLAVOUR CORNER REPORT_JSON` then builds the timing groups of each arc from the grid and from the centres, as the fragment builds them: one group per side state and one default per sense, which holds the slowest state entry by entry. Each delay and transition table is compared at every centre with bilinear interpolation of its four corners, by OpenSTA's formula for a two-axis table. A centre's error is that interpolation error plus the table's on-grid offset against `signoff`'s own run, taken as a share of the direct value. The offset comes from the on-grid item of that table (`table_ps` and `ngspice_ps`) in the given sign-off report, at that corner. Tables are concave, so interpolation reads low, and a deck offset in the same direction adds to it. A centre misses when its error passes 80 % of the bound, 4 % or 1.6 ps, whichever is larger. Internal power shares each arc's index and is not checked at the centres.

An arc with a missed centre, in any table and side state, gains the slew midpoint and the load midpoint of that grid cell. `bin/ervolt grid-refine SET CORNER...` adds the points asked for at every direct supply to the cell's grids file, so one index serves every supply. The arc's plan then changes, and the next `make grid-study-CORNER` reruns the grid and the centres of that arc's side states only. There are at most two rounds, a count. An arc that still misses after the second round must stand on `signoff/pending` as `build:grid:CELL/CORNER/IN-OUT`, with its error, and `bin/ervolt assemble` leaves it out of that corner's library. `grid-refine` fails while such an arc is not on the list.

The study runs on the full set, one make target per direct supply, so that a run on two cores can stop and resume:

```
make SET=full STUDY_REPORT=build/signoff/ervolt/report.json grid-study-tt0p70 grid-study-tt0p65 grid-study-tt0p60
make SET=full grid-refine
```

The second command is repeated after the first until it adds no point, at most twice. Because each job depends on a spec file that the plan rewrites only when it changes, `make -n` lists every job of a replanned cell, while a real run reruns only those whose spec file changed. `make SET=full grid-report` writes `build/reports/grid-study.md`, which gives the cost of each round per supply and, per cell, flavour and supply, the centres run, the worst centre with its table and index, and the points added. CI characterises on the committed grids files and does not run the study.

## Supply scaling and libraries at any supply

Each flavour's time constant per edge is τ(V) = V / I_eff(V), with I_eff(V) = (Id(V, V) + Id(V, V/2)) / 2 of the fitted single-fin device: the n device for falling outputs and the p device for rising ones. `bin/ervolt scaling OUTPUT SET` (part of `make`) computes τ per flavour, edge, process and supply at the three direct supplies (0.70, 0.65 and 0.60 V) from each process's fit, and again from ngspice's own drain currents of the kit's devices at the same biases, with that process's cards at its kit temperature (`templates/device_tau.sp`). The two must agree within 1 %, or the report fails with the flavour, device, process and supply. The report gives the three processes side by side. τ is taken only on the ladder's supplies, inside the fits' range of 0 to 0.70 V, and never at ff0p77. The prediction below runs on the TT cells, whose corners are built.

**Prediction.** Each delay and transition entry is a straight line in τ. The line through an entry's 0.70 V and 0.65 V values predicts its 0.60 V value, on the one index that every direct supply shares. An entry whose direct 0.60 V value departs from the prediction by more than 5 % and more than 2 ps is a finding. The findings are grouped by table, with the worst entry, its index, the values at every supply, the prediction and a likely cause. The cause is the first of these rules that fits the worst entry:

| Cause | Rule |
|---|---|
| input-slope dominated | the entry's rise from the fastest slew at its load exceeds its value at that slew |
| internal stage | no channel path from the output to a rail passes a transistor that the input drives (from the prepared netlist, with nets joined by resistors taken as one node) |
| series stack | the shortest such path in the edge's pull network holds two or more channels |
| none of the three | none of the above |

**Libraries at any supply.** `bin/ervolt library -vdd V -flavour F -set S` writes a library at any supply from 0.60 to 0.70 V with no new run, from the fragments of the two direct supplies that enclose it: each delay and transition entry linear in its edge's τ, pin capacitance linear in the supply, each leakage state linear in its logarithm, and internal energy linear in energy / V². At a direct supply it writes that supply's tables exactly. It refuses a supply outside the range, a garbled value, an unknown set or flavour, and a set that is not built at the two supplies. `make` writes the interpolated corners tt0p675 and tt0p625 this way, and `signoff` judges them as it judges the direct ones, on and between grid points, which are the specification's unseen supply points. The scaling report also writes the R library at 0.66 V, reads it in OpenSTA, and compares one INVx1 entry with a direct ngspice run at 0.66 V, failing past 5 % or 2 ps.

## Findings against the shipped tables

`signoff` compares every delay and slew entry of Ervolt's tables at tt0p70 with the kit's, and writes the comparison entry by entry to `build/signoff/ervolt/models/reference.tt0p70.csv`. `bin/ervolt findings` (or `make findings`) reads that file after a sign-off run and tells you which shipped entries are wrong and why. It compares nothing again. It only reads the two values of each entry and the kit's index for the slew and load.

`signoff` lists every entry of Ervolt's tables by its place in Ervolt's index, and where that index has a value that the kit's lacks (a point the grid study added), it gives the kit's table interpolated there. The findings therefore pair each entry with the kit's by its slew and load values, read from Ervolt's own library and from the kit's, never by position. Entries at added values have no shipped counterpart: they are counted in the report as not compared, and no finding, median or flavour order uses them.

The error of an entry is the shipped value less Ervolt's, in percent of Ervolt's value, so a positive error means the shipped table is slower than the cell. An entry is a finding where the two differ by more than 5 % of Ervolt's value or 2 ps, whichever is larger, which is the bound that Ervolt's own tables meet against ngspice. Note that `signoff`'s kit median divides by the shipped value, so its figure differs slightly from the medians here.

Each table that holds findings gets one cause, the first of these rules that fits its errors over the grid:

| Cause | Rule |
|---|---|
| opposite signs | every finding has the shipped and Ervolt's values of opposite signs (delays near zero at large slews) |
| shipped line bends | every finding lies on a shipped row or column that rises and falls where Ervolt's same entries are monotonic |
| non_unate table holds the other sense | the shipped table fits Ervolt's default arc of the other sense within 5 % at the median, and this one does not, so the kit's `non_unate` arc holds the slower sense |
| one table for every side state | the shipped table agrees within the bound with the one compared with another side state of Ervolt's, which has no finding, so the kit's single table is that state's |
| scaled table | the ratio of shipped to Ervolt's value lies within 2 % of its median at every entry of 2 ps or more, which holds every finding |
| grows with slew (or load) | less the table's median error, the largest error lies at the largest slew (load), the smallest slew (load) stays within 5 %, and so does every finding in the first half of the axis |
| table-wide offset | the table's median error is 2.5 % or more, and every finding lies within 2.5 % of it |
| diagonal ridge | two or more findings, all on at most three neighbouring diagonals of the grid, where slew and load grow together |
| no pattern | none of the above |

A default arc of XNOR2xp5 appears twice in `signoff`'s file under one name, once per sense. The findings name the two by the senses of Ervolt's own default arcs, in library order, and check each entry against the value of that arc in Ervolt's library.

The findings also order the flavours at each entry against their fitted drive strengths. A flavour's drive strength for a table is I_eff = (Id(V, V) + Id(V, V/2)) / 2 at V = 0.70 V from its device fit, the n device for falling outputs (cell_fall, fall_transition) and the p device for rising ones. It must agree within 1 % with the same figure from the training sweep's own currents, Id(V, V/2) taken linearly between the two drain voltages that enclose V/2, or the findings stop. For every cell that the set holds in every flavour, every entry is matched by cell, arc, table and its slew and load values, and a stronger flavour whose shipped value exceeds a weaker one's is a finding, with both values and the ratio of drive strengths. A cell missing from one flavour stops the findings. The same comparison on Ervolt's own tables tells you whether a contradiction is physical (Ervolt's tables share it) or the kit's.

The acceptance of the specification is a median absolute error of 25 % or less in each flavour. `bin/ervolt findings` exits non-zero when a flavour misses it, and CI fails with it. This figure never stands on the pending list.

`bin/ervolt findings` writes these files under `build/reports/`:

| File | Contents |
|---|---|
| `findings-tt0p70.md` | the report: histograms and medians per flavour, findings per cause and per cell, the twenty largest findings, the audit below, and the flavour order with the drive strengths |
| `findings-tt0p70.csv` | every finding with its index, both values, the error and the cause |
| `histogram-tt0p70-FLAVOUR.png` | the histogram of each flavour, drawn by gnuplot in 1 % bins |
| `audit-tt.csv` | every finding of the audit |
| `flavour-order-tt0p70.csv` | every flavour-order finding, with both shipped and both of Ervolt's values, the drive ratio, and whether Ervolt's tables share the order |

`reports/findings-tt0p70.md` is the committed report of a full-set run, written by `bin/ervolt findings -set full -audit kit -report reports/findings-tt0p70.md`.

## Device sweeps

The device fits of the supply-scaling step start from sweeps of one n and one p device per flavour and process. Each device has one fin and the channel length drawn in the kit's cells (20 nm, read from the kit netlists, which must draw one length), with source and bulk grounded. One ngspice session per flavour and process runs both devices with that process's cards at the temperature of its device corner in the locked `signoff/ervolt.devices.corners.toml`, with `abstol=1e-16`, `reltol=1e-6` and `gmin=1e-15`, because with the default absolute tolerance of 1e-12 A the currents near 1e-11 A in deep subthreshold are noise.

| Process | Cards | Temperature | Device corner |
|---|---|---|---|
| tt | `7nm_TT.pm` | 25 C | tt25 |
| ss | `7nm_SS.pm` | 100 C | ss100 |
| ff | `7nm_FF.pm` | 0 C | ff0 |

The kit table (`tcl/ervolt/kit.tcl`) names each process's cards, and the temperatures are read from the locked file, whose kit must be asap7. A file of another kit, an unknown process, a process given two corners or a corner with no temperature fails.

| Grid | Vgs | Vds | Points | Read by |
|---|---|---|---|---|
| training | 0 to 0.70 V in 20 mV steps | 2 to 8 mV in 2 mV steps, and 0.02 to 0.70 V in 20 mV steps | 36 by 39 | the fits |
| held-out | 0.01 to 0.69 V in 20 mV steps | 1 to 7 mV in 2 mV steps, and 0.01 to 0.69 V in 20 mV steps | 35 by 39 | the gates only |
| probe | 7 to 693 mV in 7 mV steps | 1 to 5 mV in 1 mV steps | 99 by 5 | the device report only |

No held-out point is a training point. The rows below 10 mV are there because every switching edge ends with its devices at a few millivolts across. Without them the fit extrapolated in w below the training grid's 20 mV, and the probe found L nmos gm/Id 6.00 % off ngspice's AC gm at Vgs 0.693 V and Vds 1 mV (3 of 495 points past 5 %). The probe is the grid of that finding. It shares 8 biases with the training grid, so its figures are not held out, and `bin/ervolt device-report` scores it against the bounds of the gates. A probe that misses must stand on `signoff/pending` as `build:devices:low-vds`, and a probe that passes must not. The p device is swept with negative Vgs and Vds. Negative Vds is not swept, because the fit's form is symmetric in drain and source by construction.

Each point records the drain terminal current and four references for its transconductance. The first is a low-frequency AC analysis (the real part of the drain current at 1 Hz, per volt of gate), which is the model's own derivative of the terminal current. The others are central differences over ±1, ±2 and ±5 mV, taken from six more dc sweeps of each drain segment with the gate grid shifted by -5, -2, -1, 1, 2 and 5 mV. Each point also records the model's channel current and its gm, GIDL, the gate currents and the threshold, as the OSDI model reports them. A point that ngspice cannot solve stops the sweep with its bias, and nothing is filled in. Every analysis must have run at the process's temperature, as its log line says, or the sweep fails.

`make devices` runs the nine sessions as make's jobs, one thread each, and writes six sweep files per flavour and process, `build/devices/PROCESS/FLAVOUR/{nmos,pmos}.{training,heldout,probe}.sweep`. Each drain segment of a grid is one dc sweep. A sweep file is a short header (flavour, process, polarity, model, length, fin count, temperature, grid, columns and point count) and one row per point:

| Column | Contents |
|---|---|
| `vgs`, `vds` | the bias in V, signed as applied |
| `id` | the current into the drain terminal in A |
| `gm_ac` | dId/dVgs from the AC analysis, in S |
| `gm_d1`, `gm_d2`, `gm_d5` | dId/dVgs from the ±1, ±2 and ±5 mV differences |
| `ids`, `gm_ids` | the model's channel current and its gm |
| `igidl`, `igisl`, `igs`, `igd` | GIDL, GISL and the gate tunnelling currents at source and drain |
| `vth` | the model's threshold voltage |

`bin/ervolt sweep-report` then studies the sweeps of every process and writes `build/reports/devices-sweeps.md`. It gives each device's on-current (at Vgs = Vds = 0.70 V), the shares of GIDL, gate and all non-channel current at Vgs = 0 V, and the noise of each gm reference. The noise is the scatter of gm/Id about a cubic through each point's four neighbours along Vds, as an RMS over the points that have two neighbours on either side. The gm reference of the device fits is chosen by rule: its RMS noise must be below 1 % on every device of every process, and in strong inversion (Vgs at least 0.2 V past the model's threshold) it must agree with each difference within 0.1 %. The least noisy of those is written to `build/devices/gm_reference`. The fits score gm/Id against that reference, and score Id and gm/Id always on the drain terminal current.

## Device fits

`make devices` fits each device's drain terminal current from its training sweep and writes one model file per flavour and process, `build/devices/PROCESS/FLAVOUR/fit.tcl`. The form keeps source-drain symmetry exactly:

    Id = tanh(Vds / 2Vt) exp(P(v, w)),   w = sqrt(Vds^2 + (2Vt)^2),   v = Vg - (Vd + Vs)/2 + (w - 2Vt)/2

A swap of drain and source keeps v and w and turns the sign of Vds, so Id turns sign with the same magnitude, and every derivative at Vds = 0 is continuous. v is about the gate voltage over the lower of drain and source, so the biases of a sweep fill a rectangle in v and w. P is a sum of products of Legendre polynomials in v (degree up to 16) and w (up to 10), each scaled to the training range. A p device is fitted on the magnitudes of its voltages and current.

The fit is linear in the coefficients of P. Each training point gives a value row (ln Id less ln tanh) and a gm/Id row (the slope of ln Id in Vgs against the chosen gm reference, see Device sweeps), divided by its own gm/Id so that a 1 % error in either counts alike. The R fit chooses its terms by orthogonal matching pursuit and their count by 5-fold cross-validation over the training points, with the rows of a bias kept in one fold. The five folds are scored a count at a time, and the cross-validation stops 50 counts past its least error, a patience set by `make cv-study` (see Figures). Every lower v degree of each chosen term is then added, because the flavours differ mostly in threshold, and a shift in v mixes each v degree with all lower ones, and R is fitted on those terms by weighted least squares on every training point. L and SL keep the R terms and scaling and are fitted by Bayesian model fusion (see Fusion) on three quarters of their training points. Each flavour in SS and FF is fitted by the same fusion on the same share and draw, with the TT fit of the same flavour as its prior, at its process's temperature.

| Fit | Prior | Terms chosen by |
|---|---|---|
| R in tt | none | matching pursuit and cross-validation |
| L and SL in tt | R in tt | R in tt |
| R, L and SL in ss and ff | the same flavour in tt | R in tt |

A model file is a Tcl dictionary: the flavour, the process, the method, the temperature, the gm reference, the fit time, and per device the kit model, the on-current (at Vgs = Vds = 0.70 V), the scaling range of v and w, the largest degrees, the terms, their coefficients, the training point count, the cross-validation curve of the term count (R) and the eta of a fused fit with its cross-validation curve (L and SL). `device_model::read` is asked for a flavour, a process and a temperature, checks every field, and fails on a garbled or missing file or on the fit of another flavour, process or temperature, and `fit::current` evaluates the drain current and gm/Id of a model at any terminal voltages.

### Gates

`signoff run signoff/ervolt-devices.toml` holds the fits to the specification's bounds through three benches, `devices_R`, `devices_L` and `devices_SL` (`bin/ervolt device-bench FLAVOUR`), whose limits are in the locked `signoff/ervolt.devices.limits.toml`. Each bench runs once at each locked device corner. It reads the corner's process and temperature from `signoff` (`SIGNOFF_PROCESS`, `SIGNOFF_TEMP`), plays the subcircuits of that process's fit back in ngspice in its own `$SIGNOFF_DIR` with decks that include `signoff`'s header of the corner (`$SIGNOFF_HEADER`, which holds the cards and `.temp`), see Playback, and prints three figures from ngspice's currents, each the worst over the n and p devices:

| Figure | Held-out points | Bound |
|---|---|---|
| `id_worst_pct` | Id above 1 % of the on-current, relative error of Id | 5 % |
| `log_id_worst_dec` | Id at or below 1 % of the on-current, error of log10 Id | 0.02 |
| `gm_over_id_worst_pct` | every point, relative error of gm/Id against the chosen reference | 5 % |

Id and gm/Id are always scored against the drain terminal current, never against the model's channel current. A bench writes nowhere but its own folder. A corner whose process or temperature `make` did not fit fails the bench (no fit file, an unknown process, or a fit at another temperature), and no bench falls back to TT. `signoff` refuses a bench that bears on corners and never reads the header: a stand-in bench that printed a figure without reading it failed `spec` with "the command never read $SIGNOFF_HEADER and printed the same at every corner". `bin/ervolt device-report` writes `build/reports/devices.md` with the same figures from the sweeps of `make devices`, the terms chosen, the cross-validation curve, the non-channel current that the fit carries, and the fit times.

### Playback

Neither OpenSTA nor Yosys reads a device fit, so each is played back in ngspice against the transistor. `make devices` writes each flavour's fit in each process as two subcircuits, `ervolt_FLAVOUR_nmos` and `ervolt_FLAVOUR_pmos` with ports d, g, s and b, in `build/devices/PROCESS/FLAVOUR/fit.sp`, which says that it is generated and by what. A behavioural current source carries the fitted drain current from d to s, in v and w of the terminal voltages over b, so drain and source are interchangeable. Internal nodes hold w and the scaled v and w, and P is written in Horner form with explicit products, because ngspice 45 takes the magnitude of a negative base in `**` and `pow()` (-0.5**3 gives +0.125). The fit is of the drain terminal current, which holds the GIDL and gate current that leave the transistor through bulk and gate, while the subcircuit carries all of it from d to s. So the subcircuit models the drain current with source and bulk at one potential.

`bin/ervolt playback FLAVOUR PROCESS` runs the kit's transistors and the fitted subcircuits over the held-out grid in two ngspice sessions with the same deck form, one for each kind of device. In one session every operating point of a transistor also evaluated both subcircuits' polynomials, which made the transistors' AC loops about ten times slower, and the R playback took 66 s against 24 s in two, with the same figures to eleven digits. Its deck includes a header with the process's cards and temperature, written as `signoff` writes its own (`build/devices/PROCESS/FLAVOUR/header.spice`). It runs with the sweeps' tolerances but an abstol of 1e-18 A: at 0 C the fitted current falls to 3.5e-12 A, where a dc sweep at 1e-16 A stopped 1.3e-5 short of the value that a lone operating point and the Tcl fit agree on to 3e-8. Each session holds a dc sweep of each of its two devices, and one AC analysis per point and device, the other device's sources at 0 V. With all four devices in one session and biased at once, the operating point at Vds = 1 mV failed gmin and source stepping and fell back to a transient op, and the R playback took 220 s against 68 s with a loop per device. The gate figures are taken from ngspice's currents and transconductances of the subcircuits against the transistors'. The Tcl evaluation of the same fit must agree with ngspice within 1e-5 of each current and gm/Id at every point, or the run fails. A second, short run places each subcircuit and each transistor forward and swapped at four biases, bulk at 0 V, and reads the current into the node held high, which must be the same for the subcircuit in both orientations. A fit evaluated far outside its training range extrapolates its polynomial, and nothing clamps it.


The plan's basis, degree 10 in u = Vg - (Vd + Vs)/2 and 6 in w (77 terms), missed the bounds on the R sweep with every term. The table gives the forms tried, each fitted on the training sweeps and scored on the held-out sweeps of the run in Figures. The first rows fit every term of the basis by least squares, to find the basis, and the last rows choose the R terms by matching pursuit and cross-validation as `make` does.

| Form | Terms (nmos / pmos) | R nmos: Id, log10 Id, gm/Id | R pmos: Id, log10 Id, gm/Id | L and SL |
|---|---|---|---|---|
| u and w, degrees 10 and 6, every term | 77 | 4.79 %, 0.0249, 7.55 % | 3.39 %, 0.0223, 5.67 % | not fitted |
| u and ln w, degrees 10 and 6, every term | 77 | 3.73 %, 0.0244, 8.23 % | 2.49 %, 0.0224, 5.76 % | not fitted |
| u and w, degrees 12 and 10, every term | 143 | 1.96 %, 0.0122, 3.29 % | 1.07 %, 0.0069, 3.02 % | not fitted |
| u and w, degrees 14 and 8, every term | 135 | 1.20 %, 0.0070, 3.48 % | 0.63 %, 0.0066, 1.86 % | not fitted |
| u and w, degrees 16 and 10, every term | 187 | 0.58 %, 0.0051, 2.08 % | 0.25 %, 0.0033, 3.38 % | all pass with every term |
| u and w, degrees 16 and 10, R terms chosen | 156 / 185 | 1.29 %, 0.0086, 2.32 % | 0.30 %, 0.0033, 2.39 % | SL nmos gm/Id 5.79 % on the R terms (miss) |
| v and w, degrees 16 and 10, R terms chosen | 120 / 113 | 0.85 %, 0.0043, 2.11 % | 0.42 %, 0.0042, 2.39 % | L nmos gm/Id 4.85 % on the R terms |
| v and w, degrees 16 and 10, R terms chosen, lower v degrees added for L and SL (kept) | 120 / 113, L and SL 152 / 146 | 0.85 %, 0.0043, 2.11 % | 0.42 %, 0.0042, 2.39 % | worst 0.64 %, 0.0040, 2.18 % |

Raising the degree in u did most, because the transition from the exponential of weak inversion to the near-linear strong inversion needs it. A logarithm of w did not help, because it puts the held-out row at Vds = 0.01 V further outside the training range in the scaled variable. With u, the biases fill a parallelogram in u and w, and the tensor basis spans its empty corners, so the cross-validation curve jumped by a factor of 30 between neighbouring counts and chose a count by chance (156 terms for nmos, where 150 scored 33 times worse). The shear to v made the curve smooth and the fits smaller. Every lower v degree of each R term was then added for L and SL, which brought L nmos gm/Id from 4.85 % to 1.18 % and needs 152 and 146 terms where every term of the basis would be 187. These figures were made by short scripts that call `fit::least_squares`, `fit::pursue` and `gates::score` at the degrees given, which are not committed. The charge-based difference form and a separate leakage term were not needed.

### Fusion

L and SL are fitted by Bayesian model fusion with a nonzero-mean prior, following the response surface chapter of "Modelling Methodologies in Analogue Integrated Circuit Design" (Bayesian model fusion, nonzero-mean prior distribution). Each coefficient's prior is a normal distribution centred on the R coefficient of the same device type, with a standard deviation proportional to that coefficient's magnitude, floored at a millionth of the largest so that the prior of a zero stays finite. The maximum a posteriori coefficients solve (GᵀWG + ηD) c = GᵀWy + ηD c_R, with D the inverse squared magnitudes, by Cholesky factors (`tcl/ervolt/fusion.tcl`). The normal matrix is positive definite with any number of points, so fusion runs with fewer points than terms. η is chosen from 1e-8 to 100, one value a decade, by 5-fold cross-validation over the points used when each fold holds at least 20 points, and below 100 points by leave-one-out in closed form from the hat matrix, with a point's value and gm/Id rows left out together. An η at either end of the range is reported.

The points used are a fixed subset drawn with a fixed seed (a Park-Miller shuffle, seed 11). A quarter of the training points was not enough, and three quarters is the smallest share tried that meets every gate. Every miss was at the held-out corner Vgs = 0.69 V, Vds = 0.01 V, below the training grid, where a fit on a random subset extrapolates.

| Share of the training points | L nmos gm/Id | L pmos gm/Id | SL nmos gm/Id | SL pmos gm/Id |
|---|---|---|---|---|
| a quarter (315 points) | 288.7 % (miss) | 55.7 % (miss) | 739.4 % (miss) | 78.0 % (miss) |
| a half (630) | 14.5 % (miss) | 4.83 % | 27.9 % (miss) | 1.41 % |
| five eighths (788) | 1.44 % | 2.24 % | 24.6 % (miss) | 8.29 % (miss) |
| three quarters (945, kept) | 1.27 % | 1.50 % | 1.13 % | 1.19 % |

Cross-validation chose η between 1e-8 and 1e-3 at every share, a weak prior. The R and L coefficients of the same terms differ by a median of 105 % of the R coefficient (SL: 142 %), because the threshold shift moves every low v degree, and the chapter itself prefers a weaker prior where the early and late coefficients differ that much. The figures of this table were made by short scripts that call `transfer::fuse` and `gates::score` on the sweeps of commit 40a41f5, with the training grid from 20 mV, which are not committed. The share was kept when the rows below 10 mV were added, and the fused fits meet every gate at it (see Figures). `make fusion-study` measures fusion against plain least squares at equal sample counts, which is a finding (see Figures).

In SS and FF each flavour's fit takes the TT fit of the same flavour as its prior, with its terms and scaling, on the same share and draw of its own training points at its process's temperature. TT against SS or FF is an early-stage and a late-stage model of one circuit, the case that fusion was made for. Every SS and FF fit met the gates at three quarters of its points (see Figures), so no process needed a larger share.

### Symmetry

`tests/fit.test` swaps drain and source in the fit at 50 biases of both devices and requires Id to turn sign with the same magnitude within 1e-12. It also runs nmos_rvt in ngspice at four biases with drain and source swapped, bulk at 0 V, and compares the current into the node held high with the fit of the committed slice of the R sweep. The transistor's gate and GIDL current leave through gate and bulk, so the current is read where it enters, at the node held high, in both orientations. `tests/playback.test` runs a subcircuit of three terms of its own in ngspice, forward and swapped, against currents worked by hand at biases where the scaled v and w are negative, and the playback's swap run does the same for every built fit (see Playback).

## Fitting numerics

The device fits use numerics written in plain Tcl in `tcl/ervolt/numerics.tcl`, `tcl/ervolt/fusion.tcl` and `tcl/ervolt/devices/surface.tcl`, with no compiled extension:

| Procedure | Method |
|---|---|
| `numerics::least_squares` | Householder QR with row weights. It fails on an empty system, on fewer rows than columns, and on a rank-deficient one, where a pivot is at most max(rows, columns) times the machine epsilon times its column's norm, and it names the dependent column. |
| `fusion::solve`, `fusion::choose` | Bayesian model fusion with a nonzero-mean prior, by the normal equations and Cholesky factors, and the choice of η by k folds or by leave-one-out in closed form (see Fusion). The normal equations of every row are formed once, and a fold's training rows take them less those of its held rows. Sums of products run eight products a pass, and a Gram matrix is summed 128 rows at a time with each sum carried on, so every sum adds in the order of the plain loop and gives its value to the bit. |
| `numerics::omp` | orthogonal matching pursuit. Each step takes the candidate with the largest correlation with the residual over its norm, and adds it to the QR factor by one more reflection, so a whole pass costs about one least-squares solve. A dependent column is never chosen. |
| `numerics::folds`, `numerics::cross_validate` | k folds from a fixed seed (a Park-Miller generator driving a Fisher-Yates shuffle, cut into blocks as scikit-learn's KFold cuts them), one pass of matching pursuit per fold, the error curve over the number of terms, and the least count at its minimum. The rows of one bias point stay in one fold. A fold's pass runs in Gram space (`numerics::gram_step`): the Gram matrix and moment of all rows are built once, each fold's are the whole less its held rows', and each step scores the candidates as `numerics::omp` does and grows a Cholesky factor of the chosen columns by one row. The held rows' error is taken on the rows themselves. The rank test is put to the square of the new pivot against the column's Gram diagonal, because that square carries the Gram's round-off, so on the R fit's 2,246 training rows a fold drops a column whose pivot is below 7e-7 of its norm, where QR drops it only below 5e-13. |
| `surface::basis_row`, `surface::derivative_row` | products of Legendre polynomials in v and w (see Device fits), each scaled to [-1, 1] over the training grid, and their derivative in Vgs, so that gm/Id rows join the same least-squares system |

The tests run each of them and numpy or scikit-learn (`tests/numerics_reference.py`, in `build/venv`) on the same data: small systems in `tests/cases/numerics_*.txt`, and a slice of the R nmos training sweep, `tests/cases/sweep_R_nmos_slice.sweep` (360 points of the TT sweep, written by `tests/slice_sweep.tcl`). On the slice, with 77 terms and gm/Id rows, the Tcl coefficients agree with `numpy.linalg.lstsq` within 3e-12 of the largest, and matching pursuit and 5-fold cross-validation agree with scikit-learn in every chosen term and within 1e-14 in every coefficient and fold error. The tests hold these to 1e-8.

`bin/ervolt bench numerics` times the Tcl solve and a 77-term pass against numpy and scikit-learn on the same 2,520 by 77 system. It is a benchmark, and nothing gates on it.

## Mapping check

After a library is written, `bin/ervolt map` has Yosys synthesise `designs/add4.v` (a 4-bit adder with carry in and out), map it with ABC onto the library, and check that no generic gate is left. A second Yosys run reads the cells' Liberty functions and proves the mapped netlist equal to the RTL with `sat` over a miter. The check fails on any Yosys error, an unmapped gate, or a failed proof.

ABC runs its classic mapper (`strash; map; topo`), because its default `&nf` mapper aborts on a library with no buffer cell, and the sample set has none.

Where the set holds FAx1 in the library's flavour, as the full set does, `bin/ervolt map` maps the adder a second time with its full adders on FAx1. After `synth`, Yosys finds the full adders with `extract_fa -fa` and replaces each with the flavour's FAx1 through `designs/fa_map.v`, which takes the cell name as `techmap -D FA_CELL=FAx1_ASAP7_75t_FLAVOUR`. FAx1 drives CON and SN inverted, so the techmap puts a generic inverter on each output, and ABC maps those and any other gate left onto the library as above. This mapping fails if the library has no FAx1 or the result holds none, and is proved equal to the RTL in the same way. It is written beside the ABC netlist as `add4_fa.v` and `add4_fa.stat`, with its stamp `add4_fa.proved`. The sample holds no FAx1 and gets the ABC mapping alone.

## Path correlation

`make` times the mapped adder with every library of the set and compares its three worst paths with ngspice. OpenSTA reads the library and the mapped netlist with the constraints of `designs/add4.sdc`: a 20 ps input transition on every input, 2 fF on every output and no wire parasitics, because the cells have no placement. The three worst paths are the worst path to each of the three endpoints of the largest arrival. With the sample set the adder is mapped by ABC only. With the full set it is also mapped with FAx1 (see Mapping check), and both netlists are timed.

For each path, `write_path_spice` writes a deck from the prepared flat netlists and the kit's model file. The deck is corrected before ngspice runs, because `write_path_spice` leaves out what the timed path depends on:

| Correction | Why |
|---|---|
| each gate's side inputs are set to the side state of the arc that STA used | `write_path_spice` ties them from the first cube of the function, and a side input that the cube leaves free goes to ground. That can be the fastest state (AOI22xp5 A1) or give the other edge (XNOR2xp5 A with B high). |
| a capacitor of the port's `set_load` on every output port | `write_path_spice` loads no port |
| a capacitor of STA's capacitance on every side output of a gate (CON of FAx1 when SN is timed, and the other way round) | `write_path_spice` leaves side outputs open, while STA's tables carry a load on them |
| `.temp` of the corner, and the decks' options (`klu`, `method=gear`, `chgtol=1e-17`) | the deck sets no temperature, and ngspice's default is 27 C |
| the transient in a `.control` block, with the path's delay and each gate's delay, slew and output levels as measures, and no `.print` | `write_path_spice` writes measures only for HSPICE, and `.print` would put every time point in the log |

The side receivers of a path deck, the cells on a path net that are not on the path, are `write_path_spice`'s and are not corrected: their other inputs are at ground and their outputs open. A side receiver that the grounded inputs leave switching (INVx1, XNOR2xp5) switches into no load, and one that they hold (NAND2xp5, NAND3xp33) never switches. The deck's figures are therefore not those of the adder in place, where every receiver drives its load and the path runs faster than in the deck, and the path error below is STA's against these decks, not against the adder.

The side state is chosen among the states of the arc that give the path's input and output edges. Where only one state does (INVx1, NAND2xp5, NAND3xp33, XNOR2xp5), it is that one. Where several do, STA timed the gate with the default arc of that sense, which holds the slowest state entry by entry, so the state is that of the `when` arc with the largest delay at the gate's slew and load. The run takes 1.25 times the stop time that `write_path_spice` writes, at a largest step of 1 ps, and fails unless every gate's output moves from rail to rail in the direction that STA timed it.

The path error is STA's arrival less ngspice's path delay, as a share of ngspice's, and the specification bounds it at 10 % over the three paths of every flavour and corner. `signoff` holds it to that bound through the bench `paths` (`bin/ervolt path-bench SET`), whose limit is in the locked `signoff/ervolt.paths.limits.toml`. At each corner the bench times every flavour and mapping of the set in its own `sta`, writes and runs the corrected decks in its own `$SIGNOFF_DIR`, and prints `worst_path_pct`, the largest magnitude of the path errors.

Each gate of the three paths is also run alone in ngspice with the deck of its table (`templates/arc.sp`), at the slew and load that `report_dcalc` looked up and in the side state chosen, and `report_dcalc`'s delay and slew are compared with that run. This arc error is what the table and its interpolation cost. The difference between a gate's delay in the path deck and alone comes from what the table's deck does not hold: the path's own input waveform in place of a ramp, the path deck's receivers (loaded as above) in place of their pin capacitance, and the slew that STA merges at a pin from every arc that reaches it.

`bin/ervolt paths -set S -corner C -flavour F -mapping abc|fa` runs one library and mapping and writes `build/paths/S/C/F/MAPPING/paths.tcl`. `make` also runs the extrapolation report (see below) on every mapped adder into `extrapolation.tcl` beside it, and `bin/ervolt paths-report` writes `build/reports/paths-SET.md` from all of them. These runs add 15 path runs and 15 extrapolation reports to the sample's `make`, and the path bench to each corner of `signoff`. The time of `.ci/run` with them is given in the closing note of the landing that adds them.

## Extrapolation report

OpenSTA reads a table beyond its index without a warning. When a stage's input slew or load lies below the first or above the last index value, the delay and slew come from extrapolating the end interval, which the characterisation never simulated. `bin/ervolt extrapolation` lists those arcs for a netlist that you time with a library:

```
bin/ervolt extrapolation -liberty lib/ervolt_R_tt0p70.lib -verilog build/map/sample/tt0p70/R/add4.v -top add4
```

The command loads the design in OpenSTA with `designs/add4.sdc` (20 ps on each input, 2 fF on each output and a max-delay constraint) unless you give another file with `-sdc`. For every arc of every instance it takes the input slew and load at which OpenSTA looked the tables up, as `report_dcalc` prints them, and compares them with the index of that arc's tables in the Liberty file itself. It prints one line for each arc outside the index, naming the axis, the end it passes, and the distance past it in ps or fF and as a share of that end, and ends with a line such as `4 of 186 arcs extrapolated`. With `-output FILE.tcl` it also writes the entries as a Tcl dictionary, and with `-output FILE.csv` as a CSV. A value equal to an end of the index counts as inside. OpenSTA keeps slews and loads in single precision, so a load that you set to 46.08 fF reads back as 46.080002 fF, and a value within a millionth of an end is taken as on it.

On the sample's R adder at 0.70 V (the library and netlist of `make` at commit b8402f4), 4 of 186 arcs lie outside. They are the arcs of the two INVx1 instances that drive a single NAND2xp5 input, whose loads of 0.405 fF (rising) and 0.435 fF (falling) lie 40 to 44 % below the first load index value of 0.72 fF. Every instance must be a cell of the library that you name, and only combinational arcs are read, so a sequential cell fails the command. A missing file, an unknown or repeated option, or a top that the netlist lacks also fails it.

## Outputs

| Path | Contents |
|---|---|
| `build/lib/SET/CORNER/ervolt_FLAVOUR_CORNER.lib` | the libraries |
| `build/cells/CORNER/FLAVOUR/CELL.lib`, `CELL.tcl` | one cell's Liberty fragment and its measured data, with its run counts |
| `build/cells/CORNER/FLAVOUR/CELL/` | the cell's plan, make rules, leakage and side-state results |
| `build/netlists/FLAVOUR/CELL.sp` | prepared flat netlists |
| `tcl/ervolt/cells/grids/CELL-FLAVOUR.tcl` | the committed index of each arc of a cell, written by `bin/ervolt grids` and `bin/ervolt grid-refine` |
| `build/cells/CORNER/FLAVOUR/CELL/ARC.STATE.centres.tcl`, `build/grid-study/CORNER/FLAVOUR/CELL.tcl`, `build/reports/grid-study.md` | the grid study: each side state's centres, each cell's check at a corner, and the report, written by `make grid-study-CORNER` and `make grid-report` |
| `reports/grid-study.md` | the committed report of the grid study on the full set |
| `build/lib/SET/tt0p675/`, `build/lib/SET/tt0p625/` | the libraries written by supply interpolation, with no run |
| `build/scaling/FLAVOUR/`, `build/scaling/spot/`, `build/reports/scaling-findings.md` | the drain-current runs behind τ, the spot check's library and run at 0.66 V, and the scaling report, written by `make` |
| `reports/scaling-findings.md` | the committed scaling report of the full set |
| `build/runs/CORNER/CELL/ARC/STATE/input_EDGE/` | the deck and ngspice log of each session, one per input edge, with reruns in `retryN/` |
| `build/map/SET/CORNER/FLAVOUR/add4.v`, `add4.proved` | the mapped adder with its Yosys logs, and a stamp written only after the proof |
| `build/map/SET/CORNER/FLAVOUR/add4_fa.v`, `add4_fa.proved` | the adder mapped with its full adders on FAx1, and its stamp, where the set holds FAx1 in the flavour |
| `build/paths/SET/CORNER/FLAVOUR/MAPPING/paths.tcl`, `pathN/`, `stages/` | the path correlation of one library and mapping: each path's stages with STA's, the path deck's and the lone run's figures, the corrected decks with their logs, and the lone runs of the gates, written by `bin/ervolt paths` |
| `build/reports/paths-SET.md`, `reports/paths.md` | the path correlation report of a set, written by `bin/ervolt paths-report`, and the committed report of the full set |
| `build/signoff/ervolt/report.json` | the sign-off report |
| `build/reports/signoff-SET.md` | the summary of the last sign-off run, written by `make report` |
| `build/cells/CORNER/FLAVOUR/CELL/ARC.STATE.step.tcl`, `build/reports/step-check-CORNER-FLAVOUR.md` | the step check of one side state, and the report over the cells, written by `make step-check` |
| `build/reports/findings-tt0p70.md`, `.csv`, `histogram-*.png`, `audit-tt.csv` | the findings against the shipped tables, written by `make findings` |
| `build/devices/FLAVOUR/` | the device sweeps of a flavour, with their deck and ngspice log |
| `build/devices/gm_reference`, `build/reports/devices-sweeps.md` | the chosen gm reference and the sweep study, written by `make devices` |
| `build/devices/FLAVOUR/fit.tcl`, `fit.sp`, `playback.tcl`, `build/reports/devices.md` | the fitted devices of a flavour, as a model file and as ngspice subcircuits, their playback figures, and the report of every fit, written by `make devices` |
| `build/venv/` | the Python environment of the numerics references, made by `make test` |
| `reports/signoff-sample.md`, `reports/signoff-full.md` | committed summaries of one sign-off run of each set, written by `bin/ervolt report` |
| `reports/findings-tt0p70.md` | the committed findings of a full-set run with the audit of the whole kit, written by `bin/ervolt findings` |
| `reports/devices-sweeps.md` | the committed sweep study, written by `bin/ervolt sweep-report` |
| `reports/devices.md` | the committed report of the device fits, written by `bin/ervolt device-report` |
| `build/devices/FLAVOUR/fusion_study.POLARITY.tcl`, `build/reports/fusion-vs-ls.md`, `reports/fusion-vs-ls.md` | the fusion studies, their report, and the committed report, written by `make fusion-study` |
| `build/devices/FLAVOUR/cv_study.POLARITY.tcl`, `build/reports/cv-study.md`, `reports/cv-study.md` | the cross-validation studies, their report, and the committed report, written by `make cv-study` |
| `reports/step-check-tt0p70-R.md` | the committed step check of the R flavour of every cell, written by `bin/ervolt step-report` |
| `lib/ervolt_R_tt0p70.lib` | a committed sample, written by `bin/ervolt assemble R tt0p70 sample`; `signoff` checks that it equals the one just built |

## Commands

| Command | Action |
|---|---|
| `bin/ervolt prepare CELL FLAVOUR` | write the flat netlist of one cell |
| `bin/ervolt plan CELL FLAVOUR CORNER` | plan one cell and write its make rules |
| `bin/ervolt leakage CELL FLAVOUR CORNER` | measure a planned cell's leakage |
| `bin/ervolt state CELL FLAVOUR CORNER ARC STATE` | run one side state of a planned cell, for example `state FAx1 R tt0p70 A_CON s0` |
| `bin/ervolt finish CELL FLAVOUR CORNER` | write a planned cell's fragment from its results |
| `bin/ervolt step-check CELL FLAVOUR CORNER ARC STATE` | run one side state at the corners and centre of its grid at the deck's step and at the fine fixed step |
| `bin/ervolt step-report OUTPUT CORNER FLAVOUR CELL...` | compare the step checks of the given cells, write the report, and fail if a comparison is past its bound |
| `bin/ervolt characterise CELL FLAVOUR CORNER` | run all of one cell's steps in one process |
| `bin/ervolt library -vdd V -flavour F -set S ?-output PATH?` | write a flavour's library of a set at any supply from 0.60 to 0.70 V with no run, in `build/lib/SET/CORNER/` by default |
| `bin/ervolt scaling OUTPUT SET` | compare τ from the fits with ngspice, predict each entry's 0.60 V value, write the findings and the spot check at 0.66 V |
| `bin/ervolt grids CELL FLAVOUR` | write a cell's grids file from the shipped index, where it has none |
| `bin/ervolt centres CELL FLAVOUR CORNER ARC STATE` | run one side state of a planned cell at the centres of its index |
| `bin/ervolt grid-check CELL FLAVOUR CORNER REPORT_JSON` | check a cell's tables at every centre against bilinear interpolation and the on-grid offsets of a sign-off report |
| `bin/ervolt grid-refine SET CORNER...` | add the midpoints that the checks at the given corners ask for, one round, and fail on an arc that still misses after the last round and is not on the pending list |
| `bin/ervolt grid-report OUTPUT SET CORNER...` | write the grid study's report |
| `bin/ervolt assemble FLAVOUR CORNER SET` | write one library from its fragments |
| `bin/ervolt map FLAVOUR CORNER SET` | map the adder with one library and prove it equal to the RTL, and map it again onto FAx1 where the set holds FAx1 in that flavour |
| `bin/ervolt extrapolation -liberty LIB -verilog V -top TOP ?-sdc SDC? ?-output FILE?` | list the arcs of a netlist whose input slew or load in OpenSTA lies outside the index of their tables, and write them to a `.tcl` or `.csv` file |
| `bin/ervolt paths -set S -corner C -flavour F -mapping abc\|fa ?-output DIR? ?-arcs 1\|0?` | time one mapped adder, run its three worst paths in corrected `write_path_spice` decks and, unless `-arcs 0`, each of their gates alone, and write `paths.tcl` (default folder `build/paths/S/C/F/MAPPING/`) |
| `bin/ervolt path-bench SET` | the path bench that `signoff` runs at each corner, in `$SIGNOFF_DIR`, printing `worst_path_pct` |
| `bin/ervolt paths-report OUTPUT SET CORNER...` | write the path correlation report of a set from the runs of `bin/ervolt paths` |
| `bin/ervolt report REPORT_JSON OUTPUT SET CORNER...` | summarise a sign-off report: the worst delay and slew error per flavour and per cell, the kit median, the faults and the run counts of the set |
| `bin/ervolt runs SET CORNER...` | print the grid points and transients of a set's jobs |
| `bin/ervolt findings ?-set SET? ?-corner CORNER? ?-reference CSV? ?-audit set\|kit? ?-output DIR? ?-report MD?` | write the findings against the shipped tables and the audit of the shipped Liberty from the last sign-off run (defaults: `-set sample -corner tt0p70 -audit set`, output in `build/reports/`) |
| `bin/ervolt sweep FLAVOUR PROCESS` | sweep the n and p devices of one flavour in one process (tt, ss or ff) into `build/devices/PROCESS/FLAVOUR/` |
| `bin/ervolt sweep-report OUTPUT` | study the sweeps of every flavour and process, write the report and choose the gm reference |
| `bin/ervolt fit FLAVOUR PROCESS` | fit the n and p devices of one flavour in one process into `build/devices/PROCESS/FLAVOUR/fit.tcl`, after its prior (see Device fits) |
| `bin/ervolt priors` | list every device fit with its prior, as PROCESS/FLAVOUR:PRIOR, for `make` |
| `bin/ervolt device-spice FLAVOUR PROCESS` | write the fit as ngspice subcircuits, `build/devices/PROCESS/FLAVOUR/fit.sp` |
| `bin/ervolt playback FLAVOUR PROCESS` | play the subcircuits back beside the transistors and run the swap, in `build/devices/PROCESS/FLAVOUR/`, and write the figures for the report |
| `bin/ervolt device-bench FLAVOUR` | the same playback and swap in `$SIGNOFF_DIR` for the process and temperature of `signoff`'s corner, printing the flavour's three gate figures; `signoff` runs it |
| `bin/ervolt device-report OUTPUT` | score every fit on the held-out sweeps of `make devices` and write the report |
| `bin/ervolt fusion-study FLAVOUR PROCESS POLARITY` | fit one fused device by fusion and by least squares on nested subsets of its training points, on its prior's terms, and score each on the held-out sweep |
| `bin/ervolt fusion-report OUTPUT` | compare the fusion studies of every fused device |
| `bin/ervolt cv-study FLAVOUR POLARITY` | cross-validate one device's matching pursuit at every term count, with no stop |
| `bin/ervolt cv-report OUTPUT` | give each study's least error, its longest wait between new least errors, and where the fit's patience stops it |
| `bin/ervolt bench numerics` | time the Tcl least squares and matching pursuit against numpy and scikit-learn |
| `bin/ervolt pending LIST` | fail if the pending list holds an accuracy check, or misses a corner that has no library |
| `bin/ervolt cells SET` | list the cells of a set as FLAVOUR/CELL |
| `bin/ervolt rebuilt` | list the libraries that the `[[rebuilt]]` tables of `signoff/ervolt.toml` compare, as SET/CORNER/FLAVOUR |
| `make devices` | sweep every flavour's devices in every process, write the study, fit the devices, play them back and write their report |
| `make runs`, `make report`, `make findings` | print the run counts of the set, summarise the last sign-off run of the set, write its findings (`AUDIT=kit` audits the whole kit) |
| `make fault-build CELL= FLAVOUR= CORNER=` | rebuild one cell and its library with no dependency check, for a planted fault |
| `make fusion-study` | run the sixteen fusion studies (every fused flavour, process and device) and write `build/reports/fusion-vs-ls.md` |
| `make cv-study` | run the six cross-validation studies at once and write `build/reports/cv-study.md` |
| `make grid-study-CORNER SET=full`, `make grid-refine SET=full`, `make grid-report SET=full` | run the grid study at one direct corner, refine the grids from the checks at every direct corner, write the study's report (`STUDY_REPORT` names the sign-off report, default `build/signoff/ervolt/report.json`) |
| `make step-check SET=full` | check the deck's step on every side state of one flavour (`STEP_FLAVOUR`, default R) at one corner (`STEP_CORNER`, default tt0p70) |

`bin/ervolt` starts `sta` with the application. Because `sta` takes no arguments after its script, the arguments reach it through the environment variable `ERVOLT_ARGS`.

## Sign-off and the pending list

`signoff/ervolt.toml` includes the locked limits, the locked path limits and the cell set (`signoff/cells-sample.toml` or `signoff/cells-full.toml`, chosen with `-D set=full`). `signoff` reads every library with OpenSTA and Yosys, checks the logic of each cell in ngspice, simulates each delay and slew table again on and between grid points against the 5 % or 2 ps bound, compares capacitance, leakage and energy roughly, and compares the tables with the kit's at tt0p70 against the 25 % median bound for plain netlists. Ervolt does not repeat these checks. `signoff` also runs the path bench at every corner and holds its figure to the specification's 10 % (see Path correlation). `signoff/ervolt-devices.toml` includes the locked device corners (tt25, ss100 and ff0, one a process at its kit temperature) and the locked device limits, and writes no Liberty. `signoff` runs each of its three device benches once at each device corner and holds their figures to the device limits (see Device fits). The path figure is an accuracy check, so it never stands on the pending list.

`signoff/pending` lists every figure not yet met and every part of the specification not yet built, each with its reason. Parts that `signoff` does not judge stand under the project's own keys (`build:`). Every TT corner of the locked limits has libraries. The device fits of every process are built and signed off. The next release's SS and FF corners (the locked `signoff/ervolt.process.limits.toml`, copied but not yet included), their grid study, scaling and temperature study, and the Kriging surrogate are not built, and each stands on the list with its reason. `signoff` fails `ervolt:liberty:CORNER/present` only while nothing at all is judged at a corner, so a corner at which a bench is judged with no library would pass that item. `bin/ervolt pending` stands in: it fails when a corner of `signoff/ervolt.limits.toml` or `signoff/ervolt.process.limits.toml` has no library in `signoff/ervolt.toml` and no `build:corners:CORNER` row. An accuracy check (`arcs`, `reference`, or a `spec` row) never stands on the list, and CI fails if one does. A cell whose model misses a bound is left out of the library of that corner and stands on the list as `ervolt:liberty:CELL/CORNER/present`, with its measured error, until it passes.

Where several side states stand behind a default arc, `report.json` gives `ngspice_ps` as a range, the least and the greatest over the states. `signoff` requires a delay to be that of the slowest state, so the summary reads a delay against the upper end of the range. The slew of a default arc is that of whichever state is slowest at that entry, so the summary reads a slew as zero error inside the range and as the distance to the nearer end outside it. On a sample run of 19 December, all 520 delay and slew items passed in `signoff` and all are within the bound by this reading. Because no item failed, that run shows only that the reading is no stricter than `signoff`. For FAx1, `signoff` also gives a range for an arc with one side state, over the loads it puts on the other output, and the summary reads it the same way.

The planted fault `tests/faults/sl_uses_r_models.patch` gives the SL flavour the R devices. Its `[[fault]]` entry rebuilds INVx1 SL and its library, and must fail the `arcs` delay item of INVx1 SL.

## Figures

The README's full-set commands were run again on 21 December 2026 on a fresh clone of commit 24cbe3c, which fits the devices on the extended grids. `make SET=full` took 58 minutes on five cores (249 CPU minutes) and also assembled the sample's R library at tt0p70. `signoff run signoff/ervolt.toml -D set=full` then took 10 minutes and ended `SIGNOFF PASS`, with `rebuilt` 1 of 1, `liberty` 380 of 380, `logic` 135 of 135, `arcs` 8,519 of 8,519 and `spec` 10 of 10 (the path figure 4.13 %, the kit median 2.33 %, and the device figures of `reports/devices.md`). The lock was not compared there, because a clone outside the project folder has no `../shared/lock`.

The full set was characterised at the three direct corners with `make SET=full` and signed off with `signoff run signoff/ervolt.toml -D set=full` on 21 December 2026, with the code of the grid study's landing (the commit that adds `reports/grid-study.md`): every output threshold at its last crossing, and each default arc's transition the slowest of its states. A later run of the same tables is summarised cell by cell and corner by corner in `reports/signoff-full.md` (see below). The sample figures come from the same code, and `reports/signoff-sample.md` summarises them. `.ci/run` prints the same summary for its own run. Both runs ended `SIGNOFF PASS`. The table gives the three direct corners; the interpolated corners follow it.

| Figure | Full set | Sample | Bound |
|---|---|---|---|
| kit median error, tt0p70, plain netlists | 2.33 % of 37,632 entries (furthest cell NAND3xp33 R, 3.11 %) | 2.29 % of 12,740 entries | 25 % |
| arcs items passed (delay, slew, capacitance, leakage, energy), tt0p70 / tt0p65 / tt0p60 | 1,707 / 1,705 / 1,703, every one | 1,857 over the three corners, every one | 5 % or 2 ps for delay and slew |
| worst delay or slew item on grid points, as a share of the bound, tt0p70 / tt0p65 / tt0p60 | 0.27 (INVx1 L) / 0.22 (AOI22xp5 SL) / 0.31 (AOI22xp5 R) | 0.27 / 0.22 / 0.26 | 1 |
| worst delay or slew item between grid points, as a share of the bound, tt0p70 / tt0p65 / tt0p60 | 0.54 (AOI22xp5 R) / 0.59 (AOI22xp5 R) / 0.61 (NAND3xp33 L) | 0.53 / 0.59 / 0.61 | 1 |
| worst grid-study centre, as a share of the bound, tt0p70 / tt0p65 / tt0p60 | 0.67 (NAND2xp5 R) / 0.71 (FAx1 SL) / 0.70 (FAx1 SL) | not run | trigger 0.8 |
| transients per edge, tt0p70 / tt0p65 / tt0p60 | 1.05 / 1.07 / 1.09 (XNOR2xp5 SL 1.23 / 1.33 / 1.41) | 1.08 / 1.12 / 1.18 | at least 1.0 |
| planted fault `sl_uses_r_models` | caught on INVx1 SL rising delay | caught, the same item | must fail |

The grid study ran on the full set at the three direct supplies on 21 December 2026 (`reports/grid-study.md`). No centre of any table passed the trigger. The worst were 0.67 of the bound at 0.70 V (NAND2xp5 R, B to rising Y at 240 ps and 4.32 fF, interpolation 2.72 ps low), 0.71 at 0.65 V and 0.70 at 0.60 V (FAx1 SL, CI to falling SN with A and B low), so no arc gained a point and every index is the shipped one. The centres cost 2,811, 2,382 and 2,309 CPU s at 0.70, 0.65 and 0.60 V (4,968 centres each), and the three supplies ran side by side on seven cores, 6 to 7 minutes of wall time each. Two earlier runs of the study found faults in the method rather than in the grid. With the first crossing of each threshold, FAx1's CI to SN transitions at the fastest slews missed by 1.6 to 8.5 times the bound (design review, row G1). With each default arc's transition taken from the state of the slowest delay, four AOI22xp5 arcs in L and SL missed, and two rounds of refinement, up to 10 slews by 12 loads, left centres at 0.84 to 1.07 of the bound (row G6). Both were repaired in the decks and the default arcs, the full set was characterised again, and the grids files were written back to the shipped index before the final run.

Supply scaling ran on the full set with `make SET=full` on 21 December 2026 (`reports/scaling-findings.md`). τ from the fits agrees with ngspice's drain currents within 0.05 % in every flavour, edge and supply (worst R pmos at 0.70 V, -0.041 %). From 0.70 to 0.60 V, τ grows by 25 % (R nmos) to 31 % (R pmos), by 14 % and 20 % in L, and by 8 % and 12 % in SL. No R entry is a finding: the worst R departure is AOI22xp5 R, A1 to rising Y at 320 ps and 0.36 fF, -2.66 ps (-4.32 %, 0.86 of the threshold), and the worst of each clean R cell lies between 0.62 (BUFx8) and 0.88 (NAND3xp33) of it. L has 14 findings in four cells and SL 81 in six, 72 tables in all, each a transition at 320 ps into 0.36 or 0.72 fF, and each input-slope dominated by the stated rule. The spot check wrote the R library at 0.66 V, which OpenSTA read with no warning, and INVx1 R at 20 ps and 2.88 fF was within 0.07 % of a direct ngspice run at 0.66 V in all four tables.

The same code signed off the full set at all five corners (`signoff run signoff/ervolt.toml -D set=full`, SIGNOFF PASS, 8,519 arcs items, every one passed). The full set was characterised and signed off again at commit 855e6f7, which takes pin capacitance to the cell's own switching (see Path correlation below), in 7 min 12 s on six cores: SIGNOFF PASS, every one of the 8,519 arcs items passed with the same worst delay and slew errors in every cell and corner as before, and the path bench read 3.85 to 4.29 % over the five corners. `reports/signoff-full.md` summarises that run. At the interpolated corners the worst delay or slew item on grid points was 0.30 of the bound at tt0p675 (AOI22xp5 R) and 0.32 at tt0p625 (OAI21xp5 R), and between grid points 0.66 (NAND2xp5 R) and 0.65 (INVx1 R and L). The sample's run at five corners passed all 3,093 arcs items, with 0.30 / 0.24 on grid points and 0.66 / 0.65 between them at tt0p675 / tt0p625.

Every cell and arc met its bound at every corner, so none is left out of a library. Before every edge started from its own DC state (commit a7e631e), FAx1's tables sat below `signoff`'s runs at grid points: R -3.47 % (CI to SN rising with A and B high, -1.34 ps) and L -5.26 % (A to SN, negative default arc). They now lie within 0.5 % of them. The largest change of any entry was in FAx1's SN transitions, whose second edge had started from the state that the first left (FAx1 R, CI to falling SN with B high and A low, at 5 ps and 1.44 fF: 67.48 ps before, 33.91 ps now).

The full set's time per corner, each corner built alone on this machine:

| Corner | Wall time | CPU time | Cores |
|---|---|---|---|
| tt0p70 | 7 min 56 s (476 s) | 57 min 43 s (3,463 s) | 8 |
| tt0p65 | 8 min 48 s (528 s) | 50 min 14 s (3,014 s) | 6, while CI ran on the other 2 |
| tt0p60 | 10 min 56 s (656 s) | 62 min 2 s (3,722 s) | 6, while CI ran on the other 2 |

`.ci/run` on a clean clone, on two cores (`taskset -c 0,1`) with an empty HOME, took 39 min 2 s (2,342 s) at commit 9c61d8b, the grid study's landing, with the sample at the three direct corners (tests 2 min 36 s, `make` 31 min 40 s, `signoff` 4 min 17 s), while another run held two other cores. The supply scaling landing adds the two interpolated corners to `signoff` and the scaling report to `make`; its run's time is given in that landing's closing note. It took 36 min 28 s (2,188 s) at commit 17f6b07, with the sample at the three direct corners, the device sweeps, fits and playback, the three device benches, and the findings (bound 45 minutes). Of that, the tests took 2 min 32 s, `make` 29 min 0 s and `signoff` 4 min 20 s. In that run the R fit, about 6 minutes on one core, ran alone after the cell jobs. Listing the devices first in `make`'s default goal did not move it (commit 97147b9, 35 min 36 s, and again at commit 06ed2d4), because make dispatches the cell jobs before it comes back to the fits. At commit ffb053e, where `make` ran the device chain in a make of its own beside the direct corners' jobs, with the devices fitted on the extended grids, `.ci/run` ended green in 53 min 30 s (3,209 s), past the 45 minutes. The tests took 4 min 49 s, `make` 37 min 58 s and `signoff` 10 min 23 s (95.7 CPU minutes in all). The R fit started 5 minutes into `make` and, sharing the cores with the cell jobs, ended at 28 minutes (1,360 s). `make` was 4 minutes shorter than in the run with one make and the playback's slow operating points (commit b12ede0, 42 minutes), which is about what the playback's repair saves, so the separate make was taken out again. The device benches then moved to their own configuration, once a process, and the playback, the sweeps and both kinds of fit were made cheaper (see the design review, rows C7 and C10, and Fitting numerics). At commit b3a45d5, with the SS and FF sweeps, fits and playbacks added and both configurations signed off, `.ci/run` ended green in 37 min 2 s (2,222 s, 63.4 CPU minutes): the tests 3 min 27 s, `make` 29 min 22 s, `signoff run signoff/ervolt.toml` 2 min 5 s and `signoff run signoff/ervolt-devices.toml` 1 min 52 s. Five other cores ran the fusion study during its first 17 minutes. At commit ea70892, with the machine otherwise idle, it ended green in 37 min 55 s (2,275 s, 64.9 CPU minutes): the tests 4 min 4 s, `make` 30 min 8 s, the TT configuration 1 min 57 s and the device configuration 1 min 33 s. At one corner it took 21 min 54 s (1,314 s) at commit 1e02f13, and 9 min 0 s (540 s) at commit ae7f206, before the device fits. Every cell of the sample stays in it.

The extra transients are nearly all step refinements, where an output edge had fewer than 40 steps at the deck's step and ran again at a shorter one. Only FAx1 R doubled any window: 106, 38 and 36 of its 1,764 edges at 0.70, 0.65 and 0.60 V, each once, at the two largest loads. Its SN output rises through three p devices in series in the state where A, B and CI are all low, 1,188 ps from 10 to 90 % into 46.08 fF at 0.70 V (1,345 ps at 0.65 V), where the settling estimate of the first window allows for about half that. The estimate was left as it is, because a longer one lengthens the step of every edge with it, and would add step refinements in every fast cell to save a second transient on 2 to 6 % of one cell's edges.

### Path correlation

`reports/paths.md` was written by `bin/ervolt paths-report` at commit 855e6f7 from the path runs of `make SET=full` with that code on 21 December 2026, at every corner, both mappings and every flavour. Every path of the 30 runs is within the specification's 10 %:

| Corner | R, ABC | R, FAx1 | L, ABC | L, FAx1 | SL, ABC | SL, FAx1 |
|---|---|---|---|---|---|---|
| tt0p70 | 1.38 % | 3.02 % | 2.29 % | 3.87 % | 3.57 % | 4.29 % |
| tt0p65 | 0.83 % | 2.30 % | 1.75 % | 3.65 % | 3.11 % | 4.09 % |
| tt0p60 | 0.78 % | 1.66 % | 1.66 % | 3.36 % | 2.56 % | 3.89 % |
| tt0p675 | 0.99 % | 2.54 % | 1.89 % | 3.61 % | 3.25 % | 4.10 % |
| tt0p625 | 0.47 % | 1.78 % | 1.79 % | 3.34 % | 2.71 % | 3.85 % |

Each figure is the largest magnitude of the three paths' errors against their path decks, whose side receivers drive nothing (see Path correlation above). STA is slower than ngspice on every path but two, the third R path of the ABC mapping at tt0p60 (-0.78 %) and tt0p625 (-0.47 %). The largest arc error, `report_dcalc` against the gate run alone, is -2.74 % (INVx1 SL at tt0p625, on the FAx1 mapping) for delay and -1.68 % for slew. No stage of an ABC path is extrapolated. On the FAx1 mapping, 11 of the 22 stages of the three paths are, in every run, each an FAx1 whose CON or SN drives one INVx1 input (0.57 fF against a first load index of 0.72 fF), and their arc errors stay within 0.4 %. The extrapolation report lists 16 of the ABC adder's 294 arcs and 216 of the FAx1 adder's 232 arcs, for the same reason. The path decks load FAx1's side output with STA's capacitance of its net, where the gate run alone loads it as the tables do, with the load of the timed output, and the two differ by at most 1.15 ps on the FAx1 stages of these paths (FAx1 R, CI to SN at tt0p60: 50.24 ps in the path deck, 49.09 ps alone).

Before pin capacitance was taken to the cell's own switching, the full set's worst path was 9.76 % (L at tt0p70, ABC), and the sample's L adder at tt0p70 read 10.60 % and at tt0p65 10.22 %, past the bound (design review, row P4). The new definition changes only the capacitance of every pin, since the decks run the same transients, and the committed sample library differs from the last one in its 27 capacitance lines alone.

### Time step

`make step-check SET=full` ran every side state of the R flavour at 0.70 V at its four corner points and its centre, at the deck's step and at a fixed step of a hundredth of the ramp (0.0125 to 0.5 ps), each edge from DC. `reports/step-check-tt0p70-R.md` is its report, from results of commit c5408cb. Every comparison was within its bound. That run took each output threshold at its first crossing, before the decks moved to the last crossing (row G1); both steps of a comparison use the same crossing, and the step check was not run again on the final decks. CI does not run the step check, which takes 26 CPU minutes. On every landing, `tests/simulate.test` compares one INVx1 R point with the fine step instead.

| Figure | Worst share of its bound | Where | Bound |
|---|---|---|---|
| delay | 0.74 | XNOR2xp5 R, 320 ps and 23.04 fF, falling output (+0.154 ps) | 0.05 ps or 0.1 %, whichever is larger |
| transition | 0.52 | AOI22xp5 R, 320 ps and 0.36 fF, falling output (+0.026 ps) | 0.05 ps or 0.1 %, whichever is larger |
| internal energy | 0.51 | NAND2xp5 R, 320 ps and 23.04 fF, falling output | 0.5 % of the entry or of the largest entry of its table among the points checked, whichever is larger |
| run time, deck step against fine step | 134 s against 1,549 s of CPU | all 46 side states | none |

The old step of a 25th of the ramp, at most 2 ps, did not meet these bounds where a slow ramp drives a light load: INVx1 R's rising transition at 40 ps and 0.72 fF read 16.73 ps in the old table against 16.24 ps at the fine step. Where a fast ramp drives a large load, the new step is far longer. FAx1 R at 0.60 V, CI to CON with A high and B low at 5 ps into 46.08 fF, took 9.46 s for both edges with the old deck and 0.87 s now, with delays within 0.5 ps of each other. At 5 ps into 0.72 fF the same point took 0.88 s before and 1.07 s now.

### Device fits

`reports/devices.md` was written by `bin/ervolt device-report` on 21 December 2026 from the fits and sweeps that `make` built with the code of commit 0967539, which fits every process. The gates are scored on the held-out grid of 1,365 points a device and the probe on its 495, each in its own process at its kit temperature. Each figure is the worst over the n and p devices, with the device that gives it.

| Process | Flavour | Id error | log10 Id error | gm/Id error | Probe gm/Id | η (nmos, pmos) | Fit time |
|---|---|---|---|---|---|---|---|
| tt | R | 0.54 % (nmos) | 0.0043 (nmos) | 2.47 % (pmos) | 2.59 % (pmos) | none, the terms' pursuit | 227 s |
| tt | L | 0.57 % (nmos) | 0.0031 (nmos) | 1.82 % (pmos) | 1.53 % (nmos) | 1e-6, 1e-8 | 62 s |
| tt | SL | 0.52 % (nmos) | 0.0022 (nmos) | 1.64 % (nmos) | 0.87 % (nmos) | 1e-6, 1e-8 | 65 s |
| ss | R | 0.33 % (nmos) | 0.0014 (nmos) | 1.66 % (nmos) | 1.49 % (nmos) | 1e-5, 1e-8 | 64 s |
| ss | L | 0.59 % (nmos) | 0.0029 (nmos) | 1.30 % (nmos) | 0.98 % (nmos) | 1e-4, 1e-8 | 60 s |
| ss | SL | 0.20 % (nmos) | 0.0009 (nmos) | 0.55 % (nmos) | 0.39 % (nmos) | 1e-8, 1e-8 | 58 s |
| ff | R | 0.76 % (nmos) | 0.0166 (pmos) | 3.80 % (nmos) | 3.89 % (nmos) | 1e-8, 1e-7 | 70 s |
| ff | L | 0.71 % (nmos) | 0.0063 (nmos) | 2.64 % (nmos) | 2.23 % (nmos) | 1e-3, 1e-8 | 59 s |
| ff | SL | 0.65 % (nmos) | 0.0037 (nmos) | 2.23 % (nmos) | 1.31 % (nmos) | 1e-4, 1e-8 | 63 s |
| bound | | 5 % | 0.02 | 5 % | 5 % | | |

Cross-validation chose 130 terms for R nmos and 110 for R pmos in tt, and every lower v degree of each makes 175 and 148, the terms of every fit. Each fused fit used 1,053 of its 1,404 training points, the same draw in every process, and each met every gate at that share, so no process needed more. The closest figure to its bound is the log10 Id error of R pmos at ff0, 0.0166 decades at Vgs 0.01 V and Vds 0.57 V, where GIDL and the gate current are a large share of a current that 0 C makes small (on R nmos at ff0 they are 68.6 % of the drain current at Vgs = 0 and Vds = 0.70 V, against 38.2 % at tt25). The fit times are those of `make` on five cores while other jobs ran. The R fit took 817 s in the same build before its cross-validation moved to Gram space (see Fitting numerics), with the same terms. In `signoff run signoff/ervolt-devices.toml` the nine benches printed the same figures and passed all nine spec items.

Against the fits of commit 06f685a, the tt sweeps' drain currents come in other whole steps of 2^-44 A below about 1e-10 A (see the design review, row C8), and the R pmos count moved from 100 to 110 terms with them. The QR folds of commit 22466fc chose the same 130 and 110 terms on these sweeps, with the same coefficients bit for bit and curves within 2.7e-10 of the Gram folds', in 699 s on one core against 227 s. Every figure of the n devices in tt is unchanged to the digits printed, and the p devices' moved with the R pmos terms (R pmos gm/Id from 2.62 % to 2.47 %, L pmos from 1.40 % to 1.82 %).

τ per process, from `build/reports/scaling-findings.md` of the same build, in kΩ (V/mA), for the n device (falling outputs) and the p device (rising outputs). Every value of the fits is within 0.093 % of ngspice's own currents at the process's temperature (R nmos at ff0 and 0.70 V), against the bound of 1 %.

| Flavour | Device | tt25 0.70 V | tt25 0.60 V | ss100 0.70 V | ss100 0.60 V | ff0 0.70 V | ff0 0.60 V |
|---|---|---|---|---|---|---|---|
| R | nmos | 20.67 | 25.77 | 27.62 | 34.31 | 15.80 | 19.66 |
| R | pmos | 24.51 | 32.00 | 34.75 | 43.82 | 18.15 | 24.01 |
| L | nmos | 17.28 | 19.74 | 22.86 | 26.18 | 13.33 | 15.20 |
| L | pmos | 20.25 | 24.27 | 28.57 | 33.67 | 15.10 | 18.22 |
| SL | nmos | 15.36 | 16.63 | 20.19 | 21.98 | 11.92 | 12.87 |
| SL | pmos | 17.72 | 19.92 | 24.88 | 27.81 | 13.27 | 14.98 |

The committed `reports/scaling-findings.md` is the full set's report of an earlier run, with the TT τ alone. τ depends on the fits and not on the cell set, so the table above is the same for both sets.

Before the rows below 10 mV were added, the fits of commit 9eee538 met the gates on the held-out grid of that time, and on the extended grid they give a worst gm/Id of 4.48 % (R pmos, Vgs 0.69 V, Vds 1 mV). The probe found them past the bound on L nmos alone, 6.00 % at Vgs 0.693 V and Vds 1 mV with 3 of 495 points past 5 %, and 4.12 % on R pmos at Vds 5 mV. Those figures are the old fits scored on the new sweeps by `gates::score`, in a short script that is not committed.

At commit 24cbe3c, with the second sweep of Vgs in 1 mV steps, cross-validation chose 130 terms for R nmos and 100 for R pmos (120 and 113 before the new rows), and every lower v degree of each made 175 and 143. L and SL were fused on 1,053 of their 1,404 training points, with η of 1e-6 (L nmos), 1e-7 (L pmos), 1e-6 (SL nmos) and 1e-5 (SL pmos). The R fit is nearly all matching pursuit over six passes (five folds and the final fit) of 187 candidates, and a fusion fit is nearly all two Gram matrices' worth of products (one of every row and one of each fold's held rows) and 56 Cholesky factors (eleven values of η in each of five folds, and the final fit). `bin/ervolt fit L` took 56 s in that form, against 138 s with the code of commit 06f685a, which formed each fold's normal equations from its training rows; the two ran side by side on one core each while other jobs held the other cores, and gave the same η, terms and coefficients to the bit, with cross-validation errors within 3e-9 of each other. At the held-out point where GIDL and gate current are the largest share of the nmos_rvt drain current (29.3 % at Vgs 0.01 V, Vds 0.69 V), the fitted current holds 29.1 % that is not channel current.

`reports/cv-study.md` was written by `make cv-study` from the same sweeps. It scored each device's pursuit at every count up to 187, in 247 to 262 CPU s a device. The longest run of counts from one new least error to the next was 45, on L nmos, whose error fell from 4.1e-5 at 90 terms to 1.1e-5 at 144. The other waits were 9 to 33. A patience of 50 therefore chooses the least count of every one of the six curves, and the R fit stops at 180 and 150 counts. On the curves of the earlier R fit (`tests/cases/cv_curves_R_1260.tcl`, whose longest wait is 29) it chooses 120 and 113 terms, the counts of the whole curves.

The R fit took 674 s in that `make devices` and 577 s in a `.ci/run` of the same commit on two cores, against 554 s for the fit of the earlier sweep by the code before (20 December). Its parts were timed for R nmos, one process on one core while the other seven were busy:

| Code | Training points | Cross-validation | Final pursuit | Least squares |
|---|---|---|---|---|
| before the stop (commit 9eee538) | 1,260 | 179 s, 187 counts | not timed | not timed |
| commit 24cbe3c | 1,260 | 160 s, 170 counts | 38 s, 120 terms | 21 s, 152 terms |
| commit 24cbe3c | 1,404 | 206 s, 180 counts | 45 s, 130 terms | 32 s, 175 terms |

The stop saves little because a pursuit's late steps are cheap. Each step updates every candidate that is left, so the last 37 of 187 steps cost 15 % of a pass (33.5 and 39.6 s for one fold of the earlier sweep at 150 and 187 counts), and the nmos curve of the extended sweep stops at 180. The new rows cost more than the stop saves: 11 % more rows in every pass, more terms chosen, and a least-squares fit on 175 terms where there were 152. On the earlier sweep the code of commit 24cbe3c chose 120 and 113 terms, with the old fit's coefficients bit for bit. On the extended sweep a run with no stop chose the same terms and coefficients as the stopped one, and the stopped curves are the first counts of the whole ones.

The folds' pursuit now runs in Gram space (see Fitting numerics). On the same sweeps, `bin/ervolt fit R` under `taskset -c 6` took 254 s, against 841 s for the QR folds, with the same counts, the same order of choice in every fold and in the final pursuit, the same coefficients bit for bit, and curves within 1.3e-10 of each other (1.4e-9 over all 187 counts of `bin/ervolt cv-study`, 50 s against 261 s for nmos). Cross-validation of R nmos took 45 to 53 s against 324 s, of which some 15 s build the Gram matrices and 19 s score the held rows. The final pursuit on every row (47 to 63 s) and the least squares now cost the most. In a numpy replay of the folds on these sweeps, up to all 187 counts, the least pivot of a chosen column was 0.9 % of its norm, far above the Gram's limit of 7e-7, the two best scores of a step were never closer than 2e-5 of the larger, and the chosen columns' condition number reached 1.4e4, so 2e8 for their Gram matrix.

The playback in ngspice gives the same figures to the digits printed in every process. Its currents and gm/Id differ from the Tcl evaluation by at most 5.6e-6 (SL nmos at tt25, gm/Id at Vgs 0.69 V and Vds 1 mV), against the bound of 1e-5. The subcircuits drew the same current into the node held high, forward and swapped, at all 72 swap biases.

Before fusion (commit de1faa6), L and SL were fitted by least squares on every training point, and R on the terms that cross-validation chose alone. `.ci/run` then gave R 0.847 %, 0.00432 and 2.395 %, L 0.640 %, 0.00400 and 2.183 %, and SL 0.506 %, 0.00286 and 1.363 %.

`reports/fusion-vs-ls.md` was written by `make fusion-study` on 21 December 2026 from the fits of commit 0967539, in 16 min 41 s on five cores (75 CPU minutes). Every fused device was fitted by fusion and by least squares on the same nested subsets of its training points (halving shares from all 1,404 points down to 44, with the fits' own 1,053 among them, and twice the term count, where least squares starts), on its prior's terms, and scored on the whole held-out sweep of its own process. The least counts that meet every bound:

| Prior | Devices | Fusion saves points | Equal | Least squares needs fewer | Largest saving |
|---|---|---|---|---|---|
| R in tt, for L and SL in tt | 4 | 1 (L pmos, 351 against 702) | 3 | 0 | 2.0 times |
| the same flavour in tt, for every flavour in ss and ff | 12 | 8 | 3 | 1 (L pmos at ss100, 702 against 351) | 4.0 times (SL nmos at ss100, L and SL nmos at ff0: 176 against 702) |

TT as a prior saved points on 8 of the 12 SS and FF devices, where R as a prior for L and SL saved them on one of four: the process corners of one flavour differ less than the flavours of one process. Fusion met every bound on every device at 702 points or fewer, half the fits' share of three quarters, and 7 of the 12 SS and FF devices at 351 or fewer. The share was not lowered, because a least count among so few tried is an upper bound and the fits' margins at 702 points are smaller (tt L nmos: gm/Id 4.97 % against 5 %). CI does not run the study.

### Findings against the shipped tables

The full-set findings were written by `bin/ervolt findings -set full -audit kit` from the kit comparison of a full-set sign-off run of 20 December 2026, with the `reference` and `arcs` checks passed, whose tables equal those of commit c5408cb (`bin/ervolt report` gave the same summary as `reports/signoff-full.md`, entry for entry). `reports/findings-tt0p70.md` is that report, and names the commit that wrote it. The sample figures come from the sample sign-off run of commit c5408cb, read by `make findings`.

| Figure | Full set | Sample | Bound |
|---|---|---|---|
| median absolute error against the shipped tables, R / L / SL | 2.84 % / 2.27 % / 2.02 % (12,544 entries each) | 2.86 % / 2.31 % / 2.13 % (2,940 / 3,920 / 5,880 entries) | 25 % per flavour |
| findings, with the tables that hold them, R / L / SL | 1,772 (172) / 1,069 (123) / 1,363 (147) | 381 (38) / 319 (36) / 610 (66) | none (a finding is not a gate) |

The largest findings are in the SN tables of FAx1. The kit times A, B and CI to SN with one `non_unate` arc whose cell_fall table holds the slower, positive-unate state, so against Ervolt's negative-unate default its entries at the largest load are about twice Ervolt's (FAx1 R, CI to SN at 320 ps and 46.08 fF: 982.9 ps shipped, 499.6 ps in Ervolt's table, +96.8 %). The audit of the whole kit (24 TT files of the three flavours) found no timing sense that disagrees with its function (15,249 arcs checked), 30 arcs related to an output pin (CON to SN of FAx1 and HAxp5), 1 row whose transition falls as load grows (OAI31xp67 SL, A3 to Y, by 0.26 %), 15,369 delay columns that fall as slew grows, and 107,000 transition columns that fall as slew grows, 97,367 of them by less than 0.1 %.

The flavour order compared 37,632 pairs of entries of the 8 cells. In 2,399 the shipped value of the stronger flavour exceeds the weaker one's, and Ervolt's own tables share 2,245 of these, so those are physical. Nearly all lie in the transition tables at the 320 ps slew, where a low-threshold device turns on earlier in the slow input ramp and draws its output edge out (NAND3xp33, C to Y rising at 320 ps and 0.36 fF: SL 87.0 ps against R's 58.5 ps in Ervolt's tables, 95.6 ps against 58.5 ps in the kit's). The 154 that Ervolt's tables do not share are the kit's, among them 13 cell_rise entries of SL over L or R. The largest is FAx1, CI to SN rising with A and B low at 320 ps and 1.44 fF, whose shipped transition is 112.7 ps for SL against 107.0 ps for R, where Ervolt's tables give 102.6 and 104.8 ps. The drive strengths from the fits agree with the sweeps within 0.05 %.

### Device sweeps and numerics

`reports/devices-sweeps.md` was written by `bin/ervolt sweep-report` on 21 December 2026 from the sweeps that `make` ran with the code of commit 0967539, which swept the nine flavours and processes in 17 to 30 s each, on five cores while other jobs ran. With the second sweep of Vgs in 1 mV steps (commit 24cbe3c), the three TT flavours had taken 33 to 47 s each. The figures below are the TT devices of that report.

| Flavour | Device | Ion (uA, one fin) | GIDL share at Vgs = 0 V | RMS noise of gm_ac / gm_d1 / gm_d5 |
|---|---|---|---|---|
| R | nmos | 35.87 | 36.4 % (Vds = 0.70 V) | 0.084 % / 2.218 % / 0.409 % |
| R | pmos | 31.86 | 0 | 0.067 % / 1.068 % / 0.198 % |
| L | nmos | 43.34 | 3.9 % (Vds = 0.70 V) | 0.022 % / 0.143 % / 0.035 % |
| L | pmos | 38.92 | 0 | 0.018 % / 0.109 % / 0.030 % |
| SL | nmos | 49.12 | 0.4 % (Vds = 0.70 V) | 0.021 % / 0.028 % / 0.021 % |
| SL | pmos | 44.75 | 0 | 0.016 % / 0.020 % / 0.016 % |

At ss100 the on-currents are 24 to 29 % below TT's and at ff0 30 to 36 % above them. At ff0 GIDL is 66.4 % of the R nmos drain current at Vgs = 0 V and Vds = 0.70 V (36.4 % at tt25, 3.1 % at ss100). The AC reference was chosen over the devices of every process: its RMS noise is at most 0.230 % (R pmos at ff0, limit 1 %), and in strong inversion it agrees with every difference within 0.0130 % (limit 0.1 %). The ±1 mV difference is the noisiest where GIDL is large (R nmos at tt25, 2.218 % against 0.084 % for the AC reference).

`bin/ervolt bench numerics` at commit bccad0c, on the 2,520 by 77 system:

| Step | Tcl | numpy or scikit-learn | Ratio |
|---|---|---|---|
| weighted least squares | 2.647 s | 0.0115 s | 230 |
| matching pursuit, 77 terms | 3.987 s | 0.0050 s | 799 |

The Tcl coefficients agree with numpy's within 3.5e-13 of the largest, and both passes choose the 77 terms in the same order. A pass of matching pursuit costs 1.5 solves in Tcl, against 77 solves if each step solved afresh.

## Repository layout

| Path | Contents |
|---|---|
| `bin/ervolt` | command entry |
| `tcl/ervolt/` | the entry and commands, and what several steps share: kit, util, liberty, lef, ngspice, numerics, fusion, pending, report, bench |
| `tcl/ervolt/cells/` | characterisation: netlist, arcs, deck, characterise, jobs, fragment, runs, writer, assemble, the grids (`grids.tcl`, one file per cell and flavour in `grids/`) and the grid study (`grid_study.tcl`) |
| `tcl/ervolt/findings/` | findings against the shipped tables: findings, causes, findings_report, audit, flavour_order |
| `tcl/ervolt/devices/` | device sweeps and fits: sweep, sweep_study, surface, fit, transfer (fusion of L and SL), model (the model files), gates, device_report, transfer_study (fusion against least squares), spice (the subcircuits), playback |
| `tcl/ervolt/supply/` | supply scaling: scaling (τ, the prediction, its findings and the spot check) and library (libraries at any supply) |
| `tcl/ervolt/paths/` | mapping of the adder, path timing in OpenSTA (timing), side states and lone runs of gates (stage), path deck corrections (path_deck), path correlation and its bench (correlation), its report (path_report), the extrapolation report (extrapolation) |
| `templates/` | SPICE deck templates |
| `signoff/` | sign-off configuration, cell sets, pending list |
| `tests/` | tcltest suites, the numpy and scikit-learn references (`numerics_reference.py`, `requirements.txt`), `cases/` (own inputs), `fixtures/` (from elsewhere), `faults/` |
| `lib/` | committed Liberty sample |
| `doc/design_review.rst` | the design review table |
| `reports/` | short committed reports |
