Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and who worked concrete cases through it with short ngspice, OpenSTA, Tcl and numpy probes. A second review of the plan, made by reading alone, added three cases (R1 to R3). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and that part stands on the pending list (``signoff/pending``).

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
     - Fit P(u, w) with w = sqrt(Vds² + (2Vt)²), proved on the R sweep against numpy first. Not built yet.
     - Pending (device extraction).
   * - 3
     - Sweeping Vds to -0.70 V gives 42 held-out points of negative gm/Id, where a 5 % bound cannot hold, and mirror pairs leak across folds.
     - high
     - Sweep Vds from 0.02 V only, and prove the symmetry by a swap test on the fit and one swapped ngspice run. Not built yet.
     - Pending (device extraction).
   * - 4
     - The fault that gives SL the R devices edited the flavour table, which netlist preparation never read, so the fault went uncaught.
     - high
     - Netlist preparation writes each device's model from the flavour table and fails on a model of unknown polarity. The fault's build re-characterises INVx1 SL and reassembles the SL library.
     - ``tests/netlist.test`` (planted table), and the ``[[fault]]`` entry ``sl_uses_r_models`` in every ``signoff run``, which must fail the delay item of INVx1 SL.
   * - 5
     - CI's sample has no FAx1, but the plan mapped the adder with FAx1 at every corner.
     - high
     - CI maps with ABC only, and the FAx1 mapping runs with the full set. Not built yet.
     - Pending (path correlation).
   * - 6
     - write_path_spice cannot read the nested ``x_PM_`` calls of the kit cells. OpenSTA 3.1.0 gives error 1605 with nonsense subcircuit names, or aborts where a call is followed by a blank line (NAND3xp33 R).
     - high
     - Netlist preparation flattens the ``PM_`` subcircuits into each cell, and every deck uses the flat netlist.
     - ``tests/netlist.test`` (flat netlist equals the nested one in ngspice), ``tests/paths.test`` (a NAND3xp33 path written from the prepared netlist).
   * - 7
     - INVx1 to AOI22xp5, 20 ps in, 2 fF out: STA gives 35.3 ps and the written deck 11.4 ps, because write_path_spice adds no port load and ties side inputs to the fastest state.
     - high
     - Add each port's ``set_load`` capacitor and set each stage's side inputs to the state of the arc that STA used. Not built yet.
     - Pending (path correlation).
   * - 8
     - One τ ratio per entry predicts INVx1 R cell_fall at 320 ps and 0.72 fF at 44.0 ps for 0.60 V against 57.6 ps direct, so a third of a healthy cell's entries become findings.
     - medium
     - Each entry is a straight line in τ through its own 0.70 and 0.65 V values. Not built yet.
     - Pending (supply scaling).
   * - 9
     - FAx1 CI to SN at 0.70 V is 42 ps with CON open and 49 ps with one INVx1 input on CON, which NLDM cannot express.
     - medium
     - Load the second output as ``signoff`` does, confirmed at one point, keep real side-output loads in path decks and list the error. Not built yet.
     - Pending (FAx1).
   * - 10
     - The budgets of the first plan put CI past 60 minutes on two cores.
     - high
     - The grid study runs with the full set and is committed, the fault build is one cell, OMP updates its QR factor, and budgets come from measured times.
     - ``.ci/run`` timed under ``taskset -c 0,1`` on every issue (README, Figures).
   * - 11
     - Least squares from 25 points with 76 terms is underdetermined and QR hits zero pivots.
     - medium
     - Least squares starts at twice the number of terms, BMF also runs below it, and each fold keeps at least 20 points. Not built yet.
     - Pending (device extraction).
   * - 12
     - FAx1 R at 0.70 V with default options: the transient operating point did not converge in 12 minutes, and nothing bounded the job.
     - medium
     - Every deck uses ``.option klu method=gear`` and a ``.nodeset`` from the logic state, iteration limits are counts, and a 10-minute watchdog per session turns a hang into a failure that names the cell, arc and point.
     - ``tests/simulate.test`` (the watchdog fires on a deck that cannot finish). FAx1 itself is not built yet.
   * - 13
     - A deck with no ``.temp`` runs at 27 C while every corner is 25 C.
     - high
     - Every deck sets ``.temp`` from the corner.
     - ``tests/simulate.test`` (the temperature read back from a run's log).
   * - 14
     - With the default ``abstol`` of 1e-12 A, drain currents near 1e-11 A are noise, and the fit scores 0.0156 decades against 0.0059 with tight tolerances.
     - high
     - The sweeps run with ``abstol=1e-16``, ``reltol=1e-6`` and ``gmin=1e-15``. Not built yet.
     - Pending (device extraction).
   * - 15
     - A value-only fit misses the 5 % gm/Id bound at 114 of 1,225 held-out points, and about 30 misses remain at Vgs of 0.03 V or less, where GIDL is 12 % of the drain current.
     - high
     - gm/Id rows join the least squares, and the choice of reference current is made by measured noise. Not built yet.
     - Pending (device extraction).
   * - R1
     - XNOR2xp5: a ``non_unate`` default arc holds the slower of A rising with B high and A falling with B low, so a path timed with it matches no real transition, and no side state reproduces the STA delay.
     - high
     - Write one default arc per sense, each holding entry by entry the slowest side state of that sense. Path decks choose side states only from those that give the path's edges (not built yet).
     - ``tests/arcs.test`` (XNOR2xp5 and FAx1 SN give one positive and one negative default).
   * - R2
     - If the Id gate is scored against the model's channel current, a fit that matches the channel current exactly still misses the drain current by 0.056 decades at Vgs 0.01 V and Vds 0.49 V, where GIDL is 12 % of it, and the gate passes.
     - high
     - The Id and gm/Id gates are always scored against the drain terminal current. If a channel form misses, a fitted leakage term that keeps the sign change on swapping is added. Not built yet.
     - Pending (device extraction).
   * - R3
     - Grids chosen per corner: if one supply gains a slew that another does not, the interpolated corner and the 0.60 V scaling check pair entries at different slews, or find no partner.
     - medium
     - Commit one index per cell, flavour and table, the union of the points needed at every direct supply, and characterise every direct supply on it. Not built yet.
     - Pending (grid study).
