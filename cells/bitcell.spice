.include read_port.spice

.subckt bitcell WBL WBLB WWL RWL RBL VDD VSS
* STORAGE LATCH
XPULLUP_Q Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, so a write wins at sf 0.75 V
XPULLUP_QB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.25u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, so a write wins at sf 0.75 V
XPULLDOWN_Q Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ holds 0 against the access device during a write of the other side
XPULLDOWN_QB QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ holds 0 against the access device during a write of the other side

* WRITE PORT
XACCESS_Q WBL WWL Q VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ twice the pull-up current at sf 0.75 V 0 C
XACCESS_QB WBLB WWL QB VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ twice the pull-up current at sf 0.75 V 0 C

* READ PORT
XREAD RWL RBL QB VSS read_port
.ends bitcell
