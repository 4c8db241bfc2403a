* Ervolt device swap @FLAVOUR@
.include "@MODELS@"
.include "@FITS@"
.temp @TEMP@
* the sweeps' tolerances
.option abstol=1e-16 reltol=1e-6 gmin=1e-15

* each device forward (drain held high) and swapped (source held high), bulk at 0 V
@DEVICES@

.control
set numdgt=15
op
@PRINTS@
.endc
.end
