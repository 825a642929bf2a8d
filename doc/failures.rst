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

*Cause:* found in the next entry. The trapezoidal runs that seemed to cure it stopped as well,
at other times and nodes.

Macro Newton iteration lost on nodes without conductance
--------------------------------------------------------

*Failed:* every setting tried on macro_checkerboard at slow_cold stopped somewhere, and each
stop named a different node (the clock or reset input buffer, a read XOR of the scrambler). The
deck was cut to its first 3 to 13 periods and run by hand with the schematic column:

- gear, reltol 1e-4, the default solver: stopped at 1.123 us after 31,776 iterations, 1,313
  of them at the last time point. KLU alone ran the same 13 periods clean in 16,631
  iterations, with the same time points.
- gear, reltol 1e-3, KLU: stopped at 0.257 us, at an idle falling clock edge, after 16.5
  Newton iterations a time point. With every node saved up to the stop, each block was
  working and nothing fought, but two stack nodes of the kit's flip-flop and clock gate had
  been pushed to 0.95 V and -0.14 V by charge injection and held there.
- The same run without the 16 columns, without the scrambler, or with 12 of the 16 columns ran
  clean at 4 to 5 iterations a time point. No block carries the fault on its own, so the
  smallest deck that stops is the whole macro.
- The same run with a shunt of 1 or 0.1 pS from every node to ground (ngspice's rshunt of
  1e12 or 1e13) ran clean at 4.0 iterations a time point. With 0.01 pS it stopped later.
- With the 0.1 pS shunt the whole 36 periods still stopped at 0.617 us with gear and at 0.519 us
  with trapezoidal integration. The last accepted steps were 1 to 2.3 ns long and crossed the
  replica's trip (RBL_REP from 0.48 V to 0.23 V in one step). Capped at 1 ns (a hundredth of the
  period) the same run went through all 36 periods in 33,590 iterations. Without the shunt the
  1 ns cap alone stopped at 1.56 us.

*Cause:* two things meet in the whole macro. The kit's PSP model, a compiled Verilog-A device,
carries a fixed 1 fS from drain to source and nothing across its junctions, where SPICE's own
MOS models put gmin, so a node between two off devices (stack nodes in the kit's flip-flops and clock gate, the decoder's NAND3 stacks, the
middle node of every unaccessed read port) is held only by leakage well under 0.1 pS at ss and
0 C. The operating point already reports such nodes as singular and needs gmin stepping. Then,
at 0.75 V, the slow edges let the step grow to 1 to 4 ns across switching events (the timer's
delay chain after a clock edge, the replica's trip). There Newton needs 16 to 19 iterations a
step (the 19 seen with trapezoidal integration in the first cut), and at some point none of the
step cuts converges. We did not trace the mechanism inside ngspice further. Neither a block nor a device is at fault, which is
why the stop moved with every setting, and why it needs the whole macro.

*Fix:* every configuration now runs with rshunt=1e13 (0.1 pS to ground at every node, a tenth of
the gmin that SPICE puts across each junction of its own models, and by our estimate about 0.5 nA
of extra supply current at 0.75 V) and KLU, and the macro decks cap the step at a hundredth of the
period. No circuit changed. With the tolerance kept at reltol 1e-4, the whole checkerboard deck
at slow_cold ran clean in 58,936 iterations. The next entry covers its cost.

Image bench cells started at their metastable point
----------------------------------------------------

*Failed:* with the cure of the entry above, macro_image at sf_cold still stopped, at 1.62 us with
trapezoidal integration and at 36 ns, inside the reset, with gear. Nothing is switching at 36 ns.

*Cause:* only the checkerboard deck set the cells' initial state. In the image deck the
operating point (reached by gmin stepping) left all 256 cells at their metastable point, both
storage nodes at 0.41 V at sf_cold, so 512 nodes resolved at once from numerical noise. The
standby deck had the same start for the 14 words that it does not write.

*Fix:* tests/cases/make_stimulus.py now gives the image cells the complement of their first
written value, as the checkerboard has, and writes tests/cases/power_up.spice, which the standby
deck includes. measure/macro.py fails a run whose log shows an initial condition on a node that
the netlist lacks.

Macro run over its CPU budget
-----------------------------

*Failed:* a macro run must take at most 10 minutes of one core at slow_cold, so that the whole
sign-off stays within 200 core-minutes. The first cut took 30 to 45 minutes.

*Cause:* the macro deck has 4,123 PSP devices and 14,228 equations, and 93% of the time goes to
evaluating the devices, about 18 to 25 ms a Newton iteration here. A run needs 300 to 360 time
points a period at reltol 1e-4, because each access chains some 30 switching events (clock
buffer, 24 flip-flops, eight delay stages, pulse flip-flop, decoder, word line, cells, replica,
sense latch, XOR, output). That sets a floor of about 45,000 iterations for 36 periods.

*Attempts,* each on the whole checkerboard deck at slow_cold unless named, with the whole 36
periods, run by hand beside other jobs (CPU seconds as ngspice counts them):

1. KLU in place of the default solver, with the cure of the entry above (gear, reltol 1e-4):
   58,936 iterations, 1,518 s, t_acc 14.927 ns, no error. The default solver needed twice the
   iterations for the same time points.
2. Looser tolerances, gear with KLU: reltol 3e-4 took 40,423 iterations and reltol 1e-3 took
   33,590 (885 s), but t_acc moved by +0.25 ns and +0.53 ns (1.7% and 3.5%), so neither was
   taken. trtol raised to 50 with trapezoidal integration stopped at 0.618 us, at the replica's
   trip.
3. Trapezoidal integration at reltol 1e-4 with KLU: 44,531 iterations, 1,078 s, t_acc 14.955 ns,
   no error. At typical on the extracted column it took 48,065 iterations and 1,247 s against
   58,515 iterations and 2,053 s for the first cut's settings, with t_acc 3.3047 ns against
   3.3100 ns and no error in either. column64_access at typical moved from 3.8612 ns to
   3.8653 ns and its RBL from 52.27 fF to 52.28 fF. Every configuration now runs this way.

*Result:* a macro run still takes about 18 to 21 minutes of one core (at 24 ms an iteration, as
measured beside other jobs), about twice the budget. The item stays on signoff/pending as
macro_cpu, with this figure, until a cheaper netlist (the routed scrambler) or a cheaper way to
run it is found.
