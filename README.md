# sram16x16

A 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the registers and scratch memory of a
low-voltage microcontroller. Its bit cell is an 8T cell, a 6T latch with a separate two-transistor
read port, sized for ordinary logic rules, and it is designed to read from 0.75 V to 1.32 V and 0 C to
85 C (sg13_lv MOS only).

In a plain 8T column the unaccessed cells leak onto the read bitline in proportion to the data
they hold, so a column full of one value slows or corrupts a read of the other value when hot.
This macro uses column-based data randomization. Every written bit is inverted by a flip bit, the
XNOR of the four row-address bits, and the read inverts it back, so smooth data (an image, a
counter, a sign-extended word) no longer fills a column with one value.

## Block diagram

```
            A,CE,WE,D                +------------------------------------------+
 CLK,RST_N ----+                     | 16 x column: 16 bit cells, RBL precharge, |
               v                     |  sense buffer with latch                  |
        +-------------+  AQ          |                                          |
        |  scrambler  |-----> row_decoder ==== WWL[15:0], RWL[15:0] ====>       |
        | (Yosys, kit | WD[15:0] --> 16 x write_driver ==== WBL, WBLB ===>      |
        |   cells)    |<========================== SO[15:0] ============        |
        +-------------+  RD,WR       +------------------------------------------+
            |  Q[15:0]    +--> timer: start delay, pulse flip-flop, dummy word line,
            v                 four replica read stacks on replica_load
                              --> WEN_R, WEN_W, PCH_B, SAE
```

| Block | File | Function |
|---|---|---|
| bitcell | cells/bitcell.spice | 6T latch and a read_port whose pull-down gate is QB |
| read_port | cells/read_port.spice | two stacked NMOS from RBL to ground |
| sense_buffer | cells/sense_buffer.spice | trip inverter (0.35 to 0.46 of VDD), latch transparent while SAE is high |
| column | cells/column.spice | 16 bit cells, RBL precharge, sense buffer and wire load; RBL is a port |
| wl_driver | cells/wl_driver.spice | NAND3 and inverter driving one word line |
| row_decoder | cells/row_decoder.spice | two 2-to-4 predecoders and 32 wl_driver |
| write_driver | cells/write_driver.spice | static drivers of WBL and WBLB |
| timer | cells/timer.spice | start delay, pulse flip-flop, dummy word line, replica, enables |
| replica_load | cells/replica_load.spice | the replica bitline's load for 16 rows |
| scrambler | rtl/scrambler.sv | registers, flip bit, write and read XORs; synthesised to kit cells |
| sram16x16 | cells/sram16x16.spice | top level |

## Interface

| Pin | Direction | Meaning |
|---|---|---|
| CLK | in | a rising edge starts an access |
| CE | in | access enable, sampled on CLK rising |
| WE | in | 1 write, 0 read, sampled on CLK rising |
| A3..A0 | in | word address |
| D15..D0 | in | write data, sampled on CLK rising |
| Q15..Q0 | out | read data, valid t_acc after the rising edge of a read and held until shortly after the rising edge of the next read; FFFF after reset |
| RST_N | in | asynchronous reset of the interface registers and the timer, active low |
| VDD, VSS | supply | 0.75 V to 1.32 V |

The clock period must be at least 20 ns from 1.08 V and at least 100 ns below 1.08 V, with both
phases at least 40% of the period. Every access is timed inside the macro, so the clock sets no
upper bound on any internal window.

## Results

Every figure below comes from the whole sign-off run (`signoff run signoff/sram16x16.toml`, run
by .ci/run on a clean clone) on the schematic, with junction areas and estimated wire loads. No
block is drawn yet, so no figure is extracted, and the column model is not built yet, so none
comes from a model. The rows that the specification holds on the extracted column are met on the
schematic and wait for the drawn column. Where a row runs with mismatch, the worst of its samples
is given. The planted decoder fault (the read word lines' final gates on WEN_W) was caught by
access_time_typical.

| Figure | Condition | Result | Limit | Status |
|---|---|---|---|---|
| checkerboard errors (macro_checkerboard) | typical | 0 bits | 0 | met |
| checkerboard errors | fast_hot, sf_cold, fs_hot | 0 bits | 0 | met |
| checkerboard errors | slow_cold | no figure, ngspice stops at 1.12 us | 0 | pending |
| image errors (macro_image) | typical, fast_hot, slow_cold, fs_hot | 0 bits | 0 | met |
| image errors | sf_cold | no figure, ngspice stops at 0.41 us | 0 | pending |
| macro clock-to-Q, t_acc (macro_checkerboard) | typical / fast_hot / fs_hot / sf_cold | 3.25 / 2.77 / 9.36 / 10.1 ns | (budget 5 at typical, 40 at 0.75 V) | printed |
| macro clock-to-Q, t_acc (macro_image) | slow_cold | 14.8 ns | (budget 40) | printed |
| macro run, ngspice iterations and CPU (macro_checkerboard) | typical / sf_cold, eight runs at once on 8 cores | 58,832 iterations, 2,304 s / 56,049 iterations, 2,738 s | none | printed |
| standby current (macro_standby) | typical, 0.75 V, 27 C | 17.9 nA | 100 nA | met |
| checkerboard errors, stretch (macro_checkerboard) | typical, 0.6 V | 0 bits | 0 (stretch, gates nothing) | met |
| 64-row access time (column64_access) | typical, 1.2 V | 1.11 ns | 5 ns | met on the schematic, extracted pending |
| 64-row access time | slow_cold / sf_cold / fs_hot / fast_hot | 9.76 / 6.30 / 3.85 / 0.81 ns | 60 ns | met on the schematic, extracted pending |
| RBL capacitance, 64 rows | all corners | 50.3 to 58.2 fF | 40 to 60 fF | met |
| stored-1 margin at SAE falling (column64_margin) | fast_hot, 0.75 V, 0 C / 85 C, 30 samples | 442 / 456 mV | at least 100 mV | met on the schematic, extracted pending |
| stored-0 margin at SAE falling | fast_hot, 0.75 V, 0 C / 85 C, 30 samples | 282 / 264 mV | at least 100 mV | met on the schematic, extracted pending |
| stored-1 margin, unscrambled worst case | fast_hot, 0.75 V, 0 C / 85 C | 442 / 454 mV | none | printed |
| stored-1 margin at a 60 ns window, extrapolated from the droop | fast_hot, 0.75 V, 0 C / 85 C | 440 / 430 mV | none | printed |
| stored-1 droop in the read window | fast_hot, 0.75 V, 85 C | 4.7 mV in 9.2 ns | none | printed |
| buffer trip point | fast_hot, 0.75 V, 0 C / 85 C, 30 samples | 281 to 314 / 264 to 297 mV | 0.35 to 0.5 of VDD (budget) | printed |
| read window slack, SAE falling after SO settled (column16_timing) | slow_cold / sf_cold, mean less 3 sigma of 30 samples | 3.15 / 2.30 ns | at least 0 | met |
| read window, ln(available over needed) | slow_cold / sf_cold, 30 samples | mean 0.71 / 0.73, sigma 0.074 / 0.066 | mean at least 0.54, sigma at most 0.12 | met |
| write window slack, WWL falling after both nodes crossed | slow_cold / sf_cold, mean less 3 sigma of 30 samples | 7.96 / 5.59 ns | at least 0 | met |
| write window, ln(available over needed) | slow_cold / sf_cold, 30 samples | mean 2.95 / 2.92, sigma 0.074 / 0.073 | mean at least 0.54, sigma at most 0.12 | met |
| written cells holding their new value | slow_cold / sf_cold, 30 samples | every sample | every sample | met |
| start slack, inputs settled before the word line opens | slow_cold / sf_cold, 30 samples, two clock-tree buffers | 1.83 / 1.99 ns | at least 0 | met |
| replica bitline droop between accesses | every corner | at most 0.17 mV | at most 10 mV | met |

The margins barely move between the scrambled column and the unscrambled worst case, because
an unaccessed read port storing 0 leaks about 0.4 nA at ff, 0.75 V, 85 C in this kit, which
droops a 64-row bitline by under 5 mV in the read window. Its effect grows with the column's
length and the read window. The column model's sweeps over 64 to 256 rows are not built yet.

## Sign-off and tools

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Yosys (with read_slang) and the IHP SG13G2 PDK under $PDK_ROOT. signoff runs every bench at
the corners of signoff/sram16x16.limits.toml and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every row not met yet, with its reason, and every part of the
specification not built yet.

Two commands do the work:

- `make macro` synthesises the scrambler and runs the transistor macro writing and reading a
  checkerboard at the typical corner.
- `make check` runs the Python tests and then `signoff run` on each configuration in signoff/.

`make timing-records` runs column16_timing with 300 mismatch samples at slow_cold and at sf_cold
and writes build/timing_records.txt: the mean and sigma of both window logarithms, the worst sample
of each slack and the number of samples that held the write. A sample takes about 35 s of one core
at slow_cold, so the target takes about six core-hours and neither CI nor `make check` runs it.

`make -j2 crossings` runs the shortest bench of each block at the supply and temperature crossings
that the corners leave out (ss at 1.32 V, ff at 0.75 V), and column16_timing with the replica's
gate capacitors replaced by one MIM capacitor (crossings/replica_mim.toml, a variant outside the
macro). It writes build/crossings/table.txt, and doc/crossings.rst records the figures. CI does not
run it.

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and calls `make check`.
The whole run took 83 minutes on 8 cores, 78 of them in the benches, because each macro run takes
30 to 45 minutes of one core.
