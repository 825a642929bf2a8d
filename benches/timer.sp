* Timer on its replica load: a read and a write access, with the macro's loads on its outputs
.include benches/clock.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* CLOCK, RESET AND REGISTERED ACCESS
* Reset is released at 1 per, a read is clocked in at 2 per, a write at 3 per and nothing at 4 per.
VCLK clk_src 0 pulse(0 {vdd} {2*per} {tr} {tr} {per/2-tr} {per})
VRST rst_src 0 pwl(0 0 {per} 0 {per+tr} {vdd})
XIN_CLK clk clk_src vbench 0 sg13g2_buf_1
XIN_RST rst_n rst_src vbench 0 sg13g2_buf_1
VRD rd_src 0 pwl(0 0 {1.5*per} 0 {1.5*per+tr} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0)
VWR wr_src 0 pwl(0 0 {2.5*per} 0 {2.5*per+tr} {vdd} {3.5*per} {vdd} {3.5*per+tr} 0)
XFF_RD rd clk rd_src rst_n vbench 0 sg13g2_dfrbpq_1
XFF_WR wr clk wr_src rst_n vbench 0 sg13g2_dfrbpq_1

* TIMER AND REPLICA
XTIMER clk rst_n rd wr rbl_rep wen_r wen_w pch_b sae vdd 0 timer
XREPLICA_LOAD rbl_rep 0 replica_load

* OUTPUT LOADS
* The enables drive 16 wl_driver EN gates (28 fF by charge, from 26 fF for 15) and 7.2 fF of wire.
* SAE drives four gates in each of 16 sense buffers (0.117 um2 of gate each, at the same 8.9 fF/um2)
* and PCH_B 16 precharge gates (0.078 um2 each), both with 11.6 fF of wire.
CWEN_R wen_r 0 35.2f
CWEN_W wen_w 0 35.2f
CSAE sae 0 28.2f
CPCH_B pch_b 0 22.7f

.save v(clk) v(wen_r) v(wen_w) v(sae) v(pch_b) v(rbl_rep) v(xtimer.replica_done)
.tran {tr} {5*per} 0 {per/200}

* PULSES
.meas tran read_pulse trig v(wen_r) val={vdd/2} rise=1 targ v(wen_r) val={vdd/2} fall=1
.meas tran read_pulse_ns param='read_pulse*1e9'
.meas tran write_pulse trig v(wen_w) val={vdd/2} rise=1 targ v(wen_w) val={vdd/2} fall=1
.meas tran write_pulse_ns param='write_pulse*1e9'

* SEQUENCE
* SAE and PCH_B are high in reset, so their read-cycle edges are taken from 2 per on.
.meas tran read_close when v(wen_r)={vdd/2} fall=1
.meas tran write_close when v(wen_w)={vdd/2} fall=1
.meas tran sae_fall when v(sae)={vdd/2} fall=1 td={2*per}
.meas tran pch_fall when v(pch_b)={vdd/2} fall=1 td={2*per}
.meas tran replica_read max v(xtimer.replica_done) from={2*per} to={3*per}
.meas tran replica_write max v(xtimer.replica_done) from={3*per} to={4*per}
.meas tran wen_w_in_read max v(wen_w) from={2*per} to={3*per}
.meas tran wen_r_in_write max v(wen_r) from={3*per} to={4*per}
.meas tran sae_in_write max v(sae) from={3*per} to={4*per}
.meas tran idle_enable max v(wen_r) from={4*per} to={5*per}
.meas tran idle_write max v(wen_w) from={4*per} to={5*per}
.meas tran sequence_errors param='(sae_fall >= pch_fall) + (read_close >= 3*per) + (read_close < 2*per)
+ + (write_close >= 4*per) + (write_close < 3*per) + (replica_read < vdd/2) + (replica_write < vdd/2)
+ + (wen_w_in_read > vdd/2) + (wen_r_in_write > vdd/2) + (sae_in_write > vdd/2)
+ + (idle_enable > vdd/2) + (idle_write > vdd/2)'

.control
set num_threads=1
run
quit
.endc
.end
