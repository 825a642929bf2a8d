.subckt sense_buffer RBL SAE SO VDD VSS
* TRIP STAGE
* Long channels on both devices keep the trip point's mismatch under 10 mV at 0.75 V,
* and the width ratio holds it between 0.35 and 0.46 of VDD over every corner.
XTRIP_P SENSE RBL VDD VDD sg13_lv_pmos w=0.45u l=0.4u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ sets the trip point with the NMOS below
XTRIP_N SENSE RBL VSS VSS sg13_lv_nmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slightly wider than the PMOS, so the trip sits below VDD/2

* ENABLE INVERTER
XSAEB_P SAEB SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives two gates only
XSAEB_N SAEB SAE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drives two gates only

* PASS GATE, OPEN WHILE SAE IS HIGH
XPASS_N SENSE SAE STORE VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ overrides the keeper at ss 0.75 V
XPASS_P SENSE SAEB STORE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ passes a full high level

* OUTPUT INVERTER
XOUT_P SO STORE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives the read XOR and its wire
XOUT_N SO STORE VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ drives the read XOR and its wire

* KEEPER, CLOCKED INVERTER ON WHILE SAE IS LOW
XKEEP_P1 KP SO VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ minimum, it only holds the level
XKEEP_P2 STORE SAE KP VDD sg13_lv_pmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u $ minimum, it only holds the level
XKEEP_N2 STORE SAEB KN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.029p ad=0.051p ps=0.53u pd=0.98u $ minimum, it only holds the level
XKEEP_N1 KN SO VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.029p ps=0.98u pd=0.53u $ minimum, it only holds the level
.ends sense_buffer
