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
of extra supply current at 0.75 V) and KLU, and the macro decks cap the step at 1 ns (a
hundredth of the period). No circuit changed. With the tolerance kept at reltol 1e-4, the whole
checkerboard deck at slow_cold ran clean in 58,936 iterations.

That was not yet enough everywhere. In the first whole sign-off run with these settings
(trapezoidal, reltol 1e-4), sample 10 of column64_margin and the checkerboard at sf_cold still
stopped with "Timestep too small". Most nodes of the macro hold well under 1 fC, while ngspice's
default chgtol of 10 fC is the floor of the charge tolerance that its truncation-error step
control uses, so these charges were judged against a tolerance ten or more times their size and
the step grew until Newton lost them. With chgtol set to
1e-15 or 1e-16 both cases ran clean, with trapezoidal integration and with gear. Every
configuration now runs with method=trap reltol=1e-3 chgtol=1e-16 klu rshunt=1e13; the entry
"Macro run over its CPU budget" gives what this costs and that the figures do not move.

The 300-sample timing records then found one more stop, column16_timing at slow_cold, sample 203,
17 ns into the last read. The steps had grown to the deck's cap of 1 ns while the replica
bitline fell slowly, and then RBL_REP fell from 0.47 V to 0.09 V within three steps, after which no
step converged. We read this as the replica load's MOS gate capacitance falling steeply as RBL_REP
passes the devices' threshold, and did not check it further. The same sample
ran through with gear integration, with a shunt of 1 pS, and with the cap at 0.5 ns. The deck now
caps its step at 0.5 ns, which took 8% more iterations on sample 1 and moved its read slack from
4.168 to 4.184 ns. The macro decks keep their 1 ns cap, since they run without mismatch and went
through at every corner.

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

The next whole sign-off run found the same start in column16_timing, which set only the two
rows that it writes. Its sample 28 at sf_cold stopped at 38 ns, inside the reset, with
"Timestep too small" on rst_n, and the operating point had left rows 2 to 15 at 0.39 to 0.42 V.
The deck now starts those rows at 1, and the same sample, run by hand, went through with a read
slack of 2.92 ns.

Macro run over its CPU budget
-----------------------------

*Failed:* a macro run must take at most 10 minutes of one core at slow_cold, so that the whole
sign-off stays within 200 core-minutes. The first cut took 30 to 45 minutes.

*Cause:* the macro deck has 4,123 PSP devices and 14,228 equations, and 93% of the time goes to
evaluating the devices, about 18 to 25 ms a Newton iteration here. A run needs 300 to 360 time
points a period at reltol 1e-4, because each access chains some 30 switching events (clock
buffer, 24 flip-flops, eight delay stages, pulse flip-flop, decoder, word line, cells, replica,
sense latch, XOR, output). That sets a floor of about 45,000 iterations for 36 periods. Of the
4,123 devices, 2,256 are in the 16 columns, 1,128 in the scrambler (736 of them in its 23
flip-flops), 320 in the decoder, 160 in the bench's input and output buffers, 128 in the write
drivers and 125 in the timer. Even the whole scrambler is only 27% of the devices.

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
   3.8653 ns and its RBL from 52.27 fF to 52.28 fF. The whole sign-off run with it still
   stopped twice (entry "Macro Newton iteration lost on nodes without conductance").
4. With chgtol 1e-16, which that entry needs, the checkerboard at sf_cold took 82,877
   iterations at trapezoidal reltol 1e-4 (chgtol 1e-15), 84,522 with gear at reltol 1e-3, and
   56,770 with trapezoidal at reltol 1e-3, with t_acc 10.277, 10.306 and 10.302 ns and no error.
   The last is what every configuration now runs. At slow_cold a looser chgtol of 1e-15 stopped
   at 1.82 us, and with trapezoidal damping (xmu=0.45) it ran in 36,091 iterations but moved t_acc
   from 15.069 to 15.223 ns (1%). Damping alone at chgtol 1e-16 saved 2%. Neither was taken.
5. On the routed scrambler with the 0.5 ns cap below 1.08 V, full checkerboard decks from
   run M run by hand, eight at once on 8 cores, against run M (chgtol 1e-16): chgtol 1e-15 took
   52,391, 52,852 and 44,033 iterations at slow_cold, sf_cold and typical, against 77,773,
   77,122 and 65,972, but moved t_acc from 16.043 to 16.168 ns, from 10.902 to 10.977 ns and from
   3.418 to 3.439 ns (0.6 to 0.8%). Q crosses VDD/2 between time points 66, 41 and 10 ps apart
   (median) there, so each move is about two steps. The default chgtol of 10 fC took 28,475 to
   42,220 iterations, moved t_acc by 3.6 to 6.5%, and stopped at fs_hot at 1.354 us with
   "Timestep too small" on the inner node of a port buffer of the scrambler. Neither was taken.
6. A Newton voltage tolerance (vntol) of 10 or 100 uV in place of 1 uV, with chgtol 1e-16, in
   the same runs: at typical 64,244 and 62,039 iterations against 65,972, with t_acc 3.4184 ns
   against 3.4183 ns and no error. With 100 uV, slow_cold took 72,895 iterations against
   77,773 (t_acc 16.041 against 16.043 ns), sf_cold 72,591 against 77,122 (10.909 against
   10.902 ns), and the image at slow_cold 73,380 against 78,675 (16.032 against 16.034 ns), all
   without error. That saves 6% and moves no figure by a step, but it leaves a run at over three
   times the budget, and the fast corners, the read at 0.6 V and the mismatch benches were not
   run with it. Since every change of setting so far has moved the stops, it waits for a whole
   sign-off run together with a larger cut, and was not taken on its own.

*Result:* in the whole sign-off run on the extracted column (trapezoidal, reltol 1e-3, chgtol
1e-16, KLU, rshunt 1e13), the eleven full macro runs took 48,744 to 60,059 iterations and 1,278
to 1,588 s of one core each, eight of them at once on 8 cores, about 26 ms an iteration. That is
21 to 26 minutes of one core, over twice the budget, and the row stays on signoff/pending as
macro_cpu with this figure. At typical these settings gave t_acc 3.3028 ns and column64_access
3.8594 ns and 52.25 fF against 3.3100 ns, 3.8612 ns and 52.27 fF with the first cut's settings
(gear, reltol 1e-4, the default solver). The macro's Q crossings there fall between time points
24 ps apart (median), so both moves are within one step.

At slow_cold the run took 15,499 time points, 3,960 of them rejected, at 5.1 iterations each.
Of the accepted points 52% fall in the 25 ns after a rising clock edge and 25% in the 10 ns after a
falling one, where the inputs change, and 21% are idle steps at the 1 ns cap, so neither the cap
nor the idle stretch is the lever. The whole sign-off of sram16x16 in that run took 58:45 on 8
cores and 21,834 s of CPU (364 core-minutes), against 45 minutes and 200 core-minutes. CI on a
clean clone of commit 09a6837 took 65:03 and 411 core-minutes, and is on signoff/pending as
ci_time.

The routed scrambler made every macro run dearer. It has 1,868 transistors against 1,128 in the
unrouted netlist, with 77 port buffers, 28 hold delay cells and a five-buffer clock tree, and
macro_checkerboard at typical took 65,972 iterations and 2,255 s of one core on it, beside other
jobs, against 51,834 iterations and 1,356 s in run A. We rebuilt it once with the flow's port
buffers left out (DONT_BUFFER_PORTS): hold repair then put 56 delay cells on the shorter input
paths, and the netlist still had 1,788 transistors, so that was not taken.

*Floor:* the budget lies below what a run at the project's tolerances can cost. At slow_cold the
checkerboard needs 16,971 accepted time points (run M). ngspice takes at least two Newton
iterations a point, and the deck has 4,863 PSP devices, each 4.5 us an iteration alone (tool
notes) and 5.1 to 6.8 us eight runs at once (CI runs N and M, 1,928 and 2,580 s of device
loading for 77,773 iterations).
With no rejected step and only two iterations a point a run would still take 12 to 19 minutes
of one core. Fewer points need a looser step control, which moved t_acc by two steps or more in
attempts 2, 4 and 5. Of the devices, 2,256 are in the 16 columns, 1,868 in the routed scrambler,
320 in the decoder, 160 in the bench's buffers, 128 in the write drivers and 125 in the timer.
Only the scrambler's port buffers and hold cells (532, 11%) are not part of the design's function.
Twelve runs at the slow_cold floor would come to 150 to 225 core-minutes, and the other benches
took about 115 core-minutes in CI at commit a48b53c, so ci_time is out of reach with this
simulator too. Both items stay on signoff/pending with their best figures.

Model read closed before SO switched
------------------------------------

*Failed:* the first model bench (model/access_tb.sv) closed each read a fixed time after RWL.
At slow_cold the model's SO events were still pending when SAE fell, so no RWL-to-SO time was
printed and the bench failed.

*Cause:* at 0.75 V and ss the sense buffer takes 4.05 ns from the trip point to SO, which the
fixed hold did not cover.

*Fix:* a read of a stored 0 now waits for RBL to cross the trip point, and every read then holds
for both buffer delays before SAE falls. The model itself did not change.

Late-precharge fault that did not release late
----------------------------------------------

*Failed:* the first planted fault for the model gave the timer's precharge gate the late copy of
READ_B on both inputs. The reference's RWL to SO moved from 1.1969 to 1.1967 ns at typical, so no
row could catch it.

*Cause:* the late copy is only four small inverters behind READ_B, so PCH_B still rose before RWL
reached 50%.

*Fix:* the fault now gives the precharge driver the sizes of a start-delay stage (minimum width,
0.7 um channels). PCH_B then reaches 50% 0.73 ns after RWL at typical, RWL to SO grows to 1.460 ns,
and the model's RWL-to-SO error goes from 9.0% to 25.4%, which model_rwl_so_agreement catches.
A driver at full width with long channels moved SO by only 0.07 ns and was not taken.

Characterisation below 0.45 V at ff and 85 C
--------------------------------------------

*Failed:* for the scrambling records the model bench characterised the column at ff, 85 C and
supplies down to 0.3 V. At 0.425 V and below its path deck stopped (at 0.4 V with "no rise through
0.2 after 160 ns"), so no read window was measured.

*Cause:* the path deck runs at the 100 ns period of every supply below 1.08 V. At 0.45 V the
start delay alone is 19 ns and the 64-row window 59 ns, so we read the stop at 0.425 V as the
timer's read no longer completing within the period. We did not check this further.

*Fix:* none in the circuit, since 0.4 V lies far below the macro's range. The records stop at
0.45 V, the lowest supply that characterises, and the datasheet says so.

Column model's parameter file not passed on in Icarus
-----------------------------------------------------

*Failed:* the model benches could not hand the parameter file's name to model/column.sv:
Icarus Verilog 13.0 stops with "Unable to bind variable" when a ``string`` parameter is passed to
another module's ``string`` parameter.

*Fix:* the parameter is untyped in model/column.sv and in the margin bench, which Icarus passes
on. The logic bench takes the name as a macro.

Macro run stopped on the routed scrambler at sf_cold
----------------------------------------------------

*Failed:* in CI on a clean clone of commit 4cfad2c (run I), the first with the routed scrambler
at every corner, macro_checkerboard at sf_cold stopped at 410.7 ns with "Timestep too small",
naming the bench's clock buffer. macro_image at sf_cold and the other ten macro runs went
through.

*Cause:* not found. The stop falls 10.7 ns after a clock edge in a write, where the replica trips,
as in the earlier stops with steps at the 1 ns cap (entry "Macro Newton iteration lost on nodes
without conductance"). The same deck cut at 500 ns stopped at the same time point when run alone.

*Fix:* the macro decks cap the step at 0.5 ns below 1.08 V, as column16_timing does. The cut deck
then ran through 500 ns in 6,764 iterations, against 12,842 to reach the stop before. In CI on a
clean clone of commit d91f477 every macro run then went through with zero errors, at 61,924 to
78,675 iterations and 2,305 to 2,944 s of one core; at sf_cold the checkerboard gave t_acc
10.90 ns.

Scrambler netlist trimmed at the cost of hold slack
---------------------------------------------------

*Failed:* every trim of the routed scrambler's port buffers and hold cells that we tried lowered
some pin's setup or hold slack below the first release's (setup 7.4669 / 7.7823 ns, hold 0.3137
/ 0.1321 ns at the slow / fast Liberty), so none was taken. Each variant was a full flow run
(`make flow logic` with one thread) on a copy of commit ede7e5f, with the clock, the port delays,
the derate and the hold margin unchanged, and each was timed by flow/report.py and, endpoint by
endpoint, at all 84 register and output pins at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 16 16

   * - Variant
     - Cells
     - Transistors
     - Setup slow / fast (ns)
     - Hold slow / fast (ns)
   * - first release
     - 216
     - 1,868
     - 7.4669 / 7.7823
     - 0.3137 / 0.1321
   * - after the hold repair, remove the output buffers fed straight from a register, the input
       buffers behind a hold cell and the hold cells that later repairs made redundant, each
       kept only if every path through it stays 20 ps above the worst slack, then place again
     - 171
     - 1,672
     - 7.4669 / 7.7823
     - 0.3107 / 0.1309
   * - the same removal after detailed placement
     - 171
     - 1,672
     - 7.4669 / 7.7823
     - 0.3104 / 0.1307
   * - the same, hold-side removals only (output buffers kept)
     - 193
     - 1,760
     - 7.4667 / 7.7822
     - 0.3185 / 0.1339
   * - the stock flow with input port buffers only (``BUFFER_PORTS_ARGS = -inputs``)
     - 177
     - 1,708
     - 7.5441 / 7.8144
     - 0.2636 / 0.1111

*Cause:* in the first three variants the paths that lost slack were not touched. The address
registers' hold fell by 1.2 to 3.3 ps because the CLK input net was routed a little differently,
and SO[2] to Q[2] lost 0.2 ps of setup the same way. Without output buffers the SO to Q paths are
shorter, so the fourth variant lowered hold at every Q pin to 0.111 ns at the fast corner. Earlier,
leaving out all port buffers (DONT_BUFFER_PORTS) made hold repair add 56 delay cells.

*Fix:* none taken. The removal after detailed placement would save 196 transistors and, by the
kit's typical Liberty leakage summed over the removed cells, about 2 nA of the 16.1 nA that the
routed logic draws at 27 C (an estimate, no transistor run). Routing moves untouched paths by a
few ps, so such a trim can only be taken against a stated tolerance for that variation, which
the sleep mode of a later stage may make moot.

Macro decks reject a quarter of their time points
-------------------------------------------------

*Failed:* at every corner 22 to 27% of the macro decks' time points were rejected, and each
rejected point cost Newton iterations like an accepted one (run N, "Macro run over its CPU
budget").

*Cause:* the truncation test, not Newton failure. We cut macro_checkerboard to 10 periods (idle,
three writes, three reads, idle) with the header, options and includes of signoff's run.sp, and
ran it by hand at typical, slow_cold and fast_hot (extracted column, routed scrambler, 40 ns below
1.08 V). ngspice raises any itl4 below 100 to 100, so itl4 40 gave exactly the base counts, and
the iteration counts leave room for at most 7% of the rejections to be Newton failures. With
trtol 1e3 the rejections fell from 1,007 to 35, the steps grew to the cap at about 34 iterations a
point, and the run stopped with "Timestep too small" at 122.6 ns. After each accepted point the
step may double, and the charge test of the many devices holding 0.1 to 1 fC then fails at the
start of the next switching event, so the rejections follow the events of a period rather than
one node. An estimate of each node's truncation error from its saved voltages (ngspice tests
device charges, so this is only a pointer) put the limiting node in the scrambler's flip-flops
and buffers at 52% of the points, in the timer at 28% and in the columns at 5%. Trapezoidal
ringing at the PSP gate-resistance nodes is present, but a copy of the kit without gate
resistance changed the counts by 0.1%, and gear integration kept the same rejected share.

.. list-table:: Cut deck, 8 clock edges, against the base settings at the same corner
   :header-rows: 1
   :widths: 14 26 14 12 12 22

   * - Corner
     - Setting
     - Iterations
     - Rejected
     - Errors
     - t_acc / t_qh
   * - typical
     - base (chgtol 1e-16)
     - 14,020
     - 26%
     - 0
     - 3.4189 / 0.5519 ns
   * - typical
     - itl4 40
     - 14,020
     - 26%
     - 0
     - unchanged
   * - typical
     - method gear
     - 22,093
     - 29%
     - 0
     - +0.00% / +0.11%
   * - typical
     - xmu 0.3
     - 15,191
     - 29%
     - 0
     - -1.01% / -1.52%
   * - typical
     - trtol 10
     - 12,255
     - 26%
     - 0
     - +0.21% / -0.02%
   * - typical
     - chgtol 3e-16
     - 11,758
     - 26%
     - 0
     - +0.10% / +0.13%
   * - typical
     - chgtol 5e-16
     - 10,901
     - 26%
     - 0
     - +0.33% / +0.13%
   * - typical
     - chgtol 1e-15
     - 9,419
     - 25%
     - 0
     - +1.06% / +0.36%
   * - slow_cold
     - base
     - 14,016
     - 26%
     - 0
     - 16.0374 / 3.8008 ns
   * - slow_cold
     - chgtol 3e-16
     - 11,222
     - 24%
     - 0
     - +0.19% / +0.24%
   * - slow_cold
     - chgtol 5e-16
     - 10,045
     - 23%
     - 0
     - +0.16% / +0.32%
   * - fast_hot
     - base
     - 13,276
     - 27%
     - 0
     - 2.8934 / 0.3820 ns
   * - fast_hot
     - chgtol 3e-16
     - 11,214
     - 26%
     - 0
     - +0.20% / +0.18%
   * - fast_hot
     - chgtol 5e-16
     - 10,369
     - 27%
     - 0
     - +0.15% / +0.21%

*Fix:* no node was mended, since nothing pointed at a floating node. The lever is the charge
tolerance, which thins the points but leaves the rejected share as it is. Gear and xmu damping
cost more iterations. The full-deck comparison of a looser charge tolerance is in the next entry.

Looser tolerances in the macro decks
------------------------------------

*Failed:* a charge tolerance of 1 fC with a Newton voltage tolerance of 100 uV in the two
error-only macro decks took 34 to 45% fewer iterations, but it moved t_acc by 1.08% at fs_hot and
by 1.15% in the image at typical, more than the 1% that a printed figure may move, so it was not
taken.

*Cause:* a looser charge tolerance lets the truncation test accept longer steps across the
switching events (entry above), and the later Q crossing grows with the tolerance. On the cut
deck t_acc moved by +0.10%, +0.33% and +1.06% at chgtol 3e-16, 5e-16 and 1e-15.

*Fix:* both decks set ``.option chgtol=5e-16`` and nothing else, declared in
signoff/sram16x16.toml and the README. We compared three sets of full 36-period runs, all with
the 40 ns period below 1.08 V, the same netlists and decks apart from the option line, and the
extracted column:

- run Q, the configuration's chgtol 1e-16, ``signoff sim signoff/sram16x16.toml
  macro_checkerboard macro_image --samples 0`` on a copy of commit ede7e5f,
- the same command on a copy of commit 0fd681e with ``.option chgtol=1e-15 vntol=1e-4`` in both
  decks, whose last five runs we stopped once two figures had moved by more than 1%,
- run P, CI on a clean clone of commit 95afc55, with ``.option chgtol=5e-16``.

Runs Q and the second set shared the machine with up to eight other jobs, so their cpu_s (2,555
to 3,382 s in run Q, 1,752 to 2,261 s in the second set) is inflated, and the iterations are the
measure of cost. Run P's cpu_s is in the note "Run cost". Every run read back with zero errors.
At chgtol 5e-16 every t_acc moved by at most 0.45% and every t_qh by at most 0.55%, and the
iterations fell by 20 to 30%. The figures that the README and datasheet give from these decks
are run P's.

.. list-table:: Iterations (1e-16 / 1e-15 with vntol 100 uV / 5e-16), and t_acc and t_qh at 1e-16 with the moves of the other two
   :header-rows: 1
   :widths: 28 24 24 24

   * - Deck, corner
     - Iterations
     - t_acc
     - t_qh
   * - macro_checkerboard, typical
     - 65,972 / 42,067 / 51,168
     - 3.4183 ns, +0.62%, +0.39%
     - 0.5504 ns, +0.35%, +0.07%
   * - macro_checkerboard, fast_hot
     - 61,924 / 40,767 / 48,903
     - 2.8936 ns, +0.96%, +0.35%
     - 0.3820 ns, +0.42%, +0.29%
   * - macro_checkerboard, slow_cold
     - 64,735 / 35,858 / 45,983
     - 16.0454 ns, +0.75%, +0.19%
     - 3.7840 ns, +0.17%, +0.55%
   * - macro_checkerboard, sf_cold
     - 68,346 / 38,065 / 48,707
     - 10.8984 ns, +0.80%, +0.32%
     - 2.3657 ns, -0.21%, -0.01%
   * - macro_checkerboard, fs_hot
     - 65,748 / 37,797 / 46,864
     - 10.0137 ns, +1.08%, +0.14%
     - 1.9294 ns, +0.24%, +0.38%
   * - macro_checkerboard, typical at 0.6 V
     - 70,576 / not run / 51,577
     - 25.1467 ns, not run, +0.19%
     - 6.2238 ns, not run, -0.04%
   * - macro_image, typical
     - 66,514 / 42,206 / 51,496
     - 3.4173 ns, +1.15%, +0.45%
     - 0.5504 ns, +0.24%, +0.07%
   * - macro_image, fast_hot
     - 62,465 / not run / 49,692
     - 2.8936 ns, not run, +0.36%
     - 0.3820 ns, not run, +0.21%
   * - macro_image, slow_cold
     - 65,211 / not run / 45,832
     - 16.0259 ns, not run, +0.19%
     - 3.7827 ns, not run, +0.29%
   * - macro_image, sf_cold
     - 68,710 / not run / 48,928
     - 10.8968 ns, not run, +0.37%
     - 2.3654 ns, not run, +0.18%
   * - macro_image, fs_hot
     - 66,473 / not run / 47,497
     - 9.9950 ns, not run, +0.28%
     - 1.9304 ns, not run, +0.32%

Each run is still over the budget of 20 minutes of one core (1,352 to 1,581 s in run P), so
macro_cpu stays on signoff/pending. chgtol 5e-16 is the loosest charge tolerance we tried that kept
every figure within 1% on the cut deck, and trtol 10, which took 13% fewer iterations on the cut
deck at typical, has not been run at every corner.

Raised truncation tolerance in the macro decks
----------------------------------------------

*Failed:* trtol 10 on top of the decks' chgtol 5e-16 took 12 to 19% fewer iterations on the full
decks, but it moved t_acc at fast_hot by 1.36% against run P, more than the 1% that a printed
figure may move, so it was not taken.

*Cause:* as with the charge tolerance (entry above), a looser truncation test accepts longer steps
across the switching events, and the Q crossing after the clock edge moves later. On the cut deck
at typical trtol 10 had moved t_acc by only 0.21%, and fast_hot, where the edges are fastest,
moves most.

*Fix:* none; both decks keep ``.option chgtol=5e-16`` alone. Run S was ``signoff sim
signoff/sram16x16.toml macro_checkerboard macro_image --samples 0 -j 6`` on a copy of commit
34af769 with ``.option chgtol=5e-16 trtol=10`` in both decks, beside three drawing jobs of one or
two cores each, so its cpu_s is inflated as run P's was by eight macro runs at once. We stopped it
once fast_hot had moved by more than 1%, so the image at fast_hot, fs_hot, sf_cold and slow_cold
and the 0.6 V read were not run. Every finished run read back with zero errors.

.. list-table:: Run P to run S (trtol 10), both with chgtol 5e-16, and t_acc and t_qh in run P with the move in run S
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Deck, corner
     - Iterations
     - cpu_s
     - t_acc
     - t_qh
   * - macro_checkerboard, typical
     - 51,168 to 41,792
     - 1,538 to 1,321
     - 3.4316 ns, +0.34%
     - 0.5508 ns, +0.71%
   * - macro_checkerboard, fast_hot
     - 48,903 to 40,760
     - 1,489 to 1,286
     - 2.9038 ns, +1.36%
     - 0.3831 ns, +0.18%
   * - macro_checkerboard, slow_cold
     - 45,983 to 38,596
     - 1,421 to 1,223
     - 16.0751 ns, +0.39%
     - 3.8050 ns, -0.39%
   * - macro_checkerboard, sf_cold
     - 48,707 to 41,399
     - 1,505 to 1,336
     - 10.9331 ns, +0.62%
     - 2.3654 ns, +0.86%
   * - macro_checkerboard, fs_hot
     - 46,864 to 41,339
     - 1,464 to 1,300
     - 10.0279 ns, +0.68%
     - 1.9367 ns, -0.08%
   * - macro_image, typical
     - 51,496 to 41,945
     - 1,581 to 1,316
     - 3.4326 ns, +0.16%
     - 0.5508 ns, +0.73%

Even at trtol 10 every run took more than the 20 minutes of one core that a macro run may take
(1,223 to 1,336 s), so no setting that we tried within the 1% bound meets that budget.

Row decoder's enables heavier than estimated
--------------------------------------------

*Failed:* the first drawing of the row decoder put 36.8 fF of wire on WEN_R, against the 7.2 fF
that the macro's schematic had added for 16 rows of Metal3 track.

*Cause:* the enable tracks ran 210 nm from a predecoded track for the whole 45 um of the strip,
and in every row the far driver's WWL passed 215 nm from the near driver's EN input.

*Fix:* the read driver moved to the far side of the tracks, the enable tracks were spaced 1.2 um
off, the predecoded tracks set at a 630 nm pitch and their crossings to the drivers moved to Metal4.
WEN_R and WEN_W now carry 20.0 and 20.1 fF. About 8 fF of that is the track, close to the old
estimate, and the other 12 fF is coupling inside each driver between its EN input, its PB input
and its NAND output, which only a new driver drawing would remove. The timer's dummy enable
carries 8 fF of wire, so the accessed RWL now rises 0.57 ns after the dummy word line at slow_cold
against 0.52 ns with neither wire drawn (column16_timing, by hand). We left the timer as it is.

Drawn timer twice as slow as its schematic
------------------------------------------

*Failed:* on the extracted timer, CLK to WEN_R took 3.65 ns at typical and 15.30 ns at slow_cold
against 2.37 and 8.41 ns on the schematic. With the drawn row decoder and write driver,
column64_access at typical read in 5.16 ns, over the 5 ns limit, and column16_timing at slow_cold
left the replica bitline 34.5 mV low before the next clock edge, over its 10 mV.

*Cause:* the schematic carried no wire on the timer's own nets. As drawn, each net of the
start delay carries about 3 fF, which at 0.7 um channels and minimum width nearly doubles a stage's
load, and WLEN, CK_B and CLK_DELAYED carry 12.3, 9.2 and 7.3 fF. The read pulse grew from 9.5 to
12.3 ns at slow_cold, and it ended so late that the replica's 0.6 um precharge could not restore
its 200 fF within the rest of the 40 ns period.

*Fix:* the start delay's channels are 0.6 um, which gives 2.35 ns at typical and 7.64 ns at
slow_cold from CLK to the delayed clock, and the replica precharge is 1.2 um (two fingers of 1.2 um
since the next entry). Nominal column16_timing then gives a start slack of 1.54, 2.50 and 2.31 ns
at typical, slow_cold and sf_cold (1.37, 1.52 and 1.73 ns in run P on the schematic periphery),
the replica droop is below 0.05 mV, and column64_access reads in 4.63 ns at typical. The read
pulse stays longer than the schematic's, so the read window's log mean rose from 0.63 to 0.93 at
slow_cold.

We tried 0.5 um channels first (1.88 and 6.32 ns, 4.14 ns access). At slow_cold the first read
out of reset then opened no word line: ACCESS rose 1.18 ns before the delayed clock, less than
the drawn pulse flip-flop needs to capture it, and the first access and every access after an
idle cycle raise ACCESS from low. start_slack_ns compares ACCESS with the delayed clock and
leaves the flip-flop's setup out, so it read 1.18 ns while the access was lost, and the rows
failed only because the measures of that access found nothing.

Drawing the timer
-----------------

*Failed:* the first drawing of the timer, one row of devices 113 um long, gave a read pulse of
13.9 ns at slow_cold, where SAE fell 0.5 ns after the next clock edge. Its replica bitline
carried 5.9 fF in the timer and 4.9 fF in the replica load against 8 fF, its dummy word line, a
200 nm Metal3 line 16 column pitches long, only 10 fF against 16.5 fF, and its dummy enable ran
1.26 ns ahead of WEN_R at slow_cold against 0.46 ns on the schematic.

*Cause:* long tracks side by side (CLK_DELAYED 29.7 fF, WLEN 31.2 fF, 8.5 fF between WLEN and WR),
the dummy word line 2.8 fF from RBL_REP, a row of devices with less wiring than a bit cell
around its word line, and 9.2 fF of wire on READ_B against 2.8 fF on DUMMY_EN_B.

*Fix:* the pulse flip-flop sits beside the start delay with the enables under it, the timer is
folded into two rows on a shared VSS rail at a 630 nm track pitch, CLK_DELAYED and READ_B have no
neighbouring track, DUMMY_EN_B is lengthened to READ_B's 6.9 fF, and the dummy word line is a
1.6 um wide Metal3 line over the dummy gates, kept 1.3 um from RBL_REP. The replica bitline now
carries 8.12 fF (4.09 fF in the timer, 4.03 fF in the replica load), the dummy word line 16.51 fF
and the dummy enable 7.99 fF of wire.

Write driver's data input
-------------------------

*Failed:* in the first drawing of the write driver WD carried 0.70 fF of wiring, 0.24 fF of it to
wd_n, which put WD above the 1.5 fF that its input devices' comment counts.

*Cause:* WD's contact lay below the gate track, so its Metal2 ran 2.35 um and crossed wd_n.

*Fix:* the contact sits above the input pull-up, so WD crosses no other signal. WD now carries
0.58 fF of wiring, 1.78 fF in all by charge.

Planted faults that no longer reached the macro
-----------------------------------------------

*Failed:* with the row decoder drawn, tests/faults/read_gate_on_write_enable.patch, which
changes cells/row_decoder.spice alone, left access_time_typical met (``signoff run
signoff/sram16x16.toml --only faults``), so the fault was not caught.

*Cause:* signoff/sram16x16.toml simulates a block with a layout from its extraction, so a patch
to that block's schematic changes nothing that the benches run. The precharge fault on the timer
has the same cause.

*Fix:* both patches change the layout script as well as the schematic (the read drivers' enable
stubs run to WEN_W, and the precharge driver is drawn with a start-delay stage's sizes), and
both faults rebuild the GDS with ``make gds`` before their rows run. The patched decoder still
matches its patched schematic in LVS.

A 64-row read overran the 40 ns period
--------------------------------------

*Failed:* with the drawn timer at 0.6 um, column64_access at slow_cold lost its second read (run by
hand, ``signoff sim signoff/sram16x16.toml column64_access --corner slow_cold``), and the
crossing runs of column64_access, column64_margin and column64_unscrambled at slow_cold printed
no figures. CI would have failed access_time there.

*Cause:* the four replica loads of a 64-row replica take 16 ns to discharge at slow_cold, and on
the drawn timer the trip stage, the clear path (REPLICA_DONE to WLEN, 3.1 ns) and WLEN to WEN_R
(2.7 ns) closed the word line 42 ns after its clock edge, past the next edge. The replica was
still below its trip point when the next delayed clock came, so the clear held the pulse
flip-flop and that access opened no word line. The bench also stopped 30 ns after its last edge,
before the longer third read had released its precharge.

*Fix:* the clear inverter (0.6/0.9 um), the NOR that drives WLEN (0.6/1.2 um) and the read, write
and dummy enable gates (0.9 um) are wider, since WLEN carries 12 fF of drawn wire and READ_B 7 fF,
and the replica precharge has two fingers of 1.2 um, so the 64-row replica recovers before the
next delayed clock. The 64-row word line now closes about 39 ns after its edge at slow_cold, and
column64_access runs 50 ns past its last edge below 1.08 V. column64_access reads in 24.72 ns at
slow_cold (21.06 ns in run P) and 4.42 ns at typical.

Tie contacts at the edge of their active
----------------------------------------

*Failed:* after the replica precharge became two fingers, the kit's DRC found Cnt.c and Cnt.g2 at
the end of the timer's tie rows.

*Cause:* layout/draw.py placed a tie's last contact wherever it began less than 159 nm from the
right end of the active, so a contact could end at the active's edge. The earlier lengths had
happened to leave room.

*Fix:* the last contact of a tie ends at least 70 nm inside its active. The other blocks' ties
kept their contacts, and every block passed DRC again.

Two drawings at once
--------------------

*Failed:* in a CI run on a clean clone of commit 86facb8 (on the machine that takes the
submissions; its log kept the last lines only), the sign-off check ``faults`` failed: the build of
precharge_driver_from_delay_stage (``make gds`` in a patched copy) stopped with exit 1 at
layout/column.py, while read_gate_on_write_enable, built at the same time, went through. Twelve
copies of layout/column.py started at once here failed five times in twelve with
``FileNotFoundError`` on ``ptap1_code.py``.

*Cause:* the kit's PCell library (``sg13g2_pycell_lib``) writes each device module that has
``#ifdef`` lines to the temporary folder as ``<module>_pre.py``, imports it and deletes it. Two
drawings that start together write, import and delete the same files, so one deletes the other's
module before it is read. Both faults patch a layout script and build ``make gds``, and signoff
builds them side by side.

*Fix:* layout/draw.py gives each drawing a temporary folder of its own before it imports the kit's
library, and removes it at exit. The GDS of all five blocks is unchanged (klayout's LayoutDiff
against the drawings before). tests/test_layout.py checks that a file of that name in the shared
temporary folder survives a drawing (it failed before the fix), and that twelve drawings started
at once all finish (failed in four of five tries before the fix).

Sense nodes of neighbouring columns shorted
-------------------------------------------

*Failed:* LVS of the first assembled core (layout/core.py, 16 columns abutted with every other
one mirrored) found 1,180 nets in the layout against 1,187 in the schematic. Seven layout nets
each held the trip, pass and keeper devices of two sense buffers.

*Cause:* in the column's sense periphery the SENSE net runs on Metal2 along the VSS spine, and
that run started at the column's edge, the centre of the shared spine. The mirrored neighbour
draws the same run on the other side, so the two touched across every VSS spine between two
columns (columns 1 and 2, 3 and 4, up to 13 and 14). Each column passed DRC and LVS alone, and the
macro benches had joined extracted columns by their ports, so nothing saw it before the columns
were drawn side by side.

*Fix:* the run starts 105 nm inside the column, half the Metal2 space, so two mirrored runs are
210 nm apart. The Metal2 around the via at its foot was widened to close a notch that the move
left. The column's own DRC and LVS passed again, and the core's LVS matched.

Wells of mirrored columns closer than their spacing
---------------------------------------------------

*Failed:* DRC of the assembled core gave 247 NW.b errors (NWell space of the same net, 0.62 um)
along the spines between columns.

*Cause:* the bit cells' pull-up wells end 0.23 um from the column's VSS edge, and the sense
periphery's well leaves a notch of 0.42 um at the VDD edge and 0.19 um at the VSS edge. Mirrored
neighbours bring two such edges within the well spacing.

*Fix:* layout/core.py fills NWell across each spine where two columns' wells face each other,
one fill for each row pair's well band and one for the periphery, so each pair of wells becomes
one. No active or contact lies under the fills.

Array supplies in pieces
------------------------

*Failed:* LVS of a pair of abutted columns (a check made while drawing the core) reported a read
port that reached the rest of its net only through the substrate.

*Cause:* each VSS spine serves the two columns beside it, and their horizontal VSS rails end at
the VDD spines on either side, so the array's VSS was nine pieces joined only through the
substrate ties, and its VDD eight pieces joined only through the wells. Each column alone has one
spine of each and passed.

*Fix:* every spine rises above the write drivers to a Metal3 strap of its own supply, VSS at
0.68 um and VDD at 1.48 um above the drivers' top. The decoder's VDD spine joins the VDD strap on
Metal2 past the decoder's left edge, the timer's VDD rail rises on Metal1 to the first VDD spine,
its VSS rail leaves on the left to the decoder's VSS spine, and the replica load's VSS joins the
timer's on the right. The core then matched with one VDD and one VSS label.

Timing checks that Icarus does not run
--------------------------------------

*Failed:* setup, hold, width and period checks written only as a specify block would never fire
in the project's simulator.

*Cause:* Icarus Verilog 13.0 warns on ``$setuphold``, ``$width`` and ``$period`` and does not run
them.

*Fix:* the macro's Verilog model holds its checks as procedural code by default, which every
simulator runs, and ``SRAM16X16_SPECIFY`` selects the specify block for simulators that run timing
checks. That variant is only compiled. The model bench breaks each check once and requires each
message.

First write lost on the extracted core at slow_cold
---------------------------------------------------

*Failed:* macro_checkerboard on the extracted core (run E) read 5555 from row 0 at slow_cold,
where it had written AAAA, 16 errors. At typical the same netlist read back without error.

*Cause:* the core's input channel runs 75 um from the top edge, where the scrambler sits, to the
timer below the array, and puts 37.7 fF on WR. The scrambler's port buffer was sized by the flow
for 10 fF, so at the first write WR reached the timer 4.12 ns after CLK and the timer's ACCESS rose
1.36 ns before the delayed clock that samples it, too late for its flip-flop at ss, 0.75 V, 0 C.
Later accesses in that deck followed one another, so RD or WR was already high. An access after an
idle cycle raises ACCESS from low as the first one does, and is lost the same way.
column16_timing, whose start_timing_slack row holds this path (2.03 ns at slow_cold), takes the
timer and the decoder as blocks without the channel, so the row could not see it.

*Fix:* none yet. The macro benches stay on the blocks extracted one by one, and the item is on
signoff/pending (macro_on_core). The scrambler's placement above the core must drive the
channel's real loads, and column16_timing must take the core's wire on its start path, before the
macro benches move to the extracted core.

First write lost at 0.6 V on a scrambler floored for the core
-------------------------------------------------------------

*Failed:* the scrambler rebuilt by the stock flow on a 90.1 x 103.44 um die above the core, with
every pin placed to face the core's ports (flow/pins.tcl through the flow's pin constraints),
met every flow row (no router violation, setup slack 7.368 and 7.745 ns, hold slack 0.351 and
0.147 ns at the slow and fast corners). On its netlist macro_checkerboard at typical and 1.2 V
read back without error (t_acc 4.044 ns), but at 0.6 V the first write was lost, 16 wrong bits,
so the stretch row read_0v6 missed. The core was still the blocks' schematic in this trial.

*Cause:* WR reached the timer 6.76 ns after CLK against 6.21 ns before, since its register now
drives a port buffer across the power ring's margin and the leaf clock buffers are smaller. The
timer's ACCESS then rose 2.1 ns before the delayed clock, too late for its pulse flip-flop at
0.6 V. On the old netlist that write had only just been captured. Stronger port buffers on rd,
wr and a_q moved ACCESS 0.41 ns earlier and a stronger clock tree 0.56 ns, and neither saved the
write.

*Fix:* none taken; the floorplan stays out of the macro. Together with the lost first write on
the extracted core ("First write lost on the extracted core at slow_cold"), it shows that the
timer's fixed start delay leaves too little for the request path at low supply once the macro's
real wiring is in it. The start of the word line must track that path (the replica of the address
path planned for a later stage) or the start delay must grow at low supply, before the scrambler
is placed above the core.
