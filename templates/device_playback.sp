* Ervolt device playback @FLAVOUR@
* the device cards and temperature of the process
.include "@HEADER@"
.include "@FITS@"
* the sweeps' tolerances, but abstol: at 0 C the fitted currents reach 1e-12 A, where a dc
* sweep at abstol 1e-16 stops 1e-5 short of the fit's own value
.option abstol=1e-18 reltol=1e-6 gmin=1e-15

* the kit's single-fin devices beside the fitted ones, source and bulk grounded
vdn dn 0 0
vgn gn 0 0 ac 1
nn dn gn 0 0 @NMOS@ l=@LENGTH@ nfin=1
vdp dp 0 0
vgp gp 0 0 ac 1
np dp gp 0 0 @PMOS@ l=@LENGTH@ nfin=1
vdnf dnf 0 0
vgnf gnf 0 0 ac 1
xnf dnf gnf 0 0 @NFIT@
vdpf dpf 0 0
vgpf gpf 0 0 ac 1
xpf dpf gpf 0 0 @PFIT@

.control
set numdgt=15
set wr_vecnames
set wr_singlescale
@CONTROL@
.endc
.end
