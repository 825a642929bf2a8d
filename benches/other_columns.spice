* Each lumped device stands for one device of every other column, as fingers of the same size.
.subckt other_columns_row WWL RWL VDD VSS
* write access devices, one bitline of each pair low
XACCESS_LOW VSS WWL VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 as=0.855p ad=1.53p ps=10.2u pd=19.2u
XACCESS_HIGH VDD WWL VDD VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 as=0.855p ad=1.53p ps=10.2u pd=19.2u
* read ports on precharged bitlines, 8 storing 0 and 7 storing 1
XREAD_ZERO VDD RWL mid_zero VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.456p ad=0.816p ps=5.44u pd=10.24u
XPULL_ZERO mid_zero VDD VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.816p ad=0.456p ps=10.24u pd=5.44u
XREAD_ONE VDD RWL mid_one VSS sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.399p ad=0.714p ps=4.76u pd=8.96u
XPULL_ONE mid_one VSS VSS VSS sg13_lv_nmos w=2.1u l=0.13u ng=7 as=0.714p ad=0.399p ps=8.96u pd=4.76u
XWIRE_WWL WWL VSS cparasitic c=21f $ 1.40 fF a drawn cell, extracted
XWIRE_RWL RWL VSS cparasitic c=15.5f $ 1.03 fF a drawn cell, extracted
.ends other_columns_row

.subckt other_columns_control SAE PCH_B VDD VSS
* sense buffer enables, latches following a precharged bitline
XSAEB_P saeb SAE VDD VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 as=1.53p ad=1.53p ps=19.2u pd=19.2u
XSAEB_N saeb SAE VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 as=0.765p ad=0.765p ps=14.7u pd=14.7u
XPASS_N VSS SAE VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=15 as=1.53p ad=1.53p ps=19.2u pd=19.2u
XPASS_P VSS saeb VSS VDD sg13_lv_pmos w=4.5u l=0.13u ng=15 as=1.53p ad=1.53p ps=19.2u pd=19.2u
XKEEP_P2 VSS SAE VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=15 as=0.435p ad=0.765p ps=7.95u pd=14.7u
XKEEP_N2 VSS saeb VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15 as=0.435p ad=0.765p ps=7.95u pd=14.7u
* precharge gates
XPRECHARGE VDD PCH_B VDD VDD sg13_lv_pmos w=9u l=0.13u ng=15 as=3.06p ad=3.06p ps=28.2u pd=28.2u
.ends other_columns_control
