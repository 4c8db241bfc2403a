* Ervolt drive currents of the @FLAVOUR@ flavour's single-fin devices
.include "@MODELS@"
.temp @TEMP@
* the sweeps' tolerances
.option abstol=1e-16 reltol=1e-6 gmin=1e-15

* source and bulk grounded; each bias is set by alter before its operating point
vdn dn 0 0
vgn gn 0 0
nn dn gn 0 0 @NMOS@ l=@LENGTH@ nfin=1
vdp dp 0 0
vgp gp 0 0
np dp gp 0 0 @PMOS@ l=@LENGTH@ nfin=1

.control
set numdgt=15
@CONTROL@
.endc
.end
