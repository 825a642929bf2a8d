* 64-row read access from CLK to the read XOR, worst stored pattern for a 0 and for a 1
.include benches/clock.spice
.param other=1
.param itest={vdd < 1.08 ? 20u : 60u}
.param test_current=0
.param test_start={4*per}
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vtest={0.7*vdd}
.csparam vsupply={vdd}
.csparam current={itest}
.csparam t_timed={3*per}
.csparam t_settled={3.95*per}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK, RESET AND REGISTERED INPUTS
* Reads of row 0 at 2 per and of row 1 at 3 and 4 per.
VCLK clk_src 0 pulse(0 {vdd} {2*per} {tr} {tr} {per/2-tr} {per})
VRST rst_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
VRD rd_src 0 pwl(0 0 {2*per-per/2} 0 {2*per-per/2+tr} {vdd})
XFF_RD rd clk rd_src rst_n vbench 0 sg13g2_dfrbpq_1
VA0 a0_src 0 pwl(0 0 {3*per-per/2} 0 {3*per-per/2+tr} {vdd})
XFF_A0 a0 clk a0_src rst_n vbench 0 sg13g2_dfrbpq_1
* flip_rd stays 0, as the scrambler registers it for row 1, so Q follows SO.
XFF_FLIP flip_rd clk 0 rst_n vbench 0 sg13g2_dfrbpq_1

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

* READ XOR AND OUTPUT LOAD
XXOR q so flip_rd vbench 0 sg13g2_xor2_1
XOUT q_load q vbench 0 sg13g2_buf_1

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
* whose extracted RBL wire is 8.02 fF over 16 rows, so 0.50 fF a row and 24.1 fF for 48.
VQB_OTHER qb_other 0 {vdd*(1-other)}
XROW16 0 rbl qb_other 0 read_port
XROW17 0 rbl qb_other 0 read_port
XROW18 0 rbl qb_other 0 read_port
XROW19 0 rbl qb_other 0 read_port
XROW20 0 rbl qb_other 0 read_port
XROW21 0 rbl qb_other 0 read_port
XROW22 0 rbl qb_other 0 read_port
XROW23 0 rbl qb_other 0 read_port
XROW24 0 rbl qb_other 0 read_port
XROW25 0 rbl qb_other 0 read_port
XROW26 0 rbl qb_other 0 read_port
XROW27 0 rbl qb_other 0 read_port
XROW28 0 rbl qb_other 0 read_port
XROW29 0 rbl qb_other 0 read_port
XROW30 0 rbl qb_other 0 read_port
XROW31 0 rbl qb_other 0 read_port
XROW32 0 rbl qb_other 0 read_port
XROW33 0 rbl qb_other 0 read_port
XROW34 0 rbl qb_other 0 read_port
XROW35 0 rbl qb_other 0 read_port
XROW36 0 rbl qb_other 0 read_port
XROW37 0 rbl qb_other 0 read_port
XROW38 0 rbl qb_other 0 read_port
XROW39 0 rbl qb_other 0 read_port
XROW40 0 rbl qb_other 0 read_port
XROW41 0 rbl qb_other 0 read_port
XROW42 0 rbl qb_other 0 read_port
XROW43 0 rbl qb_other 0 read_port
XROW44 0 rbl qb_other 0 read_port
XROW45 0 rbl qb_other 0 read_port
XROW46 0 rbl qb_other 0 read_port
XROW47 0 rbl qb_other 0 read_port
XROW48 0 rbl qb_other 0 read_port
XROW49 0 rbl qb_other 0 read_port
XROW50 0 rbl qb_other 0 read_port
XROW51 0 rbl qb_other 0 read_port
XROW52 0 rbl qb_other 0 read_port
XROW53 0 rbl qb_other 0 read_port
XROW54 0 rbl qb_other 0 read_port
XROW55 0 rbl qb_other 0 read_port
XROW56 0 rbl qb_other 0 read_port
XROW57 0 rbl qb_other 0 read_port
XROW58 0 rbl qb_other 0 read_port
XROW59 0 rbl qb_other 0 read_port
XROW60 0 rbl qb_other 0 read_port
XROW61 0 rbl qb_other 0 read_port
XROW62 0 rbl qb_other 0 read_port
XROW63 0 rbl qb_other 0 read_port
XWIRE_ROWS rbl 0 cparasitic c=24.1f

* STORED PATTERN
* Row 1 is timed and holds the complement of every other cell: 0 under 63 ones, then 1 under 63 zeros.
.ic v(xcol.xb0.q)={vdd*other} v(xcol.xb0.qb)={vdd*(1-other)}
.ic v(xcol.xb1.q)={vdd*(1-other)} v(xcol.xb1.qb)={vdd*other}
.ic v(xcol.xb2.q)={vdd*other} v(xcol.xb2.qb)={vdd*(1-other)}
.ic v(xcol.xb3.q)={vdd*other} v(xcol.xb3.qb)={vdd*(1-other)}
.ic v(xcol.xb4.q)={vdd*other} v(xcol.xb4.qb)={vdd*(1-other)}
.ic v(xcol.xb5.q)={vdd*other} v(xcol.xb5.qb)={vdd*(1-other)}
.ic v(xcol.xb6.q)={vdd*other} v(xcol.xb6.qb)={vdd*(1-other)}
.ic v(xcol.xb7.q)={vdd*other} v(xcol.xb7.qb)={vdd*(1-other)}
.ic v(xcol.xb8.q)={vdd*other} v(xcol.xb8.qb)={vdd*(1-other)}
.ic v(xcol.xb9.q)={vdd*other} v(xcol.xb9.qb)={vdd*(1-other)}
.ic v(xcol.xb10.q)={vdd*other} v(xcol.xb10.qb)={vdd*(1-other)}
.ic v(xcol.xb11.q)={vdd*other} v(xcol.xb11.qb)={vdd*(1-other)}
.ic v(xcol.xb12.q)={vdd*other} v(xcol.xb12.qb)={vdd*(1-other)}
.ic v(xcol.xb13.q)={vdd*other} v(xcol.xb13.qb)={vdd*(1-other)}
.ic v(xcol.xb14.q)={vdd*other} v(xcol.xb14.qb)={vdd*(1-other)}
.ic v(xcol.xb15.q)={vdd*other} v(xcol.xb15.qb)={vdd*(1-other)}

* CAPACITANCE TEST
* A known current drawn from RBL while the third read of the stored 1 leaves it floating gives its capacitance.
ITEST rbl 0 pwl(0 0 {test_start} 0 {test_start+20p} {test_current} {test_start+per/20} {test_current} {test_start+per/20+20p} 0)

.save v(clk) v(q) v(so) v(rwl1) v(pch_b) v(rbl)
* The run ends 50 ns after the last read starts, or one period at 20 ns, so the 64-row read at
* slow_cold, whose word line on the drawn timer closes about 33 ns after its edge and whose
* precharge returns a few ns later, has finished.
.tran {tr} {4*per + (per < 30n ? per : 50n)} 0 {per/200}

.control
set num_threads=1
run
* Timed edge: Q of the read at 3 per, falling for the stored 0 and rising for the stored 1.
* STORED 0 UNDER 63 ONES
* An edge that never comes leaves its time at 0, which the check at the end counts.
let rwl_zero = 0
let so_zero = 0
let q_zero = 0
meas tran clock_zero when v(clk)=$&vhalf rise=2
meas tran rwl_zero when v(rwl1)=$&vhalf rise=1
meas tran so_zero when v(so)=$&vhalf fall=1 td=$&t_timed
meas tran q_zero when v(q)=$&vhalf fall=1 td=$&t_timed
meas tran q_zero_end find v(q) at=$&t_settled
meas tran float_start when v(pch_b)=$&vhigh rise=3
set clock_zero = $&clock_zero
set rwl_zero = $&rwl_zero
set so_zero = $&so_zero
set q_zero = $&q_zero
set q_zero_end = $&q_zero_end
set float_start = $&float_start
wrdata read_zero.txt v(clk) v(rwl1) v(rbl) v(so) v(q)

* STORED 1 UNDER 63 ZEROS
alterparam other=0
alterparam test_current=$&current
alterparam test_start=$float_start
reset
run
let rwl_one = 0
let so_one = 0
let q_one = 0
meas tran clock_one when v(clk)=$&vhalf rise=2
meas tran rwl_one when v(rwl1)=$&vhalf rise=1
meas tran so_one when v(so)=$&vhalf rise=1 td=$&t_timed
meas tran q_one when v(q)=$&vhalf rise=1 td=$&t_timed
meas tran q_one_end find v(q) at=$&t_settled
meas tran float_end when v(pch_b)=$&vhalf fall=3
meas tran t_high when v(rbl)=$&vhigh fall=1 td=$float_start
meas tran t_low when v(rbl)=$&vtest fall=1 td=$float_start to=$&float_end
wrdata read_one.txt v(clk) v(rwl1) v(rbl) v(so) v(q)

* RESULTS
let read_errors = ($rwl_zero lt t_timed) + ($so_zero lt t_timed) + ($q_zero lt t_timed) + ($q_zero_end gt vlow)
let read_errors = read_errors + (rwl_one lt t_timed) + (so_one lt t_timed) + (q_one lt t_timed) + (q_one_end lt vhigh)
let t_access_zero_ns = 1e9*($q_zero - $clock_zero)
let t_access_one_ns = 1e9*(q_one - clock_one)
let t_rwl_so_zero_ns = 1e9*($so_zero - $rwl_zero)
let t_rwl_so_one_ns = 1e9*(so_one - rwl_one)
let t_access_ns = (t_access_zero_ns + t_access_one_ns + abs(t_access_zero_ns - t_access_one_ns))/2
let t_rwl_so_ns = (t_rwl_so_zero_ns + t_rwl_so_one_ns + abs(t_rwl_so_zero_ns - t_rwl_so_one_ns))/2
let rbl_cap_ff = 1e15*current*(t_low - t_high)/(0.2*vsupply)
print rbl_cap_ff
* A missing edge or a wrong value after a timed read leaves the access figures unprinted.
if read_errors = 0
  print t_access_ns t_access_zero_ns t_access_one_ns t_rwl_so_ns t_rwl_so_zero_ns t_rwl_so_one_ns
else
  echo "no access time: a timed read of row 1 did not take Q to the stored value"
end
quit
.endc
.end
