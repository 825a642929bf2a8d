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
