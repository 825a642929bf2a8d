* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK, RESET AND REGISTERED INPUTS
* Address, RD, WR and data reach the blocks through kit flip-flops on CLK, as from the scrambler.
VCLK clk_src 0 pulse(0 {vdd} {2*per} {tr} {tr} {per/2-tr} {per})
VRST rst_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
VRD rd_src 0 pwl(0 0 {2*per-per/2} {0*vdd} {2*per-per/2+tr} {1*vdd})
XFF_RD rd clk rd_src rst_n vbench 0 sg13g2_dfrbpq_1
VA0 a0_src 0 pwl(0 0 {3*per-per/2} {0*vdd} {3*per-per/2+tr} {1*vdd})
XFF_A0 a0 clk a0_src rst_n vbench 0 sg13g2_dfrbpq_1

XIN_WD wd 0 vbench 0 sg13g2_buf_1

* DECODER, TIMER, WRITE DRIVER AND COLUMN
XDECODER 0 0 0 a0 wen_w wen_r
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 row_decoder
XTIMER clk rst_n rd 0 rbl_rep wen_r wen_w pch_b sae vdd 0 timer
XREPLICA_LOAD1 rbl_rep 0 replica_load
XREPLICA_LOAD2 rbl_rep 0 replica_load
XREPLICA_LOAD3 rbl_rep 0 replica_load
XREPLICA_LOAD4 rbl_rep 0 replica_load
XWRITE wd wbl wblb vdd 0 write_driver
XCOL wbl wblb wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 pch_b sae rbl so vdd 0 column
XOUT so_load so 0 vbench 0 sg13g2_xor2_1

* OTHER 15 COLUMNS
.include benches/other_columns.spice
XOTHER_ROW0 wwl0 rwl0 vdd 0 other_columns_row
XOTHER_ROW1 wwl1 rwl1 vdd 0 other_columns_row
XOTHER_CONTROL sae pch_b vdd 0 other_columns_control
* SAE and PCH_B across the 15 other columns, whose lumped devices carry no wire. The drawn row
* decoder carries WEN_R and WEN_W.
XWIRE_SAE sae 0 cparasitic c=11.6f
XWIRE_PCH_B pch_b 0 cparasitic c=11.6f

* ROWS 16 TO 63
* Read ports of the unaccessed cells on 48 rows of RBL wire. The wire is taken from the drawn column,
* whose extracted RBL wire is 8.02 fF over 16 rows, so 0.50 fF a row and 24.1 fF for 48. A row whose
* address has an even number of ones stores stored_even, any other stored_odd. Scrambled, a
* constant 0 column stores the row's flip bit, the XNOR of the six row bits.
VQB_EVEN qb_even 0 {vdd*(1-stored_even)}
VQB_ODD qb_odd 0 {vdd*(1-stored_odd)}
XROW16 0 rbl qb_odd 0 read_port
XROW17 0 rbl qb_even 0 read_port
XROW18 0 rbl qb_even 0 read_port
XROW19 0 rbl qb_odd 0 read_port
XROW20 0 rbl qb_even 0 read_port
XROW21 0 rbl qb_odd 0 read_port
XROW22 0 rbl qb_odd 0 read_port
XROW23 0 rbl qb_even 0 read_port
XROW24 0 rbl qb_even 0 read_port
XROW25 0 rbl qb_odd 0 read_port
XROW26 0 rbl qb_odd 0 read_port
XROW27 0 rbl qb_even 0 read_port
XROW28 0 rbl qb_odd 0 read_port
XROW29 0 rbl qb_even 0 read_port
XROW30 0 rbl qb_even 0 read_port
XROW31 0 rbl qb_odd 0 read_port
XROW32 0 rbl qb_odd 0 read_port
XROW33 0 rbl qb_even 0 read_port
XROW34 0 rbl qb_even 0 read_port
XROW35 0 rbl qb_odd 0 read_port
XROW36 0 rbl qb_even 0 read_port
XROW37 0 rbl qb_odd 0 read_port
XROW38 0 rbl qb_odd 0 read_port
XROW39 0 rbl qb_even 0 read_port
XROW40 0 rbl qb_even 0 read_port
XROW41 0 rbl qb_odd 0 read_port
XROW42 0 rbl qb_odd 0 read_port
XROW43 0 rbl qb_even 0 read_port
XROW44 0 rbl qb_odd 0 read_port
XROW45 0 rbl qb_even 0 read_port
XROW46 0 rbl qb_even 0 read_port
XROW47 0 rbl qb_odd 0 read_port
XROW48 0 rbl qb_even 0 read_port
XROW49 0 rbl qb_odd 0 read_port
XROW50 0 rbl qb_odd 0 read_port
XROW51 0 rbl qb_even 0 read_port
XROW52 0 rbl qb_odd 0 read_port
XROW53 0 rbl qb_even 0 read_port
XROW54 0 rbl qb_even 0 read_port
XROW55 0 rbl qb_odd 0 read_port
XROW56 0 rbl qb_odd 0 read_port
XROW57 0 rbl qb_even 0 read_port
XROW58 0 rbl qb_even 0 read_port
XROW59 0 rbl qb_odd 0 read_port
XROW60 0 rbl qb_even 0 read_port
XROW61 0 rbl qb_odd 0 read_port
XROW62 0 rbl qb_odd 0 read_port
XROW63 0 rbl qb_even 0 read_port
XWIRE_ROWS rbl 0 cparasitic c=24.1f

* STORED PATTERN
* Row 0 stores 1 and row 1 stores 0, as the scrambled constant 0 column has them.
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0
.ic v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd}
.ic v(xcol.xb2.q)={vdd*stored_odd} v(xcol.xb2.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb3.q)={vdd*stored_even} v(xcol.xb3.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb4.q)={vdd*stored_odd} v(xcol.xb4.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb5.q)={vdd*stored_even} v(xcol.xb5.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb6.q)={vdd*stored_even} v(xcol.xb6.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb7.q)={vdd*stored_odd} v(xcol.xb7.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb8.q)={vdd*stored_odd} v(xcol.xb8.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb9.q)={vdd*stored_even} v(xcol.xb9.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb10.q)={vdd*stored_even} v(xcol.xb10.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb11.q)={vdd*stored_odd} v(xcol.xb11.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb12.q)={vdd*stored_even} v(xcol.xb12.qb)={vdd*(1-stored_even)}
.ic v(xcol.xb13.q)={vdd*stored_odd} v(xcol.xb13.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb14.q)={vdd*stored_odd} v(xcol.xb14.qb)={vdd*(1-stored_odd)}
.ic v(xcol.xb15.q)={vdd*stored_even} v(xcol.xb15.qb)={vdd*(1-stored_even)}

* TRIP-POINT PROBE
* Open (1 Tohm, under 1 pA) during the reads; set to 1 ohm for the DC sweep of RBL that finds
* this sample's own trip point.
RFORCE rbl force {rforce}
VFORCE force 0 {vdd}

.save v(rbl) v(sae) v(rwl0) v(rwl1) v(xcol.xsense.sense)
