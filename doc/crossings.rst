Crossings of supply and temperature
===================================

The sign-off corners pair low supply with cold for ss and sf (0.75 V, 0 C), high supply with hot
for ff (1.32 V, 85 C), and low supply with hot for fs (0.75 V, 85 C). We ran each block's shortest
bench once at the two crossings that these pairings leave out, and at slow_cold as their
reference:

- ss 0 C 0.75 V, the corner slow_cold itself.
- ss 0 C 1.32 V, slow devices at the highest supply.
- ff 85 C 0.75 V, fast devices at the lowest supply.

Every figure is from the drawn and extracted column and periphery (Magic, capacitance only), on
nominal devices without mismatch. The clock period follows the supply as in every bench, so the
runs at 0.75 V use 40 ns and the run at 1.32 V uses 20 ns. No block stopped working and no row
was missed at any crossing.

Commands
--------

Each figure was made by ``signoff sim CONFIG BENCH POINT --samples 0``, with CONFIG
signoff/column.toml for column_read, datasheet/records.toml for column64_unscrambled and
signoff/sram16x16.toml for the other benches. ``make -j2 crossings`` runs every one of them, two
at a time, and writes the figures to build/crossings/table.txt. The figures below are from that
target run eight at a time, ``make -j8 crossings``, on the design of commit dfca2ae (run Y), with
the 40 ns period from 0.75 V to 1.08 V, the configurations' solver settings (trapezoidal
integration, reltol 1e-3, chgtol 1e-16, KLU, rshunt 1e13) and column16_timing's 0.5 ns step cap.
It took 3.5 minutes and 19.7 core-minutes on an otherwise idle machine. The earlier run D, on the
schematic periphery, is in the history of this note.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Point
     - POINT
   * - ss 0 C 0.75 V
     - ``--corner slow_cold``
   * - ss 0 C 1.32 V
     - ``--corner slow_cold --at vdd=1.32``
   * - ff 85 C 0.75 V
     - ``--corner fast_hot --at vdd=0.75``
   * - sf 0 C 0.75 V (replica comparison only)
     - ``--corner sf_cold``

Figures
-------

Locked rows come from signoff/sram16x16.limits.toml, project rows from signoff/sram16x16.toml
and signoff/column.toml. "Holds" means signoff judged the row at that point and it was met, since
the row names no corner. "Would hold" means the row names other corners, an ``at`` or mismatch
samples, so it does not bind at the crossing, and the figure is compared with its limit by hand.
At ss 0 C 0.75 V the rows of column16_timing are those of the corner itself, but they take 30
mismatch samples, which these runs leave out. The same holds for the margin rows at ff 85 C
0.75 V.

.. list-table::
   :header-rows: 1
   :widths: 17 19 11 11 11 20 11

   * - Bench
     - Figure
     - ss 0 C 0.75 V
     - ss 0 C 1.32 V
     - ff 85 C 0.75 V
     - Row, limit
     - Status
   * - column_read
     - read_errors
     - 0
     - 0
     - 0
     - read_errors (project), at most 0
     - holds
   * - column_read
     - rbl_cap_ff
     - 15.26 fF
     - 15.22 fF
     - 15.24 fF
     - rbl_capacitance_16 (project), at most 16 fF
     - holds
   * - column_read
     - t_read0_ns
     - 4.23 ns
     - 0.556 ns
     - 1.46 ns
     - none
     - printed
   * - column_read
     - rbl_one_v
     - 0.773 V
     - 1.353 V
     - 0.757 V
     - none
     - printed
   * - column16_timing
     - read_slack_ns
     - 6.05 ns
     - 0.867 ns
     - 2.24 ns
     - read_timing_slack (project), at least 0 ns (mean less 3 sigma)
     - would hold
   * - column16_timing
     - read_window_log
     - 0.819
     - 0.849
     - 0.845
     - read_window_mean (project), at least 0.54
     - would hold
   * - column16_timing
     - write_slack_ns
     - 10.2 ns
     - 1.46 ns
     - 3.82 ns
     - write_timing_slack (project), at least 0 ns (mean less 3 sigma)
     - would hold
   * - column16_timing
     - write_window_log
     - 2.489
     - 2.579
     - 2.685
     - write_window_mean (project), at least 0.54
     - would hold
   * - column16_timing
     - write_held
     - 1
     - 1
     - 1
     - write_held (project), at least 1
     - would hold
   * - column16_timing
     - start_slack_ns
     - 2.47 ns
     - 1.36 ns
     - 2.86 ns
     - start_timing_slack (project), at least 0 ns
     - would hold
   * - column16_timing
     - replica_idle_droop_mv
     - 0 mV
     - 0 mV
     - 0.008 mV
     - replica_idle_droop (project), at most 10 mV
     - holds
   * - column64_access
     - t_access_ns
     - 24.7 ns
     - 4.20 ns
     - 9.87 ns
     - access_time (locked), at most 60 ns
     - holds
   * - column64_access
     - t_rwl_so_ns
     - 10.3 ns
     - 1.18 ns
     - 3.04 ns
     - none
     - printed
   * - column64_access
     - rbl_cap_ff
     - 55.7 fF
     - 54.7 fF
     - 50.4 fF
     - rbl_capacitance_min and _max (project), 40 to 60 fF
     - holds
   * - column64_margin
     - margin_one_mv
     - 429 mV
     - 779 mV
     - 466 mV
     - margin_one (locked), at least 100 mV (ff, 0.75 V, 0 C and 85 C, every sample)
     - would hold
   * - column64_margin
     - margin_zero_mv
     - 328 mV
     - 551 mV
     - 286 mV
     - margin_zero (locked), at least 100 mV (as margin_one)
     - would hold
   * - column64_margin
     - trip_mv
     - 327 mV (0.435 VDD)
     - 549 mV (0.416 VDD)
     - 285 mV (0.380 VDD)
     - none (budget 0.35 to 0.5 of VDD)
     - inside the budget
   * - column64_margin
     - droop_mv, window_ns
     - -1.5 mV in 26.0 ns
     - -1.2 mV in 3.44 ns
     - 3.1 mV in 9.34 ns
     - none
     - printed
   * - column64_unscrambled
     - margin_one_plain_mv, margin_zero_plain_mv
     - 429, 328 mV
     - 779, 551 mV
     - 465, 286 mV
     - none
     - recorded

The run at slow_cold also ran the project row replica_idle_droop_short_period at its own point,
ss 0 C 1.08 V with a 20 ns period, which held at 0 mV. With ``--corner`` signoff applies every row
of the bench at the named corner, so it prints the locked row access_time_typical (at most 5 ns)
as missed at 0.75 V. That row binds at typical and 1.2 V only, and the 4.20 ns at ss 0 C 1.32 V
would hold it.

The shortest read slack in nanoseconds is at ss 0 C 1.32 V (0.87 ns), because every delay shrinks
with the supply. RBL of the stored 1 in column_read ends above VDD at every point, so that read
loses nothing to leakage within the 40 ns period. The 64-row access time at ss 0 C 0.75 V
(24.7 ns, of which 10.3 ns from RWL to SO) is the largest of every run and under half of its
limit. Against run D on the schematic periphery, the drawn timer's longer start delay and read
pulse raised every slack and window and added 3.6 ns to that access. The stored 0 of
column64_margin at ss 0 C 0.75 V now reaches ground before SAE falls, where run D left it 43 mV
above ground, so its margin is back at 328 mV.

Replica load, MIM against MOS
-----------------------------

The replica load (cells/replica_load.spice) carries the bulk of its capacitance in two NMOS gate
capacitors, w 4 um and l 2 um. To see what they do to the read window, we made a variant in which
one kit MIM capacitor (cap_cmim, 11.03 um square, bottom plate on VSS) takes their place. It lives
in crossings/replica_load_mim.spice under its own configuration, crossings/replica_mim.toml, which
the macro and CI never use. That configuration simulates the drawn row decoder, write driver and
timer with the MIM unit's schematic, which carries the drawn MOS unit's own 4 fF of RBL wire.

We measured one unit with crossings/replica_capacitance.sp, as the charge drawn when the unit
falls from VDD to VDD/2 (the replica bitline's working range) and as the small-signal capacitance
at 1 MHz at each end. The MIM capacitor was sized so that the MIM unit matched the MOS unit by
charge at tt 27 C 0.75 V, the supply where the window rows bind, when both schematics carried 8 fF
of estimated wire. The MOS unit below is its schematic, which now carries no wire, so it reads
about 4 fF under the MIM unit and the drawn MOS unit. The command is ``signoff sim
crossings/replica_mim.toml replica_capacitance POINT --samples 0``, with ``-D
load=cells/replica_load.spice`` for the MOS unit and ``--corner typical --at vdd=0.75,1.2`` for tt.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 20

   * - Point
     - MOS, VDD to VDD/2
     - MOS, small signal at VDD/2 and VDD
     - MIM, VDD to VDD/2
   * - tt 27 C 0.75 V
     - 185.4 fF
     - 165.0, 196.9 fF
     - 189.4 fF
   * - tt 27 C 1.2 V
     - 199.9 fF
     - 190.1, 206.0 fF
     - 189.3 fF
   * - ss 0 C 0.75 V
     - 176.6 fF
     - 147.9, 190.4 fF
     - 208.0 fF
   * - ss 0 C 1.32 V
     - 195.5 fF
     - 186.5, 201.0 fF
     - 208.0 fF
   * - ff 85 C 0.75 V
     - 192.7 fF
     - 177.7, 202.7 fF
     - 170.7 fF
   * - sf 0 C 0.75 V
     - 181.5 fF
     - 156.5, 194.2 fF
     - 189.4 fF

The MIM unit moves only with the kit's capacitor corner, which the sign-off corners set to wcs
(+10%) at slow_cold and bcs (-10%) at fast_hot and leave typical at sf_cold. The MOS unit is
lighter at ss and sf 0 C and heavier at ff 85 C, and lighter still towards VDD/2, where the replica
approaches its trip point.

column16_timing with each load, ``signoff sim CONFIG column16_timing POINT --samples 0`` with
CONFIG signoff/sram16x16.toml for MOS (the drawn replica load) and crossings/replica_mim.toml for
MIM:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - read_slack_ns, MOS / MIM
     - read_window_log, MOS / MIM
     - write_slack_ns, MOS / MIM
     - write_window_log, MOS / MIM
   * - ss 0 C 0.75 V
     - 6.05 / 8.46
     - 0.819 / 1.020
     - 10.19 / 12.61
     - 2.489 / 2.684
   * - ss 0 C 1.32 V
     - 0.867 / 0.946
     - 0.849 / 0.901
     - 1.46 / 1.53
     - 2.579 / 2.624
   * - ff 85 C 0.75 V
     - 2.24 / 2.14
     - 0.845 / 0.821
     - 3.82 / 3.71
     - 2.685 / 2.661
   * - sf 0 C 0.75 V
     - 4.46 / 5.25
     - 0.870 / 0.966
     - 7.45 / 8.22
     - 2.634 / 2.726

With the MOS load the read window's logarithm stays between 0.819 and 0.870 at all four points,
and with the MIM load it spreads from 0.821 at ff 85 C 0.75 V to 1.020 at ss 0 C 0.75 V, so the
gate capacitors still make the window track process and temperature. The MIM load would lengthen
the read pulse at ss 0 C 0.75 V by 2.4 ns for nothing. The write window moves by at most 0.2 in
its logarithm and stays above 2.4 with either load. Every figure of both loads would hold its row.
The macro keeps the MOS load.
