* 64-row read bitline, access time of a stored 0 under 63 stored 1s
.param per={vdd < 1.08 ? 100n : 20n}
.param tr={per/200}
.param itest={vdd < 1.08 ? 0.5u : 2u}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CONTROLS
* Precharge off and latch open at 1 per, word line from 1.05 per to 1.65 per, latch closed
* at 1.7 per and precharge back at 1.75 per. RBL is then left floating for the capacitance test.
VPCH pch_src 0 pwl(0 0 {per} 0 {per+tr} {vdd} {1.75*per} {vdd} {1.75*per+tr} 0 {2.5*per} 0 {2.5*per+tr} {vdd})
VSAE sae_src 0 pwl(0 0 {per} 0 {per+tr} {vdd} {1.7*per} {vdd} {1.7*per+tr} 0)
VWEN wen_src 0 pwl(0 0 {1.05*per} 0 {1.05*per+tr} {vdd} {1.65*per} {vdd} {1.65*per+tr} 0)
XIN_PCH pch_b pch_src vbench 0 sg13g2_buf_1
XIN_SAE sae sae_src vbench 0 sg13g2_buf_1
XIN_WEN wen_r wen_src vbench 0 sg13g2_buf_1
XIN_A a0 0 vbench 0 sg13g2_buf_1
XIN_WD wd 0 vbench 0 sg13g2_buf_1

* DECODER, WRITE DRIVER AND COLUMN
XDECODER a0 a0 a0 a0 0 wen_r
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 row_decoder
XWRITE wd wbl wblb vdd 0 write_driver
XCOL wbl wblb wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 pch_b sae rbl so vdd 0 column
XOUT so_load so a0 vbench 0 sg13g2_xor2_1

* ROWS 16 TO 63
* Read ports of unaccessed cells storing 1 (QB low), on 48 rows of Metal2 at 3.2 um and 0.16 fF/um.
XROW16 0 rbl 0 0 read_port
XROW17 0 rbl 0 0 read_port
XROW18 0 rbl 0 0 read_port
XROW19 0 rbl 0 0 read_port
XROW20 0 rbl 0 0 read_port
XROW21 0 rbl 0 0 read_port
XROW22 0 rbl 0 0 read_port
XROW23 0 rbl 0 0 read_port
XROW24 0 rbl 0 0 read_port
XROW25 0 rbl 0 0 read_port
XROW26 0 rbl 0 0 read_port
XROW27 0 rbl 0 0 read_port
XROW28 0 rbl 0 0 read_port
XROW29 0 rbl 0 0 read_port
XROW30 0 rbl 0 0 read_port
XROW31 0 rbl 0 0 read_port
XROW32 0 rbl 0 0 read_port
XROW33 0 rbl 0 0 read_port
XROW34 0 rbl 0 0 read_port
XROW35 0 rbl 0 0 read_port
XROW36 0 rbl 0 0 read_port
XROW37 0 rbl 0 0 read_port
XROW38 0 rbl 0 0 read_port
XROW39 0 rbl 0 0 read_port
XROW40 0 rbl 0 0 read_port
XROW41 0 rbl 0 0 read_port
XROW42 0 rbl 0 0 read_port
XROW43 0 rbl 0 0 read_port
XROW44 0 rbl 0 0 read_port
XROW45 0 rbl 0 0 read_port
XROW46 0 rbl 0 0 read_port
XROW47 0 rbl 0 0 read_port
XROW48 0 rbl 0 0 read_port
XROW49 0 rbl 0 0 read_port
XROW50 0 rbl 0 0 read_port
XROW51 0 rbl 0 0 read_port
XROW52 0 rbl 0 0 read_port
XROW53 0 rbl 0 0 read_port
XROW54 0 rbl 0 0 read_port
XROW55 0 rbl 0 0 read_port
XROW56 0 rbl 0 0 read_port
XROW57 0 rbl 0 0 read_port
XROW58 0 rbl 0 0 read_port
XROW59 0 rbl 0 0 read_port
XROW60 0 rbl 0 0 read_port
XROW61 0 rbl 0 0 read_port
XROW62 0 rbl 0 0 read_port
XROW63 0 rbl 0 0 read_port
XWIRE_ROWS rbl 0 cparasitic c=24.6f

* STORED PATTERN
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd}
.ic v(xcol.xb1.q)={vdd} v(xcol.xb1.qb)=0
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

* CAPACITANCE TEST
* A known current drawn from the floating RBL once the read is over gives its capacitance.
ITEST rbl 0 pwl(0 0 {2.6*per} 0 {2.6*per+tr} {itest})

.save v(rwl0) v(so) v(rbl)
.tran {tr} {3.5*per} 0 {per/200}
.meas tran t_access trig v(rwl0) val={vdd/2} rise=1 targ v(so) val={vdd/2} fall=1
.meas tran t_access_ns param='t_access*1e9'
.meas tran t_high when v(rbl)={0.9*vdd} fall=1 td={2.6*per}
.meas tran t_low when v(rbl)={0.7*vdd} fall=1 td={2.6*per}
.meas tran rbl_cap_ff param='itest*(t_low-t_high)/(0.2*vdd)*1e15'

.control
set num_threads=1
run
quit
.endc
.end
