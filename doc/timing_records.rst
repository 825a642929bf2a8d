Mismatch records of the read and write windows
==============================================

The timer ends every read and write from its replica bitline, so the windows that matter are
those of a weak accessed cell against the replica. The
project rows hold them with 30 mismatch samples at slow_cold and sf_cold. For a closer look at the
tails we ran the same bench, column16_timing, with 300 samples at each of the two corners by
``make timing-records TIMING_SAMPLES=300 TIMING_JOBS=6``. It took 4,000 s on 8 cores. The bench
ran the extracted column with the rest schematic, with the solver settings of
signoff/sram16x16.toml and its 0.5 ns step cap. Samples 1 to 30 are the samples that the sign-off
run draws.

Each window is recorded as the logarithm of available over needed time, both from the word line
rising: for the read, SAE closing over SO of the stored 0 settled to 10% of VDD, and for the
write, WWL closing over the later storage node crossing VDD/2. The slacks are the same pairs as
differences in nanoseconds.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 300 samples
     - slow_cold (ss, 0.75 V, 0 C)
     - sf_cold (sf, 0.75 V, 0 C)
   * - read window logarithm, mean and sigma
     - 0.630, 0.093
     - 0.652, 0.088
   * - write window logarithm, mean and sigma
     - 2.318, 0.080
     - 2.441, 0.085
   * - read slack, mean less 3 sigma
     - 2.38 ns
     - 1.79 ns
   * - read slack, worst sample
     - 2.44 ns (sample 47)
     - 1.83 ns (sample 47)
   * - write slack, mean less 3 sigma
     - 7.42 ns
     - 5.39 ns
   * - write slack, worst sample
     - 7.69 ns (sample 223)
     - 5.54 ns (sample 223)
   * - start slack, worst sample
     - 1.67 ns (sample 152)
     - 1.88 ns (sample 152)
   * - written cells that held their new value
     - 300 of 300 samples
     - 300 of 300 samples
   * - samples that stopped in ngspice
     - 0 of 300
     - 0 of 300

Every project row would hold on 300 samples as it does on 30. The read window's sigma grows from
0.077 on the first 30 samples to 0.093 on all 300 at slow_cold, still under the 0.12 of
read_window_sigma, and the mean less 4.5 sigma of its logarithm stays at 0.21. The same samples are
worst at both corners. We did not look into which of their devices sets the tail.

An earlier try at 300 samples, on the deck before its step was capped at 0.5 ns, stopped in
sample 203 at slow_cold (design failure notes, "Macro Newton iteration lost on nodes without
conductance"). That run's figures are not used here.
