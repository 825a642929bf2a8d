* 16-row column: a stored 0 and a stored 1 read at SO, and the capacitance of the floating RBL
.include benches/clock.spice
.param itest={vdd < 1.08 ? 0.5u : 2u}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CONTROLS
* Row 0 is read from 1.05 per to 1.65 per and row 15 one period later. The latch is open from 1 per
* and from 2 per, closes at 1.7 per and 2.7 per, and the precharge returns 0.05 per after it closes.
* From 3 per the precharge stays off and RBL floats for the capacitance test.
VPCH pch_src 0 pwl(0 0 {per} 0 {per+tr} {vdd} {1.75*per} {vdd} {1.75*per+tr} 0
+ {2*per} 0 {2*per+tr} {vdd} {2.75*per} {vdd} {2.75*per+tr} 0 {3*per} 0 {3*per+tr} {vdd})
VSAE sae_src 0 pwl(0 0 {per} 0 {per+tr} {vdd} {1.7*per} {vdd} {1.7*per+tr} 0
+ {2*per} 0 {2*per+tr} {vdd} {2.7*per} {vdd} {2.7*per+tr} 0)
VRWL0 rwl0_src 0 pwl(0 0 {1.05*per} 0 {1.05*per+tr} {vdd} {1.65*per} {vdd} {1.65*per+tr} 0)
VRWL15 rwl15_src 0 pwl(0 0 {2.05*per} 0 {2.05*per+tr} {vdd} {2.65*per} {vdd} {2.65*per+tr} 0)
XIN_PCH pch_b pch_src vbench 0 sg13g2_buf_1
XIN_SAE sae sae_src vbench 0 sg13g2_buf_1
XIN_RWL0 rwl0 rwl0_src vbench 0 sg13g2_buf_1
XIN_RWL15 rwl15 rwl15_src vbench 0 sg13g2_buf_1

* Idle write drivers hold the bit lines, and the unused word lines are held low.
XIN_WBL wbl vbench vbench 0 sg13g2_buf_1
XIN_WBLB wblb 0 vbench 0 sg13g2_buf_1

* COLUMN AND ITS LOAD
XCOL wbl wblb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl0 pch_b sae rbl so vdd 0 column
XOUT so_load so 0 vbench 0 sg13g2_xor2_1

* STORED PATTERN
* Row 0 holds 0 and row 15 holds 1. Every other row holds 0, so 14 read ports leak onto RBL
* while the 1 is read.
.ic v(xcol.xb0.q)=0 v(xcol.xb0.qb)={vdd}
.ic v(xcol.xb1.q)=0 v(xcol.xb1.qb)={vdd}
.ic v(xcol.xb2.q)=0 v(xcol.xb2.qb)={vdd}
.ic v(xcol.xb3.q)=0 v(xcol.xb3.qb)={vdd}
.ic v(xcol.xb4.q)=0 v(xcol.xb4.qb)={vdd}
.ic v(xcol.xb5.q)=0 v(xcol.xb5.qb)={vdd}
.ic v(xcol.xb6.q)=0 v(xcol.xb6.qb)={vdd}
.ic v(xcol.xb7.q)=0 v(xcol.xb7.qb)={vdd}
.ic v(xcol.xb8.q)=0 v(xcol.xb8.qb)={vdd}
.ic v(xcol.xb9.q)=0 v(xcol.xb9.qb)={vdd}
.ic v(xcol.xb10.q)=0 v(xcol.xb10.qb)={vdd}
.ic v(xcol.xb11.q)=0 v(xcol.xb11.qb)={vdd}
.ic v(xcol.xb12.q)=0 v(xcol.xb12.qb)={vdd}
.ic v(xcol.xb13.q)=0 v(xcol.xb13.qb)={vdd}
.ic v(xcol.xb14.q)=0 v(xcol.xb14.qb)={vdd}
.ic v(xcol.xb15.q)={vdd} v(xcol.xb15.qb)=0

* CAPACITANCE TEST
ITEST rbl 0 pwl(0 0 {3.1*per} 0 {3.1*per+tr} {itest})

.save v(rwl0) v(rwl15) v(so) v(rbl)
.tran {tr} {3.6*per} 0 {per/200}
.meas tran so_zero find v(so) at={1.95*per}
.meas tran so_one find v(so) at={2.95*per}
.meas tran read_errors param='(so_zero > vdd/2) + (so_one < vdd/2)'
.meas tran t_read0 trig v(rwl0) val={vdd/2} rise=1 targ v(so) val={vdd/2} fall=1
.meas tran t_read0_ns param='t_read0*1e9'
.meas tran rbl_one_v find v(rbl) at={2.65*per}
.meas tran t_high when v(rbl)={0.9*vdd} fall=1 td={3.1*per}
.meas tran t_low when v(rbl)={0.7*vdd} fall=1 td={3.1*per}
.meas tran rbl_cap_ff param='itest*(t_low-t_high)/(0.2*vdd)*1e15'

.control
set num_threads=1
run
quit
.endc
.end
