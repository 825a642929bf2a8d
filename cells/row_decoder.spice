.include wl_driver.spice

.subckt row_predecoder HI LO OUT3 OUT2 OUT1 OUT0 VDD VSS

* INPUT BUFFERS
* An unshared source or drain is 0.34u long (area W*0.34u, perimeter 2*(W+0.34u)).
* A diffusion shared by two devices gives each half of a 0.38u strip (area W*0.19u, perimeter W+0.38u).
XP_HI_N hi_n HI VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small, the flip-flop sees about 1.5 fF
XN_HI_N hi_n HI VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, the flip-flop sees about 1.5 fF
XP_HI_BUF hi_buf hi_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives two NAND2 inputs
XN_HI_BUF hi_buf hi_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two NAND2 inputs
XP_LO_N lo_n LO VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small, the flip-flop sees about 1.5 fF
XN_LO_N lo_n LO VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, the flip-flop sees about 1.5 fF
XP_LO_BUF lo_buf lo_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives two NAND2 inputs
XN_LO_BUF lo_buf lo_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two NAND2 inputs

* OUTPUT 0
XNA0 out0_n hi_n stack0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ small, the address settles well before EN rises
XNB0 stack0 lo_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ same as the upper device
XPA0 out0_n hi_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ small, off the enable path
XPB0 out0_n lo_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ small, off the enable path
XPL0 OUT0 out0_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small for leakage, drives 8 wl_driver inputs
XNL0 OUT0 out0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half the pull-up

* OUTPUT 1
XNA1 out1_n hi_n stack1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ as output 0
XNB1 stack1 lo_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPA1 out1_n hi_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPB1 out1_n lo_buf VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPL1 OUT1 out1_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as output 0
XNL1 OUT1 out1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as output 0

* OUTPUT 2
XNA2 out2_n hi_buf stack2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ as output 0
XNB2 stack2 lo_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPA2 out2_n hi_buf VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPB2 out2_n lo_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPL2 OUT2 out2_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as output 0
XNL2 OUT2 out2_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as output 0

* OUTPUT 3
XNA3 out3_n hi_buf stack3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ as output 0
XNB3 stack3 lo_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPA3 out3_n hi_buf VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPB3 out3_n lo_buf VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ as output 0
XPL3 OUT3 out3_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as output 0
XNL3 OUT3 out3_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as output 0

.ends row_predecoder

.subckt row_decoder A3 A2 A1 A0 WEN_W WEN_R WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VDD VSS

* PREDECODE
XLOW A1 A0 pre_low3 pre_low2 pre_low1 pre_low0 VDD VSS row_predecoder
XHIGH A3 A2 pre_high3 pre_high2 pre_high1 pre_high0 VDD VSS row_predecoder

* WRITE WORD LINES
* WEN_W and WEN_R each drive their 16 EN inputs directly (about 28 fF), with no buffer.
* The timer's dummy word line copies the WEN_R driver and one wl_driver, and a buffer here would make RWL lag it.
XWWL0 pre_low0 pre_high0 WEN_W WWL0 VDD VSS wl_driver
XWWL1 pre_low1 pre_high0 WEN_W WWL1 VDD VSS wl_driver
XWWL2 pre_low2 pre_high0 WEN_W WWL2 VDD VSS wl_driver
XWWL3 pre_low3 pre_high0 WEN_W WWL3 VDD VSS wl_driver
XWWL4 pre_low0 pre_high1 WEN_W WWL4 VDD VSS wl_driver
XWWL5 pre_low1 pre_high1 WEN_W WWL5 VDD VSS wl_driver
XWWL6 pre_low2 pre_high1 WEN_W WWL6 VDD VSS wl_driver
XWWL7 pre_low3 pre_high1 WEN_W WWL7 VDD VSS wl_driver
XWWL8 pre_low0 pre_high2 WEN_W WWL8 VDD VSS wl_driver
XWWL9 pre_low1 pre_high2 WEN_W WWL9 VDD VSS wl_driver
XWWL10 pre_low2 pre_high2 WEN_W WWL10 VDD VSS wl_driver
XWWL11 pre_low3 pre_high2 WEN_W WWL11 VDD VSS wl_driver
XWWL12 pre_low0 pre_high3 WEN_W WWL12 VDD VSS wl_driver
XWWL13 pre_low1 pre_high3 WEN_W WWL13 VDD VSS wl_driver
XWWL14 pre_low2 pre_high3 WEN_W WWL14 VDD VSS wl_driver
XWWL15 pre_low3 pre_high3 WEN_W WWL15 VDD VSS wl_driver

* READ WORD LINES
XRWL0 pre_low0 pre_high0 WEN_R RWL0 VDD VSS wl_driver
XRWL1 pre_low1 pre_high0 WEN_R RWL1 VDD VSS wl_driver
XRWL2 pre_low2 pre_high0 WEN_R RWL2 VDD VSS wl_driver
XRWL3 pre_low3 pre_high0 WEN_R RWL3 VDD VSS wl_driver
XRWL4 pre_low0 pre_high1 WEN_R RWL4 VDD VSS wl_driver
XRWL5 pre_low1 pre_high1 WEN_R RWL5 VDD VSS wl_driver
XRWL6 pre_low2 pre_high1 WEN_R RWL6 VDD VSS wl_driver
XRWL7 pre_low3 pre_high1 WEN_R RWL7 VDD VSS wl_driver
XRWL8 pre_low0 pre_high2 WEN_R RWL8 VDD VSS wl_driver
XRWL9 pre_low1 pre_high2 WEN_R RWL9 VDD VSS wl_driver
XRWL10 pre_low2 pre_high2 WEN_R RWL10 VDD VSS wl_driver
XRWL11 pre_low3 pre_high2 WEN_R RWL11 VDD VSS wl_driver
XRWL12 pre_low0 pre_high3 WEN_R RWL12 VDD VSS wl_driver
XRWL13 pre_low1 pre_high3 WEN_R RWL13 VDD VSS wl_driver
XRWL14 pre_low2 pre_high3 WEN_R RWL14 VDD VSS wl_driver
XRWL15 pre_low3 pre_high3 WEN_R RWL15 VDD VSS wl_driver

.ends row_decoder
