* Ervolt arc deck @CELL@ @ARC@ input @EDGE@ @CORNER@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@

* The default charge tolerance of 1e-14 C exceeds what a cell's internal node
* holds (about 0.1 fC), so truncation error never shortened a step; at 1e-17 C
* it resolves an internal stage that switches inside a long output edge.
.option klu method=gear noinit chgtol=1e-17
.param vsup=@VDD@ ramp=@RAMP@ load=@LOAD@
.param tstart=@TSTART@

* supplies and side inputs
vdd VDD 0 {vsup}
vss VSS 0 0
@SIDES@

* active input: one straight ramp, 10 to 90 % in 0.8 of it, from the DC state before it
@INPUT@

x0 @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}
@LOADS@

* charge from the supply and the input since the ramp started, in fC. A capacitor
* integrates it by the circuit's own method, so it stays consistent with the
* charges stored in the cell at any step, where a trapezoid over i(vdd) does not.
bsupply 0 qsupply i={i(vdd)*u(time-tstart)}
csupply qsupply 0 1f
rsupply qsupply 0 1e15
binput 0 qinput i={i(vin)*u(time-tstart)}
cinput qinput 0 1f
rinput qinput 0 1e15
.nodeset @NODESET@

.control
@POINTS@
.endc
.end
