* 16-row column timing: read and write windows closed by the timer and its replica
.include benches/clock.spice
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vsupply={vdd}
.csparam t_edge2={2*per}
.csparam t_edge3={3*per}
.csparam t_edge4={4*per}
.csparam t_edge5={5*per}
.csparam t_edge6={6*per}
.csparam t_edge7={7*per}
.csparam t_idle={2*per-per/50}
.csparam t_after_read15={3*per-per/50}
.csparam t_after_write0={4*per-per/50}
.csparam t_after_write1={5*per-per/50}
.csparam t_after_read0={6*per-per/50}
.csparam t_after_read1={7*per-per/50}
.csparam t_after_write0_again={8*per-per/50}
.csparam t_end={7.9*per}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK, RESET AND REGISTERED INPUTS
* Address, RD, WR and data reach the blocks through the routed scrambler's own registers and output
* buffers, clocked through its tree, while the timer takes CLK directly. make logic cuts that path
* out of build/scrambler.spice with each net's extracted capacitance, since the whole scrambler
* made this deck 4.6 times slower.
.include build/clock_path.spice
VCLK clk_src 0 pulse(0 {vdd} {2*per} {tr} {tr} {per/2-tr} {per})
VRST rst_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
XREGISTERS clk rst_n a3_src a2_src a1_src a0_src rd_src wr_src wd_src a3 a2 a1 a0 rd wr wd vdd 0 clock_path

* ACCESSES
* Read row 15 out of reset, write 0 over 1 in row 0, write 1 over 0 in row 1, read row 0, read row 1
* and write 0 into row 0 again. The first two accesses turn all four address bits up and then down.
* Each A0 fall leaves row 1 by the longer deselect path (lo_n, lo_buf and a NAND pull-up), the last
* one into a write that would overwrite row 1 if its word line opened again.
VA3 a3_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0)
VA2 a2_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0)
VA1 a1_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0)
VA0 a0_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0
+ {3.5*per} 0 {3.5*per+tr} {vdd} {4.5*per} {vdd} {4.5*per+tr} 0
+ {5.5*per} 0 {5.5*per+tr} {vdd} {6.5*per} {vdd} {6.5*per+tr} 0)
VRD rd_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0
+ {4.5*per} 0 {4.5*per+tr} {vdd} {6.5*per} {vdd} {6.5*per+tr} 0)
VWR wr_src 0 pwl(0 0 {2.5*per} 0 {2.5*per+tr} {vdd} {4.5*per} {vdd} {4.5*per+tr} 0
+ {6.5*per} 0 {6.5*per+tr} {vdd})
VWD wd_src 0 pwl(0 0 {3.5*per} 0 {3.5*per+tr} {vdd} {6.5*per} {vdd} {6.5*per+tr} 0)

* DECODER, TIMER, WRITE DRIVER AND COLUMN
XDECODER a3 a2 a1 a0 wen_w wen_r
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
XOTHER_ROW15 wwl15 rwl15 vdd 0 other_columns_row
XOTHER_CONTROL sae pch_b vdd 0 other_columns_control
* SAE and PCH_B across the 15 other columns, whose lumped devices carry no wire. The drawn row
* decoder carries WEN_R and WEN_W.
XWIRE_SAE sae 0 cparasitic c=11.6f
XWIRE_PCH_B pch_b 0 cparasitic c=11.6f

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

.save v(so) v(sae) v(wen_w) v(wen_r) v(wbl) v(rbl_rep) v(rd) v(wr)
+ v(wwl0) v(wwl1) v(wwl15) v(rwl0) v(rwl1) v(rwl15) v(xtimer.clk_delayed) v(xtimer.access)
+ v(xdecoder.pre_low0) v(xdecoder.pre_low1) v(xdecoder.pre_low3) v(xdecoder.pre_high0) v(xdecoder.pre_high3)
+ v(xcol.xb0.q) v(xcol.xb0.qb) v(xcol.xb1.q) v(xcol.xb1.qb)
* Steps are capped at 0.5 ns, or a 100th of the period where that is shorter. With mismatch, steps
* of 1 ns across the replica's trip at 0.75 V left Newton unable to converge in one sample in a
* few hundred.
.tran {tr} {8*per} 0 {min(per/100, 0.5n)}

.control
set num_threads=1
run
* replica bitline just before each clock edge
meas tran rep_idle find v(rbl_rep) at=$&t_idle
meas tran rep_read15 find v(rbl_rep) at=$&t_after_read15
meas tran rep_write0 find v(rbl_rep) at=$&t_after_write0
meas tran rep_write1 find v(rbl_rep) at=$&t_after_write1
meas tran rep_read0 find v(rbl_rep) at=$&t_after_read0
meas tran rep_read1 find v(rbl_rep) at=$&t_after_read1
meas tran rep_write0_again find v(rbl_rep) at=$&t_after_write0_again
* write of 0 over 1 in row 0, then 1 over 0 in row 1
meas tran wwl0_rise when v(wwl0)=$&vhalf rise=1 from=$&t_edge3
meas tran wwl0_fall when v(wwl0)=$&vhalf fall=1 from=$&t_edge3
meas tran q0_fall when v(xcol.xb0.q)=$&vhalf fall=1 from=$&t_edge3
meas tran qb0_rise when v(xcol.xb0.qb)=$&vhalf rise=1 from=$&t_edge3
meas tran wwl1_rise when v(wwl1)=$&vhalf rise=1 from=$&t_edge4
meas tran wwl1_fall when v(wwl1)=$&vhalf fall=1 from=$&t_edge4
meas tran q1_rise when v(xcol.xb1.q)=$&vhalf rise=1 from=$&t_edge4
meas tran qb1_fall when v(xcol.xb1.qb)=$&vhalf fall=1 from=$&t_edge4
* read of the stored 0 in row 0: SO must be settled low before SAE falls
meas tran rwl0_rise when v(rwl0)=$&vhalf rise=1 from=$&t_edge5
meas tran so_low when v(so)=$&vlow fall=1 from=$&t_edge5
meas tran sae_close when v(sae)=$&vhalf fall=1 from=$&t_edge5
* both written cells after the last write, which a row 1 word line reopened would have disturbed
meas tran q0_end find v(xcol.xb0.q) at=$&t_end
meas tran q1_end find v(xcol.xb1.q) at=$&t_end

* START
* At each edge RD and WR settle before the delayed clock, the new row's predecoded lines before its
* enable, and new data before the write word line. The row left must also be closed before the new
* word line is half open: its deselected predecoded line and both its word lines below a tenth of
* VDD. Each word line sum below is held high up to the edge, so its last fall in the window is
* either the edge or a word line closing after it.
let old_row0_e2 = v(wwl0) + v(rwl0) + vsupply*(time lt t_edge2)
let old_row15_e3 = v(wwl15) + v(rwl15) + vsupply*(time lt t_edge3)
let old_row0_e4 = v(wwl0) + v(rwl0) + vsupply*(time lt t_edge4)
let old_row1_e5 = v(wwl1) + v(rwl1) + vsupply*(time lt t_edge5)
let old_row0_e6 = v(wwl0) + v(rwl0) + vsupply*(time lt t_edge6)
let old_row1_e7 = v(wwl1) + v(rwl1) + vsupply*(time lt t_edge7)

* read row 15 out of reset, all address bits rising
meas tran access_e2 when v(xtimer.access)=$&vhalf rise=1 from=$&t_edge2
meas tran delayed_e2 when v(xtimer.clk_delayed)=$&vhalf rise=1 from=$&t_edge2
meas tran low_e2 when v(xdecoder.pre_low3)=$&vhalf rise=1 from=$&t_edge2
meas tran high_e2 when v(xdecoder.pre_high3)=$&vhalf rise=1 from=$&t_edge2
meas tran enable_e2 when v(wen_r)=$&vhalf rise=1 from=$&t_edge2
meas tran open_e2 when v(rwl15)=$&vhalf rise=1 from=$&t_edge2
meas tran closed_e2 when old_row0_e2=$&vlow fall=last from=$&t_idle to=$&t_after_read15
meas tran line_e2 when v(xdecoder.pre_low0)=$&vlow fall=1 from=$&t_edge2
meas tran line_high_e2 when v(xdecoder.pre_high0)=$&vlow fall=1 from=$&t_edge2
* write row 0 after reading row 15, all address bits falling
meas tran rd_e3 when v(rd)=$&vhalf fall=1 from=$&t_edge3
meas tran wr_e3 when v(wr)=$&vhalf rise=1 from=$&t_edge3
meas tran delayed_e3 when v(xtimer.clk_delayed)=$&vhalf rise=1 from=$&t_edge3
meas tran low_e3 when v(xdecoder.pre_low0)=$&vhalf rise=1 from=$&t_edge3
meas tran high_e3 when v(xdecoder.pre_high0)=$&vhalf rise=1 from=$&t_edge3
meas tran enable_e3 when v(wen_w)=$&vhalf rise=1 from=$&t_edge3
meas tran closed_e3 when old_row15_e3=$&vlow fall=last from=$&t_after_read15 to=$&t_after_write0
meas tran line_e3 when v(xdecoder.pre_low3)=$&vlow fall=1 from=$&t_edge3
meas tran line_high_e3 when v(xdecoder.pre_high3)=$&vlow fall=1 from=$&t_edge3
* write row 1 after writing row 0, A0 rising
meas tran low_e4 when v(xdecoder.pre_low1)=$&vhalf rise=1 from=$&t_edge4
meas tran enable_e4 when v(wen_w)=$&vhalf rise=1 from=$&t_edge4
meas tran data_e4 when v(wbl)=$&vhalf rise=1 from=$&t_edge4
meas tran closed_e4 when old_row0_e4=$&vlow fall=last from=$&t_after_write0 to=$&t_after_write1
meas tran line_e4 when v(xdecoder.pre_low0)=$&vlow fall=1 from=$&t_edge4
* read row 0 after writing row 1, A0 falling
meas tran wr_e5 when v(wr)=$&vhalf fall=1 from=$&t_edge5
meas tran rd_e5 when v(rd)=$&vhalf rise=1 from=$&t_edge5
meas tran delayed_e5 when v(xtimer.clk_delayed)=$&vhalf rise=1 from=$&t_edge5
meas tran low_e5 when v(xdecoder.pre_low0)=$&vhalf rise=1 from=$&t_edge5
meas tran enable_e5 when v(wen_r)=$&vhalf rise=1 from=$&t_edge5
meas tran closed_e5 when old_row1_e5=$&vlow fall=last from=$&t_after_write1 to=$&t_after_read0
meas tran line_e5 when v(xdecoder.pre_low1)=$&vlow fall=1 from=$&t_edge5
* read row 1 after reading row 0, A0 rising
meas tran low_e6 when v(xdecoder.pre_low1)=$&vhalf rise=1 from=$&t_edge6
meas tran enable_e6 when v(wen_r)=$&vhalf rise=1 from=$&t_edge6
meas tran open_e6 when v(rwl1)=$&vhalf rise=1 from=$&t_edge6
meas tran closed_e6 when old_row0_e6=$&vlow fall=last from=$&t_after_read0 to=$&t_after_read1
meas tran line_e6 when v(xdecoder.pre_low0)=$&vlow fall=1 from=$&t_edge6
* write row 0 after reading row 1, A0 falling
meas tran rd_e7 when v(rd)=$&vhalf fall=1 from=$&t_edge7
meas tran wr_e7 when v(wr)=$&vhalf rise=1 from=$&t_edge7
meas tran delayed_e7 when v(xtimer.clk_delayed)=$&vhalf rise=1 from=$&t_edge7
meas tran low_e7 when v(xdecoder.pre_low0)=$&vhalf rise=1 from=$&t_edge7
meas tran enable_e7 when v(wen_w)=$&vhalf rise=1 from=$&t_edge7
meas tran data_e7 when v(wbl)=$&vhalf fall=1 from=$&t_edge7
meas tran open_e7 when v(wwl0)=$&vhalf rise=1 from=$&t_edge7
meas tran closed_e7 when old_row1_e7=$&vlow fall=last from=$&t_after_read1 to=$&t_after_write0_again
meas tran line_e7 when v(xdecoder.pre_low1)=$&vlow fall=1 from=$&t_edge7

let read_slack_ns = 1e9*(sae_close - so_low)
let read_window_log = ln((sae_close - rwl0_rise)/(so_low - rwl0_rise))
let slack0 = wwl0_fall - (q0_fall + qb0_rise + abs(q0_fall - qb0_rise))/2
let slack1 = wwl1_fall - (q1_rise + qb1_fall + abs(q1_rise - qb1_fall))/2
let write_slack_ns = 1e9*(slack0 + slack1 - abs(slack0 - slack1))/2
let window0 = ln((wwl0_fall - wwl0_rise)/((q0_fall + qb0_rise + abs(q0_fall - qb0_rise))/2 - wwl0_rise))
let window1 = ln((wwl1_fall - wwl1_rise)/((q1_rise + qb1_fall + abs(q1_rise - qb1_fall))/2 - wwl1_rise))
let write_window_log = (window0 + window1 - abs(window0 - window1))/2
let write_held = (q0_end lt 0.1*vsupply) * (q1_end gt 0.9*vsupply)

* start margins in ns, with the later of two times as (a + b + |a - b|)/2 and the earlier as (a + b - |a - b|)/2
let settle_e2 = 1e9*(delayed_e2 - access_e2)
let settle_e3 = 1e9*(delayed_e3 - (rd_e3 + wr_e3 + abs(rd_e3 - wr_e3))/2)
let settle_e5 = 1e9*(delayed_e5 - (wr_e5 + rd_e5 + abs(wr_e5 - rd_e5))/2)
let settle_e7 = 1e9*(delayed_e7 - (rd_e7 + wr_e7 + abs(rd_e7 - wr_e7))/2)
let data_e4_ns = 1e9*(wwl1_rise - data_e4)
let data_e7_ns = 1e9*(open_e7 - data_e7)
let select_e2 = 1e9*(enable_e2 - (low_e2 + high_e2 + abs(low_e2 - high_e2))/2)
let select_e3 = 1e9*(enable_e3 - (low_e3 + high_e3 + abs(low_e3 - high_e3))/2)
let select_e4 = 1e9*(enable_e4 - low_e4)
let select_e5 = 1e9*(enable_e5 - low_e5)
let select_e6 = 1e9*(enable_e6 - low_e6)
let select_e7 = 1e9*(enable_e7 - low_e7)
* rows 0 and 15 lose both their lines at once, and the earlier closes them
let left_e2 = (line_e2 + line_high_e2 - abs(line_e2 - line_high_e2))/2
let left_e3 = (line_e3 + line_high_e3 - abs(line_e3 - line_high_e3))/2
let deselect_e2 = 1e9*(open_e2 - (closed_e2 + left_e2 + abs(closed_e2 - left_e2))/2)
let deselect_e3 = 1e9*(wwl0_rise - (closed_e3 + left_e3 + abs(closed_e3 - left_e3))/2)
let deselect_e4 = 1e9*(wwl1_rise - (closed_e4 + line_e4 + abs(closed_e4 - line_e4))/2)
let deselect_e5 = 1e9*(rwl0_rise - (closed_e5 + line_e5 + abs(closed_e5 - line_e5))/2)
let deselect_e6 = 1e9*(open_e6 - (closed_e6 + line_e6 + abs(closed_e6 - line_e6))/2)
let deselect_e7 = 1e9*(open_e7 - (closed_e7 + line_e7 + abs(closed_e7 - line_e7))/2)
compose settle values $&settle_e2 $&settle_e3 $&settle_e5 $&settle_e7 $&data_e4_ns $&data_e7_ns
compose select values $&select_e2 $&select_e3 $&select_e4 $&select_e5 $&select_e6 $&select_e7
compose deselect values $&deselect_e2 $&deselect_e3 $&deselect_e4 $&deselect_e5 $&deselect_e6 $&deselect_e7
let start_settle_ns = vecmin(settle)
let start_select_ns = vecmin(select)
let start_deselect_ns = vecmin(deselect)
compose starts values $&start_settle_ns $&start_select_ns $&start_deselect_ns
let start_slack_ns = vecmin(starts)
compose replica_levels values $&rep_idle $&rep_read15 $&rep_write0 $&rep_write1 $&rep_read0 $&rep_read1 $&rep_write0_again
let replica_idle_droop_mv = 1000*(vsupply - vecmin(replica_levels))
print read_slack_ns read_window_log write_slack_ns write_window_log write_held
print start_slack_ns start_settle_ns start_select_ns start_deselect_ns replica_idle_droop_mv
print settle_e2 settle_e3 settle_e5 settle_e7 data_e4_ns data_e7_ns
print select_e2 select_e3 select_e4 select_e5 select_e6 select_e7
print deselect_e2 deselect_e3 deselect_e4 deselect_e5 deselect_e6 deselect_e7
rusage all
quit
.endc
.end
