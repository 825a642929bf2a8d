* Capacitance of one replica_load unit over the replica bitline's working range
.csparam vsupply={vdd}
.csparam frequency=1meg

* CHARGE FROM VDD TO VDD/2
VCHARGE charge 0 pwl(0 {vdd} 10n {vdd} 11n {vdd/2})
XCHARGE charge 0 replica_load

* SMALL SIGNAL AT BOTH ENDS
VHALF half 0 dc {vdd/2} ac 1
XHALF half 0 replica_load
VFULL full 0 dc {vdd} ac 1
XFULL full 0 replica_load

.control
set num_threads=1
tran 10p 40n 0 0.1n
meas tran swing_charge integ i(vcharge) from=5n to=35n
let c_unit_ff = 1e15*abs(swing_charge)/(vsupply/2)
print c_unit_ff

ac lin 1 $&frequency $&frequency
let c_half_ff = 1e15*abs(imag(i(vhalf)))/(2*pi*frequency)
let c_full_ff = 1e15*abs(imag(i(vfull)))/(2*pi*frequency)
print c_half_ff c_full_ff
quit
.endc
.end
