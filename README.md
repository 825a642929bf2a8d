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
        | (routed kit | WD[15:0] --> 16 x write_driver ==== WBL, WBLB ===>      |
        |   cells)    |<========================== SO[15:0] ============        |
        +-------------+  RD,WR       +------------------------------------------+
            |  Q[15:0]    +--> timer: start delay, pulse flip-flop, dummy word line,
            v                 four replica read stacks on replica_load
                              --> WEN_R, WEN_W, PCH_B, SAE
```

| Block | File | Function | Simulated as |
|---|---|---|---|
| bitcell | cells/bitcell.spice | 6T latch and a read_port whose pull-down gate is QB | extracted, in the column |
| read_port | cells/read_port.spice | two stacked NMOS from RBL to ground | extracted in the column, schematic for the 48 extra rows of the 64-row benches |
| sense_buffer | cells/sense_buffer.spice | trip inverter (0.35 to 0.46 of VDD), latch transparent while SAE is high | extracted, in the column |
| column | cells/column.spice, layout/column.py | 16 bit cells, RBL precharge and sense buffer; RBL is a port | drawn and extracted (capacitance) |
| wl_driver | cells/wl_driver.spice | NAND3 and inverter driving one word line | extracted, in the row decoder and the timer |
| row_decoder | cells/row_decoder.spice, layout/row_decoder.py | two 2-to-4 predecoders and 32 wl_driver | drawn and extracted (capacitance) |
| write_driver | cells/write_driver.spice, layout/write_driver.py | static drivers of WBL and WBLB | drawn and extracted (capacitance) |
| timer | cells/timer.spice, layout/timer.py | start delay, pulse flip-flop, dummy word line, replica, enables | drawn and extracted (capacitance) |
| replica_load | cells/replica_load.spice, layout/timer.py | the replica bitline's load for 16 rows | drawn and extracted (capacitance) |
| scrambler | rtl/scrambler.sv, flow/ | registers, flip bit, write and read XORs; placed and routed in kit cells by the stock OpenROAD flow | routed netlist of kit cells with clock tree, and each net's extracted capacitance |
| core | cells/core.spice, layout/core.py | the 16 columns, write drivers, decoder, timer and replica load, placed and wired | drawn and extracted (capacitance) in its own bench; the macro benches run its schematic with each block extracted alone |
| sram16x16 | cells/sram16x16.spice | top level, the scrambler and the core | the core's schematic with each block extracted alone, and the routed scrambler |

Every analog block of the macro is drawn, and the blocks are placed and wired into the core.
signoff/sram16x16.toml still simulates every bench on each block's own extraction, joined by the
schematic of the core, since the macro on the extracted core loses the first access after reset
and every access that follows an idle cycle at slow_cold (note "Assembled core"). The schematics
carry junction areas for LVS and for the benches that run them alone. The wire loads that remain
estimates are those of the column benches, which lump fifteen columns and 48 rows into devices
(word lines, SAE and PCH_B across the other columns, the read bitline of the 48 schematic rows),
and each says where its value comes from. The macro benches leave out the wire between blocks.
The routed scrambler is not placed beside the core yet, so the wires between the two are not
drawn.

## Results

Every bench of signoff/sram16x16.toml runs on the extracted columns, row decoder, write drivers,
timer and replica load (Magic, capacitance only) with the routed scrambler, so the transistor
figures below are from extracted layouts. The logic rows come from the column model in Icarus, the model
rows compare the model with the extracted column, and the flow rows come from OpenROAD. The
runs are:

- Run X: `bash .ci/run` on a clean clone of commit dfca2ae, with ../shared beside it and an empty
  HOME, on this machine's 8 cores. It builds the flow, the routed scrambler, the clock path and
  the GDS of the five drawn blocks, runs every test and then `signoff run` on all six
  configurations, each of which ended SIGNOFF PASS. Every figure of the table comes from it
  unless the row names another run. The later commits change documents, move Via3 and Metal4
  into layout/draw.py and draw the row predecoder's two input buffers in one loop. After them
  `make gds` wrote GDS files with the same shapes on every layer as before (compared by XOR in
  KLayout), the 181 tests passed, and the five block configurations ended SIGNOFF PASS before
  the last of these commits and the row decoder's DRC and LVS passed after it. The decoder fault's
  patch was then rebased on the new script, and with it applied column64_access at typical read
  nothing, as the fault expects. Run Z then ran the whole of CI on them.
- Run V: the same CI at commit 45ee772, with the core drawn and signed off alone
  (signoff/core.toml) and seven configurations. It ended with exit 0 and SIGNOFF PASS on all
  seven, all four planted faults caught, and every figure of the macro, column and periphery
  rows within the last digit given here of run Z's. One or two ngspice jobs of the scrambler's
  floorplan work (note "Assembled core") ran beside it for most of the run. Its cost is in
  section "Run cost". The later commits change documents and signoff/pending only.
- Run Z: the same CI at commit 8984e5c, after those commits and a fix that gives each drawing its
  own temporary folder (design failure notes, "Two drawings at once"). It ended with exit 0 and
  SIGNOFF PASS on all six configurations, all four planted faults caught, and every figure of the
  table the same as in run X to the digits given here. Its cost is in section "Run cost".
- Run P: CI on a clean clone of commit 95afc55, the same set-up on the schematic periphery.
  Its figures are in the note "Run cost" in doc/ and in the note "Drawn periphery", which
  compares the two.
- Run U: `make unscrambled-records` at commit d351c9e, column64_margin's 30 samples at fast_hot,
  0.75 V, 0 C and 85 C with the column unscrambled (datasheet/records.toml).
- Runs M and N: CI on clean clones of the first release (commits d91f477 and a48b53c), at a
  100 ns period below 1.08 V. Their figures are in the note "Run cost" in doc/ and in the
  datasheet's earlier records.
- Run R: `make timing-records`, 300 mismatch samples of column16_timing at slow_cold and sf_cold,
  in the note "Mismatch records of the read and write windows" in doc/.
- Run Y: `make -j8 crossings` on the drawn periphery, in the note "Crossings of supply and
  temperature" in doc/. Run D was the same target on the schematic periphery.
- Run E: macro_checkerboard at typical and slow_cold on the extracted core, at commit d713737
  (note "Assembled core").
- Run C: the first six periods of macro_checkerboard at typical and 0.6 V, on commits 95afc55 and
  ec6fefa side by side (section "Run cost").
- Run S: both macro decks with trtol 10 added to their charge tolerance, on a copy of commit
  34af769, in the design failure notes ("Raised truncation tolerance in the macro decks").
- Runs F, J, K and L: the flow (section Flow), the datasheet's curves, the scrambling records
  and their transistor check, described in the datasheet in doc/.

Where a row runs with mismatch, the statistic of its row is given for its 30 samples. Each
sample draws its mismatch in device order, so the registers and accesses added to
column16_timing gave its 30 samples other draws than in run M.

| Row | Bench, condition | Result | Limit | Source | Status |
|---|---|---|---|---|---|
| function_typical | macro_checkerboard, typical | 0 bits | 0 | extracted | met |
| checkerboard_errors | macro_checkerboard, all five corners | 0 bits | 0 | extracted | met on the blocks extracted one by one; failing at slow_cold on the assembled core (macro_on_core) |
| image_errors | macro_image, all five corners | 0 bits | 0 | extracted | met on the blocks extracted one by one; failing at slow_cold on the assembled core (macro_on_core) |
| read_0v6 (stretch) | macro_checkerboard, typical, 0.6 V, 100 ns period | 0 bits, t_acc 31.25 ns | 0 | extracted | met |
| (printed) macro t_acc, CLK to Q | macro_checkerboard, typical / fast_hot / slow_cold / sf_cold / fs_hot | 4.01 / 3.26 / 20.01 / 13.17 / 12.26 ns | none | extracted | printed |
| (printed) macro t_acc | macro_image, same corners | 4.00 / 3.26 / 19.98 / 13.17 / 12.26 ns | none | extracted | printed |
| (printed) macro t_qh, CLK to Q leaving the old word | both benches, same corners | 0.55 / 0.38 / 3.80 / 2.37 / 1.94 ns | none | extracted | printed |
| access_time_typical | column64_access, typical, CLK to XOR output, later of stored 0 and 1 | 4.42 ns | at most 5 ns | extracted | met |
| access_time | column64_access, worst of five corners (slow_cold) | 24.72 ns | at most 60 ns | extracted | met |
| (printed) access by corner | typical / fast_hot / slow_cold / sf_cold / fs_hot | 4.42 / 3.56 / 24.72 / 16.23 / 13.82 ns | none | extracted | printed |
| (printed) RWL 50% to SO 50% | same corners | 1.20 / 0.88 / 10.34 / 6.70 / 4.24 ns | none | extracted | printed |
| rbl_capacitance_min, _max | column64_access, five corners | 49.65 to 55.71 fF | 40 to 60 fF | 16 extracted and 48 schematic rows | met |
| margin_one | column64_margin, fast_hot, 0.75 V, 0 C / 85 C, 30 samples, worst | 441.0 / 453.8 mV | at least 100 mV | extracted | met |
| margin_zero | same | 291.4 / 274.1 mV | at least 100 mV | extracted | met |
| (record) margins, unscrambled worst case | column64_unscrambled, same samples (run U) | stored 1: 446.1 / 457.9 mV, stored 0: 287.3 / 270.3 mV | none | extracted | recorded |
| (printed) stored-1 margin at a 60 ns window, extrapolated from the droop | column64_margin, same | 438.4 / 430.9 mV | none | extracted | printed |
| (printed) stored-1 droop in the read window | same | at most 0.9 mV in 10.0 to 11.3 ns / 4.8 mV in 9.0 to 9.9 ns | none | extracted | printed |
| (printed) buffer trip point | same | 291 to 314 / 274 to 298 mV | budget 0.35 to 0.5 of VDD | extracted | printed |
| standby_current | macro_standby, typical, 0.75 V, 27 C | 31.1 nA | at most 100 nA | extracted | met |
| read_timing_slack | column16_timing, slow_cold / sf_cold, mean less 3 sigma of 30 samples | 4.13 / 3.22 ns | at least 0 | extracted | met |
| read_window_mean, _sigma | same, ln(SAE closing over SO settled) | mean 0.821 / 0.871, sigma 0.091 / 0.085 | mean at least 0.54, sigma at most 0.12 | extracted | met |
| write_timing_slack | same | 8.65 / 6.44 ns | at least 0 | extracted | met |
| write_window_mean, _sigma | same, ln(WWL closing over the later node crossing VDD/2) | mean 2.463 / 2.612, sigma 0.086 / 0.090 | mean at least 0.54, sigma at most 0.12 | extracted | met |
| write_held | same | every sample | every sample | extracted | met |
| start_timing_slack | same, every address bit from its register, select and deselect, clock path cut from the routed netlist | 2.03 / 1.54 ns, worst sample | at least 0 | extracted | met |
| replica_idle_droop | column16_timing, five corners, before each edge after reset, writes and reads | at most 0.05 mV (fast_hot) | at most 10 mV | extracted | met |
| replica_idle_droop_short_period | column16_timing, typical and slow_cold at 1.08 V, 20 ns period | at most 0.01 mV | at most 10 mV | extracted | met |
| scramble_columns_checked | logic, Icarus | 242 columns | at least 242 | model | met |
| scramble_min_ones, _max_ones | same | 6 / 10 ones | at least 6 / at most 10 | model | met |
| logic_bench_failures | same, 1,590 cycles, 719 reads, 666 writes | 0 checks | 0 | model | met |
| logic_reset_unknown | same | 0 bits | 0 | model | met |
| flow_router_violations | flow, stock OpenROAD flow | 0 markers | 0 | routed | met |
| flow_period, flow_derate | same | 20 ns, 5% | at most 20 ns, at least 5% | routed | met |
| flow_setup_slack_slow, _fast | same | 7.467 / 7.782 ns | at least 0 | routed | met |
| flow_hold_slack_slow, _fast | same | 0.314 / 0.132 ns | at least 0 | routed | met |
| model_agreement | model, typical, CLK to Q, worst stored value | 2.84% | at most 15% | model against extracted | met |
| model_rwl_so_agreement | model, typical, RWL 50% to SO 50% | 9.42% | at most 15% | model against extracted | met |
| model_agreement_corners, model_rwl_so_agreement_corners (stretch) | model, typical / fast_hot / slow_cold / sf_cold / fs_hot | access 2.84 / 2.68 to 3.18%, RWL to SO 9.42 / 6.83 to 9.48% (typical / range over the five corners) | at most 15% | model against extracted | met |
| read_errors (column alone) | column_read, typical / slow_cold / fast_hot | 0 bits | 0 | extracted | met |
| rbl_capacitance_16 (column alone) | column_read, same | 15.27 / 15.26 / 15.46 fF | at most 16 fF | extracted | met |
| DRC, LVS of the column | signoff/column.toml | no violation; 141 devices and 40 ports match | clean | drawn | met |
| decode_errors (row decoder alone) | row_decoder, all 16 addresses on each enable, typical / slow_cold / fast_hot | 0 word lines | 0 | extracted | met |
| write_errors, settle_slack (write driver alone) | write_driver, a bit cell overturned at each WD edge | 0 bits, 1.185 / 0.513 / 1.278 ns | 0, at least 0 | extracted | met |
| sequence_errors (timer alone) | timer on the replica load, a read and a write | 0 | 0 | extracted | met |
| rbl_rep_capacitance (replica load alone) | replica_load, over the schematic's | 0.961 / 0.958 / 0.961 | 0.94 to 1.00 | extracted | met |
| DRC, LVS of the periphery | signoff/row_decoder.toml, write_driver.toml, timer.toml, replica_load.toml | no violation; every device and port matches | clean | drawn | met |
| DRC, LVS, LEF of the core | signoff/core.toml (run V) | no violation; 2,865 devices and 42 ports match; LEF check passed | clean | drawn | met |
| core_errors (core alone) | core, typical, two words written and read back through the extracted core (run V) | 0 bits | 0 | extracted | met |
| (printed) core_access | same, CLK to the last SO | 3.83 ns | none | extracted | printed |

The macro decks run at a charge tolerance of 0.5 fC (section "Run cost"), which moved t_acc and
t_qh by at most 0.55% against the configuration's 0.1 fC. macro_standby averages the supply
current over its 9th and 10th periods, so at the 40 ns period the macro has had 140 ns instead
of 350 ns to settle after its last clock edge, and the figure rose from 27.7 nA in run M to
30.9 nA in run P and 31.1 nA in run X. The datasheet's standby split keeps its own 100 ns bench.

All four planted faults were caught in run X. The row decoder's and the precharge driver's slips
are planted in the layout script as well as the schematic, since the macro simulates both blocks
from their extraction:

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/read_gate_on_write_enable.patch | the read word lines' final gates take WEN_W, in the schematic and the drawn strip | access_time_typical, no read |
| tests/faults/precharge_driver_from_delay_stage.patch | the precharge driver has the sizes of a start-delay stage, in the schematic and the drawn timer, so PCH_B is released late | model_rwl_so_agreement, 31.6% against 9.4% clean |
| tests/faults/read_xor_removed.patch | Q is taken from SO without the read-restore XOR | logic_bench_failures, 924 failed checks |
| tests/faults/column_rbl_via.patch (signoff/column.toml) | the RBL via to the sense buffer left out of layout/column.py | LVS, port RBL lacks the sense buffer's gate |

At 64 rows the scrambled margins and the unscrambled worst case of run U differ by under 2 mV,
because an unaccessed read port storing 0 leaks about 0.4 nA at ff, 0.75 V, 85 C in this kit,
which droops a 64-row bitline by a few mV in the read window. The column model's records show
where scrambling pays (datasheet, section "Where scrambling pays"): at 1024 rows and 0.45 V it
keeps 80 mV of stored-1 margin where the unscrambled column keeps 7 mV, and at 64 rows it gains
under 7 mV at any supply.

## Getting started

On a machine with the tools listed under "Sign-off and tools" and the IHP SG13G2 PDK under
$PDK_ROOT, two commands set up and run the macro and the tests:

```
bash scripts/setup.sh   # checks the tools, installs make, time, pytest, numpy and KLayout's module
make macro test         # routed scrambler, column GDS, macro_checkerboard at typical, Python tests
```

`make macro` takes about a minute for the flow and the GDS, then two ngspice runs of the whole
macro side by side, at typical and at the stretch row's 0.6 V, each 25 to 35 minutes of one core.
It prints the figures (errors, t_acc, t_qh, iterations, cpu_s) and the row verdicts, and leaves
the runs in build/signoff/sram16x16.sim.macro_checkerboard/. `bash .ci/run` runs the same set-up
and then `make check`, the whole sign-off that CI runs.

We tried these two commands in a fresh clone with an empty HOME and with neither PDK_ROOT nor
FLOW_HOME in the environment. At commit 95afc55 the stock flow then failed to find the kit's
Liberty, since the Makefile did not pass its defaults on. With both exported (commit be88abf)
the set-up, the flow, both macro runs (zero errors, t_acc 3.4316 and 25.196 ns, as in run P) and
the 181 tests went through, in 33 minutes beside other jobs. That try predates the drawn
periphery, and on it each macro run takes about a third longer (section "Run cost").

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

The clock period must be at least 40 ns from 0.75 V to 1.08 V and at least 20 ns from 1.08 V to
1.32 V, with both phases at least 40% of the period. It has no maximum. Every access is timed
inside the macro, so a slow or stopped clock keeps the data and sets no bound on any internal
window.

## Layout

Every analog block is drawn by a short script on KLayout's Python API (layout/column.py,
row_decoder.py, write_driver.py and timer.py), which places the kit's sg13_lv_nmos and
sg13_lv_pmos PCells and wires them under the ordinary logic rules. The scripts share their
primitives (boxes, devices, contacts, vias, ties and labels) in layout/draw.py. The 16 bit cells of
a column are mirrored in pairs about shared supply rails, with the RBL precharge and the sense
buffer at its foot. The row decoder is a strip at the column's row pitch that abuts the array's
left edge, the write driver sits on top of each column in its pitch, and the timer and the
replica load lie below. The note "Drawn periphery" in doc/ gives each block's drawing, its rows
and the comparison of its extracted loads with the schematic's estimates.

layout/core.py assembles them into the core, the macro without its interface logic: the 16
columns abutted with every other one mirrored, the write drivers, the decoder, the timer and the
replica load, the wires between them on Metal4 and Metal5, and Metal3 supply straps that join
every spine of the array. Every signal port of the core lies on its top edge, where the routed
scrambler is to be placed. The note "Assembled core" in doc/ gives the floorplan, the wiring and
the wire that it adds between blocks. The scrambler's GDS is not placed yet. `make gds` builds the
six GDS files in build/gds/, `make lef` writes their LEF abstracts with layout/lef.py into
build/lef/, and `make layout-png` draws doc/layout.png, the core, with scripts/layout_png.py.

| Block | Size (bounding box) | Area |
|---|---|---|
| column, 16 cells with precharge and sense buffer | 4.71 um x 53.14 um | 250.3 um2 |
| row_decoder, 32 word-line drivers and two predecoders | 17.16 um x 54.64 um | 937.6 um2 |
| write_driver | 4.73 um x 3.83 um | 18.1 um2 |
| timer | 66.26 um x 16.20 um | 1,073.4 um2 |
| replica_load | 6.08 um x 7.16 um | 43.5 um2 |
| one macro's blocks (16 columns, 16 write drivers, decoder, timer, replica load) | | 6,349 um2 |
| core, those blocks placed and wired | 94.29 um x 79.86 um | 7,530 um2 |

| Figure | Value |
|---|---|
| bit cell pitch | 4.55 um x 2.82 um, 12.83 um2 |
| RBL wire, extracted | 0.50 fF a row (0.51 fF estimated before drawing) |
| WWL and RWL wire, extracted | 1.40 fF and 1.03 fF a cell (0.64 fF estimated) |
| WEN_R and WEN_W along the decoder, extracted | 20.0 and 20.1 fF (7.2 fF estimated) |

Each block and the core have a configuration of kind analog (signoff/column.toml,
row_decoder.toml, write_driver.toml, timer.toml, replica_load.toml and core.toml) with DRC, LVS,
capacitance extraction and their own rows. In signoff/sram16x16.toml each block has its layout and
`parasitics = "c"`, and every bench runs on the blocks extracted one by one. On the extracted core
the macro loses the first access after reset and every access that follows an idle cycle at
slow_cold, because the core's channel puts 38 fF on the scrambler's WR output, which then reaches
the timer too late (note "Assembled core"). The macro benches move to the extracted core once the
scrambler drives that load.

![layout of the assembled core](doc/layout.png)

## Flow

The scrambler is the only logic in the macro. `make flow` takes rtl/scrambler.sv through the
stock OpenROAD flow scripts for ihp-sg13g2 (flow/config.mk), read by Yosys's slang front end,
with a 20 ns clock on CLK (flow/constraint.sdc). The flow repairs and times at two corners, the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. Inputs and outputs each get 30% of
the period, and their minimum delays are 0, so the registers hold at the pins against the tree's
own latency. The settings that differ from the platform's are:

- routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and a
  global-routing layer adjustment of 0.3,
- clusters of at most 8 clock sinks and a tree buffer every 100 um at most, because Liberty's
  fanout limit of 8 holds on the clock net too,
- timing repair after the tree in flow/post_cts.tcl, with the SDC read again on the propagated
  clock and a hold margin of 0.1 ns, in place of the flow's own repair,
- fill cells without decaps.

`make logic` writes the routed database as CDL against the kit's cell CDL, without fillers, and
flow/cdl_spice.py turns it into build/scrambler.spice. The subcircuit keeps the port order of
cells/sram16x16.spice, each cell's pins follow the kit SPICE (today the same order as its CDL),
and each routed net gets its total capacitance from the flow's SPEF as one kit cparasitic to
VSS. The macro benches simulate this netlist. column16_timing simulates only its clock path,
because the whole scrambler made that deck 4.6 times slower. `make logic` also cuts that path out
of build/scrambler.spice with flow/clock_path.py: the tree buffers from CLK, the registers of
a_q3 to a_q0, rd, wr and wd0 with their output buffers, and each of these nets' capacitance, into
build/clock_path.spice. The other cells' pins on these nets become capacitors of their pin
capacitance in the typical Liberty, so the other 16 flip-flops are not simulated.

| Routed scrambler | Value |
|---|---|
| cells | 216: 23 sg13g2_dfrbpq_1, 70 logic gates, 77 port buffers, 11 fanout buffers, 28 hold delay cells, 5 sg13g2_buf_4 in the clock tree (a root and four leaves) and one dummy clock load |
| transistors | 1,868 (the unrouted Yosys netlist had 1,128, with one clock gate for the data registers) |
| wire capacitance | 622 fF over 255 nets |

The flow placed no antenna diode and no tie cell. If it does, sg13g2_antennanp simulates with
the kit's dantenna and dpantenna diodes, which need the diode models that signoff's header
loads, and the tie cells are plain MOS.

Run F is `make flow logic` on a clean build/ at commit e853f66, on two threads, which took 66 s
and 78 s of CPU, then `signoff sim signoff/sram16x16.toml flow --corner typical`. The flow bench
(flow/report.py) reads the detailed router's final report and times the routed database with its
SPEF in OpenSTA, one corner's Liberty at a time, under a derate of 0.95 early and 1.05 late. The
SPEF comes from OpenRCX at the platform's one RC corner, so both corners use the same wires. A
second run of the flow gave the same netlist and parasitics.

| Figure | Slow | Fast | Limit | Run |
|---|---|---|---|---|
| router violations | 0 | | 0 | F |
| clock period | 20 ns | | at most 20 ns | F |
| derate, early and late | 5% | | at least 5% | F |
| setup slack | 7.467 ns | 7.782 ns | at least 0 | F |
| hold slack | 0.314 ns | 0.132 ns | at least 0 | F |

## Logic bench

model/logic_tb.sv runs rtl/scrambler.sv around 16 instances of the column model (model/column.sv)
in Icarus Verilog 13.0. The timer and row decoder are a behavioural stand-in, which
model/logic_macro.sv wires to the scrambler and the columns. The addressed word line rises 2 ns after CLK and stays high for 1.5 ns. For a read, SAE and PCH_B are
high during the pulse, SAE falls at its end and PCH_B 0.2 ns later. While RST_N is low, SAE is
held high and PCH_B low, so the latches follow a precharged RBL. The columns read
tests/cases/column_typical.txt, the parameter file that the model bench wrote at typical from the
extracted column, copied into the tests so that the logic bench needs no transistor run. The clock period is 20 ns, the seed is fixed, and the run stops with
an error after 4,000 cycles.

The testbench checks the following:

- Reset. The macro powers up with RST_N and every input unknown, then RST_N is driven low with the
  clock running. From the release on, any bit of Q, a_q, wd, rd or wr that is ever unknown or
  floating is counted, and Q must read FFFF. A second reset mid-run must return Q to FFFF and
  leave the array as it was.
- Function. Every address, walking ones and zeros, all zeros, all ones, a read right after each
  write, idle cycles, writes with CE low and 800 random cycles. Every read is compared with the
  plain data written, and Q must not move outside a read cycle.
- Scrambling. All 242 columns of plain data that change value at most twice down the 16 rows are
  written through the scrambler, 16 columns a pass. The ones are counted in each model's cells,
  the cells must hold the plain data inverted on rows whose flip bit is 1, and every row is read
  back.

The figures come from the model, in `signoff sim signoff/sram16x16.toml logic --corner typical`
at commit 970d506 (1,590 cycles, 719 reads, 666 writes, 13 s of one core). `make logic-bench`
runs the same testbench by hand.

| Figure | Row | Result | Limit | Status |
|---|---|---|---|---|
| failures | logic_bench_failures | 0 checks | 0 | met |
| unknown_outputs | logic_reset_unknown | 0 bits | 0 | met |
| columns_checked | scramble_columns_checked | 242 columns | at least 242 | met |
| min_ones | scramble_min_ones | 6 ones | at least 6 | met |
| max_ones | scramble_max_ones | 10 ones | at most 10 | met |

The planted logic fault (tests/faults/read_xor_removed.patch, Q taken from SO without the
read-restore XOR) was caught by the same command on a copy of the project with the patch applied.
It gave 924 failures, and the other four rows were still met.

## Column model and datasheet

model/column.sv models one read column in real numbers for any row count: the cells written
through WWL, and a read that integrates the read bitline from its precharged level with the
read and leakage currents of the accessed and the unaccessed cells, switching SO a buffer delay
after the trip point. The command bench `model` (model/characterise.py) takes its parameters from
short ngspice runs on the extracted column at the corner it runs at, simulates column64_access
itself as the reference, runs the model in Icarus and prints the agreement rows. The note
"Column model" in doc/ gives the equations, the parameters and the figures at every corner.

The datasheet (doc/datasheet.rst) gives pins, operating conditions, timing at each corner,
margins, standby current against temperature by part, area, the mismatch and crossing records
and the scrambling records, each with its run.

## Views for integration

model/sram16x16.v is a behavioural model of the macro at its pins, in plain Verilog-2005, for an
integrator's RTL simulation: the pin behaviour of the datasheet, X on unknown inputs and on reads
of words never written, and setup, hold, clock width and period checks, with timing parameters
from the datasheet's worst corners. `make verilog-model` runs it beside the logic bench's macro
(the scrambler and 16 column models) on 400 random cycles and directed cases for every rule, and
tests/test_verilog_model.py runs that bench and a deliberate bug in a copy of the model on every
`make test`. The note "Simulation model" in doc/ gives its rules, parameters and limits.
layout/lef.py writes LEF abstracts of the drawn blocks (`make lef`), and signoff's lef check holds
the core's. The macro's own LEF waits for the scrambler's placement.

## Run cost

CI on a clean clone of commit 45ee772 (run V), the first with the core's configuration, took
1:25:28 on 8 cores and 28,335 s of CPU, 472 core-minutes, and ended SIGNOFF PASS on all seven
configurations. One or two ngspice jobs of other work shared the machine for most of it. The
eleven macro runs took 1,848 to 2,359 s of one core each, 393 core-minutes, for 41,564 to 48,903
Newton iterations, which is the same work as in run Z (42,018 to 49,132), so an iteration cost
about a third more on that day. The core's own configuration added about 4 core-minutes (its
bench took 203 s). On a 2-core machine run V's work would take at least 236 minutes, and run Z's
at least 195, against CI's 120. The figures of run Z below are the better measure of the work.

CI on a clean clone of commit 8984e5c (run Z) took 1:03:22 on 8 cores and 23,364 s of CPU, 389
core-minutes, and ended SIGNOFF PASS on all six configurations. A signoff fault run left over from
work on the machine (one or two ngspice jobs) shared its first 16 minutes. The eleven macro runs
took 297 of the 389 core-minutes, 1,474 to 1,745 s of one core each (42,018 to 49,132 Newton
iterations), eight at once, and column16_timing's 67 runs took 55. On a 2-core machine the same work
would take at least 195 minutes, against CI's 120. Run X, the same at commit dfca2ae, took 1:12:27
and 476 core-minutes for the same work, with iterations within 1% of run Z's and the same figures,
which shows how far the machine's speed moves between days (see below). Both budgets are missed,
CI's 50 minutes on 8 cores and 280 core-minutes and the macro run's 20 minutes of one core, and
signoff/pending carries them as ci_time and macro_cpu.

Run X took 15 minutes and 124 core-minutes more than run P (57:16 and 352 core-minutes on the
schematic periphery). Its macro runs took 2 to 10% fewer Newton iterations than in run P, but
each iteration's device load took about 39% longer (macro_checkerboard at typical: 1,736 s of load
time for 48,165 iterations against 1,327 s for 51,168). Run C shows that this came from the
machine, not from the drawn periphery: the first six periods of macro_checkerboard at typical and
at 0.6 V, run side by side on commit 95afc55 (schematic periphery) and on commit ec6fefa (drawn
periphery), took 27.6 and 27.4 ms of load time an iteration at typical and 27.7 and 27.5 ms at
0.6 V, and the drawn periphery 5% and 3% fewer iterations. The same machine's cost an iteration
thus varies by a third or more between runs, and cpu_s compares only between runs made side by
side. The wall time is also set by the order of the runs: the 0.6 V read starts only after the
first eight macro runs end, and it ended last.

Against the first release (run N: 1:21:47 and 493 core-minutes) three changes cut the cost:

- the shortest clock period from 0.75 V to 1.08 V is 40 ns in place of 100 ns, which removed 28%
  of the accepted time points of a slow_cold macro run but only 17% of its iterations,
- macro_checkerboard and macro_image, which judge errors alone, set `.option chgtol=5e-16` in
  the deck, which overrides the configuration's 1e-16 at every corner and in fault runs and
  took 20 to 30% fewer iterations,
- column64_margin's unscrambled comparison, which no row judges, runs in `make
  unscrambled-records` (run U), which takes two of column64_margin's three transients out of CI.

Every ngspice run uses `method=trap reltol=1e-3 chgtol=1e-16 klu rshunt=1e13` from the
configuration except for that one override. The note "Run cost" in doc/ gives the settings, the
period sweep, the macro runs and their iterations, and the design failure notes give the
comparison of tolerances ("Looser tolerances in the macro decks" and "Raised truncation
tolerance in the macro decks", run S) and the cause of the rejected time points ("Macro decks
reject a quarter of their time points").

## Sign-off and tools

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, Yosys (with read_slang), OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, KLayout,
Magic, Netgen, KLayout's Python module and the IHP SG13G2 PDK under $PDK_ROOT. signoff runs every bench at the corners of signoff/sram16x16.limits.toml and holds
each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every row not
met yet, with its reason, and every part of the specification not built yet.

| Command | What it does |
|---|---|
| `make check` | the Python tests, then `signoff run` on each configuration in signoff/ (what CI runs) |
| `make flow` | the scrambler through the stock OpenROAD flow, into build/flow (about a minute) |
| `make logic` | the routed scrambler as build/scrambler.spice and column16_timing's clock path as build/clock_path.spice, after `make flow` |
| `make macro` | builds the routed scrambler and the column's GDS and runs macro_checkerboard at typical, at 1.2 V and at 0.6 V |
| `make logic-bench` | the scrambler around 16 column models in Icarus, into build/logic (about 11 s) |
| `make gds` | builds the GDS of the column, row decoder, write driver, timer, replica load and core in build/gds/ |
| `make lef` | the LEF abstracts of those six blocks in build/lef/, from their GDS |
| `make layout-png` | draws doc/layout.png, the assembled core, from its GDS |
| `make verilog-model` | the macro's behavioural Verilog model (model/sram16x16.v) beside the logic bench's macro in Icarus (about 7 s) |
| `make pin-timing` | setup and hold at the routed scrambler's input pins at the flow's two Liberty corners, with OpenSTA |
| `make timing-records` | column16_timing with 300 mismatch samples at slow_cold and sf_cold, into build/timing_records.txt (about 530 core-minutes, not in CI) |
| `make unscrambled-records` | column64_margin's 30 samples at fast_hot, 0.75 V, 0 C and 85 C with the column unscrambled, into build/records/unscrambled.txt (about 50 core-minutes, not in CI) |
| `make -j2 crossings` | each block's shortest bench at the supply and temperature crossings, and the replica against a MIM load, into build/crossings/table.txt (about 10 minutes on two cores at the first release, not in CI) |
| `make datasheet-runs` | the standby split, the 64-row bench over supply and temperature and its read waveforms, from datasheet/records.toml (about 20 core-minutes, not in CI) |
| `make datasheet-plots` | draws the datasheet's curves into doc/ from those runs and the scrambling records |
| `make -j2 scrambling-records` | the column model at ff, 85 C, nine supplies and 64 to 1024 rows, into build/records/scrambling.txt (about 14 minutes on two cores, not in CI) |
| `make scrambling-check` | the 1024-row transistor bitline at 0.45 V against those records (about 2 minutes) |

CI runs `bash .ci/run`, which installs what it uses, prints signoff/pending and calls `make check`.
