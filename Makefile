PDK_ROOT   ?= /opt/pdk
STDCELL    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY    := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
PYTHON     ?= python3
YOSYS      ?= yosys

# Subcircuit port order (Verilog port names; buses go MSB first, then VDD VSS).
SCRAMBLER_PORTS := CLK RST_N CE WE A D SO a_q wd rd wr Q
# Cells with no SPICE use or no logic function.
DONT_USE := -dont_use *fill* -dont_use *decap* -dont_use *antenna* -dont_use *sighold*
# The wd bank shares one clock gate instead of 16 hold muxes (about 140 fewer
# transistors); empty it to map the enables as muxes.
CLOCKGATE := clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 2

.PHONY: logic check-logic test check macro timing-records

logic: build/scrambler.spice

SYNTH_SCRIPT = read_liberty -lib $(LIBERTY); \
  read_slang rtl/scrambler.sv; \
  hierarchy -check -top scrambler; \
  synth -top scrambler -flatten; \
  $(CLOCKGATE); \
  dfflibmap -liberty $(LIBERTY) $(DONT_USE); \
  abc -liberty $(LIBERTY) $(DONT_USE); \
  opt_clean -purge; \
  tee -o build/scrambler_synth.stat stat -liberty $(LIBERTY); \
  check -assert; \
  write_verilog -noattr build/scrambler_synth.v

build/scrambler_synth.v: rtl/scrambler.sv Makefile
	@mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/scrambler_synth.log -p '$(SYNTH_SCRIPT)'

build/scrambler.spice: build/scrambler_synth.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py build/scrambler_synth.v $(CELL_SPICE) \
	  --ports "$(SCRAMBLER_PORTS)" -o $@

# By-hand check of the converter on the real synthesised netlist (needs the PDK).
check-logic: build/scrambler.spice
	$(PYTHON) tests/test_netlist_spice.py build/scrambler.spice build/scrambler_synth.v $(CELL_SPICE)

test:
	$(PYTHON) -m pytest -q tests

# the macro writing and reading a checkerboard at the typical corner
macro: logic
	signoff sim signoff/sram16x16.toml macro_checkerboard --corner typical

# column16_timing with mismatch at slow_cold and sf_cold, recorded in build/timing_records.txt
# signoff sim exits non-zero when a row misses, so its verdict stays in build/timing/CORNER.txt and
# the records are still written; timing_records.py fails on any missing or unreadable sample.
TIMING_SAMPLES ?= 300
TIMING_CORNERS := slow_cold sf_cold
TIMING_RUNS    := build/signoff/sram16x16.sim.column16_timing/spec/column16_timing

timing-records: logic
	rm -rf build/timing
	for corner in $(TIMING_CORNERS); do \
	  mkdir -p build/timing/$$corner; \
	  signoff sim signoff/sram16x16.toml column16_timing --corner $$corner --samples $(TIMING_SAMPLES) \
	    > build/timing/$$corner.txt 2>&1; \
	  for log in $(TIMING_RUNS)/$${corner}_sample_*/run.log; do \
	    sample=$${log%/run.log}; cp $$log build/timing/$$corner/$${sample##*/}.log; \
	  done; \
	done
	$(PYTHON) measure/timing_records.py --samples $(TIMING_SAMPLES) $(addprefix build/timing/,$(TIMING_CORNERS)) \
	  -o build/timing_records.txt

# every test, then the whole sign-off on each configuration
check: logic gds test
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# LAYOUT
.PHONY: gds layout-png

gds:
	$(PYTHON) layout/column.py build/gds/column.gds

layout-png: gds
	$(PYTHON) scripts/layout_png.py build/gds/column.gds doc/column_layout.png
