* Stand-in for the kit's cell SPICE, with a buffer whose pins come in another order than its CDL
.subckt sg13g2_buf_4 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP0 X A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B
+ VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=1u l=0.13u
XN1 Q CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sg13g2_xor2_1 X A B VDD VSS
XI0 X A VDD VSS sg13g2_buf_4
XI1 X B VDD VSS sg13g2_buf_4
.ends
