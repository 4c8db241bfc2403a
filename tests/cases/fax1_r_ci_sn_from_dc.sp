* FAx1 R, CI falling from its DC state with A and B high, SN rising into 1.44 fF
.include "@MODELS@"
.include "@NETLIST@"
.temp 25
.option klu method=gear

vdd VDD 0 0.7
vss VSS 0 0
va A 0 0.7
vb B 0 0.7

* 80 ps from 90 % to 10 % is a full swing in 100 ps
vci CI 0 pwl(0 0.7 20p 0.7 120p 0)

x0 @PORTS@ FAx1_ASAP7_75t_R
csn SN 0 1.44f
ccon CON 0 1.44f

.control
tran 0.02p 400p 0 0.02p
meas tran input when v(ci)=0.35 fall=1
meas tran output when v(sn)=0.35 rise=1
let delay = output - input
echo delay = $&delay
.endc
.end
