* 64-row read bitline margins at the end of the read window, unscrambled worst case
* The circuit and its device order are those of column64_margin, so a sample draws the same
* mismatch in both decks and the two margins compare cell for cell.
.include benches/clock.spice
.param stored_even=0 stored_odd=0
.param rforce=1e12
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.include benches/column64_bitline.spice
.tran {tr} {4*per} 0 {per/100}

.control
set num_threads=1

* every other cell stores 0 while row 0 (a 1) is read
run
meas tran v_one_plain find v(rbl) when v(sae)=$&vhalf fall=2
set v_one_plain = $&v_one_plain

* every other cell stores 1 while row 1 (a 0) is read
alterparam stored_even=1
alterparam stored_odd=1
reset
run
meas tran v_zero_plain find v(rbl) when v(sae)=$&vhalf fall=3
set v_zero_plain = $&v_zero_plain

* trip point of this sample's sense buffer
alter rforce 1
dc vforce 0 $&vsupply 0.001
meas dc trip when v(xcol.xsense.sense)=$&vhalf
set trip = $&trip

* each measure is kept as a variable, since reset and later runs move the plots
let margin_one_plain_mv = 1000*($v_one_plain - $trip)
let margin_zero_plain_mv = 1000*($trip - $v_zero_plain)
let trip_mv = 1000*$trip
print margin_one_plain_mv margin_zero_plain_mv trip_mv
quit
.endc
.end
