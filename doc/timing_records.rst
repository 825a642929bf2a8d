Mismatch records of the read and write windows
==============================================

The timer ends every read and write from its replica bitline, so the windows that matter are
those of a weak accessed cell against the replica. The project rows hold them with 30 mismatch
samples at slow_cold and sf_cold. For a closer look at the tails we ran the same bench,
column16_timing, with 300 samples at each of the two corners (run R). The bench ran the extracted
column with the rest schematic, the clock path that flow/clock_path.py cuts out of the routed
scrambler, the 40 ns period at 0.75 V, the solver settings of signoff/sram16x16.toml and its
0.5 ns step cap. Samples 1 to 30 are the samples that the sign-off run draws.

These records predate the drawn periphery and were not run again on it. The drawn timer has a
longer start delay and read pulse, which widen the read window (note "Drawn periphery").

Run R is ``make timing-records`` on a clone of commit 95afc55, with its two corners side by side
on 4 cores each: the recipe ran slow_cold, and sf_cold ran as the same ``signoff sim`` command
into its own folder, whose logs were then copied as the recipe copies them before
measure/timing_records.py read both. The 600 samples took 31,664 s of ngspice CPU, 528
core-minutes, beside other jobs (52.8 s a sample).

Each window is recorded as the logarithm of available over needed time, both from the word line
rising: for the read, SAE closing over SO of the stored 0 settled to 10% of VDD, and for the
write, WWL closing over the later storage node crossing VDD/2. The slacks are the same pairs as
differences in nanoseconds. The start slack is the least margin of every start check, including
the row left behind having closed before the next word line opens.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, 300 samples
     - slow_cold (ss, 0.75 V, 0 C)
     - sf_cold (sf, 0.75 V, 0 C)
   * - read window logarithm, mean and sigma
     - 0.628, 0.087
     - 0.649, 0.081
   * - write window logarithm, mean and sigma
     - 2.318, 0.074
     - 2.437, 0.078
   * - read slack, mean less 3 sigma
     - 2.46 ns
     - 1.85 ns
   * - read slack, worst sample
     - 2.60 ns (sample 216)
     - 1.93 ns (sample 253)
   * - write slack, mean less 3 sigma
     - 7.44 ns
     - 5.38 ns
   * - write slack, worst sample
     - 7.56 ns (sample 253)
     - 5.47 ns (sample 253)
   * - start slack, worst sample
     - 1.07 ns (sample 38)
     - 1.44 ns (sample 38)
   * - replica droop before an edge, worst sample
     - 2.46 mV
     - 0.002 mV
   * - written cells that held their new value
     - 300 of 300 samples
     - 300 of 300 samples
   * - samples that stopped in ngspice
     - 0 of 300
     - 0 of 300

Every project row would hold on 300 samples as it does on 30. The first 30 samples spread more
than the 300 do: the read window's sigma at slow_cold is 0.110 on samples 1 to 30 (run P) and
0.087 on all 300, and the mean less 4.5 sigma of its logarithm is 0.24 on all 300. The worst
start slack, 1.07 ns in sample 38, lies outside the first 30, whose worst is 1.26 ns. In all 600
samples the tightest start check was RD settling into the first access against the delayed
clock. The deselect margin (the old row's predecode line and word lines below 10% of VDD before
the new word line is half open) was at worst 3.15 ns at slow_cold and 2.48 ns at sf_cold, and the
select margin 2.84 and 2.48 ns. We did not look into which devices set the tails.

The first release's record (run B, 300 samples on the deck with a hand-typed clock tree and A0
alone from a register, at the 100 ns period) gave a read window of 0.630 and 0.093 and a start
slack of 1.67 ns at slow_cold. Its samples drew other mismatch, since the new deck has more
devices.
