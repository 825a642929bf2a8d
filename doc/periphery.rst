Drawn periphery
===============

The row decoder, the write driver, the timer and the replica load are drawn beside the read
column, each by its own script on KLayout's Python API, and share the drawing primitives of
layout/draw.py (boxes, kit devices, contacts, vias, ties and labels). Each script places and wires
its own devices. Every block passes the kit's DRC and matches its schematic in LVS under a
configuration of its own, and signoff/sram16x16.toml simulates every one of them from its
extracted layout (Magic, capacitance only). The scrambler and the top-level wiring are the only
parts of the macro still simulated without a drawn layout of our own.

.. list-table:: Drawn blocks (bounding boxes of the GDS, spines and rail overhangs included)
   :header-rows: 1
   :widths: 18 22 16 12 32

   * - Block
     - Script
     - Size
     - Area
     - Placement in the macro
   * - column
     - layout/column.py
     - 4.71 x 53.14 um
     - 250.3 um2
     - 16 abutted at a 4.55 um pitch, every other one mirrored in x
   * - row_decoder
     - layout/row_decoder.py
     - 17.16 x 54.64 um
     - 937.6 um2
     - left of column 0, its right edge on the column's left boundary
   * - write_driver
     - layout/write_driver.py
     - 4.73 x 3.83 um
     - 18.1 um2
     - one on top of each column, mirrored as the column is
   * - timer
     - layout/timer.py
     - 66.26 x 16.20 um
     - 1,073.4 um2
     - below the array, beside the replica load
   * - replica_load
     - layout/timer.py
     - 6.08 x 7.16 um
     - 43.5 um2
     - beside the timer

The blocks of one macro add up to 6,349 um2 (16 columns, 16 write drivers, the decoder, the timer
and one replica load), without the routed scrambler and the wiring between blocks. The macro is
not assembled yet.

Row decoder
-----------

The 32 word-line drivers stand in a strip at the column's 2.82 um row pitch, two to a row and
odd rows mirrored as the array's are. The WWL driver of a row sits next to the array and the RWL
driver on the far side of ten vertical Metal2 tracks (WEN_R, the eight predecoded lines and
WEN_W). Each driver's output rises to Metal3 on the column's own WWL or RWL track, and the
predecoded inputs cross the tracks on Metal4. The strip's VSS spine is the column's, so the two
share it on abutment. Its VDD rails stop 180 nm short of that spine, since the column's VDD rails
start behind it, so the assembled macro must join the strip's VDD spine to the array's on a
higher metal. Both predecoders with their input buffers lie in one row pair at the foot, which
reaches 1.7 um below the column's sense periphery. No device size changed.

Write driver
------------

The four inverters of a driver stand in one NMOS row and one PMOS row within the column's
4.55 um pitch, on top of the array's last VSS rail. WBL leaves its bottom edge at the column's
Metal2 track and WBLB turns along the bottom edge to its own, so the driver's bit lines join the
column's, and RBL's track stays clear. Its spines are the column's, so sixteen drivers abut with
every other one mirrored. WD is a Metal2 pin that reaches the top edge, for the scrambler above.

Timer and replica load
----------------------

The timer is drawn as two rows of devices on a shared VSS rail, the lower one mirrored. Each net
leaves its devices on Metal2 and runs on its own Metal3 track, and the nets used in both rows
meet on Metal4. The four replica read stacks are drawn as the bit cell's read port is (0.3/0.13
um NMOS, the same orientation, one shared diffusion strip, pull-down gate on VDD). The dummy word
line is a 1.6 um wide Metal3 line over the twelve dummy access gates, since a 200 nm line of 16
column pitches carried only 10 fF in the timer's sparser wiring. The 15 wl_driver enable inputs
that the dummy enable stands for are drawn as devices (one 15-finger pair of 0.9 um NMOS and
0.6 um PMOS gates with source and drain on their supply) and are written into cells/timer.spice.
Netgen drops devices whose source and drain are shorted, so LVS does not count them; the
extracted netlist holds all 30 enable fingers and the 12 dummy gates. The replica load carries
its two 4/2 um MOS capacitors and four off drains on a second VSS rail with a short RBL_REP bus.

The drawn wire moved the timer's timing, so some of its sizes changed with the drawing (design
failure notes, "Drawn timer twice as slow as its schematic" and "A 64-row read overran the 40 ns
period"):

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Devices
     - Schematic, then drawn
     - Reason
   * - start delay, eight stages
     - 0.7 um, then 0.6 um channels
     - about 3 fF of wire a stage nearly doubled the delay; 0.5 um lost the first access out of
       reset at slow_cold
   * - replica precharge
     - 0.6 um, then 2 x 1.2 um
     - the drawn pulse ends later, and a 64-row replica must still recover before the next edge
   * - WLEN driver (slave NOR)
     - 0.3/0.6 um, then 0.6/1.2 um
     - WLEN carries 12 fF of wire, four gates and the replica precharge
   * - clear inverter
     - 0.3/0.45 um, then 0.6/0.9 um
     - it ends every pulse
   * - read, write and dummy enable gates
     - 0.45 um, then 0.9 um
     - READ_B carries 7 fF of wire and five gates; the dummy gate stays a copy of the read gate

Loads against the schematic
---------------------------

The schematics had estimated wire capacitors where the layout was not drawn. Each was compared
with the extraction (``signoff extract`` on the block's configuration, the sum of every extracted
capacitor on the net with its couplings) and then taken out of the schematic. The table is from
commit d4940a3.

.. list-table:: Assumed and extracted loads
   :header-rows: 1
   :widths: 26 34 40

   * - Net
     - Assumed
     - Extracted
   * - WEN_R, WEN_W (decoder)
     - 7.2 fF of wire each in cells/sram16x16.spice and the column benches
     - 20.0 and 20.1 fF of wire, of which about 8 fF is the track (design failure notes, "Row
       decoder's enables heavier than estimated")
   * - predecoded lines
     - no wire
     - 23.4 to 30.9 fF each
   * - RWL and WWL inside the strip
     - no wire
     - 2.6 to 3.3 fF on an RWL, 0.96 fF on a WWL
   * - DUMMY_EN (timer)
     - 34 fF, 26 fF of it for 15 enable inputs
     - the 15 inputs drawn as devices and 7.98 fF of wire
   * - DUMMY_WL (timer)
     - 16.5 fF
     - 16.38 fF
   * - RBL_REP (timer and replica load)
     - 8.0 fF of wire in the replica load
     - 4.12 fF in the timer and 4.03 fF in the replica load, 8.15 fF together
   * - WD (write driver)
     - about 1.5 fF
     - 1.78 fF by charge, 0.58 fF of it wire
   * - WBL, WBLB inside the write driver
     - junctions only
     - 0.77 and 0.76 fF of wire, about 9% of the column's own
   * - SAE, PCH_B across the array
     - 11.6 fF each in cells/sram16x16.spice
     - 2.16 and 0.62 fF in each extracted column, 34.5 and 9.9 fF over sixteen

The extracted columns already carried SAE and PCH_B across the array, so the macro's 11.6 fF
estimates counted that wire twice and are gone from cells/sram16x16.spice. The column benches
keep them for the fifteen columns that they lump into devices without wire. The replica for the
64-row benches is four replica load units on the timer's own RBL_REP, which now carry 20.2 fF of
wire against the 32 fF that four units of the schematic carried. The units' MOS capacitors hold
about 190 fF each, so the replica is 1.5% lighter.

Per-block rows
--------------

Each configuration has DRC, LVS, capacitance extraction and rows on the block alone at typical,
slow_cold and fast_hot, from ``signoff run signoff/BLOCK.toml`` at commit d4940a3 (extracted
layouts).

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 16 16

   * - Block
     - Row or figure
     - typical
     - slow_cold
     - fast_hot
   * - row_decoder
     - decode_errors, all 16 addresses on each enable (at most 0)
     - 0
     - 0
     - 0
   * - row_decoder
     - WEN_R to RWL rise, slowest row (printed)
     - 0.169 ns
     - 1.345 ns
     - 0.113 ns
   * - write_driver
     - write_errors, a bit cell overturned at each WD edge (at most 0)
     - 0
     - 0
     - 0
   * - write_driver
     - settle_slack, WD to both bit lines within 10% of their rails (at least 0)
     - 1.185 ns
     - 0.513 ns
     - 1.278 ns
   * - timer
     - sequence_errors, read and write access on the replica load (at most 0)
     - 0
     - 0
     - 0
   * - timer
     - read pulse, WEN_R 50% to 50% (printed)
     - 1.618 ns
     - 11.02 ns
     - 1.237 ns
   * - replica_load
     - RBL_REP capacitance over the schematic's (0.94 to 1.00)
     - 0.961
     - 0.958
     - 0.961

The write driver's settle slack is taken against what the start delay leaves for the data path
after the data register's clock tree and clock-to-Q: 2.5 ns at 0.75 V (6 ns less 3.5 ns) and 1.5 ns
from 1.08 V (2 ns less 0.5 ns). The replica load's band allows it to be lighter than the schematic
by its 8 fF of wire, part of which the timer carries, and by the kit's 4.3 fF pre-layout estimate
on its six devices, which extraction replaces.

The macro on drawn periphery
----------------------------

Run X is CI on a clean clone of commit dfca2ae, where every bench of signoff/sram16x16.toml runs
on the drawn column and periphery, and run P is CI at commit 95afc55 on the schematic periphery.

.. list-table:: Timing rows, run P (schematic periphery) against run X (drawn periphery)
   :header-rows: 1
   :widths: 40 30 30

   * - Row, corner
     - Run P
     - Run X
   * - read_timing_slack, 3 sigma, slow_cold / sf_cold
     - 1.97 / 1.53 ns
     - 4.13 / 3.22 ns
   * - read_window_mean, slow_cold / sf_cold
     - 0.632 / 0.654
     - 0.821 / 0.871
   * - read_window_sigma, slow_cold / sf_cold
     - 0.110 / 0.103
     - 0.091 / 0.085
   * - write_timing_slack, 3 sigma, slow_cold / sf_cold
     - 7.12 / 5.17 ns
     - 8.65 / 6.44 ns
   * - write_window_mean, _sigma, slow_cold / sf_cold
     - 2.314 / 2.432, 0.103 / 0.107
     - 2.463 / 2.612, 0.086 / 0.090
   * - start_timing_slack, worst sample, slow_cold / sf_cold
     - 1.26 / 1.55 ns
     - 2.03 / 1.54 ns
   * - replica_idle_droop, worst corner
     - 0.49 mV (slow_cold)
     - 0.05 mV (fast_hot)
   * - access_time_typical, column64_access
     - 3.86 ns
     - 4.42 ns
   * - access_time, column64_access, slow_cold
     - 21.06 ns
     - 24.72 ns
   * - macro t_acc, checkerboard, typical / slow_cold
     - 3.43 / 16.08 ns
     - 4.01 / 20.01 ns

Every row still holds. The drawn timer's longer start delay and read pulse raise the start slack
and the read window and cost 0.56 ns of access time at typical, where the 5 ns limit leaves
0.58 ns. A 64-row word line at slow_cold now closes about 1 ns before the next edge of the 40 ns
period (design failure notes, "A 64-row read overran the 40 ns period"), so a column longer than
64 rows needs a longer period there. The accessed RWL rises 0.57 ns after the dummy word line at
slow_cold (0.52 ns with neither enable's wire drawn, both by hand at commit d680497), so the
replica still starts with the word line that it stands for.

Each column16_timing run took 62 s of one core in run X against 45 s in run P, and each macro run
1,715 to 2,052 s against 1,352 to 1,581 s, with 2 to 10% fewer Newton iterations (README, section
"Run cost"). Run C, the first six periods of macro_checkerboard on both peripheries side by side,
gave the same load time an iteration on both (27.4 and 27.6 ms at typical), so the difference in
cpu_s between runs X and P came from the machine, not from the drawn blocks.
