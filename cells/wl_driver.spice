.subckt wl_driver PA PB EN WL VDD VSS

* NAND3 PULL-DOWN
* An unshared source or drain is 0.34u long (area W*0.34u, perimeter 2*(W+0.34u)).
* A diffusion shared by two devices gives each half of a 0.38u strip (area W*0.19u, perimeter W+0.38u).
* A two-finger device counts its middle drain as one such shared strip per finger.
* EN is placed next to the output because it arrives last, after the predecoded lines have settled.
XNEN nand EN mid1 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.306p ps=1.28u pd=2.48u $ three in series must pull nand down fast for WL rise
XNPB mid1 PB mid0 VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.171p ps=1.28u pd=1.28u $ same as XNEN, series stack
XNPA mid0 PA VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.171p ps=2.48u pd=1.28u $ same as XNEN, series stack

* NAND3 PULL-UP
XPPA nand PA VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.53u $ minimum, off the timed path and light on the predecode line
XPPB nand PB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.0285p ad=0.0285p ps=0.53u pd=0.53u $ minimum, off the timed path and light on the predecode line
XPEN nand EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u $ sets the WL fall delay, no wider because 16 share one EN net

* WORD LINE INVERTER
XPWL WL nand VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u $ two fingers, rise under 150 ps into 32 access gates and 10 fF
XNWL WL nand VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ half the pull-up, WL fall only has to match the rise

.ends wl_driver
