* Stand-in for the kit's CDL, whose pin order write_cdl follows
.SUBCKT sg13g2_buf_4 A X VDD VSS
MN0 X A VSS VSS sg13_lv_nmos W=1u L=0.13u
MP0 X A VDD VDD sg13_lv_pmos W=1u L=0.13u
.ENDS
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
MN0 Q D VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS
.SUBCKT sg13g2_xor2_1 X A B VDD VSS
MN0 X A VSS VSS sg13_lv_nmos W=1u L=0.13u
.ENDS
