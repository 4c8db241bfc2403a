* A netlist with no device, for the scaling cause tests.
.subckt EMPTY VSS VDD A Y
r_1 A Y 1
.ends
