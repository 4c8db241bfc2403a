* Ervolt device sweep @FLAVOUR@
.include "@MODELS@"
.temp @TEMP@
* currents near 1e-11 A in deep subthreshold are noise at the default abstol of 1e-12
.option abstol=1e-16 reltol=1e-6 gmin=1e-15

* single-fin devices, source and bulk grounded
vdn dn 0 0
vgn gn 0 0 ac 1
nn dn gn 0 0 @NMOS@ l=@LENGTH@ nfin=1
vdp dp 0 0
vgp gp 0 0 ac 1
np dp gp 0 0 @PMOS@ l=@LENGTH@ nfin=1

.control
set numdgt=15
set wr_vecnames
set wr_singlescale
@SAVE@
@SWEEPS@
.endc
.end
