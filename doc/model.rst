Column model
============

The column model (model/column.sv) is a real-number SystemVerilog model of one read column. It
holds the bit cells written through WWL, and during a read it integrates the read bitline (RBL)
from its precharged level with the currents of the accessed and the unaccessed cells. The sense
buffer switches SO a characterised delay after RBL crosses its trip point. The model is used for
the long records (margin and access against supply, temperature and row count), and it is
compared with the extracted column at every corner.

Equations
---------

While PCH_B is low, RBL is held at VDD. Once PCH_B is high, the model integrates, in 1 ps steps,

.. math::

   C_{BL} \frac{dV}{dt} = -\Big[ n_{r0} I_{r0}(V) + n_{r1} I_{r1}(V) + n_{l0} I_{l0}(V)
   + n_{l1} I_{l1}(V) - I_{p}(V) \Big], \qquad C_{BL} = c_{fixed} + N_{rows}\, c_{row}

where :math:`n_{r0}` and :math:`n_{r1}` count the accessed cells storing 0 and 1, and
:math:`n_{l0}` and :math:`n_{l1}` the unaccessed ones. An unaccessed cell of unknown state is
counted as a stored 0, which leaks more. RBL is clamped between 0 and VDD.

While SAE is high, SO follows the comparison of RBL with :math:`V_{trip}`: it rises
:math:`t_{buf,rise}` after SAE opens on a high RBL, and falls :math:`t_{buf,fall}` after RBL
has fallen through :math:`V_{trip}`. While SAE is low, SO holds. An accessed cell of unknown
state makes SO unknown.

The model times a read from RWL 50%. Its access time, CLK 50% to Q 50%, is

.. math::

   t_{access} = t_{start} + t_{RWL \to SO} + t_{XOR}

where the start delay (CLK to RWL) and the read XOR's delay (SO to Q) are copied from a
transistor run of the same path, for each stored value. Only :math:`t_{RWL \to SO}` is computed
by the model, so a separate row holds that part to the extracted column.

Parameters
----------

The parameter file is written by model/characterise.py into the run folder as
column_parameters.txt. It holds one value a line in the order of the table below, then the
current table. Lines starting with ``#`` are comments.

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Name
     - Unit
     - Meaning and measurement
   * - vdd
     - V
     - supply of the corner
   * - c_fixed, c_row
     - F
     - RBL capacitance, a fixed part and a part per row. A constant current (60 uA from 1.08 V,
       20 uA below) is drawn from a floating RBL, every cell storing 1, and the time from 0.95 VDD
       to :math:`V_{trip}` gives the charge. This is done on the 16-row extracted column and on
       the 64-row stack of column64_access (the extracted column, 48 schematic read ports and
       their wire), and the two are split into a fixed and a per-row part.
   * - v_trip
     - V
     - RBL at which SO crosses VDD/2 with SAE high, from a DC sweep in 0.25 mV steps
   * - t_buf_fall
     - ns
     - RBL ramped by a source through :math:`V_{trip}` at the 64-row read slope
       (:math:`I_{r0}(V_{trip})` over the 64-row capacitance), to SO 50% falling
   * - t_buf_rise
     - ns
     - SAE 50% rising to SO 50% rising, with RBL held at VDD and SO low from the last read.
       SAE is driven through sg13g2_buf_1.
   * - points, table
     - V, A
     - 41 rows from 0 to VDD. Columns are the accessed cell storing 0 and 1, the unaccessed cell
       storing 0 and 1, and the off precharge device's current into RBL. Positive cell currents
       discharge RBL.

The current table comes from DC sweeps of a source at RBL on four extracted columns, with every
cell storing the same value, held through its open write port (WWL high, WBL and WBLB driven).
PCH_B and SAE are high. With :math:`I_{00}, I_{01}` the currents that the source delivers to
the idle columns storing 0 and 1, and :math:`I_{10}, I_{11}` those with RWL1 high,

- the unaccessed stored 1, :math:`I_{l1}`, is taken from a schematic read_port with QB low;
- the off precharge is :math:`I_p = 16 I_{l1} - I_{01}`, which includes the sense buffer's input;
- :math:`I_{l0} = (I_{00} + I_p)/16`, :math:`I_{r0} = I_{10} - I_{00} + I_{l0}` and
  :math:`I_{r1} = I_{11} - I_{01} + I_{l1}`.

The table is checked before it is written: the stored-0 read current must be positive over the
upper half of the swing, every other current must stay below 1% of it and below 10 nA, and the
off precharge must feed RBL. A schematic read_port storing 0 is swept as well, and its leakage
is printed beside the extracted one (i_leak_zero_port_pa).

The same command also runs the 64-row path from CLK through the kit buffers and flip-flops, the
decoder, the timer with its 64-row replica load and the read XOR, with a read of a stored 0 and
then of a stored 1. It gives :math:`t_{start}` and :math:`t_{XOR}` for both values and the read
window (RWL 50% rising to SAE 50% falling), which is written as a comment in the parameter file
and in window.txt.

Comparison
----------

The reference is benches/column64_access.sp itself, run with the same header and netlist, so its
column is the extracted one (Magic, capacitance only) and the rest is schematic. The model runs
in Icarus (model/access_tb.sv) with 64 rows and the same stored pattern: row 1 holds 0 under 63
ones, then 1 under 63 zeros, each read after a read of row 0. RWL, SAE and PCH_B switch together.
Both times are the worse of the two stored values. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - rwl_so_error_pct
     - magnitude of the model's RWL 50% to SO 50% against the reference, in % of the reference
       (row model_rwl_so_agreement, at most 15% at typical)
   * - access_error_pct
     - the same for CLK 50% to Q 50% (row model_agreement, at most 15% at typical)
   * - reference\_... , model\_...
     - the times behind both, for each stored value
   * - c_bl_ff, v_trip_v, t_buf_fall_ns, i_read_ua, window_ns, ...
     - the characterised parameters, i_read_ua at RBL = VDD
   * - cpu_s, cpu_reference_s
     - CPU seconds of all simulations, and of the reference alone

The command fails on any ngspice error, a missing edge or figure, an Icarus failure, or a current
table that breaks the checks above.

Results
-------

Figures from ``signoff sim signoff/sram16x16.toml model --corner CORNER`` at commit 006ff07, two
corners at a time on a shared machine. They compare the model with the extracted column.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 14 14 12 14

   * - Corner
     - RWL to SO, extracted (ns)
     - RWL to SO, model (ns)
     - Error (%)
     - Access, extracted (ns)
     - Access, model (ns)
     - Error (%)
     - CPU (s)
   * - typical
     - 1.197
     - 1.089
     - 9.0
     - 3.859
     - 3.751
     - 2.8
     - 96
   * - slow_cold
     - 10.356
     - 9.604
     - 7.3
     - 20.847
     - 20.103
     - 3.6
     - 105
   * - fast_hot
     - 0.876
     - 0.795
     - 9.2
     - 3.208
     - 3.128
     - 2.5
     - 98
   * - sf_cold
     - 6.723
     - 6.246
     - 7.1
     - 13.996
     - 13.551
     - 3.2
     - 98
   * - fs_hot
     - 4.226
     - 3.849
     - 8.9
     - 11.635
     - 11.198
     - 3.8
     - 108

CI on a clean clone of commit 4cfad2c gave the same errors at all five corners to the second
decimal. In CI on a clean clone of commit 95afc55 (run P), with the clock period from 0.75 V to
1.08 V cut from 100 ns to 40 ns, the access error was 2.80, 2.46, 4.51, 3.43 and 3.40% and the
RWL-to-SO error 9.01, 9.22, 7.02, 6.82 and 9.01% at typical, fast_hot, slow_cold, sf_cold and
fs_hot. The table above keeps the figures at 100 ns. The worst stored value is the 0 at every corner, for both the reference and the model. The
reference run (column64_access) takes about two thirds of the CPU time. An earlier run at typical, on a less
loaded machine, took 72 s.

.. list-table:: Characterised parameters
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - C_BL, 64 rows (fF)
     - c_row (fF)
     - V_trip (V)
     - t_buf_fall (ns)
     - t_buf_rise (ns)
     - I_r0 at VDD (uA)
     - Window (ns)
   * - typical
     - 52.89
     - 0.779
     - 0.479
     - 0.423
     - 0.081
     - 60.9
     - 3.40
   * - slow_cold
     - 55.51
     - 0.845
     - 0.326
     - 4.053
     - 0.575
     - 4.50
     - 24.66
   * - fast_hot
     - 50.40
     - 0.722
     - 0.496
     - 0.288
     - 0.057
     - 89.0
     - 2.70
   * - sf_cold
     - 53.12
     - 0.792
     - 0.343
     - 2.438
     - 0.354
     - 6.00
     - 17.55
   * - fs_hot
     - 53.26
     - 0.792
     - 0.269
     - 1.519
     - 0.286
     - 11.8
     - 11.17

The model is fast by 7 to 9% at every corner. It draws the full read current from RWL 50% on and
starts from a released precharge, while in the transistor path RWL is still rising at that
point, so an error of this sign is expected. The model is not tuned for any corner.

The sense buffer is slow near its trip point at low supply: at slow_cold SO falls 4.05 ns after
RBL has crossed :math:`V_{trip}`, by which time a 64-row RBL is near 0 V. This delay depends
on the slope at which RBL crosses, and it is characterised at the 64-row slope only, so the model
will be less accurate for much longer or shorter columns.

Other supplies
--------------

``-D model_reference=skip`` leaves out the reference and the Icarus comparison, so a record can
characterise the column at any supply and temperature for about 20 s of CPU:

::

   signoff sim signoff/sram16x16.toml model --corner fast_hot --at vdd=0.6 --at temp=85 -D model_reference=skip

The parameters are then in build/signoff/sram16x16.sim.model/spec/model/RUN/column_parameters.txt.
No agreement figure is printed, so the command reports the model rows as not measured and exits
with status 1. This ran at ff, 85 C, 0.6 V and 0.5 V. At 0.5 V the stored-0 read current at VDD is
2.03 uA, an unaccessed stored 0 leaks 0.30 nA, and the read window is 36.4 ns.

Planted fault
-------------

tests/faults/precharge_driver_from_delay_stage.patch gives the timer's precharge driver the
sizes of a start-delay stage (minimum width, 0.7 um channels). PCH_B then reaches 50% 0.73 ns
after RWL 50% at typical, against 0.1 ns before it in the clean timer (the characterisation's
path deck on the patched netlist), and the precharge fights the read
for much of the bitline time. The read still completes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, typical
     - Clean
     - Faulted
   * - RWL to SO, extracted (ns)
     - 1.197
     - 1.460
   * - RWL to SO, model (ns)
     - 1.089
     - 1.089
   * - rwl_so_error_pct
     - 9.0
     - 25.4 (fails, at most 15)
   * - access_error_pct
     - 2.8
     - 8.9 (passes)

The faulted figures are from the fault run that ``signoff run signoff/sram16x16.toml --only faults``
made for this entry. The whole faults check was not completed, because it also reruns every row
of the specification on a clean copy. As expected, the locked access row does not see the fault,
because the start and XOR delays that the model copies make up most of the access.

We first tried the precharge gate taking the late copy of READ_B on both inputs. That releases
PCH_B only four small inverters later, still no later than RWL 50%, and the reference's RWL to
SO did not move (1.1967 ns against 1.1969 ns), so that slip cannot be caught by any timing row.
