# sram16x16

A 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2 for the registers and scratch memory of a
low-voltage microcontroller. Its bit cell is an 8T cell, a 6T latch with a separate two-transistor
read port, drawn for ordinary logic rules, and it reads correctly from 0.75 V to 1.32 V and 0 C to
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

RESULTS_TABLE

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

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and calls `make check`.
