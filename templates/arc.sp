* Ervolt arc deck @CELL@ @ARC@ @CORNER@
.include "@MODELS@"
.include "@NETLIST@"
.temp @TEMP@
.option klu method=gear noinit
.param vsup=@VDD@ ramp=@RAMP@ window=@WINDOW@ load=@LOAD@
.param tstart=@TSTART@

* supplies and side inputs
vdd VDD 0 {vsup}
vss VSS 0 0
@SIDES@

* active input: a straight ramp out and back, 10 to 90 % in 0.8 of each ramp
vin @PIN@ 0 pwl(0 @V0@ {tstart} @V0@ {tstart+ramp} @V1@ {tstart+window} @V1@ {tstart+window+ramp} @V0@)

x0 @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}
@LOADS@
.nodeset @NODESET@

.control
@POINTS@
.endc
.end
