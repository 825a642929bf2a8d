* Write driver: WD edges to WBL and WBLB under the column's load, against a bit cell holding the other value
.include benches/clock.spice
.include cells/bitcell.spice

* The data path has what the start delay leaves after the clock tree and clock-to-Q of the data
* register: 6 - 3.5 ns at 0.75 V and 0 C, and 2 - 0.5 ns from 1.08 V.
.param budget={vdd < 1.08 ? 2.5n : 1.5n}

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* DATA
* WD rises at 0.05 per and falls at 0.25 per, and each edge must overturn the bit cell.
VWD wd_src 0 pwl(0 0 {0.05*per} 0 {0.05*per+tr} {vdd} {0.25*per} {vdd} {0.25*per+tr} 0)
XIN_WD wd wd_src vbench 0 sg13g2_buf_1
XWRITE wd wbl wblb vdd 0 write_driver

* COLUMN LOAD
* Wiring of the 16 drawn rows, summed from the column's extracted netlist at commit 7bc98f1, and
* the other 15 access devices with their word lines low. The other rows hold 0.
CWBL wbl 0 8.53f
CWBLB wblb 0 9.03f
CPAIR wbl wblb 0.32f
XOFF_WBL1 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL2 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL3 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL4 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL5 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL6 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL7 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL8 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL9 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL10 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL11 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL12 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL13 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL14 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBL15 wbl 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB1 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB2 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB3 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB4 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB5 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB6 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB7 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB8 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB9 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB10 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB11 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB12 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB13 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB14 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u
XOFF_WBLB15 wblb 0 vdd 0 sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u

* BIT CELL
* Its write word line stays open, so it holds 0 while WD is low and fights each edge.
XWWL wwl vbench vbench 0 sg13g2_buf_1
XCELL wbl wblb wwl 0 vbench vdd 0 bitcell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.save v(wd) v(wbl) v(wblb) v(xcell.q)
.tran {tr/10} {0.45*per} 0 {per/2000}
.meas tran wd_rise when v(wd)={vdd/2} rise=1
.meas tran wd_fall when v(wd)={vdd/2} fall=1
.meas tran wbl_high when v(wbl)={0.9*vdd} rise=last from={0.05*per} to={0.25*per}
.meas tran wblb_low when v(wblb)={0.1*vdd} fall=last from={0.05*per} to={0.25*per}
.meas tran wbl_low when v(wbl)={0.1*vdd} fall=last from={0.25*per} to={0.45*per}
.meas tran wblb_high when v(wblb)={0.9*vdd} rise=last from={0.25*per} to={0.45*per}
.meas tran q_one find v(xcell.q) at={0.24*per}
.meas tran q_zero find v(xcell.q) at={0.44*per}
.meas tran write_errors param='(q_one < vdd/2) + (q_zero > vdd/2)'
.meas tran settle_rise param='max(wbl_high, wblb_low) - wd_rise'
.meas tran settle_fall param='max(wbl_low, wblb_high) - wd_fall'
.meas tran settle_ns param='1e9*max(settle_rise, settle_fall)'
.meas tran settle_slack_ns param='1e9*(budget - max(settle_rise, settle_fall))'

.control
set num_threads=1
run
quit
.endc
.end
