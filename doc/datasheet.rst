sram16x16 datasheet
===================

sram16x16 is a 256-bit synchronous SRAM macro, 16 words of 16 bits, on IHP SG13G2 with the
sg13_lv devices only. It serves as register file and scratch memory of a low-voltage
microcontroller and is designed to read from 0.75 V to 1.32 V and 0 C to 85 C. The bit cell is
an 8T cell (a 6T latch and a two-device read port) drawn under the ordinary logic rules. Every
write is scrambled: each bit is inverted when the XNOR of the four address bits is 1, and the
read inverts it back. Smooth data then no longer fills a column with one value, so the leakage
that the unaccessed cells put on the read bitline does not follow the data.

Every figure below names its run and says whether it comes from the schematic with the extracted
column, from the drawn column alone, or from the column model. The runs are listed at the end.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - a rising edge starts an access
   * - CE
     - in
     - access enable, sampled on CLK rising
   * - WE
     - in
     - 1 write, 0 read, sampled on CLK rising
   * - A3..A0
     - in
     - word address, sampled on CLK rising
   * - D15..D0
     - in
     - write data, sampled on CLK rising
   * - Q15..Q0
     - out
     - read data, valid t_acc after CLK rising of a read, held until t_qh after CLK rising of the
       next read; writes and idle cycles leave it alone; FFFF after reset
   * - RST_N
     - in
     - asynchronous reset of the interface registers and the timer, active low
   * - VDD, VSS
     - supply
     - 0.75 V to 1.32 V

Operation
---------

The scrambler registers A, CE, WE and the scrambled write word on CLK rising. A fixed delay after
the edge the timer opens one word-line pulse, and a replica bitline with four read stacks ends
it, so the read and write windows follow the array's own devices over process, supply and
temperature. During a read the precharge is off, the addressed read word line is high and the
sense latches are transparent. The pulse ends when the replica trips, the latches close and the
precharge restores the read bitlines. Q is the latched sense output inverted back by the
registered flip bit. While RST_N is low the timer holds the precharge on and the latches open, so
Q leaves reset as FFFF. The array is not cleared by reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - supply VDD
     - 0.75 V to 1.32 V
   * - junction temperature
     - 0 C to 85 C
   * - clock period
     - at least 40 ns from 0.75 V to 1.08 V, at least 20 ns from 1.08 V to 1.32 V, no maximum
   * - clock phases
     - each at least 40% of the period
   * - reset
     - RST_N low for at least one clock period after power-up

On the assembled, extracted core the macro fails at ss, 0.75 V, 0 C. The first access after
reset and every access that follows an idle cycle are lost, because RD and WR reach the timer
too late through the core's channel (open item macro_on_core). The simulated figures in this
datasheet are from the blocks extracted one by one, without the wire between them.

Every access is timed inside the macro, so the clock sets no upper bound on any internal window.
Below the range, at 0.6 V, typical and 27 C, the macro still wrote and read the checkerboard
without error, with t_acc 31.25 ns at a 100 ns period (stretch row read_0v6, run X).

Timing
------

t_acc runs from CLK 50% to the last Q bit crossing VDD/2 in a read, and t_qh from CLK 50% of the
next read to the first Q bit leaving its old level by 0.2 VDD. Both are taken on the whole macro
(macro_checkerboard, 16 writes and 16 reads of alternating AAAA and 5555, measure/macro.py), and
the 64-row figures on the read-bitline bench of one column extended to 64 rows, through the timer
with its 64-row replica load.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - typical
     - fast_hot
     - slow_cold
     - sf_cold
     - fs_hot
   * - process, VDD, temperature
     - tt 1.2 V 27 C
     - ff 1.32 V 85 C
     - ss 0.75 V 0 C
     - sf 0.75 V 0 C
     - fs 0.75 V 85 C
   * - clock period in the benches
     - 20 ns
     - 20 ns
     - 40 ns
     - 40 ns
     - 40 ns
   * - macro t_acc, checkerboard
     - 4.01 ns
     - 3.26 ns
     - 20.01 ns
     - 13.17 ns
     - 12.26 ns
   * - macro t_acc, image
     - 4.00 ns
     - 3.26 ns
     - 19.98 ns
     - 13.17 ns
     - 12.26 ns
   * - macro t_qh, shortest of both benches
     - 0.55 ns
     - 0.38 ns
     - 3.80 ns
     - 2.37 ns
     - 1.94 ns
   * - 64-row t_access, CLK to XOR output
     - 4.42 ns
     - 3.56 ns
     - 24.72 ns
     - 16.23 ns
     - 13.82 ns
   * - 64-row RWL 50% to SO 50%
     - 1.20 ns
     - 0.88 ns
     - 10.34 ns
     - 6.70 ns
     - 4.24 ns

Source: run X (CI at commit dfca2ae), the extracted columns and periphery, each block extracted
alone and joined by the macro's schematic, with the routed scrambler. Against run P on the
schematic periphery, the drawn periphery, mostly the timer's longer start delay, adds 0.6 ns to
t_acc at typical and 4 ns at slow_cold (note "Drawn periphery"). The macro decks run at a charge
tolerance of 0.5 fC, which moved t_acc and t_qh by at most 0.55% against the configuration's
0.1 fC (design failure notes, "Looser tolerances in the macro decks"). The period does not move
these figures: at 40 ns the macro's t_acc at slow_cold was 16.045 ns with the configuration's
tolerance, against 16.04 ns at 100 ns in run M.

The read access of the whole macro adds clock-to-Q of the scrambler's registers, the decoder, the
word line, the bitline, the sense latch and the read XOR. The timer starts the word line a fixed
delay after CLK, long enough for the registered address to settle through the decoder. That
margin is the project row start_timing_slack: 2.03 ns at slow_cold and 1.54 ns at sf_cold, worst
of 30 mismatch samples, run X. It covers every address bit from its register, and at each edge
the row left behind must have closed (its word lines below 10% of VDD) before the next word line
is half open. This slack leaves out the pulse flip-flop's own setup. At slow_cold an access whose
ACCESS led the delayed clock by 1.36 ns was lost (run E), so a positive slack does not show that
an access is caught.

.. figure:: access_vs_supply.png

   t_access of the 64-row bench (CLK to the read XOR's output, worse of a stored 0 and a stored 1)
   against supply at the typical process, 0 C, 27 C and 85 C. Schematic with the extracted
   column, ``make datasheet-runs`` (run J).

.. figure:: read_waveforms.png

   The timed read of the 64-row bench at typical: a stored 0 under 63 ones and a stored 1 under
   63 zeros, each after a read of the other value. Schematic with the extracted column, run J.

Read margins
------------

The margins are taken on the 64-row bench at ff, 0.75 V, 0 C and 85 C, when SAE falls at the end
of the replica-timed window, against the same sample's own buffer trip point. The 63 unaccessed
cells hold a constant column after scrambling. 30 mismatch samples with fixed seeds, worst
sample given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Margin, ff 0.75 V
     - 0 C
     - 85 C
     - Limit
   * - stored 1 above the trip point
     - 441.0 mV
     - 453.8 mV
     - at least 100 mV
   * - stored 0 below the trip point
     - 291.4 mV
     - 274.1 mV
     - at least 100 mV
   * - stored 1, unscrambled worst case
     - 446.1 mV
     - 457.9 mV
     - none
   * - stored 0, unscrambled worst case
     - 287.3 mV
     - 270.3 mV
     - none

Source: run X for the scrambled column, on the extracted column and periphery, and run U
(``make unscrambled-records``, the same 30 samples of each corner with the column unscrambled) for
the worst case, on the schematic periphery before it was drawn.

Standby current
---------------

With the clock stopped the macro draws only leakage. The specification holds it at 0.75 V,
typical, 27 C on the whole transistor macro after writes (macro_standby): 31.1 nA in
run X, against a limit of 100 nA. The bench averages over its 9th and 10th clock periods, which
at the 40 ns period begin 140 ns after the last clock edge, against 350 ns at 100 ns in run M
(27.7 nA), so the macro has had less time to settle. The split below keeps its own 100 ns
bench.

The split by part comes from datasheet/standby_split.sp, the same macro with one supply for the
logic (the routed scrambler), one for the periphery (decoder, timer, replica load and write
drivers) and one for the array (the 16 extracted columns), after reset and with the cells at
their power-up pattern. Run J, typical, 0.75 V:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature
     - array
     - periphery
     - logic
     - macro
   * - 0 C
     - 1.30 nA
     - 1.96 nA
     - 5.00 nA
     - 8.26 nA
   * - 27 C
     - 3.69 nA
     - 5.80 nA
     - 16.1 nA
     - 25.5 nA
   * - 55 C
     - 12.7 nA
     - 19.5 nA
     - 56.3 nA
     - 88.5 nA
   * - 85 C
     - 46.0 nA
     - 67.7 nA
     - 198.0 nA
     - 311.6 nA

.. figure:: standby_vs_temperature.png

   Standby current against temperature by part, typical, 0.75 V. Schematic with the extracted
   columns and the routed scrambler, run J.

The split run writes nothing, so the scrambler's registers stay at their reset values, and it
differs from macro_standby by that state. The limit applies at 27 C only. At 85 C the macro draws
about 310 nA. The routed logic is the largest part at every temperature: the flow's port, hold
and clock-tree buffers leak about as much as its registers and gates (the unrouted netlist of the
same logic drew 7.6 nA at 27 C in the same bench).

Area and layout
---------------

Every analog block is drawn with the kit's PCells under the ordinary logic rules and passes DRC
and LVS under its own configuration (signoff/column.toml, row_decoder.toml, write_driver.toml,
timer.toml and replica_load.toml). The blocks are placed and wired into the core, which passes
DRC and LVS as a whole (signoff/core.toml, note "Assembled core"). The routed scrambler is not
placed beside it yet, so the macro's area is not final.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Area
   * - bit cell, 8T
     - 4.55 um x 2.82 um = 12.83 um2
   * - column: 16 cells, RBL precharge and sense buffer
     - 4.71 um x 53.14 um = 250.3 um2
   * - array of 16 columns, abutted with shared spines
     - 72.96 um x 53.14 um = 3,877 um2
   * - row decoder: 32 word-line drivers and two predecoders
     - 17.16 um x 54.64 um = 937.6 um2
   * - write driver, one a column
     - 4.73 um x 3.83 um = 18.1 um2
   * - timer
     - 66.26 um x 16.20 um = 1,073.4 um2
   * - replica load
     - 6.08 um x 7.16 um = 43.5 um2
   * - drawn blocks of one macro (16 columns, 16 write drivers, decoder, timer, replica load)
     - 6,349 um2
   * - core: those blocks placed and wired, with supply straps and the input channel
     - 94.29 um x 79.86 um = 7,530 um2
   * - routed scrambler, cells placed at 40% of the core
     - 3,112 um2 of cells in a core of 4,834 um2 (``make flow``)

.. figure:: layout.png

   The assembled core (``make layout-png``): the input channel and the row decoder on the left,
   the 16 columns with their write drivers on top, the timer and the replica load below.

Mismatch and crossing records
-----------------------------

The read and write windows that the replica sets were run with 300 mismatch samples at
slow_cold and sf_cold (run R, note "Mismatch records of the read and write windows"), on the
extracted column with the rest schematic and the clock path cut from the routed scrambler, at
the 40 ns period.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 300 samples
     - slow_cold
     - sf_cold
   * - read window ln(available over needed), mean and sigma
     - 0.628, 0.087
     - 0.649, 0.081
   * - write window ln, mean and sigma
     - 2.318, 0.074
     - 2.437, 0.078
   * - read slack, mean less 3 sigma
     - 2.46 ns
     - 1.85 ns
   * - write slack, mean less 3 sigma
     - 7.44 ns
     - 5.38 ns
   * - start slack, worst sample, without the flip-flop's setup
     - 1.07 ns
     - 1.44 ns
   * - written cells that held their value
     - 300 of 300
     - 300 of 300

The 300-sample records above are from the schematic periphery and were not run again on the
drawn one. On the drawn periphery the same rows with 30 samples hold with a wider read window
(note "Drawn periphery", run X). Each block's shortest bench was also run on the drawn periphery
at the supply and temperature crossings that the corners leave out, ss 0 C 1.32 V and ff 85 C
0.75 V, and the timer's replica load was run against a MIM capacitor (run Y, note "Crossings of
supply and temperature"). No block stopped working and no row was missed. At ff 85 C 0.75 V the
64-row access is 9.87 ns and the margins 466 mV (stored 1) and 286 mV (stored 0) on nominal
devices.

Logic, flow and model
---------------------

The scrambler is checked in Icarus around 16 column models (``make logic-bench``). Every read
matched what was written, no output bit was unknown after reset, and all 242 columns of 16 rows
whose plain data changes at most twice hold 6 to 10 ones after scrambling. It goes through the
kit's stock OpenROAD flow with a 20 ns clock and a 5% derate: no router violation, setup slack
7.47 ns and 7.78 ns and hold slack 0.31 ns and 0.13 ns at the slow and fast corners (run F). The
macro simulates the routed netlist, clock tree included.

The column model (note "Column model") takes its parameters from the extracted column at each corner.
Its RWL-to-SO time is within 6.8% to 9.5% of the extracted column, and its CLK-to-Q access within
2.7% to 3.2%, at the five corners (run X).

Where scrambling pays
---------------------

A stored 1 is read as a bitline that stays high, so it loses margin to the leakage of the
unaccessed cells that store 0. Unscrambled, a column of smooth data can hold the other value in
every row. Scrambled, any such column holds about half ones. At 64 rows, 0.75 V, ff and 85 C the
difference is under 2 mV (runs P and U, margins above), because an unaccessed cell storing 0 leaks about
0.4 nA there against tens of uA of read current. Leakage and bitline capacitance both grow with the row
count, and so does the replica's window, so the gain is expected where the read current falls
towards the leakage: long columns at low supply.

We recorded this with the column model (``make -j2 scrambling-records``, run K). At each supply
from 0.75 V down to 0.45 V in steps of 25 mV to 50 mV the model bench characterised the extracted
column at ff and 85 C. The model then read a stored 1 and a stored 0 at 64, 256 and 1024 rows,
under the scrambled column and under the unscrambled worst case (every other row holding the
other value). The read window is the 64-row bench's replica window at that supply, scaled with
the bitline capacitance to the row count. Below 0.45 V the characterisation's own path no longer
completes within the 100 ns period, so the records stop there (design failure notes,
"Characterisation below 0.45 V at ff and 85 C").

.. list-table:: Stored-1 margin, model, ff, 85 C (scrambled / unscrambled)
   :header-rows: 1
   :widths: 16 28 28 28

   * - VDD
     - 64 rows
     - 256 rows
     - 1024 rows
   * - 0.75 V
     - 462.7 / 461.4 mV
     - 454.6 / 449.2 mV
     - 422.8 / 401.4 mV
   * - 0.60 V
     - 370.6 / 368.3 mV
     - 355.8 / 346.4 mV
     - 298.2 / 263.0 mV
   * - 0.50 V
     - 308.1 / 303.9 mV
     - 280.5 / 263.9 mV
     - 176.0 / 119.6 mV
   * - 0.475 V
     - 291.8 / 286.8 mV
     - 258.2 / 238.5 mV
     - 133.0 / 68.8 mV
   * - 0.45 V
     - 274.8 / 268.6 mV
     - 232.8 / 208.8 mV
     - 80.0 / 7.0 mV

The stored 0 is not at risk in these records. The replica's window lets RBL discharge fully, so
its margin is the trip point itself (161 mV at 0.45 V to 285 mV at 0.75 V) whatever the pattern.

.. list-table:: Vmin, the lowest supply from which both margins are at least 100 mV
   :header-rows: 1
   :widths: 25 25 25 25

   * - Column
     - 64 rows
     - 256 rows
     - 1024 rows
   * - scrambled
     - 0.45 V or lower
     - 0.45 V or lower
     - 0.475 V
   * - unscrambled worst case
     - 0.45 V or lower
     - 0.45 V or lower
     - 0.500 V

.. figure:: vmin_against_rows.png

   Stored-1 margin against supply and Vmin against rows, scrambled and unscrambled. Column model
   characterised on the extracted column, run K.

So in this design the technique buys nothing that the macro itself can use. At 64 rows and
0.75 V the scrambled and unscrambled columns differ by 1.4 mV, and the macro's columns are
shorter still. The gain grows with
the row count and falls with the supply. At 1024 rows it is 21 mV of margin at 0.75 V and 73 mV
at 0.45 V, and Vmin drops by one step of the sweep, from 0.500 V to 0.475 V. The stored-1
droop of the unscrambled column is 1.35 to 1.5 times that of the scrambled one, not 2, because
the accessed cell's own leakage and the ones' stack leakage do not follow the data.

One transistor run checks the model where it puts the largest gain (``make scrambling-check``,
run L): the 1024-row bitline at 0.45 V, ff, 85 C over the same 887.6 ns window, the extracted
column with 1008 schematic read ports and their drawn wire. RBL of the stored 1 ended at
0.2374 V scrambled and 0.1633 V unscrambled, against 0.2407 V and 0.1677 V in the model, so the
margins are 76.7 mV and 2.6 mV on transistors against 80.0 mV and 7.0 mV in the model.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - What was run
   * - R
     - ``make timing-records`` on a clone of commit 95afc55, 300 mismatch samples of
       column16_timing at slow_cold and sf_cold, the two corners side by side on 4 cores each
   * - C
     - ``signoff run signoff/column.toml``, the drawn column alone
   * - D
     - ``make -j2 crossings`` on a clone of commit 95afc55, on the schematic periphery
   * - F
     - ``make flow logic``, then ``signoff sim signoff/sram16x16.toml flow --corner typical``
   * - M
     - ``bash .ci/run`` on a clean clone of commit d91f477 with an empty HOME, 8 cores: every
       test, then ``signoff run`` on signoff/column.toml and signoff/sram16x16.toml
   * - P
     - ``bash .ci/run`` on a clean clone of commit 95afc55 with an empty HOME, 8 cores, with the
       40 ns period from 0.75 V to 1.08 V and the macro decks at chgtol 5e-16, on the schematic
       periphery
   * - X
     - ``bash .ci/run`` on a clean clone of commit dfca2ae with an empty HOME, 8 cores: every test,
       then ``signoff run`` on the six configurations, with the column and the periphery drawn
   * - E
     - ``signoff sim`` of macro_checkerboard at typical and slow_cold on a copy of
       signoff/sram16x16.toml that gives the core its layout, commit d713737
   * - Y
     - ``make -j8 crossings`` on the design of commit dfca2ae, the drawn periphery
   * - Q
     - ``signoff sim signoff/sram16x16.toml macro_checkerboard macro_image --samples 0`` on a copy
       of commit ede7e5f, the macro decks at the configuration's chgtol 1e-16 and the 40 ns period
   * - U
     - ``make unscrambled-records`` on a clone of commit d351c9e
   * - J
     - ``make datasheet-runs``: the standby split at typical, 0.75 V, 0 C to 85 C, the 64-row
       bench at typical over supply and temperature, and its read waveforms, from
       datasheet/records.toml; ``make datasheet-plots`` draws the figures; run at the first
       release's 100 ns period below 1.08 V and not rerun since
   * - K
     - ``make -j2 scrambling-records``, the model bench at ff, 85 C and nine supplies with
       ``-D model_reference=skip``, then model/records.py
   * - L
     - ``make scrambling-check``, the 1024-row transistor bitline at 0.45 V, ff, 85 C
