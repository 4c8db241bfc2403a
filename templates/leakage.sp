* Ervolt leakage deck @CELL@ @CORNER@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
* resolve supply currents of a few pA
.option klu abstol=1e-15 noinit
.param vsup=@VDD@

vdd VDD 0 {vsup}
vss VSS 0 0
@INPUTS@

x0 @PORTS@ @CELL@

.control
@STATES@
.endc
.end
