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
     - see the rows below
     - see the rows below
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
