* CML to CMOS converter, behavioural
.subckt cml2cmos in_p in_n out nbias vcml vdd vss
bout out vss v = v(vdd)*(0.5 + 0.5*tanh((v(in_p) - v(in_n))/0.02))
.ends cml2cmos
