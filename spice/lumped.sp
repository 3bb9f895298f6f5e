* half the loss is series metal resistance and half a parallel resistor, so q holds at 1.8 GHz
* cwinding sets the self-resonance, so sweeps to 20 GHz see it
.subckt fagel_coil a b l=1n q=20 srf=30g
lseries a m {l}
rseries m b {1.1309734e10*l/(2*q)}
rparallel a b {2*q*1.1309734e10*l}
cwinding a b {1/((6.2831853*srf)^2*l)}
.ends fagel_coil
