* Row decoder: every address in turn, each with a read and a write enable pulse, word lines loaded as in the array
.include benches/clock.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}
VPERIOD period 0 {per}

* ADDRESS AND ENABLES
* Address k is held through cycle k, from k*per. WEN_R is high from 0.3 to 0.55 per and WEN_W from
* 0.65 to 0.9 per, so each enable's rise k + 1 belongs to address k.
VA0 a0_src 0 pulse(0 {vdd} {per} {tr} {tr} {per - tr} {2 * per})
VA1 a1_src 0 pulse(0 {vdd} {2 * per} {tr} {tr} {2 * per - tr} {4 * per})
VA2 a2_src 0 pulse(0 {vdd} {4 * per} {tr} {tr} {4 * per - tr} {8 * per})
VA3 a3_src 0 pulse(0 {vdd} {8 * per} {tr} {tr} {8 * per - tr} {16 * per})
VWEN_R wen_r_src 0 pulse(0 {vdd} {0.3 * per} {tr} {tr} {0.25 * per - tr} {per})
VWEN_W wen_w_src 0 pulse(0 {vdd} {0.65 * per} {tr} {tr} {0.25 * per - tr} {per})
XIN_A0 a0 a0_src vbench 0 sg13g2_buf_1
XIN_A1 a1 a1_src vbench 0 sg13g2_buf_1
XIN_A2 a2 a2_src vbench 0 sg13g2_buf_1
XIN_A3 a3 a3_src vbench 0 sg13g2_buf_1
XIN_WEN_R wen_r wen_r_src vbench 0 sg13g2_buf_1
XIN_WEN_W wen_w wen_w_src vbench 0 sg13g2_buf_1

* DECODER
XDEC a3 a2 a1 a0 wen_w wen_r
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 row_decoder

* WORD-LINE LOADS
* Each fingered device stands for the access gates of one row, 0.3/0.13 um each, with every
* terminal but the gate at VSS as in the timer's dummy word line. The wire of an RWL is 16.5 fF,
* and that of a WWL 22 fF (16 columns at the 1.37 fF of WWL0 in the extracted column).
.subckt row_load rwl wwl
XREAD 0 rwl 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16
XWRITE 0 wwl 0 0 sg13_lv_nmos w=9.6u l=0.13u ng=32
CREAD rwl 0 16.5f
CWRITE wwl 0 22f
.ends row_load
XLOAD0 rwl0 wwl0 row_load
XLOAD1 rwl1 wwl1 row_load
XLOAD2 rwl2 wwl2 row_load
XLOAD3 rwl3 wwl3 row_load
XLOAD4 rwl4 wwl4 row_load
XLOAD5 rwl5 wwl5 row_load
XLOAD6 rwl6 wwl6 row_load
XLOAD7 rwl7 wwl7 row_load
XLOAD8 rwl8 wwl8 row_load
XLOAD9 rwl9 wwl9 row_load
XLOAD10 rwl10 wwl10 row_load
XLOAD11 rwl11 wwl11 row_load
XLOAD12 rwl12 wwl12 row_load
XLOAD13 rwl13 wwl13 row_load
XLOAD14 rwl14 wwl14 row_load
XLOAD15 rwl15 wwl15 row_load

.save v(period) v(vdd) v(wen_r) v(wen_w)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.tran {tr} {16 * per} 0 {per / 100}

.control
set num_threads=1
run

* DECODE CHECK
* A word line counts as high above VDD/2. Each one must go high in its own cycle and in no other.
let p = v(period)[0]
let half = v(vdd)[0] / 2
let errors = 0
let read_delay = vector(16)
let write_delay = vector(16)
let k = 0
repeat 16
  set row = "$&k"
  let own = (time ge k * p) and (time lt (k + 1) * p)
  let high = v(rwl$row) gt half
  let errors = errors + vecmax(high * (1 - own)) + 1 - vecmax(high * own)
  let high = v(wwl$row) gt half
  let errors = errors + vecmax(high * (1 - own)) + 1 - vecmax(high * own)
  let edge = k + 1
  set edge = "$&edge"
  meas tran rwl_rise$row trig v(wen_r) val=$&half rise=$edge targ v(rwl$row) val=$&half rise=1
  meas tran wwl_rise$row trig v(wen_w) val=$&half rise=$edge targ v(wwl$row) val=$&half rise=1
  let read_delay[k] = rwl_rise$row
  let write_delay[k] = wwl_rise$row
  let k = k + 1
end

let rwl_delay_ns = vecmax(read_delay) * 1e9
let wwl_delay_ns = vecmax(write_delay) * 1e9
echo "decode_errors = $&errors"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "wwl_delay_ns = $&wwl_delay_ns"
quit
.endc
.end
