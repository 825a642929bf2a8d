Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and
the plan. A second round of cases came later from reading the plan and the specification, with
nothing simulated. Each row below is a case that held for the plan, the fix, and the run or test
that covers it. Where the cover is not built yet, the row says so and the item is on
signoff/pending.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - margin_zero read at a fixed 60 ns window passes a cell with 5% of its current
     - serious
     - both margins are taken when SAE falls, with the timer and a 64-row replica load in the
       64-row bench, against the same sample's trip point from a DC sweep
     - column64_margin, 30 samples at fast_hot, 0.75 V, 0 C and 85 C; the stored-1 margin at
       60 ns is printed as a figure
   * - R2
     - a one-stack replica on twice a column's load lets a 2 sigma weak cell outlast it at sf
       and ss, 0.75 V, 0 C
     - serious
     - four replica stacks on a proportional load (replica_load, one unit per 16 rows), started
       by a dummy word line that copies the WEN gate and the final decoder gate
     - rows read_timing_slack and write_timing_slack, 30 samples at slow_cold and sf_cold;
       the 300-sample run of make timing-records is not done yet (pending)
   * - R3
     - RBL not a port of the drawn column, so the 64-row bench could measure a 16-row bitline
     - serious
     - RBL is a port of column
     - rows rbl_capacitance_min and rbl_capacitance_max (40 to 60 fF) on column64_access;
       LVS of the drawn column is pending
   * - R4
     - a word-line driver fault at a tenth of its width moves access_time_typical by a few
       percent only
     - serious
     - the planted fault is the read word line's final gate taking WEN_W instead of WEN_R
     - the [[fault]] entry on spec:access_time_typical
   * - R5
     - after reset no read has happened, so Q is unknown, and a warm reset after a read with
       flip 1 inverts Q
     - serious
     - while RST_N is low the timer holds WLEN low, the precharge on and SAE high, so every
       sense latch follows a precharged RBL and Q leaves reset as FFFF
     - macro_checkerboard and macro_image count Q bits not at 1 after reset as errors; the
       Icarus reset test is pending with the column model
   * - R6
     - an always-on replica stack draws 3 to 10 uA against a 100 nA standby limit
     - serious
     - the replica's access gates follow the pulse through the dummy word line, and its own
       precharge is released only during the pulse
     - standby_current on macro_standby; row replica_idle_droop (under 10 mV) on
       column16_timing
   * - R7
     - a column model that stops at the RBL crossing misses the buffer and latch delay
     - serious
     - the model adds a characterised buffer delay after the crossing
     - not built yet (model bench pending)
   * - R8
     - Q is not held until the next read, because flip_rd changes at the next read's edge
     - minor
     - the interface gives an output hold t_qh after the next read's edge
     - measure/macro.py samples Q just before every edge and expects the previous read's data
       there, so a read that lands one cycle early is counted (tests/test_macro.py)
   * - R9
     - a 4,000-device macro deck whose TSTEP caps the step could take hours
     - minor
     - every macro deck gives TMAX (a hundredth of the clock period)
     - macro_checkerboard prints iterations and cpu_s from ngspice's rusage
   * - R10
     - the droop budget left out the stacks and mismatch
     - minor
     - budget restated
     - column64_margin prints droop_mv, trip_mv and both margins for the unscrambled worst case

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - a 3 sigma timing row passes a design in which up to 29% of macros hold a failing cell,
       and read delay near threshold is skewed towards slow
     - serious
     - the windows are also held as ln(available over needed time), sigma at most 0.12 and mean at
       least 0.54, which together ask mean less 4.5 sigma at least 0
     - rows read_window_sigma, read_window_mean, write_window_sigma and write_window_mean, 30
       samples at slow_cold and sf_cold; the 3 sigma rows stay
   * - 2
     - the start delay is checked against logic with no clock tree and no mismatch
     - serious
     - the start delay was doubled (eight stages at L 0.7 um); column16_timing feeds address,
       data, RD and WR through kit flip-flops behind two clock buffers, as a routed tree would
     - row start_timing_slack, 30 samples at slow_cold and sf_cold
   * - 3
     - no macro bench writes a 0 over a stored 1
     - serious
     - macro_checkerboard starts every cell at the complement of its first written value;
       column16_timing includes write_driver and writes each value over its opposite
     - macro_checkerboard at every corner; row write_held
   * - 4
     - the write slack is taken when the pulled-down node crosses VDD/2, before the cell has
       committed
     - serious
     - the write slack is taken to the later of both storage nodes crossing VDD/2, and a sample
       whose cells do not hold the new value after the pulse fails
     - rows write_timing_slack and write_held

First cut
---------

The first whole macro was reviewed as at a design review, with the macro deck rerun at typical
and slow_cold. A later round read the plan for the corners, the drawn column, the model and the
logic against the budgets (V1 to V5), with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - macro_checkerboard at slow_cold and macro_image at sf_cold stop with "Timestep too
       small", at another node and time for every solver setting
     - serious
     - the cause is nodes between two off devices, which the kit's compiled PSP model leaves
       without gmin, together with steps of several ns at 0.75 V, and charges far below the
       default chgtol (failure notes, "Macro Newton iteration lost on nodes without
       conductance"); every configuration runs with rshunt=1e13, chgtol=1e-16 and KLU, the
       macro decks cap the step at 1 ns (0.5 ns below 1.08 V since the routed scrambler) and
       column16_timing at 0.5 ns; no circuit changed
     - rows checkerboard_errors and image_errors at every corner, and read_0v6
   * - T2
     - CI took 83 min on 8 cores, with 30 to 45 min of one core for each macro run
     - serious
     - KLU and the cure of T1 halve the iterations of the first cut; trapezoidal integration at
       reltol 1e-3 with chgtol 1e-16 moved no figure at typical by more than one time step;
       looser settings stopped or moved t_acc by two time steps and were not taken. On the routed
       scrambler a macro run takes 29 to 38 min of one core and CI 493 core-minutes (run N). The
       time points that the project's tolerances need set a floor of 12 to 19 min a run, so the
       budget is out of reach with this simulator (design failure notes, "Macro run over its CPU
       budget")
     - macro_checkerboard prints iterations and cpu_s; the README gives the sign-off's wall and
       summed simulation time; pending items macro_cpu and ci_time
   * - T3
     - column64_access drives PCH_B, SAE and WEN_R from ideal sources and times RWL to SO, so the
       access rows leave out the start delay, the timer and the read XOR
     - serious
     - the bench runs from CLK through kit flip-flops, the timer with its 64-row replica load and
       the read XOR as a kit cell; t_access_ns is the later of a stored 0 and a stored 1, each
       under the other 63 cells holding the opposite value, and t_rwl_so_ns is printed
     - rows access_time and access_time_typical; the decoder fault still fails
       access_time_typical
   * - T4
     - replica_idle_droop is read before the first clock edge, so a replica left conducting after
       a pulse passes
     - serious
     - the replica bitline is read just before every clock edge that follows a read or a write,
       and the worst is the figure; it is also held at 1.08 V with a 20 ns period
     - rows replica_idle_droop and replica_idle_droop_short_period
   * - T5
     - column16_timing loads its word lines, SAE and PCH_B with wire only
     - minor
     - benches/other_columns.spice puts what the other 15 columns hang on WWL, RWL, SAE and PCH_B
       on them, in the array's own devices with the extracted wire; column64_access and
       column64_margin take it too
     - the read and write window rows, start_timing_slack, the margin rows
   * - T6
     - a reader feared that ``reset`` in column64_margin redraws the mismatch
     - checked
     - none needed, signoff keeps a run's mismatch across alterparam and reset
     - none
   * - T7
     - the macro's logic is the unrouted Yosys netlist with no clock tree, converted by a
       hand-written parser
     - minor
     - the scrambler goes through the stock OpenROAD flow, and the macro simulates its routed
       netlist with the clock tree and each net's extracted capacitance; column16_timing clocks
       its registers through the clock path that flow/clock_path.py cuts out of that netlist
     - the flow rows, the macro rows and start_timing_slack
   * - T8
     - the second-round table referred its case 1 to rows that were not there
     - minor
     - case 1 now names read_window_sigma, read_window_mean, write_window_sigma and
       write_window_mean
     - reading
   * - T9
     - at 64 rows, ff, 0.75 V and 85 C the scrambled and unscrambled margins differ by under
       15 mV, so the technique's gain does not show
     - finding
     - the column model gives the stored-1 margin against supply (0.75 V to 0.45 V) at 64, 256
       and 1024 rows, scrambled against the unscrambled worst case, in a window scaled with the
       rows; the gain is 1.4 mV at 64 rows and 0.75 V, 73 mV at 1024 rows and 0.45 V, where a
       transistor run gave 76.7 mV against 2.6 mV; the datasheet says that the macro's own
       columns gain nothing
     - ``make scrambling-records`` and ``make scrambling-check``, datasheet section "Where
       scrambling pays"
   * - V1
     - the fastest measured setting still gives about 14.5 min a macro run, and 11 of them fill
       the CI budget
     - serious
     - as T2
     - as T2
   * - V2
     - a drawn RBL a few percent heavier than estimated fails rbl_capacitance_max or the read
       window
     - serious
     - the column was extracted before the key was set: RBL wire 0.50 fF a row against 0.51
       estimated, word lines 1.40 fF (write) and 1.03 fF (read) a cell against 0.64; the dummy
       word line, the replica load's wire, the other columns' word lines and the 48 schematic
       rows took the extracted figures, and every bench now runs the extracted column
     - rows rbl_capacitance_min and rbl_capacitance_max, the window rows, and
       rbl_capacitance_16 in signoff/column.toml
   * - V3
     - a model fault planted in cells/column.spice no longer changes what is simulated
     - serious
     - the fault is planted in cells/timer.spice: its precharge driver takes the sizes of a
       start-delay stage, so PCH_B reaches 50% 0.73 ns after RWL 50% at typical and fights the
       read; the model's RWL-to-SO error goes from 9.0% to 25.4% (note "Column model", section
       "Planted fault")
     - fault precharge_driver_from_delay_stage, caught by model_rwl_so_agreement
   * - V4
     - the model copies most of the access path, so a wrong I_read passes model_agreement
     - serious
     - the project row model_rwl_so_agreement holds the part that the model computes, RWL 50% to
       SO 50%, within 15% of the extracted column at typical (9.0%, against 2.8% for the whole
       access); two stretch rows print both errors at every corner (7.1% to 9.2% and 2.5% to 3.8%)
     - rows model_agreement and model_rwl_so_agreement
   * - V5
     - the unscrambled margin may not fail anywhere within 64 to 1024 rows at 0.75 V
     - serious
     - as found: at 0.75 V nothing fails up to 1024 rows; Vmin at a 100 mV margin is 0.45 V or
       lower at 64 and 256 rows either way, and 0.475 V scrambled against 0.500 V unscrambled at
       1024 rows
     - as T9

First release
-------------

The first release (SIGNOFF PASS on both configurations) was reviewed with a clean-clone CI rerun
and stimuli that the project had not run. Each row gives the failing case, the fix and the run
or row that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CI took 82 to 103 min of its 120 on 8 cores and 493 to 650 core-minutes, with 35 to 45
       core-minutes in each of the eleven macro runs
     - serious
     - budgets set from the measured floor (20 min of one core a macro run, CI 50 min on 8 cores
       and 280 core-minutes); the period, the charge tolerance of the two error-only decks and
       the unscrambled comparison's move out of CI were each measured on the full decks
       (note "Run cost"); CI now takes 57:16 and 352 core-minutes (run P) and a macro run 1,352 to
       1,581 s, so both budgets are still missed
     - macro_checkerboard and macro_image print iterations and cpu_s; the README gives CI's wall
       time and core-minutes from run P; signoff/pending lists ci_time and macro_cpu with these figures
   * - W2
     - the shortest period below 1.08 V was 100 ns, five times the slowest macro access, and a
       third of each low-supply macro run was idle steps
     - serious
     - the shortest period from 0.75 V to 1.08 V is 40 ns and has no maximum; at 35 ns one of
       30 mismatch samples at slow_cold let the replica bitline droop 10.05 mV before an edge,
       and at 30 ns the nominal droop was 39 mV; below 0.75 V the benches keep 100 ns
     - every timing row at 40 ns in run P; read_0v6 at 100 ns; replica_idle_droop; the period sweep in the note "Run cost"
   * - W3
     - a deck's own ``.option`` line overrides the configuration silently, and a looser charge
       tolerance had been tried at three corners only
     - serious
     - the two error-only macro decks set chgtol 5e-16 on their own option line, declared in
       signoff/sram16x16.toml and the README; at all five corners and at 0.6 V it moved t_acc by
       at most 0.45% and t_qh by at most 0.55% with zero errors against 1e-16; chgtol 1e-15 with
       vntol 100 uV moved t_acc by 1.15% and was not taken
     - comparison runs in the design failure notes, entry "Looser tolerances in the macro decks"
   * - W4
     - start_timing_slack drove only A0 from a register, timed only rising predecode lines and
       copied the routed clock tree by hand, so "read row 1, then write row 0" could open WWL0
       before WWL1 had closed
     - serious
     - flow/clock_path.py cuts the tree, the address, RD, WR and data registers and their nets'
       capacitance out of build/scrambler.spice in ``make logic``; column16_timing drives A3 to
       A0 from their registers through six accesses in which every address bit rises and falls,
       and start_slack_ns includes, at every edge, the old row's falling predecode line and both
       its word lines below 10% of VDD before the new word line is half open
     - start_timing_slack, 30 samples at slow_cold and sf_cold (run P); the 300-sample record
   * - W5
     - the fixed start delay is 2.4 of the 3.86 ns typical access and tracks the logic loosely
     - minor
     - left open for the later stage that starts the word line from a replica of the address
       path
     - none yet
   * - W6
     - the routed logic is 16.1 of 25.5 nA of standby at 27 C
     - minor
     - left open for the later sleep mode; four trims of the port and hold buffers each lowered
       some pin's slack by 0.2 to 50 ps and none was taken (design failure notes, "Scrambler
       netlist trimmed at the cost of hold slack")
     - datasheet standby split
   * - W7
     - the README put its results after the interface, layout and flow, with no getting-started
     - minor
     - the README opens with the design, block diagram and results, then the two commands
       ``bash scripts/setup.sh`` and ``make macro test``; CI calls the same set-up script; long
       run notes moved to the note "Run cost"
     - tried in a fresh clone with an empty HOME and no PDK_ROOT or FLOW_HOME in the environment:
       the flow failed to find the kit's Liberty until the Makefile exported both, after which
       ``make macro test`` ran through
   * - W8
     - four scripts repeated their readers of figures and wrdata tables
     - minor
     - measure/ngspice_text.py reads ``name = number`` figures, rusage totals and wrdata tables,
       and fails on a missing, repeated, unparsed or non-finite item; measure/macro.py,
       model/characterise.py, model/records.py and datasheet/plots.py import it
     - tests/test_ngspice_text.py
   * - W9
     - the replica's MOS gate load falls by about 20% towards VDD/2
     - checked
     - none needed; the crossings show it tracks the cell better than a MIM load of equal charge
     - crossings record
   * - W10
     - the 300-sample timing records and the crossings were older than the routed clock path
       and the period
     - minor
     - both rerun on the 40 ns period and the new start path (runs R and D); the unscrambled
       margins have their own record target (run U)
     - ``make timing-records``, ``make -j2 crossings``
