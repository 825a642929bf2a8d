* Stand-in for a routed scrambler: a root and two leaves, two registers behind output buffers, one
* driving its port directly, one other register and a dummy load on the leaves
.subckt top CLK RST_N A1 A0 a_q1 a_q0 wr VDD VSS
Xclkbuf_0_CLK clknet_0_CLK CLK VDD VSS sg13g2_buf_4
Xclkbuf_1_0__f_CLK clknet_1_0__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_4
Xclkbuf_1_1__f_CLK clknet_1_1__leaf_CLK clknet_0_CLK VDD VSS sg13g2_buf_4
Xclkload0 unconnected_0 clknet_1_1__leaf_CLK VDD VSS sg13g2_inv_1
Xa_q_0__DFF_PN0 net1 clknet_1_0__leaf_CLK A0 net9 VDD VSS sg13g2_dfrbpq_1
Xa_q_1__DFF_PN0 net2 clknet_1_1__leaf_CLK A1 net9 VDD VSS sg13g2_dfrbpq_1
Xwr__DFF_PN0 wr clknet_1_1__leaf_CLK n001
+ net9 VDD VSS sg13g2_dfrbpq_1
Xflip__DFF_PN0 net3 clknet_1_0__leaf_CLK net2 net9 VDD VSS sg13g2_dfrbpq_1
Xn001 n001 net1 net3 VDD VSS sg13g2_nand2_1
Xoutput1 a_q0 net1 VDD VSS sg13g2_buf_1
Xoutput2 a_q1 net2 VDD VSS sg13g2_buf_1
Xinput9 net9 RST_N VDD VSS sg13g2_buf_1
XWIRE_CLK CLK VSS cparasitic c=2f
XWIRE_clknet_0_CLK clknet_0_CLK VSS cparasitic c=10.5f
XWIRE_clknet_1_0__leaf_CLK clknet_1_0__leaf_CLK VSS cparasitic c=4f
XWIRE_clknet_1_1__leaf_CLK clknet_1_1__leaf_CLK VSS cparasitic c=5f
XWIRE_net1 net1 VSS cparasitic c=0.5f
XWIRE_net2 net2 VSS cparasitic c=0.6f
XWIRE_net9 net9 VSS cparasitic c=3f
XWIRE_a_q0 a_q0 VSS cparasitic c=1.5f
XWIRE_a_q1 a_q1 VSS cparasitic c=1.7f
XWIRE_wr wr VSS cparasitic c=2.5f
.ends top
