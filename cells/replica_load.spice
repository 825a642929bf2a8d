.subckt replica_load RBL_REP VSS
* One unit loads the replica for 16 rows. Four stacks discharge it, so it stands for four
* 16-row bitlines, scaled up so the replica trips no sooner than a weak cell at 4.5 sigma.
* Its wire is drawn, and the timer's own RBL_REP wiring carries part of it.

* DUMMY READ-PORT DRAINS
XDRAIN1 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ off read-access device, as in a cell
XDRAIN2 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN3 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDRAIN4 RBL_REP VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MOS CAPACITANCE
XLOAD1 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate area carries the bulk of the load
XLOAD2 VSS RBL_REP VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends replica_load
