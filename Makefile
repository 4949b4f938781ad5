# lizard-start

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test pytest signoff model logic coldstart gmid crossings layout layout-png datasheet

# the project's test command: measurement tests, the model and the core's layout, then every
# sign-off configuration (its model and logic benches run the builds below)
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run at once, each with its log, printed when it ends; the drawn core's is
# short and would otherwise wait for the whole IP's.
signoff: layout model
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config >build/$$name.signoff.log 2>&1; echo $$? >build/$$name.signoff.status ) & \
	done; \
	wait; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config"; \
	    cat build/$$name.signoff.log; \
	    [ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; \
	done; \
	exit $$status

# the real-number model, run by the model bench at each corner
VERILATOR_FLAGS = --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL
MODEL_SOURCES = model/lizard_control.sv model/lizard_start.sv model/lizard_start_tb.sv

model: build/model/Vlizard_start_tb

build/model/Vlizard_start_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --top-module lizard_start_tb -Mdir build/model/obj \
	    -o ../Vlizard_start_tb $(MODEL_SOURCES) >build/model/verilator.log 2>&1 \
	    || { cat build/model/verilator.log; exit 1; }

# the control's self-checking benches (alone, and in the model for RANGE, the sag and the
# restart) and its power-up test, in Icarus; under the sign-off each run builds in its own folder,
# because it may run the bench at several corners at once
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),build/logic)

logic:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/control_tb model/lizard_control.sv model/lizard_control_tb.sv
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/control_powerup model/lizard_control.sv model/lizard_control_powerup.sv
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/model_tb model/lizard_control.sv model/lizard_start.sv \
	    model/lizard_start_logic_tb.sv
	vvp -n $(LOGIC_DIR)/control_tb
	vvp -n $(LOGIC_DIR)/model_tb
	vvp -n $(LOGIC_DIR)/control_powerup

# the main job: the whole cold start at typical, with its figures
coldstart:
	signoff sim signoff/lizard_start.toml coldstart --corner tt

# gm/ID tables of the kit devices (about 20 s)
gmid:
	$(PYTHON) tools/gmid.py --out tables/gmid

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings:
	$(PYTHON) tools/crossings.py --out doc/crossings.md

# the core's layout, drawn by Magic from the kit's device generator
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null >build/layout.log 2>&1 \
	    || { cat build/layout.log; exit 1; }
	@grep -h "^row\|^core:" build/layout.log
	@test -s build/layout/core.gds || { cat build/layout.log; echo "layout: no GDS written" >&2; exit 1; }

# picture of the core's layout for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/core_layout.png

# datasheet plots and results table from a sign-off run, named by DATASHEET_LABEL (for example
# DATASHEET_LABEL="sign-off run of commit abc1234 on 2026-12-21"); a run without the model
# bench needs DATASHEET_FLAGS=--allow-missing-model
DATASHEET_RUN ?= build/signoff/lizard_start
DATASHEET_LABEL ?=
DATASHEET_FLAGS ?=

datasheet: layout-png
	@test -n "$(DATASHEET_LABEL)" || { echo "datasheet: set DATASHEET_LABEL to name the sign-off run" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(DATASHEET_RUN) --label "$(DATASHEET_LABEL)" --datasheet doc/datasheet.md $(DATASHEET_FLAGS)
