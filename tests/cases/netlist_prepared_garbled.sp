* GARBLEDx1_ASAP7_75t_R prepared netlist whose second device has lost its nfin
.subckt GARBLEDx1_ASAP7_75t_R VSS VDD A Y
N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
N1 Y A VDD VDD pmos_rvt L=2e-08
.ends
