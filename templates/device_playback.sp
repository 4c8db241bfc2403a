* Ervolt device playback @FLAVOUR@
.include "@MODELS@"
.include "@FITS@"
.temp @TEMP@
* the sweeps' tolerances
.option abstol=1e-16 reltol=1e-6 gmin=1e-15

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
