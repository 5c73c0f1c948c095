* Clock monitor, behavioural
.subckt clk_monitor ck rx_p rx_n clock_lost nbias vcml vdd vss
bzero clock_lost vss v = 0
.ends clk_monitor
