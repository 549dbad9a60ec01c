# demandrail-sram
CONFIG := signoff/demandrail.toml
SIGNOFF := signoff
PYTHON := python3

.PHONY: all rtl netlists typical corners test column model flow clean

all: rtl netlists

# controller for d_cosim
rtl: build/rtl/dr_ctrl.vvp

build/rtl/dr_ctrl.vvp: rtl/dr_ctrl.sv rtl/dr_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s dr_ctrl_cosim -o $@ rtl/dr_ctrl_cosim.sv rtl/dr_ctrl.sv

# generated netlists and stimulus, checked against the committed copies
netlists:
	@mkdir -p build/generated/spice build/generated/benches build/generated/stimulus
	$(PYTHON) scripts/write_netlists.py build/generated/spice build/generated/benches
	$(PYTHON) scripts/write_stimulus.py build/generated/stimulus
	diff -q build/generated/spice/dr_column.sp spice/dr_column.sp
	diff -q build/generated/spice/dr_macro.sp spice/dr_macro.sp
	diff -q build/generated/benches/state.inc benches/state.inc
	diff -q build/generated/benches/state_powerup.inc benches/state_powerup.inc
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

test: rtl
	@mkdir -p build/ctrl
	iverilog -g2012 -o build/ctrl/dr_ctrl_tb.vvp rtl/dr_ctrl.sv tests/ctrl/dr_ctrl_tb.sv
	vvp -n build/ctrl/dr_ctrl_tb.vvp
	$(PYTHON) -m pytest -q tests

column model flow:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
