* Replica load: the capacitance of the floating RBL_REP from a known current
.include benches/clock.spice
.param itest={vdd < 1.08 ? 5u : 20u}

* SUPPLIES
VDD vdd 0 {vdd}

* DRAWN LOAD
XLOAD rbl_rep 0 replica_load
ITEST rbl_rep 0 pwl(0 0 {0.1*per} 0 {0.1*per+tr} {itest})

* REFERENCE
* The schematic's own total, its devices and the 8 fF that stood for 16 rows of drawn RBL.
XDRAIN1 reference 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN2 reference 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN3 reference 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN4 reference 0 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCAP1 0 reference 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCAP2 0 reference 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CWIRE reference 0 8f
IREFERENCE reference 0 pwl(0 0 {0.1*per} 0 {0.1*per+tr} {itest})

.ic v(rbl_rep)={vdd} v(reference)={vdd}
.save v(rbl_rep) v(reference)
.tran {tr} {per} 0 {per/2000}
.meas tran t_high when v(rbl_rep)={0.9*vdd} fall=1
.meas tran t_low when v(rbl_rep)={0.7*vdd} fall=1
.meas tran rbl_rep_cap_ff param='itest*(t_low-t_high)/(0.2*vdd)*1e15'
.meas tran reference_high when v(reference)={0.9*vdd} fall=1
.meas tran reference_low when v(reference)={0.7*vdd} fall=1
.meas tran reference_cap_ff param='itest*(reference_low-reference_high)/(0.2*vdd)*1e15'
.meas tran cap_ratio param='rbl_rep_cap_ff/reference_cap_ff'

.control
set num_threads=1
run
quit
.endc
.end
