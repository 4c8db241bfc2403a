* Cells in the kit netlist format for the netlist preparation tests
* GOODx1 is well formed, FLOORx1 is well formed with resistors around the 1 ohm
* floor, and each other cell breaks one rule.
* NOENDSx1 and OPENx1 leave their subcircuits open, so they come last.

.subckt PM_GOODx1_ASAP7_75t_R%A vss 5 2 3
c1 1 vss 0.5f $X=0.01 $Y=0.02
c2 3 vss 2e-16
r1 5 1 10 $w=1e-08 $l=2e-08 $layer=M1 $thickness=3.6e-08 $X=0.01
+ $Y=0.02 $X2=0.01 $Y2=0.03
r2 1 2 20
r3 1 3 30
.ends

.subckt PM_GOODx1_ASAP7_75t_R%Y vss 4 2 3
c1 2 vss 0.25f
r1 4 1 5
r2 1 2 6
r3 1 3 7
.ends

.subckt GOODx1_ASAP7_75t_R VSS VDD A Y
*
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08
+ nfin=2 $X=0.071 $Y=0.162
x_PM_GOODx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_GOODx1_ASAP7_75t_R%A
x_PM_GOODx1_ASAP7_75t_R%Y VSS Y N_M0_d N_M1_d
+ pm_goodx1_asap7_75t_r%y
cc_1 N_M0_d N_M0_g 0.1f $X=0.1 $Y=0.2
.ends

.subckt MISSINGPMx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_MISSINGPMx1_ASAP7_75t_R%A vss A N_A_1 PM_MISSINGPMx1_ASAP7_75t_R%A
.ends

.subckt PORTCOUNTx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_PORTCOUNTx1_ASAP7_75t_R%A vss A N_M0_g PM_GOODx1_ASAP7_75t_R%A
.ends

.subckt NOMODELx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
.ends

.subckt NONFINx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08
.ends

.subckt BADMODELx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD nokit_pfet L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt PM_FLOORx1_ASAP7_75t_R%A vss 6 2
c1 1 vss 0.999
c2 4 vss 1e-5
r1 6 1 1e-5 $w=1e-08 $l=2e-08 $layer=M1 $thickness=3.6e-08
r2 1 4 0.999
r3 4 5 1
r4 5 2 1.001
.ends

.subckt FLOORx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_FLOORx1_ASAP7_75t_R%A vss A N_M0_g PM_FLOORx1_ASAP7_75t_R%A
R1 N_M0_g N_1 1e-5
r2 N_1 N_2 999m
r3 N_2 N_3 1000m
r4 N_3 N_M1_g 1.001
cc_1 Y N_M0_g 0.999
.ends

.subckt NOENDSx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3

.subckt OPENx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
