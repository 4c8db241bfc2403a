* Ervolt device playback @FLAVOUR@
* the device cards and temperature of the process
.include "@HEADER@"
.include "@FITS@"
* the sweeps' tolerances, but abstol: at 0 C the fitted currents reach 1e-12 A, where a dc
* sweep at abstol 1e-16 stops 1e-5 short of the fit's own value
.option abstol=1e-18 reltol=1e-6 gmin=1e-15

* single-fin devices, source and bulk grounded
@DEVICES@

.control
set numdgt=15
set wr_vecnames
set wr_singlescale
@CONTROL@
.endc
.end
