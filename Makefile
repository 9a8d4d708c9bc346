# SKIPT make targets

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := build/venv/bin/python
CONFIG := signoff/skipt.toml
BENCH ?= dc
CORNER ?= tt_027C_1v80
TYPICAL := tt_027C_1v80
comma := ,
space := $(subst ,, )
BENCHES := dc step ac loop thd noise offset idd startup settle dc_g1 loop_g1 modes dac noise_dac
TABLE_OUT ?= build/table

.PHONY: venv test sim table review crossings offset200 layout plots ppg logic reset rtl clean

venv: build/venv/installed

build/venv/installed: requirements.txt
	@echo "venv: creating build/venv"
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Draw the core with a Python that has the klayout module (PYTHON_EXE on the build machines)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/skipt_core.gds

build/gds/skipt_core.gds: layout/skipt_core.py
	@echo "layout: drawing skipt_core"
	$(LAYOUT_PYTHON) layout/skipt_core.py --out $@

# Write the picture of the drawn core for the documents
doc/skipt_core_layout.png: layout/skipt_core.py
	$(LAYOUT_PYTHON) layout/skipt_core.py --out build/gds/skipt_core.gds --png $@

# Run the unit tests, then every sign-off configuration, then show what is open
test: venv layout rtl
	@echo "test: pytest on tests/"
	@status=0; $(PYTHON) -m pytest tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests, which is a failure"; exit 1; \
	elif [ $$status -ne 0 ]; then exit $$status; fi
	@failed=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || failed=1; \
	done; \
	echo "test: open items in signoff/pending"; \
	cat signoff/pending; \
	exit $$failed

sim: venv layout rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Print the design-review operating figures at the corners that the review names
review: venv
	@for corner in tt_027C_1v80 ss_n20C_1v62 ff_n20C_1v98; do \
	  echo "review: $$corner"; \
	  signoff sim $(CONFIG) review power xnoise --schematic --corner $$corner --out build/review/$$corner || exit 1; \
	done

# Run every bench at the typical corner, two at a time, and show the rows
table: venv layout rtl
	@echo "table: every bench at $(TYPICAL)"
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner $(TYPICAL) -j 2 --out $(TABLE_OUT) || status=$$?; \
	echo; \
	if [ -f $(TABLE_OUT)/spec/table.md ]; then cat $(TABLE_OUT)/spec/table.md; fi; \
	exit $$status

# Fit the model at every corner on the extracted core, then run a PPG record through each fit
PPG_OUT := build/ppg
CORNERS := tt_027C_1v80 ss_n20C_1v62 ss_085C_1v62 ff_n20C_1v98 ff_085C_1v98

ppg: venv layout
	@echo "ppg: model bench at $(CORNERS)"
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 5 --out $(PPG_OUT)
	@status=0; \
	for corner in $(CORNERS); do \
	  echo "ppg: 60 s record at 100 samples a second, $$corner"; \
	  $(PYTHON) -m model.ppg $(PPG_OUT)/spec/model/$$corner/model_parameters.json || status=1; \
	done; \
	exit $$status

# Run each block's shortest testbenches at the crossings of the ranges, outside CI
CROSSINGS_CONFIG := signoff/crossings/skipt_crossings.toml
CROSSINGS := ss_085C_1v62_rlow ss_n20C_1v62_rlow ff_085C_1v62 ff_085C_1v62_rhigh sf_027C_1v80 fs_027C_1v80
CROSSING_BENCHES := startup dc step ac loop headroom

crossings: venv layout
	@mkdir -p build/crossings; status=0; \
	{ echo "# SKIPT at the crossings"; echo; \
	  echo "Written by \`make crossings\`, which runs \`signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner CORNER --samples 0\` on the extracted core at each corner below, so the rows with mismatch samples are left out. Each table is signoff's own, so a missed row reads as missed. The step_tt row is judged at the typical corner only, because elsewhere the step follows the spread of the feedback resistor, which the gain row judges, so its misses here are expected."; echo; \
	} > build/crossings.md; \
	for corner in $(CROSSINGS); do \
	  echo "crossings: $$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 6 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || status=1; \
	  { echo "## $$corner"; echo; \
	    if [ -f build/crossings/$$corner/spec/table.md ]; then cat build/crossings/$$corner/spec/table.md; \
	    else echo "The run left no table, so every row at this corner counts as failed."; fi; echo; \
	    for bench in $(CROSSING_BENCHES); do \
	      log=build/crossings/$$corner/spec/$$bench/$$corner/run.log; \
	      echo "Figures printed by the $$bench testbench:"; echo; echo '```'; \
	      if [ -f $$log ]; then grep -E '^[a-z_0-9]+ = ' $$log | tr '\n' ' ' | fold -s -w 100; echo; \
	      else echo "no run log, so the testbench did not run"; fi; \
	      echo '```'; echo; \
	    done; } >> build/crossings.md; \
	done; \
	cp build/crossings.md doc/crossings.md; \
	echo "crossings: wrote doc/crossings.md"; \
	exit $$status

# Run the offset testbench over 200 fixed-seed samples at the typical corner, outside CI
offset200: venv layout
	@echo "offset200: 200 samples of the offset testbench at $(TYPICAL)"
	@status=0; \
	signoff sim $(CONFIG) offset --corner $(TYPICAL) --samples 200 -j 6 --out build/offset200 > build/offset200.log 2>&1 || status=$$?; \
	if [ -f build/offset200/spec/table.md ]; then grep -E '^\| (Row|untrimmed)' build/offset200/spec/table.md; \
	else echo "offset200: the run left no table, see build/offset200.log"; status=1; fi; \
	$(PYTHON) -m measure.spread build/offset200/spec/offset --figure out_mv || status=1; \
	exit $$status

# Draw the datasheet plots from the extracted core, each script running its own testbench
PLOTS := transfer response capacitance margins noise spectrum step

plots: venv layout
	@status=0; \
	for plot in $(PLOTS); do \
	  echo "plots: $$plot"; \
	  $(PYTHON) plots/$$plot.py || { echo "plots: $$plot failed"; status=1; }; \
	done; \
	exit $$status

# Run the self-checking testbench and the reset test of the control logic
logic:
	bench/logic/run logic

reset:
	bench/logic/run reset

# Compile the control logic for ngspice's d_cosim, with the wrapper as the one top module
rtl: build/rtl/skipt_ctrl.vvp

build/rtl/skipt_ctrl.vvp: rtl/skipt_ctrl_cosim.sv rtl/skipt_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s skipt_ctrl_cosim -o $@ $^

# Type out the serial host of the modes testbench
bench/modes_host.spice: bench/modes_host.py
	python3 bench/modes_host.py --out $@

clean:
	rm -rf build/venv build/signoff build/table
