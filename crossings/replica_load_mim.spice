.subckt replica_load RBL_REP VSS
* DUMMY READ-PORT DRAINS
XDRAIN1 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off read-access device, as in a cell
XDRAIN2 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN3 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN4 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MIM CAPACITANCE
* 11.03 um square is 184 fF at tt, which gives the unit the MOS unit's 193 fF from VDD to VDD/2 at
* 0.75 V and 27 C (crossings/replica_capacitance.sp).
XLOAD RBL_REP VSS cap_cmim w=11.03u l=11.03u $ bottom plate on VSS

* WIRE
XWIRE RBL_REP VSS cparasitic c=4.0f $ the drawn replica load's own RBL wire, extracted; the timer carries the rest
.ends replica_load
