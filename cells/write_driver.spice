.subckt write_driver WD WBL WBLB VDD VSS

* DATA BUFFERS
* An unshared source or drain is 0.34u long (area W*0.34u, perimeter 2*(W+0.34u)).
* A diffusion shared by two devices gives each half of a 0.38u strip (area W*0.19u, perimeter W+0.38u).
XPIN wd_n WD VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ small, WD sees about 1.5 fF
XNIN wd_n WD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, WD sees about 1.5 fF
XPBUF wd_buf wd_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ drives the WBLB stage only
XNBUF wd_buf wd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives the WBLB stage only

* BITLINE DRIVERS
XPBL WBL wd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ the high side only helps the cell through an NMOS, kept small for leakage
XNBL WBL wd_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three access widths, holds WBL near ground while the cell pull-up fights
XPBLB WBLB wd_buf VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as XPBL
XNBLB WBLB wd_buf VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ same as XNBL

.ends write_driver
