* 16-row column timing: read and write windows closed by the timer and its replica
.include benches/clock.spice
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vsupply={vdd}
.csparam t_idle={2*per-per/50}
.csparam t_after_write0={3*per-per/50}
.csparam t_after_write1={4*per-per/50}
.csparam t_after_read0={5*per-per/50}
.csparam t_after_read1={6*per-per/50}
.csparam t_end={5.9*per}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK, RESET AND REGISTERED INPUTS
* Address, RD, WR and data reach the blocks through kit flip-flops and their output buffers, as in
* the routed scrambler, while the timer takes CLK directly. The whole routed scrambler took 4.6
* times the CPU time here, so only its clock path is copied: the root clkbuf_0_CLK and the leaves
* clkbuf_2_0 to clkbuf_2_3 of build/scrambler.spice, all sg13g2_buf_4. Each clock net carries its
* wire capacitance from the flow's SPEF, and the clock pins of the other 19 registers (2.77 fF in
* the typical Liberty) and the tree's dummy load inverter are capacitors. RD and WR sit on leaf 1,
* A0 and the data on leaf 2. These figures must follow the flow when it changes.
VCLK clk_src 0 pulse(0 {vdd} {2*per} {tr} {tr} {per/2-tr} {per})
VRST rst_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
XWIRE_CLK clk 0 cparasitic c=8.22f
XTREE_ROOT clk_root clk vdd 0 sg13g2_buf_4
XWIRE_CLK_ROOT clk_root 0 cparasitic c=10.02f
XTREE_LEAF0 clk_leaf0 clk_root vdd 0 sg13g2_buf_4
XWIRE_CLK_LEAF0 clk_leaf0 0 cparasitic c={8.02e-15 + 6*2.77e-15}
XTREE_LEAF1 clk_leaf1 clk_root vdd 0 sg13g2_buf_4
XWIRE_CLK_LEAF1 clk_leaf1 0 cparasitic c={5.45e-15 + 4*2.77e-15}
XTREE_LEAF2 clk_leaf2 clk_root vdd 0 sg13g2_buf_4
XWIRE_CLK_LEAF2 clk_leaf2 0 cparasitic c={5.10e-15 + 4*2.77e-15}
XTREE_LEAF3 clk_leaf3 clk_root vdd 0 sg13g2_buf_4
XWIRE_CLK_LEAF3 clk_leaf3 0 cparasitic c={8.53e-15 + 5*2.77e-15 + 2.87e-15}
VWR wr_src 0 pwl(0 0 {2*per-per/2} {0*vdd} {2*per-per/2+tr} {1*vdd} {4*per-per/2} {1*vdd} {4*per-per/2+tr} {0*vdd})
XFF_WR wr_q clk_leaf1 wr_src rst_n vdd 0 sg13g2_dfrbpq_1
XOUT_WR wr wr_q vdd 0 sg13g2_buf_1
VRD rd_src 0 pwl(0 0 {4*per-per/2} {0*vdd} {4*per-per/2+tr} {1*vdd})
XFF_RD rd_q clk_leaf1 rd_src rst_n vdd 0 sg13g2_dfrbpq_1
XOUT_RD rd rd_q vdd 0 sg13g2_buf_1
VA0 a0_src 0 pwl(0 0 {3*per-per/2} {0*vdd} {3*per-per/2+tr} {1*vdd} {4*per-per/2} {1*vdd} {4*per-per/2+tr} {0*vdd} {5*per-per/2} {0*vdd} {5*per-per/2+tr} {1*vdd})
XFF_A0 a0_q clk_leaf2 a0_src rst_n vdd 0 sg13g2_dfrbpq_1
XOUT_A0 a0 a0_q vdd 0 sg13g2_buf_1
VWD wd_src 0 pwl(0 0 {3*per-per/2} {0*vdd} {3*per-per/2+tr} {1*vdd})
XFF_WD wd_q clk_leaf2 wd_src rst_n vdd 0 sg13g2_dfrbpq_1
XOUT_WD wd wd_q vdd 0 sg13g2_buf_1


* DECODER, TIMER, WRITE DRIVER AND COLUMN
XDECODER 0 0 0 a0 wen_w wen_r
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 row_decoder
XTIMER clk rst_n rd wr rbl_rep wen_r wen_w pch_b sae vdd 0 timer
XREPLICA_LOAD rbl_rep 0 replica_load
XWRITE wd wbl wblb vdd 0 write_driver
XCOL wbl wblb wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 pch_b sae rbl so vdd 0 column
XOUT so_load so 0 vbench 0 sg13g2_xor2_1

* OTHER 15 COLUMNS
.include benches/other_columns.spice

XOTHER_ROW0 wwl0 rwl0 vdd 0 other_columns_row
XOTHER_ROW1 wwl1 rwl1 vdd 0 other_columns_row
XOTHER_CONTROL sae pch_b vdd 0 other_columns_control
* wires that SAE, PCH_B and WEN cross in the macro
XWIRE_SAE sae 0 cparasitic c=11.6f
XWIRE_PCH_B pch_b 0 cparasitic c=11.6f
XWIRE_WEN_R wen_r 0 cparasitic c=7.2f
XWIRE_WEN_W wen_w 0 cparasitic c=7.2f

* STORED PATTERN
* Each write overturns the opposite value: row 0 starts at 1 and gets 0, row 1 starts at 0 and gets 1.
* Rows 2 to 15 hold 1, so no read port of theirs helps the stored 0 pull RBL down. A cell left
* without a starting value sits at its metastable point after the operating point.
.ic v(xcol.xb0.q)={vdd} v(xcol.xb0.qb)=0
.ic v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd}
.ic v(xcol.xb2.q)={vdd} v(xcol.xb2.qb)=0
.ic v(xcol.xb3.q)={vdd} v(xcol.xb3.qb)=0
.ic v(xcol.xb4.q)={vdd} v(xcol.xb4.qb)=0
.ic v(xcol.xb5.q)={vdd} v(xcol.xb5.qb)=0
.ic v(xcol.xb6.q)={vdd} v(xcol.xb6.qb)=0
.ic v(xcol.xb7.q)={vdd} v(xcol.xb7.qb)=0
.ic v(xcol.xb8.q)={vdd} v(xcol.xb8.qb)=0
.ic v(xcol.xb9.q)={vdd} v(xcol.xb9.qb)=0
.ic v(xcol.xb10.q)={vdd} v(xcol.xb10.qb)=0
.ic v(xcol.xb11.q)={vdd} v(xcol.xb11.qb)=0
.ic v(xcol.xb12.q)={vdd} v(xcol.xb12.qb)=0
.ic v(xcol.xb13.q)={vdd} v(xcol.xb13.qb)=0
.ic v(xcol.xb14.q)={vdd} v(xcol.xb14.qb)=0
.ic v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

.save v(so) v(sae) v(wwl0) v(wwl1) v(rwl0) v(rwl1) v(wen_w) v(wen_r) v(wbl) v(rbl_rep)
+ v(xtimer.clk_delayed) v(xtimer.access) v(xdecoder.pre_low0) v(xdecoder.pre_low1)
+ v(xcol.xb0.q) v(xcol.xb0.qb) v(xcol.xb1.q) v(xcol.xb1.qb)
* Steps are capped at 0.5 ns, or a 100th of the period where that is shorter. With mismatch, steps
* of 1 ns across the replica's trip at 0.75 V left Newton unable to converge in one sample in a
* few hundred.
.tran {tr} {6*per} 0 {min(per/100, 0.5n)}

.control
set num_threads=1
run
* replica bitline just before each clock edge
meas tran rep_idle find v(rbl_rep) at=$&t_idle
meas tran rep_write0 find v(rbl_rep) at=$&t_after_write0
meas tran rep_write1 find v(rbl_rep) at=$&t_after_write1
meas tran rep_read0 find v(rbl_rep) at=$&t_after_read0
meas tran rep_read1 find v(rbl_rep) at=$&t_after_read1
* write of 0 over 1 in row 0, then 1 over 0 in row 1
meas tran wwl0_fall when v(wwl0)=$&vhalf fall=1
meas tran q0_fall when v(xcol.xb0.q)=$&vhalf fall=1
meas tran qb0_rise when v(xcol.xb0.qb)=$&vhalf rise=1
meas tran wwl1_fall when v(wwl1)=$&vhalf fall=1
meas tran q1_rise when v(xcol.xb1.q)=$&vhalf rise=1
meas tran qb1_fall when v(xcol.xb1.qb)=$&vhalf fall=1
* read of the stored 0 in row 0: SO must be settled low before SAE falls
meas tran so_low when v(so)=$&vlow fall=1
meas tran sae_close when v(sae)=$&vhalf fall=2
meas tran q0_end find v(xcol.xb0.q) at=$&t_end
meas tran q1_end find v(xcol.xb1.q) at=$&t_end

* start: address, data and RD or WR settled before the word line opens
meas tran access_set when v(xtimer.access)=$&vhalf rise=1
meas tran clock_delayed when v(xtimer.clk_delayed)=$&vhalf rise=1
meas tran address_row1 when v(xdecoder.pre_low1)=$&vhalf rise=1
meas tran write_row1 when v(wen_w)=$&vhalf rise=2
meas tran data_row1 when v(wbl)=$&vhalf rise=1
meas tran wwl1_rise when v(wwl1)=$&vhalf rise=1
meas tran address_row0 when v(xdecoder.pre_low0)=$&vhalf rise=1
meas tran read_row0 when v(wen_r)=$&vhalf rise=1
meas tran address_row1_again when v(xdecoder.pre_low1)=$&vhalf rise=2
meas tran read_row1 when v(wen_r)=$&vhalf rise=2
meas tran wwl0_rise when v(wwl0)=$&vhalf rise=1
meas tran rwl0_rise when v(rwl0)=$&vhalf rise=1

let read_slack_ns = 1e9*(sae_close - so_low)
let read_window_log = ln((sae_close - rwl0_rise)/(so_low - rwl0_rise))
let slack0 = wwl0_fall - (q0_fall + qb0_rise + abs(q0_fall - qb0_rise))/2
let slack1 = wwl1_fall - (q1_rise + qb1_fall + abs(q1_rise - qb1_fall))/2
let write_slack_ns = 1e9*(slack0 + slack1 - abs(slack0 - slack1))/2
let window0 = ln((wwl0_fall - wwl0_rise)/((q0_fall + qb0_rise + abs(q0_fall - qb0_rise))/2 - wwl0_rise))
let window1 = ln((wwl1_fall - wwl1_rise)/((q1_rise + qb1_fall + abs(q1_rise - qb1_fall))/2 - wwl1_rise))
let write_window_log = (window0 + window1 - abs(window0 - window1))/2
let write_held = (q0_end lt 0.1*vsupply) * (q1_end gt 0.9*vsupply)
let start1 = clock_delayed - access_set
let start2 = write_row1 - address_row1
let start3 = wwl1_rise - data_row1
let start4 = read_row0 - address_row0
let start5 = read_row1 - address_row1_again
let start12 = (start1 + start2 - abs(start1 - start2))/2
let start34 = (start3 + start4 - abs(start3 - start4))/2
let start1234 = (start12 + start34 - abs(start12 - start34))/2
let start_slack_ns = 1e9*(start1234 + start5 - abs(start1234 - start5))/2
compose replica_levels values $&rep_idle $&rep_write0 $&rep_write1 $&rep_read0 $&rep_read1
let replica_idle_droop_mv = 1000*(vsupply - vecmin(replica_levels))
print read_slack_ns read_window_log write_slack_ns write_window_log write_held
print start_slack_ns replica_idle_droop_mv
quit
.endc
.end
