* A two-input NAND stage into an inverter, written for the scaling cause tests:
* Y is a NAND of A and B, Z an inverter of Y, with parasitic resistors on Y and A.
.subckt STACK VSS VDD A B Y Z
N0 N_y1 N_a1 N_mid VSS nmos_rvt L=2e-08 nfin=2
N1 N_mid B VSS VSS nmos_rvt L=2e-08 nfin=2
N2 N_y2 N_a1 VDD VDD pmos_rvt L=2e-08 nfin=2
N3 N_y2 B VDD VDD pmos_rvt L=2e-08 nfin=2
N4 Z N_y3 VSS VSS nmos_rvt L=2e-08 nfin=2
N5 Z N_y3 VDD VDD pmos_rvt L=2e-08 nfin=2
r_1 Y N_y1 5.2
r_2 N_y1 N_y2 3.1
r_3 Y N_y3 7.7
r_4 A N_a1 4.3
c_1 N_y1 VSS 0.01f
.ends
