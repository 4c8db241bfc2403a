Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it with short ngspice, OpenSTA, Tcl and numpy probes. A second review of the plan, made by reading alone, added three cases (R1 to R3), and a review of the work items after the first landing added five (W1 to W5). Rows 16 and 17 were found while FAx1 was brought up, rows 18 and 19 while the findings against the shipped tables were built, rows 20 to 23 while the device fits were built, and row 24 is the playback of the fits that the specification's CI clause asks for. Rows T1 to T7 are cases 1 to 7 of a review of the work items after the third landing. Rows G1 to G7 were found while the grid study was built, rows S1 to S4 while supply scaling and the interpolated corners were built, rows P1 to P5 while path correlation was built, and rows D1 to D4 are repairs found at review before the process corners, with D5 found while they were built. Rows C3 and C4 are cases 3 and 4 of the review of the process corners and the Kriging surrogate, and rows C6 to C10 were found while the SS and FF device fits were built. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and that part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NAND2xp5 SL, A to falling Y, 320 ps into 0.36 fF gives -7.0 ps at 0.70 V in ngspice (shipped -10.2 ps), and a plan that failed every negative delay left three of four SL sample cells without a table.
     - high
     - Negative delays are kept. A point fails only when the output is off its starting rail when the input ramp starts, or when a crossing is not found.
     - ``tests/simulate.test`` (that point), and the SL sample through ``signoff``.
   * - 2
     - A log Id fit in tanh(Vds/2Vt) and a polynomial in Vds² misses by 22 % and 0.11 decades at held-out points of nmos_rvt.
     - high
     - Fit P in w = sqrt(Vds² + (2Vt)²), proved on the R sweep against numpy first. On the full R sweep the plan's basis (degree 10 in u, 6 in w, 77 terms) still missed with every term (nmos 4.79 %, 0.0249 decades, gm/Id 7.55 %), so the basis was widened to degree 16 and 10, and u was sheared to v = u + (w - 2Vt)/2, whose biases fill a rectangle. L and SL are fitted on the R terms and every lower v degree of each. The forms tried are in the README (Device fits).
     - ``tests/surface.test`` (the basis against numpy's Legendre functions, the derivative against a finite difference), ``tests/slice.test`` (the fit's system on the R nmos slice against numpy and scikit-learn), and the gates ``devices_R``, ``devices_L`` and ``devices_SL`` in every ``signoff run``.
   * - 3
     - Sweeping Vds to -0.70 V gives 42 held-out points of negative gm/Id, where a 5 % bound cannot hold, and mirror pairs leak across folds.
     - high
     - The training sweep takes Vds from 0.02 V and the held-out sweep from 0.01 V, one sign only (negative for the p device). The symmetry is proved by a swap test on the fit and one swapped ngspice run.
     - ``tests/sweep.test`` (sweep-1.1 and 1.2: the grids; sweep-1.7: the p device swept with negative Vgs and Vds only), ``tests/fit.test`` (fit-2.3: the fit's Id turns sign with the same magnitude at 50 biases; fit-2.7: nmos_rvt in ngspice with drain and source swapped, read at the node held high, against the fit at four biases).
   * - 4
     - The fault that gives SL the R devices edited the flavour table, which netlist preparation never read, so the fault went uncaught.
     - high
     - Netlist preparation writes each device's model from the flavour table and fails on a model of unknown polarity. The fault's build re-characterises INVx1 SL and reassembles the SL library.
     - ``tests/netlist.test`` (planted table), and the ``[[fault]]`` entry ``sl_uses_r_models`` in every ``signoff run``, which must fail the delay item of INVx1 SL.
   * - 5
     - CI's sample has no FAx1, but the plan mapped the adder with FAx1 at every corner.
     - high
     - CI maps with ABC only. The full set is also mapped with FAx1: Yosys finds the full adders with ``extract_fa`` and ``designs/fa_map.v`` places FAx1 with an inverter on each output, and that netlist is proved equal to the RTL as the ABC one is.
     - ``tests/mapping.test`` (mapping-3.1 to 3.7: the FAx1 mapping onto a test library, a library without the cell, a design with no full adder, a garbled library, a missing design, a techmap that leaves the sum inverted), the path bench in CI (ABC) and the full-set run (both mappings, ``reports/paths.md``).
   * - 6
     - write_path_spice cannot read the nested ``x_PM_`` calls of the kit cells. OpenSTA 3.1.0 gives error 1605 with nonsense subcircuit names, or aborts where a call is followed by a blank line (NAND3xp33 R).
     - high
     - Netlist preparation flattens the ``PM_`` subcircuits into each cell, and every deck uses the flat netlist.
     - ``tests/netlist.test`` (flat netlist equals the nested one in ngspice), ``tests/paths.test`` (a NAND3xp33 path written from the prepared netlist).
   * - 7
     - INVx1 to AOI22xp5, 20 ps in, 2 fF out: STA gives 35.3 ps and the written deck 11.4 ps, because write_path_spice adds no port load and ties side inputs to the fastest state.
     - high
     - Add each port's ``set_load`` capacitor and set each stage's side inputs to the state of the arc that STA used: the only state that gives the path's edges, or that of the slowest ``when`` arc of those edges at the stage's slew and load, which the default arc holds there.
     - ``tests/correlation.test`` (correlation-6.1: INVx1 to NAND3xp33 C against a deck written from scratch, 35.61 against 35.61 ps, and 17.84 ps without the port load; correlation-6.5: INVx1 to AOI22xp5 A1, where the state chosen is the slowest of three decks from scratch and the first cube is the fastest, 29.05 against 34.87 ps), and the path bench ``paths`` in every ``signoff run``.
   * - 8
     - One τ ratio per entry predicts INVx1 R cell_fall at 320 ps and 0.72 fF at 44.0 ps for 0.60 V against 57.6 ps direct, so a third of a healthy cell's entries become findings.
     - medium
     - Each entry is a straight line in τ through its own 0.70 and 0.65 V values, and predicts its 0.60 V value. On the full set, no R entry departs by more than 5 % and 2 ps (worst AOI22xp5 R, -2.66 ps, -4.32 %); the findings are transitions at the slowest slews and lightest loads of L and SL, all input-slope dominated by the stated rule.
     - ``tests/supply.test`` (supply-2.7: INVx1 R's own tables at the three supplies give no finding; supply-2.8: one entry moved 10 % gives one finding, its prediction worked from the n device's τ in the test), and ``reports/scaling-findings.md``.
   * - 9
     - FAx1 CI to SN at 0.70 V is 42 ps with CON open and 49 ps with one INVx1 input on CON, which NLDM cannot express.
     - medium
     - The other output carries the same load as the timed output at every grid point, as the primary decks of ``signoff``'s arcs check load it (``arcs1-*.sp`` put the index load on CON and SN alike). That check also runs the other output at 0 or 0.72 fF and accepts the range. ``write_path_spice`` leaves a side output open, so the path deck puts STA's capacitance of its net on it, and the FAx1 stages' errors are listed.
     - ``tests/cells.test`` (cells-4.1: FAx1 SL CI to SN rise at 40 ps and 2.88 fF, 54.40 ps in Ervolt's deck and in ``signoff``'s; cells-4.2: 33.20 ps with CON open), ``tests/correlation.test`` (correlation-5.1: the side-output capacitor), and the full set's FAx1 paths (``reports/paths.md``).
   * - 10
     - The budgets of the first plan put CI past 60 minutes on two cores.
     - high
     - The grid study runs with the full set and is committed, the fault build is one cell, OMP updates its QR factor, and budgets come from measured times. A 77-term pass of OMP on the 2,520 by 77 system takes 4.0 s in Tcl against 2.6 s for one least-squares solve.
     - ``.ci/run`` timed under ``taskset -c 0,1`` on every issue (README, Figures), ``tests/numerics.test`` (numerics-2.4: each step of the updated factor equals a fresh solve), and ``bin/ervolt bench numerics``.
   * - 11
     - Least squares from 25 points with 76 terms is underdetermined and QR hits zero pivots.
     - medium
     - Least squares starts at twice the number of terms, fusion also runs below it, and each fold keeps at least 20 points. Fusion solves the normal equations with the prior added to their diagonal, which is positive definite with any number of points.
     - ``tests/fusion.test`` (fusion-1.2: 60 points and 77 terms against numpy's closed form), and the fusion against least squares study (``reports/fusion-vs-ls.md``), which runs fusion down to 40 points.
   * - 12
     - FAx1 R at 0.70 V with default options: the transient operating point did not converge in 12 minutes, and nothing bounded the job.
     - medium
     - Every deck uses ``.option klu method=gear`` and a ``.nodeset`` from the logic state, iteration limits are counts, and a 10-minute watchdog per session turns a hang into a failure that names the cell, arc and point. The stall that remained is row 16.
     - ``tests/simulate.test`` (the watchdog fires on a deck that cannot finish), ``tests/cells.test`` (two points of FAx1 R's first arc in one session), and FAx1 in every flavour in the full-set run.
   * - 13
     - A deck with no ``.temp`` runs at 27 C while every corner is 25 C.
     - high
     - Every deck and every device sweep sets ``.temp`` from the corner. The sweep reads the temperature of each of its analyses back from its log and fails on any other.
     - ``tests/simulate.test`` (the temperature read back from a run's log), ``tests/sweep.test`` (sweep-2.1: all 22 analyses of a small sweep at 25 C; sweep-3.1: a log at 27 C fails).
   * - 14
     - With the default ``abstol`` of 1e-12 A, drain currents near 1e-11 A are noise, and the fit scores 0.0156 decades against 0.0059 with tight tolerances.
     - high
     - The sweeps run with ``abstol=1e-16``, ``reltol=1e-6`` and ``gmin=1e-15``.
     - ``tests/sweep.test`` (sweep-1.7: the options of the sweep deck; sweep-2.2: a sweep point equals a separate ``.op`` run within 1e-5), and ``log_id_worst_dec`` of the device gates in every ``signoff run``.
   * - 15
     - A value-only fit misses the 5 % gm/Id bound at 114 of 1,225 held-out points, and about 30 misses remain at Vgs of 0.03 V or less, where GIDL is 12 % of the drain current.
     - high
     - gm/Id rows join the least squares, each divided by its own gm/Id. The reference is chosen by measured noise (row W1), and Id and gm/Id are scored on the drain terminal current. With the AC reference and the fit kept, the worst held-out gm/Id error is at Vds = 0.01 V, below the training grid, and no point misses.
     - ``gm_over_id_worst_pct`` of the device gates in every ``signoff run``, ``tests/fit.test`` (fit-2.4: the fit's gm/Id against a difference of its own Id), and ``tests/sweep.test`` (sweep-2.5: the ±1, ±2 and ±5 mV differences against the AC reference).
   * - 16
     - FAx1 R and L stopped in their first arc (A to CON, side state 0) with "Timestep too small" at 10 to 60 fs, "trouble with node x0.n_m6_d", on the first point of the 10 ps slew. The kit's parasitic networks hold two 1e-5 Ω resistors in FAx1, whose conductance left every operating point to dynamic gmin stepping, and its inexact solution stalled the first time steps.
     - high
     - Netlist preparation writes every resistor below 1 Ω at 1 Ω, as in the netlist that ``signoff`` simulates for leakage (its arc decks use a 0.05 Ω floor). The operating point then converges without gmin stepping. Over the 15 cells of the sample, no delay or slew entry moved by more than 0.27 ps, and no entry of 10 ps or more by more than 0.11 %.
     - ``tests/cells.test`` (cells-1.1 and 1.2: no gmin stepping with the floor, gmin stepping at every point without it), ``tests/netlist.test`` (the floor on a hand-made cell and on kit cells).
   * - 17
     - NAND3xp33 R at 0.60 V with every input low drew 30.2 pA with the kit's resistors, against 21.1 pA with those below 1 Ω raised to 1 Ω, so ``signoff`` found its leakage 45 % high (18.14 against 12.49 pW). With ngspice's default ``abstol`` of 1e-12 A the same state also parted by 3 % between solvers.
     - high
     - The resistor floor of row 16, and ``abstol=1e-15`` in the leakage deck. The supply current is still resolved in steps of 2^-42 A (0.23 pA, 1.1 % of this state), so ngspice's sparse solver lands 2.1 % from KLU. That figure stands on the pending list. A probe at 0.60 V found the operating points of the leakage deck unsettled at pA: with ``reltol=1e-6`` the same deck in KLU gave 25.7 pW for inputs low, moved other states by up to 2.1 times, and did not converge in one, so a tighter tolerance is no fix.
     - ``tests/netlist.test`` (netlist-2.2: the flat netlist against the kit's nested cell with the floor, same solver, within 2 %; netlist-2.3: the kit's own resistors part by more than 2 %; netlist-2.2b: the sparse solver, a listed miss).
   * - R1
     - XNOR2xp5: a ``non_unate`` default arc holds the slower of A rising with B high and A falling with B low, so a path timed with it matches no real transition, and no side state reproduces the STA delay.
     - high
     - Write one default arc per sense, each holding entry by entry the slowest side state of that sense. Path decks choose side states only from those that give the path's edges.
     - ``tests/arcs.test`` (XNOR2xp5 and FAx1 SN give one positive and one negative default), ``tests/correlation.test`` (correlation-3.1 to 3.6: the choice among states in both orders of their delays, and its failures; correlation-6.4: XNOR2xp5 A with B high, where the deck of the first cube makes the other edge).
   * - R2
     - If the Id gate is scored against the model's channel current, a fit that matches the channel current exactly still misses the drain current by 0.056 decades at Vgs 0.01 V and Vds 0.49 V, where GIDL is 12 % of it, and the gate passes.
     - high
     - The sweeps record the drain terminal current, and beside it the model's channel current, GIDL and gate currents, whose shares ``reports/devices-sweeps.md`` gives (GIDL up to 36 % of the nmos_rvt drain current at Vgs 0 V and Vds 0.70 V). The Id and gm/Id gates are scored against the drain terminal current. The fit kept needs no separate leakage term: at the held-out point of largest non-channel share (nmos_rvt, Vgs 0.01 V, Vds 0.69 V) it carries that current (``reports/devices.md``).
     - ``tests/sweep.test`` (sweep-2.2: the swept current equals the terminal current of an ``.op`` run), and the device gates in every ``signoff run``.
   * - R3
     - Grids chosen per corner: if one supply gains a slew that another does not, the interpolated corner and the 0.60 V scaling check pair entries at different slews, or find no partner.
     - medium
     - One index per cell, flavour and arc, shared by all its tables and side states, is committed in the cell's grids file (``tcl/ervolt/cells/grids/CELL-FLAVOUR.tcl``). ``bin/ervolt grid-refine`` adds the union of the points that the checks at every direct supply ask for, and every direct supply is characterised on that index.
     - ``tests/grid_study.test`` (grid-5.1: misses at two supplies add their union in one round; grid-6.3 and 6.4: an index that lacks a shipped value or leaves the shipped range fails the plan), and the study's run on the full set (``reports/grid-study.md``).
   * - W1
     - nmos_rvt at Vgs 0.01 V: the ±1 mV difference of the terminal current gives gm/Id of 36.2 /V at Vds 0.53 V and 24.5 /V at 0.55 V in one sweep, so no fit can be within 5 % of both.
     - high
     - Every sweep point records the AC transconductance of the terminal current and the ±1, ±2 and ±5 mV differences. Their noise is measured, and the reference is chosen by rule (RMS noise below 1 % on every device, and agreement with the differences within 0.1 % in strong inversion). The AC reference was chosen, with RMS noise at most 0.091 % against 2.67 % for ±1 mV (``reports/devices-sweeps.md``).
     - ``tests/sweep.test`` (sweep-2.3: the AC value against a ±5 mV difference of two ``.op`` runs), ``tests/sweep_study.test`` (the noise, the agreement and the choice at their limits), ``make devices``, and the gm/Id gates, which score against the chosen reference.
   * - W2
     - Three ``no_corners`` device benches run once per corner, several at once from the project root, so a bench that fits and writes ``build/devices/`` has five writers on one file.
     - medium
     - ``make`` fits and writes ``build/devices/FLAVOUR/fit.tcl``. Each bench (``bin/ervolt device-bench FLAVOUR``) sweeps the held-out biases in ``$SIGNOFF_DIR``, reads the fit that ``make`` wrote, and writes nowhere else.
     - The device gates in every ``signoff run`` (each bench runs once per corner), and ``tests/fit.test`` (fit-3.8: the printed figures; fit-3.9: no ``$SIGNOFF_DIR`` fails).
   * - W3
     - Fusion chose η by 5 folds of at least 20 points, so it refused fewer than 100 points, and the curve could never reach fewer points than terms.
     - medium
     - Leave-one-out in closed form below 100 points, a point's value and gm/Id rows left out together, and the curve runs down to 40 points.
     - ``tests/fusion.test`` (fusion-1.3: the closed form against numpy's refits point by point on 60 points; fusion-1.4: five folds on 120 points; fusion-2.1: 99 points take leave-one-out and 100 take five folds).
   * - W4
     - One transient measured both edges of a grid point, so a count of transients per entry-edge read 0.5 for a clean run and 1.0 for a run that doubled every window.
     - medium
     - Since row T1, one transient measures one edge, so transients are counted per edge with a floor of 1.0. Each side-state job prints its grid points, edges and transients, and ``bin/ervolt runs`` adds them up per set and corner.
     - ``tests/cells.test`` (cells-2.1: two transients for the two edges of a point; cells-2.2: a doubled edge counts twice), ``tests/runs.test``, and the full-set figure in the README.
   * - W5
     - FAx1's other-output load was left to choice and its test had no bound, so a deck with CON open (42 ps against 49 ps, CI to SN) could pass.
     - medium
     - The load is read from ``signoff``'s FAx1 deck (row 9) and matched at one point within 5 % or 2 ps, and a run with the other output open must differ by more than 5 %.
     - ``tests/cells.test`` (cells-4.1 and 4.2).
   * - 18
     - ``signoff``'s kit comparison names both default arcs of XNOR2xp5 (A to Y, positive and negative unate) ``A-Y``, so findings keyed by name would mix two tables, 14.95 ps and 7.16 ps at the same entry of XNOR2xp5 L cell_fall.
     - medium
     - The repeated arcs are named by the senses of Ervolt's own default arcs in library order, and each entry must equal that arc's value in Ervolt's library, else the findings stop.
     - ``tests/findings.test`` (findings-1.11: both senses named; findings-1.12: swapped order fails).
   * - 19
     - The audit's rule that a transition must not fall as input slew grows, applied with no tolerance, finds 107,000 of 217,371 columns of the whole kit, most by a few thousandths of a ps between 5 and 10 ps.
     - low
     - The rule is kept strict, and each finding carries the share of its largest fall. The report counts the findings by that share (below 0.1 %, 0.1 to 1 %, 1 % and above) and lists the largest first.
     - ``tests/audit.test`` (audit-4.1: a fall in the last digit is found; audit-4.3 and 4.4: the largest fall in either order, and the size bins).
   * - 20
     - The R fit in u and w, degrees 16 and 10: the biases fill a parallelogram in u and w, and the tensor basis spans its empty corners, so the cross-validation error jumped by a factor of 30 between neighbouring term counts (nmos: 150 terms 3.6e-3, 156 terms 1.1e-4), and the count was chosen by chance.
     - medium
     - Shear u to v = u + (w - 2Vt)/2, about the gate voltage over the lower terminal, whose biases fill a rectangle. The curve became smooth, with its least error at 120 terms for nmos.
     - ``reports/devices.md`` (the cross-validation curve of each R device).
   * - 21
     - L and SL fitted on the terms that matching pursuit chose for R: SL nmos gm/Id missed by 5.79 % at Vgs 0.69 V, Vds 0.01 V (bound 5 %), and L nmos reached 4.85 % after the shear.
     - high
     - The flavours differ mostly by threshold, and a shift in v mixes each v degree with every lower one, so every lower v degree of each chosen term joins the R terms. R is fitted on them by least squares and every flavour uses them (L nmos gm/Id 1.18 % by least squares on them, 1.27 % by fusion).
     - ``tests/fit.test`` (fit-2.5: the added degrees), and the device gates in every ``signoff run``.
   * - 22
     - ``signoff`` fails ``liberty:CORNER/present`` only while nothing is judged at a corner. Once the device benches, which no corner bears on, ran at every corner, the four corners with no library passed that item, ``signoff`` asked for their pending rows to be removed, and the run ended ``SIGNOFF PASS``.
     - medium
     - The missing corners stand as ``build:corners:CORNER`` rows whose reason starts with ``tool:``, and ``bin/ervolt pending`` fails when a corner of the locked limits has neither a library in ``signoff/ervolt.toml`` nor such a row. The README says that the verdict leaves these corners out.
     - ``tests/pending.test`` (pending-3.1 to 3.4), and ``.ci/run``, which runs ``bin/ervolt pending``.
   * - 23
     - Fusion of L and SL on a quarter of their training points, with the prior centred on the R coefficients: cross-validation chose η of 1e-8 to 1e-3, and gm/Id missed at the held-out corner Vgs 0.69 V, Vds 0.01 V, below the training grid (L nmos 288.7 %, SL nmos 739.4 %). The R and L coefficients differ by a median of 105 % of the R coefficient, so the prior is weak.
     - high
     - L and SL are fused on three quarters of their training points, the smallest share tried that meets every gate (a half and five eighths each missed on one device).
     - The device gates in every ``signoff run``, and the table of shares in the README (Fusion).
   * - 24
     - The specification's CI clause asks that a model which neither OpenSTA nor Yosys reads be played back in ngspice against the transistor netlist. The device fits were scored only by evaluating them in Tcl, so a fit that a simulator evaluates differently (a power of a negative base, which ngspice 45 takes as its magnitude) would pass.
     - medium
     - Each fit is written as ngspice subcircuits with explicit products, and the device benches score ngspice's currents of the subcircuits against the transistors in the same session. The Tcl evaluation must agree within 1e-5 at every point, and a swapped run must give the same current into the node held high (row T7).
     - ``tests/playback.test`` (a three-term subcircuit worked by hand where the scaled v and w are negative, forward and swapped; a log cut short fails; a garbled model fails the writer), and the device gates in every ``signoff run``.
   * - T1
     - FAx1 R, A and B high, CI falling at 80 ps, SN rising into 1.44 fF at 0.70 V: the table held 37.28 ps where ``signoff`` reads 38.62 ps, because the CI fall ran in the transient of the CI rise, 257.6 ps after it, and internal nodes that only leakage moves still held that edge's charge (38.65 ps from DC). A centre of the grid study that reads low by bilinear interpolation would add to this offset.
     - high
     - Every edge of every grid point is its own transient, from the DC operating point of the input state before it. The two edges of a side state run in two ngspice sessions.
     - ``tests/cells.test`` (cells-5.1: that point within 0.5 % of a deck written from scratch that starts from DC, 38.653 ps in both), and the full-set sign-off at 0.70 V in the README.
   * - T2
     - The sample is 48 arc-states a corner, not 10: one side-state job takes 6.5 s (INVx1 R) to 43 s (BUFx8 R), about 785 CPU s a corner, so three direct corners cost about 22 minutes of characterisation on two cores, and CI passes 30 minutes as later items add work.
     - medium
     - CI is budgeted at 45 minutes on two cores, inside the specification's 60. When an item would pass that, a one-flavour cell leaves the sample first, and the README says which.
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` with an empty HOME at the three direct corners: 36 min 28 s at commit 17f6b07, every cell of the sample kept (README, Figures).
   * - T3
     - The full set with the grid study needs about 9.3 CPU hours before refinement, and with one grids file for every plan a refinement round reruns every job at every supply (about 5.4 CPU hours a round).
     - medium
     - Grids are kept per cell and flavour. The plan writes one spec file per job and rewrites it only when its content changes, and each job depends on its own spec file, the netlist and the run sources, so a new index reruns only its arc's side states. The study has a make target per supply, so a session can stop and resume.
     - ``tests/jobs.test`` (jobs-3.1: the rules; jobs-3.1b: a spec file written again with the same content keeps its time), and the cost of each round in ``reports/grid-study.md``.
   * - T4
     - The hand-worked path INVx1 to NAND3xp33 C has one sensitising state, which is also the first cube that ``write_path_spice`` ties, so a build with no side-state correction passes it.
     - medium
     - The path tests add INVx1 to XNOR2xp5 A with B low (A rising, Y falling) and INVx1 to AOI22xp5 A1, each against a deck written from scratch. ``write_path_spice`` ties a side input that the cube leaves free to ground, and XNOR2xp5's cube for A leaves B free, so the B-low case makes the path's edge with no correction. The case with B high, where the deck of the first cube makes the other edge, is tested as well.
     - ``tests/correlation.test`` (correlation-6.1 to 6.5).
   * - T5
     - The grid study ran each centre in one transient for both edges, so a centre's second edge inherits charge while its corners start from DC: FAx1 R SN rise at 60 ps and 1.08 fF reads 30.28 ps after the first edge and 31.72 ps from DC, 4.5 % apart, past the 4 % trigger on its own.
     - high
     - The centres job runs the same code as the grid job (``characterise::run_state``), so every centre edge is its own transient from the DC state of its inputs.
     - ``tests/cells.test`` (cells-5.1, the FAx1 point from DC), and the study's FAx1 rows in ``reports/grid-study.md``.
   * - T6
     - A step check that bounds internal energy at 0.5 % of the entry fails on near-zero entries, and the energy of INVx1 R at 5 ps into 46.08 fF fell 2.8 % at a 1 ps step while its delay moved 0.1 ps.
     - medium
     - Energy is bounded at 0.5 % of the entry or 0.5 % of the largest entry of its table among the points checked, whichever is larger. The supply and input charges are integrated in the deck by a capacitor with the circuit's own integration method, and the load's charge is its capacitance times its swing, so the energy no longer depends on the step: AOI22xp5 R, A1 to rising Y at 5 ps and 23.04 fF, read 0.46560 fJ at the deck's 2.3 ps step and 0.46558 fJ at a fixed 0.0625 ps step.
     - ``tests/step_check.test`` (the bounds just either side), and ``make step-check SET=full`` (every side state of the R flavour at its four corners and centre, in ``reports/step-check-tt0p70-R.md``).
   * - T7
     - The fitted subcircuit carries the whole drain current from drain to source, while the transistor loses its GIDL and gate current through bulk and gate (nmos_rvt at Vg 0.01 V and 0.69 V across: 20.92 pA into the drain, 14.79 pA out of the source), so a swap read at the drain ports differs by 41 %.
     - medium
     - The swap run reads the current into the node held high in both orientations, for the subcircuit and the transistor alike, and the subcircuits' file and ``reports/devices.md`` say that the subcircuit models the drain current with source and bulk at one potential.
     - The swap run of every playback (``reports/devices.md``, Playback), and ``tests/playback.test`` (playback-1.5: a subcircuit swapped).
   * - G1
     - FAx1 R at 0.70 V, CI falling at 5 ps into 0.72 fF with A high and B low: SN dips to 0.608 V (87 % of the supply) before its edge, and the transition, taken from the first crossing of the 90 % threshold, read 46.5 ps where the edge takes 21.8 ps (21.8 ps at 10 ps). The measure jumped wherever the dip's depth passed the threshold, and the grid study's first run found FAx1 CI to SN transitions at 1.6 to 8.5 times the bound at the centres of the grid's first cell, in every flavour and at every supply, which no added index point can interpolate.
     - high
     - Every output threshold is taken at the output's last crossing of it, on the edge that settles. At the same point the transition is then 21.8 ps, 27.5 ps at 1.08 fF and 33.1 ps at 1.44 fF, with no step in slew. ``signoff``'s reading at those points is a range that holds both values (21.9 to 46.6 ps).
     - ``tests/deck.test`` (deck-5.12b: an output that dips past the 90 % threshold 20 ps before a 20 ps edge gives 16.00 ps), and the full set characterised again and signed off at the three direct corners.
   * - G2
     - ``signoff`` lists the kit comparison by the position of each entry in Ervolt's index, and where Ervolt's index holds an added value it gives the kit's table interpolated there. Findings that pair entries by position with the kit's index would compare an added 7.5 ps row with the kit's 10 ps row, and every row after it with the next.
     - high
     - The findings read each entry's slew and load from Ervolt's own library and pair it with the kit's entry of the same values. Entries at added values are counted as not compared, and no finding, median or flavour order uses them.
     - ``tests/findings.test`` (findings-7.3: a 3 by 3 kit table and an own table with one slew and one load added; the nine shared entries pair by value and the seven added ones stand apart).
   * - G3
     - A refined table's index is longer than the shipped template that it names. A reader that takes the template's size would misread it.
     - medium
     - Each table writes its own ``index_1`` and ``index_2``, which Liberty lets a table do. OpenSTA reads a 4 by 3 table under a 3 by 3 template with no warning.
     - ``tests/grid_study.test`` (grid-1.7: the study's interpolation against OpenSTA's ``report_dcalc`` at 31 ps and 2.1 fF, in the last interval of both axes, within 0.01 ps for the rise and the fall table), and ``signoff``'s liberty check on the refined libraries.
   * - G4
     - The on-grid offset that the study adds to each centre is read at one grid point of each table, where ``signoff`` ran. A table whose deck offset changes sign over its grid adds the wrong offset at some centres.
     - low
     - Not fixed. The trigger sits at 80 % of the bound, which leaves 20 % for the offset's spread. On the final run no table's offset passed 1.68 % (OAI21xp5 R, A2 to falling Y, transition, at 0.60 V), and ``signoff`` checks one point between grid points of every table on the final index.
     - The full-set sign-off on the final index (README, Figures).
   * - G5
     - A centres file made on an earlier index, or a check made before the grids file changed, would compare centres with the wrong corners.
     - medium
     - A centres file records its slews and loads, and the check fails on a file whose midpoints differ from the plan's index. ``grid-refine`` fails on a check whose index differs from the grids file.
     - ``tests/grid_study.test`` (grid-4.3: a centres file of other loads; grid-5.5: a check of another index).
   * - G6
     - A default arc took, entry by entry, the transition of the state with the slowest delay. Where the slowest delay passes from one state to another, their transitions differ (AOI22xp5 SL, B2 to falling Y at 0.65 V, 140 ps and 1.08 fF: 20.4 ps and 46.8 ps in one state, 20.5 ps and 43.6 ps in the other), so the default transition jumped between grid points. The grid study's first run on that rule refined four AOI22xp5 arcs in L and SL twice and still found centres at 0.84 to 1.07 of the bound.
     - high
     - The default transition is each entry's largest transition over the states of its sense, which is continuous. ``signoff`` judges a default arc's slew against the range over its states, and the largest lies in it.
     - ``tests/arcs.test`` (arcs-5.1 and 5.2: states whose transitions are the larger at other entries than their delays, in both orders), and the grid study on the full set (``reports/grid-study.md``).
   * - G7
     - ABC stops with an assertion (``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)`` in its Liberty reader) on a table whose index is longer than the template it names, so Yosys could not map the adder with a library that holds a refined table.
     - high
     - A table of another size than the shipped template names a template of its own size, ``ervolt_delay_template_RxC`` or ``ervolt_power_template_RxC``, which the library defines with the shipped template's variables and the index of the first table of that size.
     - ``tests/writer.test`` (writer-4.5: ABC's ``read_lib`` reads a library with such a table and aborts on the same library with the table naming the shipped template), and the adder mapped with every refined library.
   * - S1
     - The cause rule first named an internal stage where the input drives no transistor that touches the output. AOI22xp5's A1 device sits at the rail end of its stack, so A1 to Y was called an internal stage.
     - medium
     - An internal stage is where no channel path from the output to a rail passes a transistor that the input drives. Nets joined by resistors are one node, so the kit's parasitic networks do not break a path.
     - ``tests/supply.test`` (supply-3.1 and 3.2: a NAND stage into an inverter, with resistors on the output and the input).
   * - S2
     - ``bin/ervolt`` took keyword arguments only when a command's first argument was optional, so ``bin/ervolt library -vdd 0.675 -flavour R -set sample`` printed the usage and the interpolated libraries were not written.
     - medium
     - A command whose first argument is a keyword checks its own arguments.
     - ``make``, which writes every interpolated library with the command, and ``tests/supply.test`` (supply-4.6: a missing, an unknown and a garbled argument fail).
   * - S3
     - The sign-off summary counted the runs of every corner it was given, and failed at an interpolated corner, which runs none.
     - low
     - The run counts cover the direct corners, and the summary says that the interpolated ones run no transients.
     - ``tests/report.test`` (report-5.12).
   * - S4
     - An interpolated library must hold the index of both neighbours, or its entries mix slews (second review, case 3).
     - high
     - Every entry is blended from the same place in both neighbours' tables, and a table whose index differs between them fails.
     - ``tests/supply.test`` (supply-4.3: the blended table keeps both neighbours' index; supply-4.5: another index fails).
   * - P1
     - ``write_path_spice`` writes measure statements for HSPICE only, so an ngspice deck measures nothing, and its ``.print tran`` of every path node puts every time point in the log.
     - medium
     - The corrections drop ``.print`` and run the transient in a ``.control`` block that measures the path's delay and every gate's delay, slew and output levels. A run fails unless every gate's output moves from rail to rail in the direction that STA timed.
     - ``tests/correlation.test`` (correlation-5.1 and 5.2: the measures and their edges; correlation-6.4: a deck that makes the other edge fails).
   * - P2
     - ``report_dcalc`` prints no ``when``, so two arcs of one pin pair and one pair of edges, a ``when`` arc and a default, cannot be told apart from its text.
     - medium
     - The arc sets come from OpenSTA's timing edges, which list them in the order that ``report_dcalc`` prints them. Each arc's delay must equal ``report_dcalc``'s within 0.001 ps, and a stage's delay on the path must equal its slowest arc's, or the run fails.
     - ``tests/correlation.test`` (correlation-1.1 to 1.6: the reader of ``report_dcalc`` and its failures), and every path run.
   * - P3
     - ``write_path_spice`` asks for a step of 0.1 ps, and the 11-gate path from a[0] to s[3] of the sample's R adder took 16.3 s, so five corners and three flavours in ``make`` and again in ``signoff`` would cost several CPU minutes a landing.
     - low
     - The run's largest step is 1 ps, which took 2.4 s on that path and moved its delay by 0.17 ps (0.12 %), against a bound of 10 %. The full set's path report was written at 0.5 ps (3.8 s, 0.045 ps).
     - the step comparison on that deck (a short run of it at 0.1, 0.5, 1 and 2 ps), named in ``tcl/ervolt/paths/path_deck.tcl``.
   * - P4
     - Pin capacitance was the charge of the input's whole swing, the Miller charge of the cell's output included. A receiver that switches after its driver's edge draws that charge after the driver's delay is over, so STA timed the sample's L adder at 0.70 V 10.6 % slow against its path decks, past the specification's 10 %. The side receivers of those decks are ``write_path_spice``'s, with their other inputs at ground and their outputs open (NAND2xp5 L into an INVx1 and a NAND2xp5 B input: 12.40 ps into their 1.173 fF, 10.66 ps with those receivers, the INVx1 switching into no load and the NAND2xp5 held by its grounded A).
     - high
     - Pin capacitance is the charge drawn until the cell's own output crosses its delay threshold, at the first grid point. That is 0.84 to 0.95 of the whole swing's charge on INVx1, NAND2xp5 and BUFx8, inside the factor of 1.35 that ``signoff`` holds capacitance to. It holds where the receiver switches after its driver's edge. A receiver that switches within that edge, as a lightly loaded one does, draws more than the written capacitance before the driver's delay is over, so STA can time the driver early.
     - ``tests/simulate.test`` (simulate-3.2b: the behavioural inverter against a hand calculation, 0.587 against 0.58 of its input capacitance), ``tests/measure.test`` and ``tests/deck.test`` (the new measure), ``signoff``'s capacitance items, and the path bench.
   * - P5
     - STA's slew at a pin is the largest over every arc that reaches it, not the slew that the path carries (R adder at 0.70 V: 15.29 ps at one NAND2xp5 input where the path's own edge has 11.09 ps), so graph-based timing reads a gate slower than its path deck.
     - medium
     - None. It is how OpenSTA times, and the report gives every gate's delay from STA, from the path deck and alone, so the share of each effect can be read.
     - ``reports/paths.md``.
   * - D1
     - Every switching edge ends with its devices at a few millivolts across, below the training grid (from 20 mV) and the held-out grid (from 10 mV), where the fit extrapolates in w. A probe at Vgs 7 to 693 mV and Vds 1 to 5 mV found L nmos gm/Id 6.00 % off ngspice's AC gm at Vgs 0.693 V and Vds 1 mV (3 of 495 points past 5 %), and R pmos at 4.12 % (Vgs 0.693 V, Vds 5 mV).
     - high
     - The probe is swept in every flavour's session and scored by ``bin/ervolt device-report``, which fails while a miss is not on the pending list or a passing probe still is. The training grid gained drain rows at 2, 4, 6 and 8 mV and the held-out grid rows at 1, 3, 5 and 7 mV, and every flavour was fitted again. The probe's worst gm/Id is now 2.74 % (R pmos), L nmos 1.53 %.
     - ``bin/ervolt device-report`` in ``make`` (the probe), the three device benches of ``signoff`` on the extended held-out grid, ``tests/device_report.test`` and ``tests/sweep.test`` (sweep-1.1, 1.2, 1.8 to 1.10 and 2.6: the grids and a swept grid of two drain segments).
   * - D2
     - The R fit's cross-validation scored every term count up to 187, most of the fit's time, though its least error lies near 100 to 130 terms.
     - low
     - The five folds are scored a count at a time and stop 50 counts past the least error. The whole curves of all three flavours (``make cv-study``) wait at most 45 counts between new least errors (L nmos, 90 to 135 terms), so 50 reaches every curve's least count. On the curves of the R fit before D1 it chooses 120 and 113 terms, as the whole curves did. Few terms are left to choose from late in a pursuit, so its late steps are cheap and the stop saves little time (see the README's figures).
     - ``tests/numerics.test`` (numerics-4.8 to 4.10: the stop, just either side of the patience, and the same count and curve as the whole run), ``tests/fit.test`` (fit-5.1 to 5.5: the waits and the earlier R curves), ``reports/cv-study.md``.
   * - D3
     - ``make SET=full`` followed by ``signoff run signoff/ervolt.toml -D set=full`` failed on ``rebuilt`` alone, because ``signoff`` compares the committed R library with the sample's build whatever the set, and ``SET=full`` did not make it.
     - medium
     - ``make`` reads the ``[[rebuilt]]`` libraries of the configuration (``bin/ervolt rebuilt``) and assembles any of another set from its own fragments. A set that lacks one of its cells, or a rebuilt library at an interpolated corner, stops ``make`` with the cause.
     - ``tests/config.test`` (config-2.1 to 2.5), and the full-set run from a fresh clone in the README's figures.
   * - D4
     - The pending row of the leakage figure blamed the solvers, but its test compared Ervolt's flat netlist in KLU with the kit's nested netlist in the sparse solver, and the same flat deck in both solvers was 0.09 % apart with every input low.
     - low
     - Both parts are measured apart on NAND3xp33 R at 0.60 V. The leakage deck in KLU and in the sparse solver is at most 1.33 % apart over the eight states, and the flat and nested netlists agree in that deck to the digit in both solvers. The 2.13 % lies between two deck forms in the sparse solver, which returns this current in whole steps of 2^-42 A (92 against 90 steps). The row stays, with that reason.
     - ``tests/netlist.test`` (netlist-2.4: the solvers, netlist-2.5: the netlists, netlist-2.2b: the listed miss).
   * - D5
     - With the held-out rows below 10 mV, the playback's AC loop biased all four devices at once, and at Vds = 1 mV the operating point failed gmin and source stepping and fell back to a transient op. The R playback took 220 s against 40 s before, the 15 device bench runs of ``signoff`` took 17 minutes, and ``.ci/run`` took 64 minutes on two cores.
     - high
     - The playback runs one AC loop per device, the other sources at 0 V, as the sweeps do. The R playback then took 68 s, with the same figures to the digits printed.
     - ``.ci/run`` time on two cores (README's figures), ``tests/playback.test``.
   * - C3
     - The CI figure for the process corners left out the second ``signoff`` run, whose device benches ran once at each of twelve corners, the temperature study and the six sweeps, about 51 minutes on two cores against 45.
     - medium
     - The device benches moved to their own configuration, ``signoff/ervolt-devices.toml``, with the locked device corners (tt25, ss100 and ff0, one a process at its kit temperature) and no Liberty, so each bench runs once a process: 9 runs where the TT configuration ran 15. The process sample (INVx1 and NAND2xp5 R) and the temperature study with the full set only are parts of the process corners, not yet built.
     - ``tests/config.test`` (config-1.3 and 1.3b), ``.ci/run`` timed on two cores with both configurations (README's figures). The process sample stands on the pending list under ``build:corners:``.
   * - C4
     - ff0p77 lies above the fits' range (0 to 0.70 V), where the scaled w of the basis reaches 1.2 and its Legendre terms grow to 13 times their largest value inside the data, so tau, a surrogate and the flavour order there would read an extrapolated fit.
     - medium
     - Every process is fitted on the TT grids, 0 to 0.70 V, and tau is taken per process only at the ladder's supplies (0.70, 0.65 and 0.60 V), each within 1 % of ngspice's own currents at the process's temperature. The flavour order at ff0p77 from ngspice's currents at 0.77 V comes with that corner.
     - ``tests/supply.test`` (supply-1.6: the 1 % agreement either side of its limit, supply-1.7: each process's cards and temperature), the scaling report of ``make``. The flavour order at ff0p77 stands on the pending list as ``build:corners:ff0p77``.
   * - C6
     - The fitted subcircuits' playback at ff0 failed its own 1e-5 agreement with the Tcl fit (R nmos, 1.3e-5 at Vgs 0.01 V, Vds 0.13 V), where the fit gives 3.5e-12 A. A dc sweep at abstol 1e-16 stops when its current changes by less than that, 4.6e-17 A short of the value that a lone operating point and the Tcl fit agree on to 3e-8. Tighter reltol and vntol changed nothing.
     - medium
     - The playback and swap decks run at abstol 1e-18, with the sweeps' other tolerances. The worst disagreement over the nine fits is then 5.6e-6 (SL nmos at tt25, gm/Id at Vgs 0.69 V and Vds 1 mV).
     - the playback of ``make`` and the nine device benches of ``signoff``, each of which fails past 1e-5.
   * - C7
     - The second sweep of Vgs in 1 mV steps, which gives the ±1, ±2 and ±5 mV differences, was three quarters of a sweep's time, though the differences need six gate voltages about each grid point.
     - low
     - Each drain segment is swept six more times with the gate grid shifted by -5, -2, -1, 1, 2 and 5 mV. A sweep takes half the time (R at ss100: 49.5 s against 24.3 s). The differences moved by up to 4 % where they are noisy at the lowest Vgs, and gm_ac is still the reference chosen.
     - ``tests/sweep.test`` (sweep-1.7: the shifted sweeps of the p device, sweep-2.5: the differences of a small run against the AC reference within 0.5 %).
   * - C8
     - The drain current of a sweep comes in whole steps of 2^-44 A (5.7e-14 A), and which step depends on the order of the analyses before it. Reordering the sweeps moved R nmos at ss100 by up to 9.6e-4 of 2.4e-10 A (Vgs 0.02 V, Vds 0.52 V). At 25 C the currents at Vgs = 0 are near 1e-11 A, where a step is 0.6 %.
     - low
     - None. The step is 0.002 decades at 1e-11 A, a tenth of the log10 Id bound, and the fits pass with it. The shifted-gate sweeps (row C7) moved the TT steps too, and R pmos cross-validation chose 110 terms where it had chosen 100, as the QR folds of the earlier code do on the same sweeps.
     - the device gates, which score the fits against these currents.
   * - C9
     - A bench that bears on corners but never reads ``$SIGNOFF_HEADER`` could print the TT figures at every corner.
     - medium
     - The device benches include the header in their decks and read the process and temperature from ``signoff``, refuse a fit of another process or temperature, and never fall back to TT. ``signoff`` itself refuses a command that bears on corners and never reads the header: a stand-in bench that printed a figure without reading it failed ``spec`` with "the command never read $SIGNOFF_HEADER and printed the same at every corner".
     - ``tests/fit.test`` (fit-3.9b: a process with no fit, an unknown process and another temperature fail; fit-4.1b: the reader refuses another flavour, process or temperature), ``tests/playback.test`` (playback-1.8: the decks take cards and temperature from the header alone).
   * - C10
     - The plan runs the held-out biases on the fitted subcircuits and on the kit's transistors in one ngspice session. Every operating point of a transistor then also evaluates both subcircuits' polynomials of 143 and 175 terms, and the transistors' AC loops ran about ten times slower than alone (R nmos at tt25: 12.9 s against 1.1 s for 1,365 points). The 18 playbacks of a landing (nine in ``make``, nine in ``signoff``) took about 65 s each.
     - medium
     - The transistors and the subcircuits run in two sessions of one deck form, with the same header, tolerances, grid and loops. The R playback at tt25 took 24 s against 66 s, and its figures agreed to eleven digits.
     - ``tests/playback.test`` (playback-1.9: each deck holds one kind of device and both loops), the playback of ``make`` and the device benches of ``signoff``, timed in ``.ci/run`` (README's figures).
