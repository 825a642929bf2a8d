Design failures
===============

Each entry says what failed, why, and what we changed. Figures name the run that showed them.

Timer pulse latch never set at 0.75 V
-------------------------------------

*Failed:* the first timer started WLEN from an edge detector (the delayed clock ANDed with a
copy of itself three inverters later) into a set-reset latch. In a by-hand run of one column
and the timer (schematic, ss and sf, 0.75 V, 0 C) the set pulse reached the latch but WLEN
rose to only 0.21 V and fell back, so no read or write happened.

*Cause:* the set pulse is three gate delays wide, while the delayed clock itself rises over
about 1 ns at 0.75 V and the latch output carries the dummy word line's gate and the replica
precharge. The pulse was gone before the latch had flipped. Widening it would have traded
against a second pulse at the fast corner, where a set pulse that outlasts the replica loop
sets the latch again after the replica has reset it.

*Fix:* WLEN is now a master-slave flip-flop clocked by the delayed clock, with RD or WR as
data and an asynchronous clear from the replica or from reset on both latches. It can't
fire twice in a cycle, and its timing does not depend on a pulse width. The same run then
gave a pulse at every corner (1.3 ns at tt 1.2 V, 9.3 ns at ss 0.75 V 0 C).

Write missed behind a clock tree at slow_cold
---------------------------------------------

*Failed:* column16_timing at ss, 0.75 V, 0 C (schematic, by hand) with the bench's flip-flops
clocked through two kit buffers and 30 fF, as a routed clock tree would clock the scrambler.
The first write never happened: RD or WR settled only 0.25 ns before the delayed clock rose,
inside the pulse flip-flop's setup time.

*Cause:* the start delay was eight inverters at L 0.5 um, about 4 ns at slow_cold, sized for
clock-to-Q and the decoder with the clock reaching the registers directly. The clock tree
and clock-to-Q of the kit flip-flop together take about 3.5 ns at that corner.

*Fix:* the eight stages are now L 0.7 um, which gives about 2 ns at tt 1.2 V and 6 ns at
slow_cold. The same run gave a start slack of 2.1 ns at slow_cold and 1.5 ns at
typical, and the row start_timing_slack holds it with 30 mismatch samples. With the longer
delay the macro's access time at typical is 3.3 ns (macro_checkerboard, schematic), inside the
5 ns budget.

Bench loads wired as drivers
----------------------------

*Failed:* in the first column16_timing run the sense buffer's output sat at 0.3 V during a
read of a stored 0, and the same wiring in column64_access gave an access time 12% short.

*Cause:* the kit cells list their output first (sg13g2_xor2_1 X A B, sg13g2_buf_1 X A), and
the load cells on SO and on Q had been written with the output on the net that they were
meant to load. The load then fought the sense buffer.

*Fix:* every load cell now has its input on the measured net and its output on a net of its
own.

Macro run stopped by a time step too small
------------------------------------------

*Failed:* macro_checkerboard at sf_cold (and at 0.6 V) stopped at 1.7 us with "Timestep too
small" on the clock input buffer, with reltol loosened to 3e-4 to save run time. An earlier run
at 0.6 V with reltol 1e-3 stopped the same way.

*Cause:* taken at first to be the looser tolerance, which also did not save time: macro_image at
typical took 22 minutes at 3e-4 against 21 minutes for the checkerboard at 1e-4.

*Fix:* every deck went back to the project's reltol of 1e-4 with gear integration. That ran
typical clean but did not cure 0.75 V (next entry).

Macro runs at 0.75 V stopped by a time step too small
-----------------------------------------------------

*Failed:* in the whole sign-off run, macro_checkerboard at slow_cold stopped at 1.12 us and
macro_image at sf_cold at 0.41 us, both with "Timestep too small" and reltol 1e-4. Each stop
falls 10 to 25 ns after the rising edge of a write, near the end of the write pulse, and
ngspice names the clock input buffer's inner node. The 16-row column bench, which writes
through the same write driver and timer, runs clean at both corners.

*Cause:* not found yet. The stop repeats exactly (same time and node) in a run cut to six
periods, and the same six periods run clean with trapezoidal integration in place of gear,
so the integration method is implicated rather than the circuit's function.

*Next:* run the macro benches with trapezoidal integration at every corner and compare the
typical figures with the gear runs. Until then checkerboard_errors and image_errors stay on
the pending list with the corners that stopped.
