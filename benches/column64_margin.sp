* 64-row read bitline margins at the end of the read window, scrambled constant column
.include benches/clock.spice
.param stored_even=1 stored_odd=0
.param rforce=1e12
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.include benches/column64_bitline.spice
.tran {tr} {4*per} 0 {per/100}

.control
set num_threads=1
run
meas tran rwl_one when v(rwl0)=$&vhalf rise=1
set rwl_one = $&rwl_one
meas tran sae_one when v(sae)=$&vhalf fall=2
set sae_one = $&sae_one
meas tran v_one find v(rbl) when v(sae)=$&vhalf fall=2
set v_one = $&v_one
meas tran v_start find v(rbl) when v(rwl0)=$&vhalf rise=1
set v_start = $&v_start
meas tran v_zero find v(rbl) when v(sae)=$&vhalf fall=3
set v_zero = $&v_zero

* trip point of this sample's sense buffer
alter rforce 1
dc vforce 0 $&vsupply 0.001
meas dc trip when v(xcol.xsense.sense)=$&vhalf
set trip = $&trip

* each measure is kept as a variable, since the DC sweep moves the plots
let margin_one_mv = 1000*($v_one - $trip)
let margin_zero_mv = 1000*($trip - $v_zero)
let droop_mv = 1000*($v_start - $v_one)
let window_ns = 1e9*($sae_one - $rwl_one)
let margin_one_60ns_mv = 1000*($v_start - $trip) - droop_mv*60/window_ns
let trip_mv = 1000*$trip
print margin_one_mv margin_zero_mv
print droop_mv window_ns margin_one_60ns_mv trip_mv
quit
.endc
.end
