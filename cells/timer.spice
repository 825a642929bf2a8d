.include wl_driver.spice
.include read_port.spice

* GATES
* Junctions: an unshared source or drain is 0.34 um long, area W*0.34u and perimeter 2*(W+0.34u).
* A diffusion between two series devices counts half of a 0.38 um strip, W*0.19u and W+0.38u.
.subckt timer_inverter A Y VDD VSS wn=0.3u wp=0.45u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends timer_inverter

.subckt timer_nand2 A B Y VDD VSS wn=0.45u wp=0.45u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*(wp+0.34u)} pd={wp+0.38u}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*(wp+0.34u)} pd={wp+0.38u}
XNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.19u} ad={wn*0.34u} ps={wn+0.38u} pd={2*(wn+0.34u)}
XNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*(wn+0.34u)} pd={wn+0.38u}
.ends timer_nand2

.subckt timer_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.19u} ps={2*(wp+0.34u)} pd={wp+0.38u}
XPB Y B MID VDD sg13_lv_pmos w={wp} l=0.13u as={wp*0.19u} ad={wp*0.34u} ps={wp+0.38u} pd={2*(wp+0.34u)}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*(wn+0.34u)} pd={wn+0.38u}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.19u} ps={2*(wn+0.34u)} pd={wn+0.38u}
.ends timer_nor2

.subckt timer CLK RST_N RD WR RBL_REP WEN_R WEN_W PCH_B SAE VDD VSS
* START DELAY
* Eight long-channel stages give about 2.4 ns at tt 1.2 V and 7.6 ns at ss 0.75 V 0 C as drawn.
* That covers clock-to-Q of the address, the predecoder and the write driver, with room for two
* clock-tree buffers ahead of the registers, and the pulse flip-flop's setup after ACCESS. Drawn,
* each stage carries about 3 fF of wire, which at 0.7 um channels nearly doubled the delay and
* put the access time over 5 ns at typical, while at 0.5 um the first access out of reset was
* lost at ss 0.75 V 0 C, with ACCESS 1.2 ns ahead of the delayed clock.
XDELAY1 CLK D1 VDD VSS timer_inverter l=0.6u
XDELAY2 D1 D2 VDD VSS timer_inverter l=0.6u
XDELAY3 D2 D3 VDD VSS timer_inverter l=0.6u
XDELAY4 D3 D4 VDD VSS timer_inverter l=0.6u
XDELAY5 D4 D5 VDD VSS timer_inverter l=0.6u
XDELAY6 D5 D6 VDD VSS timer_inverter l=0.6u
XDELAY7 D6 D7 VDD VSS timer_inverter l=0.6u
XDELAY8 D7 CLK_DELAYED VDD VSS timer_inverter l=0.6u

* PULSE FLIP-FLOP
* WLEN is a flip-flop clocked by the delayed clock with RD or WR as data, cleared by the replica
* or by reset. A clear holds both latches at 0, so WLEN can't rise again before the next edge.
XACCESS_NOR RD WR IDLE VDD VSS timer_nor2
XACCESS_INV IDLE ACCESS VDD VSS timer_inverter
XRESET_INV RST_N RESET_ASYNC VDD VSS timer_inverter
XRESET_NOR REPLICA_DONE RESET_ASYNC CLEAR_B VDD VSS timer_nor2
XCLEAR CLEAR_B CLEAR VDD VSS timer_inverter wn=0.6u wp=0.9u $ the clear path sets the end of every pulse
XCLOCK_B CLK_DELAYED CK_B VDD VSS timer_inverter

XMASTER_PASS_N ACCESS CK_B MASTER VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ master open while the delayed clock is low
XMASTER_PASS_P ACCESS CLK_DELAYED MASTER VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMASTER_GATE MASTER CLEAR_B MASTER_B VDD VSS timer_nand2
XMASTER_KEEP_P1 MKP MASTER_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ minimum keeper
XMASTER_KEEP_P2 MASTER CK_B MKP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u
XMASTER_KEEP_N2 MASTER CLK_DELAYED MKN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u
XMASTER_KEEP_N1 MKN MASTER_B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u

XSLAVE_PASS_N MASTER_B CLK_DELAYED SLAVE VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ slave open while the delayed clock is high
XSLAVE_PASS_P MASTER_B CK_B SLAVE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSLAVE_GATE SLAVE CLEAR WLEN VDD VSS timer_nor2 wn=0.6u wp=1.2u $ WLEN carries 12 fF of drawn wire, four gate inputs and the replica precharge
XSLAVE_KEEP_P1 SKP WLEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ minimum keeper
XSLAVE_KEEP_P2 SLAVE CLK_DELAYED SKP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u
XSLAVE_KEEP_N2 SLAVE CK_B SKN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u
XSLAVE_KEEP_N1 SKN WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u

* DUMMY WORD LINE
* A copy of the WEN gate and the final decoder gate, loaded like one read word line,
* so the replica starts when the accessed RWL does.
XDUMMY_GATE WLEN VDD DUMMY_EN_B VDD VSS timer_nand2 wn=0.9u wp=0.9u $ as the read gate
XDUMMY_EN DUMMY_EN_B DUMMY_EN VDD VSS timer_inverter wn=1u wp=1.5u
XDUMMY_DRIVER VDD VDD DUMMY_EN DUMMY_WL VDD VSS wl_driver
* The other 15 wl_driver enable inputs on WEN_R, each its EN gate pair with source and drain on the
* supply, drawn as fingers of one pair. Their wire and that of the dummy read word line are extracted.
XEN_LOAD_N1 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u $ as XNEN of a wl_driver
XEN_LOAD_N2 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N3 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N4 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N5 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N6 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N7 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N8 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N9 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N10 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N11 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N12 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N13 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N14 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_N15 VSS DUMMY_EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u
XEN_LOAD_P1 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u $ as XPEN of a wl_driver
XEN_LOAD_P2 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P3 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P4 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P5 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P6 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P7 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P8 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P9 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P10 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P11 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P12 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P13 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P14 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XEN_LOAD_P15 VDD DUMMY_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.98u pd=0.98u
XDUMMY_GATE1 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a read-access gate, 12 with the 4 stacks below
XDUMMY_GATE2 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE3 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE4 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE5 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE6 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE7 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE8 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE9 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE10 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE11 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDUMMY_GATE12 VSS DUMMY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REPLICA
* Four read stacks storing 0, on a load beside the timer of REPLICA_LOAD units per 16 rows.
* The precharge is released for the pulse alone, so no replica device conducts between pulses.
XREPLICA1 DUMMY_WL RBL_REP VDD VSS read_port
XREPLICA2 DUMMY_WL RBL_REP VDD VSS read_port
XREPLICA3 DUMMY_WL RBL_REP VDD VSS read_port
XREPLICA4 DUMMY_WL RBL_REP VDD VSS read_port
XREPLICA_PRECHARGE RBL_REP WLEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ two fingers, so the four loads of a 64-row replica are restored between pulses at ss 0.75 V and a 40 ns period
XREPLICA_TRIP_P REPLICA_DONE RBL_REP VDD VDD sg13_lv_pmos w=0.45u l=0.4u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ the sense buffer's trip stage
XREPLICA_TRIP_N REPLICA_DONE RBL_REP VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the sense buffer's trip stage

* WORD-LINE ENABLES
XREAD_GATE WLEN RD READ_B VDD VSS timer_nand2 wn=0.9u wp=0.9u $ READ_B carries 7 fF of drawn wire and five gates
XREAD_EN READ_B WEN_R VDD VSS timer_inverter wn=1u wp=1.5u $ 16 wl_driver inputs and their wire
XWRITE_GATE WLEN WR WRITE_B VDD VSS timer_nand2 wn=0.9u wp=0.9u $ as the read gate
XWRITE_EN WRITE_B WEN_W VDD VSS timer_inverter wn=1u wp=1.5u $ 16 wl_driver inputs and their wire

* SENSE ENABLE
* SAE is high for the read pulse and while RST_N is low, so every sense latch follows a precharged RBL in reset.
XSENSE_GATE READ_B RST_N SENSE VDD VSS timer_nand2
XSENSE_BUFFER1 SENSE SENSE_B VDD VSS timer_inverter
XSENSE_BUFFER2 SENSE_B SAE VDD VSS timer_inverter wn=1u wp=1.5u $ 16 sense buffers and 64 um of wire

* PRECHARGE
* PCH_B falls four stages after SAE has fallen, so the latches close before RBL is restored.
XHOLD1 READ_B H1 VDD VSS timer_inverter
XHOLD2 H1 H2 VDD VSS timer_inverter
XHOLD3 H2 H3 VDD VSS timer_inverter
XHOLD4 H3 READ_LATE_B VDD VSS timer_inverter
XPRECHARGE_GATE READ_B READ_LATE_B PRECHARGE VDD VSS timer_nand2
XPRECHARGE_BUFFER1 PRECHARGE PRECHARGE_MID VDD VSS timer_inverter
XPRECHARGE_BUFFER2 PRECHARGE_MID PCH_B VDD VSS timer_inverter wn=1u wp=1.5u $ 16 precharge gates and 64 um of wire
.ends timer
