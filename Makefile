# zamtune builds and checks

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

IVERILOG ?= iverilog
YOSYS ?= yosys

RTL := rtl/wake_sequencer.sv
OUT := build/rtl

# Verilog-A model
MODEL_OSDI := build/model/zamtune.osdi

.PHONY: model model-hd3 model-duty all cosim synth logic flow flow-netlist gds extracted layout rules setup pytest main hold-phases crossings lock-fit tuned-fit lock-check wake-count8 mismatch-100 datasheet-plots input-cm wake-fit signoff test clean

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
LAYOUT_OUT := build/layout
GDS := $(LAYOUT_OUT)/gm_cell.gds
LADDER_GDS := $(LAYOUT_OUT)/ladder.gds
LADDER_EXTRACTED := $(LAYOUT_OUT)/ladder_extracted.spice
EXTRACTED := $(LAYOUT_OUT)/gm_cell_extracted.spice
LADDER_LOAD := build/bench/zamtune_ladder_load.sp
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

all: cosim synth gds extracted model $(LADDER_LOAD)

# Install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# Run the measurement tests
pytest: setup
	$(PYTHON) -m pytest -q tests

# Run the whole circuit at typical and print its figures
main: setup all
	signoff sim signoff/zamtune.toml main --corner tt

# Sweep the en-fall phase of the hold bench over one clock cycle at 105 C
# CI runs one phase, which benches/hold.sp and benches/wake.sp take as tfall.
hold-phases: all
	signoff sim signoff/zamtune.toml hold --corner tt,ss_hot,ff_hot -j 3 \
	  --at temp=105 --at tfall=30.01u,30.04125u,30.0725u,30.10375u,30.135u,30.16625u,30.1975u,30.22875u --out build/signoff/hold_phases

# Run the block benches and the ac bench at the crossings of the supply, temperature and passive ranges
crossings: all
	$(PYTHON) tools/crossings.py gm cmfb integrator vcm_buffer startup bias_startup replica ac \
	  --table build/crossings/table.rst

# Fit the lock start of the ac, noise, main and hd3 benches to acquire runs at the five corners
# Run it, and commit benches/lock_start.inc, whenever the tuning loop or the biases change.
lock-fit: setup all
	signoff sim signoff/zamtune.toml acquire --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2
	$(PYTHON) tools/lock_fit.py build/signoff/zamtune.sim.acquire/spec/acquire --out benches/lock_start.inc

# Fit the lock start of the ac, noise and hd3 benches to their own lock runs at the five corners
# Their lock deck (benches/lock.sp) starts from benches/tuned_start.inc and locks until settled, so
# the start sets how many steps the lock takes, not where it settles. Run it, and commit the include,
# whenever the tuning loop or the biases change. A row missed in a run makes signoff sim exit 1,
# and the fit still reads every run, so that status is ignored.
tuned-fit: setup all
	-signoff sim signoff/zamtune.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2 \
	  --out build/signoff/tuned_fit
	$(PYTHON) tools/lock_fit.py build/signoff/tuned_fit/spec/ac --log command.log --quadratic \
	  --target tuned-fit --runs-name "ac bench's lock runs" --out benches/tuned_start.inc

# Lock the ac bench from 100 mV above and below the fitted start, at tt and ss_cold
# f3db must stay within 0.2 % of its value from the fitted start. A row missed in a run makes
# signoff sim exit 1, and the check below still judges every run, so that status is ignored.
lock-check: setup all
	-signoff sim signoff/zamtune.toml ac --corner tt,ss_cold --samples 0 -j 2 \
	  --at lock_offset=0,0.1,-0.1 --out build/signoff/lock_check
	$(PYTHON) tools/lock_check.py build/signoff/lock_check/spec/ac --corners tt,ss_cold

# Fit the preset lock state of the hold and wake benches to hold runs at tt, ss_hot and ff_hot
# Run it, and commit benches/wake_start.inc, whenever the tuning loop, the string or the gm cell
# change. Each hold run starts from the preset that it fits, so after a large change run it twice.
wake-fit: setup all
	signoff sim signoff/zamtune.toml hold --corner tt,ss_hot,ff_hot --samples 0 -j 2 --at temp=105 \
	  --out build/signoff/wake_fit
	$(PYTHON) tools/wake_fit.py build/signoff/wake_fit/spec/hold --out benches/wake_start.inc

# Run the ac bench over 100 mismatch samples at tt, and print the statistics of f3db and stopband
# Samples outside a limit make signoff sim exit 1, and the summary still reads every sample, so that
# status is ignored. The results are recorded in doc/mismatch.rst.
MISMATCH_JOBS ?= 4

mismatch-100: setup all
	-signoff sim signoff/zamtune.toml ac --corner tt --samples 100 -j $(MISMATCH_JOBS) --out build/signoff/mismatch_100
	$(PYTHON) tools/mismatch_summary.py build/signoff/mismatch_100/spec/values.csv --samples 100

# Draw the datasheet's plots into doc/plots
# They are read from a sign-off run (make test, or signoff run signoff/zamtune.toml), make
# mismatch-100 and make model-hd3, which must have run first.
datasheet-plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet_plots.py

# Run the main bench at tt with the input common mode moved from vcm
# The passband gain across the input common-mode range is recorded in doc/datasheet.rst. Rows
# missed away from vcm make signoff sim exit 1, and every run is still printed, so that status
# is ignored.
input-cm: setup all
	-signoff sim signoff/zamtune.toml main --corner tt --samples 0 -j 3 \
	  --at cm_offset=-0.1,-0.05,-0.02,0.02,0.05,0.1 --out build/signoff/input_cm

# Run the wake bench at wake_count 8 at the three corners that reach 105 C
# CI runs it at tt alone; the results of this target are recorded in doc/wake_count8.rst. A row
# missed in a run makes signoff sim exit 1, and every run is still printed, so that status is ignored.
wake-count8: setup all
	-signoff sim signoff/zamtune.toml wake --corner tt,ss_hot,ff_hot --samples 0 -j 3 --at temp=105 \
	  --at wake_count=8 --out build/signoff/wake_count8

# Compile the Verilog-A model with OpenVAF
# The file is written under another name and moved, because the model bench builds it at
# every corner and two corners can run at once.
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/zamtune.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@.$$$$.tmp && mv $@.$$$$.tmp $@

# Run the model bench at the five corners, then HD3 of the model against amplitude
# signoff sim judges every row of the bench at the corners that it is given, and model_corner,
# which holds Gm at its target while the capacitors move, misses away from tt, so that status is
# ignored. The model's parameters are read from each run's model_parameters.txt, and a run
# that did not write it stops the loop below.
model-hd3: setup model
	-signoff sim signoff/zamtune.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out build/signoff/model_hd3
	@for corner in tt ss_hot ss_cold ff_cold ff_hot; do \
	  echo "model-hd3: $$corner"; \
	  $(PYTHON) tools/model_hd3.py build/signoff/model_hd3/spec/model/$$corner || exit 1; \
	done

# Run the model bench at 105 C at tt, ss_hot and ff_hot, then 100 duty cycles of the model
MODEL_DUTY_OUT ?= build/signoff/model_duty

# As in model-hd3, the status of signoff sim is ignored, since model_corner misses away from tt.
model-duty: setup model
	-signoff sim signoff/zamtune.toml model --corner tt,ss_hot,ff_hot --at temp=105 -j 2 --out $(MODEL_DUTY_OUT)
	@for corner in tt ss_hot ff_hot; do \
	  echo "model-duty: $$corner at 105 C"; \
	  $(PYTHON) tools/model_duty.py $(MODEL_DUTY_OUT)/spec/model/$${corner}_temp_105.0 || exit 1; \
	done

# Run every sign-off configuration
signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Measure LU.b and the wide-metal spacing on every drawn GDS
rules: gds
	@for gds in $(LAYOUT_OUT)/*.gds; do \
	  $(PYTHON_EXE) tools/rules.py $$gds || exit 1; \
	done

# Build from source, then the tests and the sign-off
test: all pytest rules signoff

gds: $(GDS) $(LADDER_GDS)

# Draw the gm cell, and render the committed picture
$(GDS): layout/gm_cell.py ip/gm_cell.sp
	@mkdir -p $(LAYOUT_OUT)
	@$(PYTHON_EXE) layout/gm_cell.py --gds $@

# Extract the gm cell and merge its parallel fingers
# Magic gives every finger a device of its own, which made the cmfb bench run 2.6 times as long. The merged netlist
# is the one that signoff checks against the schematic and simulates.
extracted: $(EXTRACTED) $(LADDER_EXTRACTED)

$(EXTRACTED): $(GDS) ip/gm_cell.sp tools/merge_fingers.py
	@signoff extract signoff/gm_cell.toml gm_cell -D merged=
	@$(PYTHON) tools/merge_fingers.py build/extracted/gm_cell.spice $@

# Draw the ladder from the drawn gm cell
$(LADDER_GDS): layout/ladder.py layout/gm_cell.py ip/ladder.sp ip/gm_cell.sp $(GDS)
	@$(PYTHON_EXE) layout/ladder.py --gds $(LADDER_GDS)

# Extract the ladder and merge its parallel fingers, as for the gm cell
# Its extraction holds its eight gm cells, flat. The whole IP's benches simulate this netlist.
$(LADDER_EXTRACTED): $(LADDER_GDS) ip/ladder.sp ip/gm_cell.sp tools/merge_fingers.py
	@signoff extract signoff/ladder.toml ladder
	@$(PYTHON) tools/merge_fingers.py build/extracted/ladder.spice $@


# Write the whole circuit with a load in place of the ladder, for the hold bench
# signoff replaces every subcircuit named ladder with the drawn ladder's extraction, so the hold
# bench includes this copy of ip/zamtune.sp, whose ladder instance calls the bench's own load.
$(LADDER_LOAD): ip/zamtune.sp
	@mkdir -p $(dir $@)
	{ echo "* Generated by make from ip/zamtune.sp, with the ladder instance on ladder_load"; \
	  sed -e 's/^\(xladder .*\) ladder$$/\1 ladder_load/' $<; } > $@.tmp
	grep -q '^xladder .* ladder_load$$' $@.tmp && mv $@.tmp $@
layout:
	@mkdir -p $(LAYOUT_OUT)
	@$(PYTHON_EXE) layout/gm_cell.py --gds $(GDS) --png layout/gm_cell.png
	@$(PYTHON_EXE) layout/ladder.py --gds $(LADDER_GDS) --png layout/ladder.png

cosim: $(OUT)/wake_sequencer.vvp

synth: $(OUT)/wake_sequencer.sp

# Compile for d_cosim
$(OUT)/wake_sequencer.vvp: $(RTL)
	@mkdir -p $(OUT)
	@echo "iverilog: $@"
	@$(IVERILOG) -g2012 -o $@ $(RTL)

# Run the reset test and the self-checking bench in Icarus
# The reset test starts from unknown registers and fails on any unknown output.
logic: $(OUT)/wake_sequencer_reset.vvp $(OUT)/wake_sequencer_check.vvp
	@vvp -n $(OUT)/wake_sequencer_reset.vvp | tee $(OUT)/logic.log
	@vvp -n $(OUT)/wake_sequencer_check.vvp | tee -a $(OUT)/logic.log
	@grep -q '^x_outputs = 0$$' $(OUT)/logic.log && grep -q '^failures = 0$$' $(OUT)/logic.log \
	  || { echo "error: the sequencer's logic tests failed"; exit 1; }

# Place and route the sequencer in the stock flow, and print its violations and slack
flow:
	@$(PYTHON) flow/run_flow.py

# Run the reset test and the self-checking bench on the routed netlist
# The kit's Verilog models leave every flip-flop unknown in Icarus, so the cells are read from
# their Liberty functions instead. Run make flow first.
ROUTED := build/flow_orfs/results/ihp-sg13g2/wake_sequencer/base/6_final.v

flow-netlist: $(ROUTED)
	@mkdir -p $(OUT)
	@$(YOSYS) -q -p "read_liberty -ignore_miss_func $(LIBERTY); read_verilog $(ROUTED); \
	  hierarchy -top wake_sequencer; flatten; opt_clean; write_verilog -noattr $(OUT)/wake_sequencer_routed.v"
	@for test in reset check; do \
	  $(IVERILOG) -g2012 -o $(OUT)/wake_sequencer_routed_$$test.vvp $(OUT)/wake_sequencer_routed.v \
	    tests/rtl/wake_sequencer_$$test.sv || exit 1; \
	  vvp -n $(OUT)/wake_sequencer_routed_$$test.vvp; \
	done | tee $(OUT)/routed.log
	@grep -q '^x_outputs = 0$$' $(OUT)/routed.log && grep -q '^failures = 0$$' $(OUT)/routed.log \
	  || { echo "error: the routed netlist fails the sequencer's logic tests"; exit 1; }

$(OUT)/wake_sequencer_reset.vvp $(OUT)/wake_sequencer_check.vvp: $(OUT)/wake_sequencer_%.vvp: $(RTL) tests/rtl/wake_sequencer_%.sv
	@mkdir -p $(OUT)
	@echo "iverilog: $@"
	@$(IVERILOG) -g2012 -o $@ $^

# Map onto kit cells
$(OUT)/wake_sequencer_gates.v: $(RTL) $(LIBERTY)
	@mkdir -p $(OUT)
	@echo "yosys: synthesis onto $(notdir $(LIBERTY))"
	@$(YOSYS) -q -l $(OUT)/synth.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang $(RTL); \
	  synth -top wake_sequencer -flatten; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  opt_clean -purge; \
	  insbuf -buf sg13g2_buf_1 A X; \
	  check -assert; \
	  stat -liberty $(LIBERTY); \
	  write_verilog -noattr $@"

# List kit cell pins in SPICE order
# The stubs leave out VDD and VSS, which every kit cell has last, and which are appended below.
$(OUT)/cell_stubs.v: $(CELL_SPICE)
	@mkdir -p $(OUT)
	@echo "awk: pin order of kit cells"
	@awk 'tolower($$1) == ".subckt" { \
	  pins = ""; \
	  for (i = 3; i <= NF - 2; i++) pins = pins (pins == "" ? "" : ", ") $$i; \
	  printf "(* blackbox *) module %s(%s);\n", $$2, pins; \
	  for (i = 3; i <= NF - 2; i++) printf "  inout %s;\n", $$i; \
	  print "endmodule" }' $< > $@

# Write the gate netlist as a subcircuit
# Bus bits become wc0 to wc5, other bits name_N, and the pin list is replaced by the fixed one
# of the SPICE views.
$(OUT)/wake_sequencer.sp: $(OUT)/wake_sequencer_gates.v $(OUT)/cell_stubs.v
	@echo "yosys: SPICE netlist $@"
	@$(YOSYS) -q -p "read_verilog -lib $(OUT)/cell_stubs.v; \
	  read_verilog $(OUT)/wake_sequencer_gates.v; \
	  write_spice -neg vss -pos vdd -nc_prefix unconnected $(OUT)/wake_sequencer_raw.sp"
	@grep -q '^\.SUBCKT wake_sequencer clk en en_fast wake_count\.0 wake_count\.1 wake_count\.2 wake_count\.3 wake_count\.4 wake_count\.5 bias_en hold ready chop$$' \
	  $(OUT)/wake_sequencer_raw.sp || { echo "error: the RTL ports changed"; exit 1; }
	@sed -e 's/wake_count\.\([0-5]\)/wc\1/g' \
	  -e 's/^\.SUBCKT wake_sequencer .*/.subckt wake_sequencer vdd vss clk en en_fast wc0 wc1 wc2 wc3 wc4 wc5 bias_en hold chop ready/' \
	  -e 's/^\.ENDS .*/.ends wake_sequencer/' \
	  -e 's/^X\([0-9]*\) \(.*\) \(sg13g2_[a-z0-9_]*\)$$/x\1 \2 vdd vss \3/' \
	  -e '/^x/s/\([a-z_]\)\.\([0-9]\)/\1_\2/g' \
	  -e '/^\*\*\*\*/d' -e '/end of SPICE netlist/d' \
	  -e '1s/.*/* Wake-up sequencer, kit cells from synthesis/' \
	  $(OUT)/wake_sequencer_raw.sp > $@
	@if grep -q '^V\|unconnected' $@; then echo "error: $@ has a jumper or an open pin"; exit 1; fi
	@echo "cells: $$(grep -c '^x' $@)"

# Leave the sign-off runs alone
clean:
	rm -rf $(OUT) $(LAYOUT_OUT)
