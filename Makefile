# demandrail-sram
CONFIG := signoff/demandrail.toml
SIGNOFF := signoff
PYTHON := python3
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
COLUMN_GDS := build/layout/dr_column.gds

.PHONY: all rtl netlists typical corners test column column-layout column-rules column-png crossings model flow datasheet-plots clean

all: rtl netlists column-layout

# controller for d_cosim
rtl: build/rtl/dr_ctrl.vvp

build/rtl/dr_ctrl.vvp: rtl/dr_ctrl.sv rtl/dr_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s dr_ctrl_cosim -o $@ rtl/dr_ctrl_cosim.sv rtl/dr_ctrl.sv

# generated netlists and stimulus, checked against the committed copies
netlists:
	@rm -rf build/generated
	@mkdir -p build/generated/spice build/generated/benches build/generated/stimulus
	$(PYTHON) scripts/write_netlists.py build/generated/spice build/generated/benches
	$(PYTHON) scripts/write_stimulus.py build/generated/stimulus
	diff -q build/generated/spice/dr_column.sp spice/dr_column.sp
	diff -q build/generated/spice/dr_macro.sp spice/dr_macro.sp
	diff -q build/generated/benches/state.inc benches/state.inc
	diff -q build/generated/benches/state_powerup.inc benches/state_powerup.inc
	diff -q build/generated/benches/state_column.inc benches/state_column.inc
	diff -q build/generated/benches/state_march_second.inc benches/state_march_second.inc
	diff -q build/generated/benches/march_handover.inc benches/march_handover.inc
	diff -r -q build/generated/stimulus benches/stimulus
	@echo "netlists: committed copies match their generators"

# checkerboard and inverse at VDD 1.1 V, 27 C, then the access time there
typical: all
	$(SIGNOFF) sim $(CONFIG) march --corner tt
	$(SIGNOFF) sim $(CONFIG) access --corner tt

corners: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; $(SIGNOFF) run $$config || exit 1; \
	done

test: rtl column-rules
	@mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/dr_ctrl_tb.vvp rtl/dr_ctrl.sv tests/ctrl/dr_ctrl_tb.sv
	vvp -n build/ctrl/dr_ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests

# drawn column: layout, extraction, DRC and LVS, then the project's own
# measurement of the latch-up tie distance and the wide-line spacings
column: column-layout
	$(SIGNOFF) extract signoff/column.toml dr_column
	$(SIGNOFF) run signoff/column.toml --only drc,lvs,pex
	$(MAKE) column-rules

# latch-up tie distance and wide-line spacings of the drawn column
column-rules: column-layout
	$(KLAYOUT_PYTHON) scripts/layout_rules.py $(COLUMN_GDS)

# the layout alone, always redrawn (about 2 s)
column-layout:
	@mkdir -p build/layout
	@rm -f $(COLUMN_GDS)
	magic -dnull -noconsole layout/dr_column.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	@grep "^dr_column: wrote" build/layout/magic.log \
	  || { grep -i -B2 -A2 "error" build/layout/magic.log | tail -20 >&2; exit 1; }

# the picture in doc/, from the layout
column-png: column-layout
	$(KLAYOUT_PYTHON) scripts/column_png.py $(COLUMN_GDS) doc/column_layout.png

# each block's shortest bench at the supply and passive crossings, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# timed model: its self-check on the test tables, then the controller's
# bench around it with each corner's tables of the last CI run
MODEL_TABLES := $(wildcard model/tables/dr_macro_*.tab)

model:
	@test -n "$(MODEL_TABLES)" || { echo "make model: no tables in model/tables" >&2; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -s dr_macro_model_tb -o build/model/dr_macro_model_tb.vvp model/dr_macro_model.sv tests/model/dr_macro_model_tb.sv
	vvp -n build/model/dr_macro_model_tb.vvp +tables=tests/cases/model/grid.tab | tee build/model/self_check.log
	@grep -q "^failures = 0$$" build/model/self_check.log
	@for tables in $(MODEL_TABLES); do \
	  corner=$$(basename $$tables .tab); \
	  echo "logic bench with $$tables"; \
	  SIGNOFF_DIR=build/model/$$corner bash scripts/logic_bench.sh $$tables | tail -1 | tee build/model/$$corner.result; \
	  grep -q "^failures = 0$$" build/model/$$corner.result || exit 1; \
	done

# controller through the kit's OpenROAD flow, with its violations and slack
flow:
	bash flow/run_flow.sh
	$(PYTHON) measure/flow_report.py

# the datasheet's plots from a sign-off run and the committed model tables
RUN ?= build/signoff/demandrail
LABEL ?= $(RUN)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --run $(RUN) --label "$(LABEL)" --out doc/plots

clean:
	rm -rf build
