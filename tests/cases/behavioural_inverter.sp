* Behavioural inverter with a known input capacitance and supply leakage

.subckt behavioural_inverter VSS VDD A Y
* input load
cin A VSS 2f

* supply leakage of VDD squared over 1 Mohm
rleak VDD VSS 1meg

* smooth inverting drive through an output resistance
bdrive drive VSS v = v(VDD, VSS) * 0.5 * (1 - tanh(20 * (v(A, VSS) - v(VDD, VSS) / 2) / v(VDD, VSS)))
rout drive Y 1k
.ends behavioural_inverter
