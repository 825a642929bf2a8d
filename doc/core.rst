Assembled core
==============

The core is the macro without its interface logic: the 16 columns, their write drivers, the row
decoder, the timer and the replica load, placed and wired by layout/core.py. The script builds
each block from its own drawing function, so the core's GDS always holds the blocks as they are
signed off one by one, and then adds only placement, the wires between blocks and the supplies.
cells/core.spice is its schematic, and cells/sram16x16.spice is now the scrambler and the core.
The routed scrambler is not placed yet. signoff/sram16x16.toml still runs every bench on the blocks
extracted one by one, joined by the core's schematic, for the reason in the last section.

Floorplan
---------

Coordinates are in um, with column 0's origin at the origin.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block
     - Placement
     - Extent
   * - column 0 to 15
     - at a 4.55 um pitch, odd columns mirrored in x about their shared VDD spine
     - x -0.29 to 72.68, y -7.84 to 45.30
   * - write_driver 0 to 15
     - on top of each column, mirrored as the column is
     - y 44.94 to 48.77
   * - row_decoder
     - left of column 0, sharing its VSS spine
     - x -17.29 to -0.13
   * - timer
     - below the array, origin at (0, -19.7)
     - x -1.10 to 65.16, y -28.75 to -12.55
   * - replica_load
     - right of the timer, its bus level with the timer's RBL_REP track
     - x 65.80 to 71.88
   * - channel
     - eight Metal4 tracks at a 0.5 um pitch left of the decoder
     - x -21.50 to -17.80

The core measures 94.29 um by 79.86 um (7,530 um2 of bounding box), against 6,349 um2 for its
blocks alone.

Wiring
------

Inside the array the columns abut: the word lines run on Metal3 from the decoder through every
column, and SAE and PCH_B on Metal3 across every column's foot. Wires between blocks use Metal4
vertically and Metal5 horizontally, so two nets cross without a via, and Metal5 carries the
horizontal runs in the 3 um between the decoder's foot and the timer.

- SO of each column leaves its foot on Metal2, steps below the column and rises on Metal4 over
  the column to the core's top edge. The riser runs between WBLB and RBL, 1 um off RBL, so that
  SO's swing at the end of a read does not couple back onto the bitline it has just sensed.
- WD of each write driver continues on Metal2 to the top edge.
- SAE and PCH_B rise on Metal4 from their tracks in the timer's lower row, step across on Metal5
  and rise again to the columns' lines, landing clear of the SO risers and of the corners of the
  column's own SAE wiring.
- WEN_R and WEN_W drop on Metal4 from the foot of the decoder's tracks past the predecoders and
  run on Metal5 to risers from their timer tracks.
- CLK, RST_N, RD and WR extend the timer's own Metal4 risers, run on Metal5 to the channel and rise
  there to the top edge. The four address inputs rise from the predecoders' pads, each to a
  level of its own, and reach the channel on Metal5.
- RBL_REP continues on the timer's Metal3 track to the replica load's bus beside it.

Every signal port of the core is at its top edge, on Metal4 (SO, the channel) or Metal2 (WD),
where the scrambler will be placed. The script reads the timer's tracks and risers from the
timer's own drawing by their labels, so a change to the timer's rows (as the planted precharge
fault makes) moves the wires with it. Both planted faults that patch a drawing were built this
way and their cores passed DRC and LVS.

Supplies
--------

Each VSS spine serves the two columns beside it and is cut off from the next by a VDD spine, so
every spine rises above the write drivers to a Metal3 strap of its own supply (design failure
notes, "Array supplies in pieces"). The decoder's VDD spine joins the VDD strap on Metal2 past
its left edge, the timer's VDD rail rises on Metal1 to the first VDD spine, its VSS rail leaves on
the left to the decoder's VSS spine, and the replica load's VSS joins the timer's. The core has
one VDD and one VSS port.

Checks
------

signoff/core.toml is a configuration of kind analog for the core alone: DRC, LVS, capacitance
extraction, the LEF abstract from layout/lef.py, and benches/core.sp at typical. The bench drives
the core's inputs through kit buffers as the scrambler's registers would, a fiftieth of the period
after each clock edge: it writes A5C3 to row 5 and its complement to row 10, reads both back and
idles a cycle, and measure/core.py counts the SO bits that are wrong at the end of each read and
of the idle cycle. The other corners are covered by the macro benches, which run the same
extracted core.

.. list-table:: signoff/core.toml while drawing (``signoff run`` and ``signoff sim``, extracted core)
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 2,865 devices and 42 ports match
   * - core_errors, typical
     - 0 bits
   * - core_access, CLK 50% to the last SO 50%, typical (printed)
     - 3.83 ns, 6,059 iterations and 190 s of one core

Three faults of the column's and the core's own drawing were found by these checks and mended
(design failure notes, "Sense nodes of neighbouring columns shorted", "Wells of mirrored columns
closer than their spacing" and "Array supplies in pieces").

Wire between the blocks
-----------------------

Capacitance of the nets between blocks in the extracted core (``signoff extract
signoff/core.toml core``, the sum of every capacitor on the net with its couplings), against the
blocks extracted one by one, which is what the macro benches ran before:

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Net
     - Core
     - Blocks alone, or the cause of the rise
   * - SO, each column
     - 6.2 to 6.5 fF
     - the 55 um Metal4 riser to the top edge
   * - WEN_R, WEN_W
     - 32.1 and 31.9 fF
     - 20.0 and 20.1 fF along the decoder, the rest the run to the timer
   * - SAE, PCH_B
     - 37.6 and 15.1 fF
     - 34.5 and 9.9 fF over the sixteen columns
   * - RBL_REP
     - 9.16 fF
     - 8.15 fF, the 10 um Metal3 run to the replica load adding 1.0 fF
   * - RD, WR, CLK, RST_N
     - 34.0, 37.7, 28.4 and 24.2 fF
     - the timer's input gates and the channel's 75 um to the top edge
   * - AQ0 to AQ3
     - 12.4 to 21.4 fF
     - the predecoders' input gates and the channel

The channel loads are new to the scrambler's outputs, which the flow sized for 10 fF.

The macro on the extracted core
-------------------------------

We ran the macro benches on the extracted core once, by giving the core its layout in a copy of
signoff/sram16x16.toml (``signoff sim signoff/sram16x16.toml macro_checkerboard --corner
typical,slow_cold``, run E, at commit d713737 with the timer's tracks still fixed in the script).

.. list-table:: macro_checkerboard, extracted core against the blocks extracted one by one (run Z)
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Extracted core
     - Blocks (run Z)
   * - typical
     - 0 errors, t_acc 4.17 ns, t_qh 0.60 ns, 47,694 iterations
     - 0 errors, t_acc 4.01 ns, t_qh 0.55 ns
   * - slow_cold
     - 16 errors (the first write, row 0, never happened), 40,806 iterations
     - 0 errors, t_acc 20.01 ns

At slow_cold the post-processing first stopped because the last sample lay 0.15 ns past the end of
the run: the bench's CLK buffer now drives the core's 28 fF of CLK wire as well and is later by
that much. Sampled 1.2 ns before each edge instead of 0.8 ns, the run read 5555 where row 0 held
AAAA, which is the value that the deck's initial conditions give the cell, so the write was lost.

A probe of the first four periods (same netlist, by hand) showed why. WR, which rises for the
first time at the first write, reached the timer 4.12 ns after CLK, and the timer's ACCESS rose
only 1.36 ns before the delayed clock that samples it, too late for its pass-gate flip-flop at
ss, 0.75 V and 0 C, so no word-line pulse followed. Later accesses in that deck followed one
another, so RD or WR was already high. An access after an idle cycle raises ACCESS from low as
the first one does, and is lost the same way. The scrambler's WR output drives 37.7 fF through
the channel against the 10 fF that the flow sized its port buffer for, and column16_timing, which
holds the start slack, takes the timer and the decoder as blocks without that wire, so its row
(2.03 ns at slow_cold in run Z) could not see it. The macro benches therefore stay on the blocks
extracted one by one until the scrambler's outputs drive the core's real loads, from its
placement above the core with a shorter channel or with buffers sized for the load, and
column16_timing takes the core's wire on its start path.
