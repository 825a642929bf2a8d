.subckt read_port RWL RBL QB VSS
* one 0.38 um shared strip between the two devices, 0.34 um at each end
XACCESS RBL RWL MID VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.68u pd=1.28u $ read current against access time at ss 0.75 V
XPULL MID QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.68u $ same width, so the stack stays one strip
.ends read_port
