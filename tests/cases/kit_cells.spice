* Stand-in for the kit's cell SPICE, with its port orders and placeholder devices.
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD pfet
XN0 Y A VSS VSS nfet
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XP0 n1 A VDD VDD pfet
XN0 n1 A VSS VSS nfet
XP1 X n1 VDD VDD pfet
XN1 X n1 VSS VSS nfet
.ends
* subcircuit calls
.subckt sg13g2_buf_2 X A VDD VSS
X0 n1 A VDD VSS sg13g2_inv_1
X1 X n1 VDD VSS sg13g2_inv_1
.ends
* continued ports
.subckt sg13g2_o21ai_1 Y A1 A2 B1
+ VDD VSS
MP0 Y B1 VDD VDD pfet
MP1 Y A1 n1 VDD pfet
MP2 n1 A2 VDD VDD pfet
MN0 Y B1 n2 VSS nfet
MN1 n2 A1 VSS VSS nfet
MN2 n2 A2 VSS VSS nfet
.ends
.subckt sg13g2_mux2_1 X A0 A1 S VDD VSS
XM0 X A0 VSS VSS nfet
XM1 X A1 VSS VSS nfet
XM2 X S VSS VSS nfet
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XM0 Q CLK VSS VSS nfet
XM1 Q D VSS VSS nfet
XM2 Q RESET_B VSS VSS nfet
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XM0 L_HI VSS VDD VDD pfet
.ends
.subckt sg13g2_tielo L_LO VDD VSS
XM0 L_LO VDD VSS VSS nfet
.ends
