* Charge pump, behavioural
.subckt charge_pump late_p late_n early_p early_n pd_hold vctrl nbias vcml vdd vss
bsink vctrl vss i = 175u*(0.5 + 0.5*tanh((v(late_p) - v(late_n))/0.02))*(0.5 - 0.5*tanh((v(pd_hold) - 0.6)/0.05))
bsource vss vctrl i = 175u*(0.5 + 0.5*tanh((v(early_p) - v(early_n))/0.02))*(0.5 - 0.5*tanh((v(pd_hold) - 0.6)/0.05))
cint vctrl vss 1p
.ends charge_pump
