Crossings of supply and temperature
===================================

The sign-off corners pair low supply with cold for ss and sf (0.75 V, 0 C), high supply with hot
for ff (1.32 V, 85 C), and low supply with hot for fs (0.75 V, 85 C). We ran each block's shortest
bench once at the two crossings that these pairings leave out, and at slow_cold as their
reference:

- ss 0 C 0.75 V, the corner slow_cold itself.
- ss 0 C 1.32 V, slow devices at the highest supply.
- ff 85 C 0.75 V, fast devices at the lowest supply.

Every figure is from the schematic periphery with the extracted column (Magic, capacitance only),
on nominal devices without mismatch. The clock period follows the supply as in every bench, so
the runs at 0.75 V use 40 ns and the run at 1.32 V uses 20 ns. No block stopped working and no
row was missed at any crossing.

Commands
--------

Each figure was made by ``signoff sim CONFIG BENCH POINT --samples 0``, with CONFIG
signoff/column.toml for column_read, datasheet/records.toml for column64_unscrambled and
signoff/sram16x16.toml for the other benches. ``make -j2 crossings`` runs every one of them, two
at a time, and writes the figures to build/crossings/table.txt. The figures below are from that
target on a clone of commit 95afc55 (run D), with the 40 ns period from 0.75 V to 1.08 V, the
start path cut from the routed netlist, the configurations' solver settings (trapezoidal
integration, reltol 1e-3, chgtol 1e-16, KLU, rshunt 1e13) and column16_timing's 0.5 ns step cap.
It ran beside the timing records, so its run time is not given.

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
the row names no corner. "Would hold" means the row names other corners, an ``at`` or mismatch samples, so it does
not bind at the crossing, and the figure is compared with its limit by hand. At ss 0 C 0.75 V the
rows of column16_timing are those of the corner itself, but they take 30 mismatch samples, which
these runs leave out. The same holds for the margin rows at ff 85 C 0.75 V.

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
     - 4.15 ns
     - 0.602 ns
     - 1.47 ns
     - read_timing_slack (project), at least 0 ns (mean less 3 sigma)
     - would hold
   * - column16_timing
     - read_window_log
     - 0.626
     - 0.655
     - 0.628
     - read_window_mean (project), at least 0.54
     - would hold
   * - column16_timing
     - write_slack_ns
     - 8.74 ns
     - 1.23 ns
     - 3.17 ns
     - write_timing_slack (project), at least 0 ns (mean less 3 sigma)
     - would hold
   * - column16_timing
     - write_window_log
     - 2.347
     - 2.429
     - 2.511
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
     - 1.52 ns
     - 1.18 ns
     - 2.47 ns
     - start_timing_slack (project), at least 0 ns
     - would hold
   * - column16_timing
     - replica_idle_droop_mv
     - 0.489 mV
     - 0.010 mV
     - 0.032 mV
     - replica_idle_droop (project), at most 10 mV
     - holds
   * - column64_access
     - t_access_ns
     - 21.1 ns
     - 3.63 ns
     - 8.54 ns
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
     - 56.2 fF
     - 54.7 fF
     - 50.6 fF
     - rbl_capacitance_min and _max (project), 40 to 60 fF
     - holds
   * - column64_margin
     - margin_one_mv
     - 430 mV
     - 780 mV
     - 467 mV
     - margin_one (locked), at least 100 mV (ff, 0.75 V, 0 C and 85 C, every sample)
     - would hold
   * - column64_margin
     - margin_zero_mv
     - 284 mV
     - 550 mV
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
     - -0.4 mV in 24.7 ns
     - 0.7 mV in 3.19 ns
     - 3.6 mV in 8.63 ns
     - none
     - printed
   * - column64_unscrambled
     - margin_one_plain_mv, margin_zero_plain_mv
     - 430, 284 mV
     - 780, 550 mV
     - 466, 286 mV
     - none
     - recorded

The run at slow_cold also ran the project row replica_idle_droop_short_period at its own point,
ss 0 C 1.08 V with a 20 ns period, which held at 0 mV. With ``--corner`` signoff applies every row
of the bench at the named corner, so it prints the locked row access_time_typical (at most 5 ns)
as missed at 0.75 V. That row binds at typical and 1.2 V only, and the 3.63 ns at ss 0 C 1.32 V
would hold it.

The shortest read slack in nanoseconds is at ss 0 C 1.32 V (0.60 ns), because every delay shrinks
with the supply, while its window logarithm (0.655) is the largest of the three points. RBL of the
stored 1 in column_read ends above VDD at every point, so that read loses nothing to leakage
within the 40 ns period. The 64-row access time at ss 0 C 0.75 V (21.1 ns, of which 10.3 ns from
RWL to SO) is the largest of every run and about a third of its limit. At the same point the
stored 0 of column64_margin was still 43 mV above ground when SAE fell, where it had reached
ground at the 100 ns period, so its margin fell from 327 to 284 mV; we did not look into this
further, and it stays far above the 100 mV that the margin rows ask at ff.

Replica load, MIM against MOS
-----------------------------

The replica load (cells/replica_load.spice) carries the bulk of its capacitance in two NMOS gate
capacitors, w 4 um and l 2 um. To see what they do to the read window, we made a variant in which
one kit MIM capacitor (cap_cmim, 11.03 um square, bottom plate on VSS) takes their place. It lives
in crossings/replica_load_mim.spice under its own configuration, crossings/replica_mim.toml, which
the macro and CI never use.

We measured one unit with crossings/replica_capacitance.sp, as the charge drawn when the unit
falls from VDD to VDD/2 (the replica bitline's working range) and as the small-signal capacitance
at 1 MHz at each end. The MIM capacitor was sized so that the MIM unit matches the MOS unit by
charge at tt 27 C 0.75 V, the supply where the window rows bind. The command is
``signoff sim crossings/replica_mim.toml replica_capacitance POINT --samples 0``, with
``-D load=cells/replica_load.spice`` for the MOS unit and ``--corner typical --at vdd=0.75,1.2``
for tt.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 20

   * - Point
     - MOS, VDD to VDD/2
     - MOS, small signal at VDD/2 and VDD
     - MIM, VDD to VDD/2
   * - tt 27 C 0.75 V
     - 193.4 fF
     - 173.0, 204.9 fF
     - 193.4 fF
   * - tt 27 C 1.2 V
     - 207.9 fF
     - 198.1, 214.0 fF
     - 193.3 fF
   * - ss 0 C 0.75 V
     - 185.4 fF
     - 156.7, 199.2 fF
     - 212.4 fF
   * - ss 0 C 1.32 V
     - 204.3 fF
     - 195.3, 209.8 fF
     - 212.4 fF
   * - ff 85 C 0.75 V
     - 199.9 fF
     - 184.9, 209.9 fF
     - 174.3 fF
   * - sf 0 C 0.75 V
     - 189.5 fF
     - 164.5, 202.2 fF
     - 193.4 fF

The MIM unit moves only with the kit's capacitor corner, which the sign-off corners set to wcs
(+10%) at slow_cold and bcs (-10%) at fast_hot and leave typical at sf_cold. The MOS unit is
lighter at ss and sf 0 C and heavier at ff 85 C, and lighter still towards VDD/2, where the replica
approaches its trip point.

column16_timing with each load, ``signoff sim CONFIG column16_timing POINT --samples 0`` with
CONFIG signoff/sram16x16.toml for MOS and crossings/replica_mim.toml for MIM:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Point
     - read_slack_ns, MOS / MIM
     - read_window_log, MOS / MIM
     - write_slack_ns, MOS / MIM
     - write_window_log, MOS / MIM
   * - ss 0 C 0.75 V
     - 4.15 / 6.13
     - 0.626 / 0.826
     - 8.74 / 10.73
     - 2.347 / 2.529
   * - ss 0 C 1.32 V
     - 0.602 / 0.648
     - 0.655 / 0.691
     - 1.23 / 1.28
     - 2.429 / 2.463
   * - ff 85 C 0.75 V
     - 1.47 / 1.32
     - 0.628 / 0.582
     - 3.17 / 3.02
     - 2.511 / 2.456
   * - sf 0 C 0.75 V
     - 2.93 / 3.48
     - 0.646 / 0.734
     - 6.23 / 6.73
     - 2.466 / 2.537

With the MOS load the read window's logarithm stays between 0.626 and 0.655 at all four points,
and with the MIM load it spreads from 0.582 at ff 85 C 0.75 V to 0.826 at ss 0 C 0.75 V, so the
gate capacitors do make the window track process and temperature. At sf 0 C, where the MIM
corner is typical, the MOS load's own change alone is worth 0.08 in the logarithm. At slow_cold
and fast_hot the MIM corner's 10% can add up to about 0.1 more (ln 1.1) in the wrong direction.
The MIM load would lengthen the read pulse at ss 0 C 0.75 V by 2.0 ns for nothing, and leave
ff 85 C 0.75 V with the narrowest read window of every run, near the 0.54 that the mean row asks
at the cold corners. At the 40 ns period its longer pulse also left the replica bitline 8.75 mV
below VDD before an edge at ss 0 C 0.75 V, close to the 10 mV of replica_idle_droop. The write
window moves by at most 0.18 in its logarithm and stays above 2.3 with either load. Every figure of both loads would hold its row. The macro keeps the MOS load.
