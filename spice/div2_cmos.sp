* CMOS divide-by-2
.subckt div2_cmos ck rst_n clk_ctrl vdd vss

* toggle flip-flop
xflop q q_bar ck q_bar rst_n vdd vss sg13g2_dfrbp_1

* output buffer
xdrive clk_ctrl q vdd vss sg13g2_buf_2 ; 50 fF controller clock net

* wire
cwire clk_ctrl vss 5f
.ends div2_cmos
