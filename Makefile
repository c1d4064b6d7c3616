# ==============================================================================
# Makefile             Leajit runs, tests and sign-off
# ==============================================================================
CORNER ?= tt
BENCH  ?= loop
VENV   := build/venv
PYTHON := $(VENV)/bin/python3

# signoff's command benches call python3, so the environment's comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all loop timing test signoff bench crossings loop-corners lf-return budget setup clean lint synth logic tables

# ---- main job: the short closed loop at tt on transistors, 150 ps from lock
all: loop

loop: setup
	$(PYTHON) benches/loop.py --plot doc/lock_transient.png

timing: setup
	$(PYTHON) benches/loop.py --timing

# ---- tests of the measurement code
test: setup
	$(PYTHON) -m pytest -q tests

# ---- sign-off
signoff: setup
	signoff run signoff/leajit.toml

bench: setup
	signoff sim signoff/leajit.toml $(BENCH) --corner $(CORNER)

# ---- runs outside CI
crossings: setup
	$(PYTHON) crossings/run.py

# The whole transistor deck from the 1 ns step at each corner, about an hour a corner on a quiet
# machine. It runs outside signoff, because a sign-off run of the loop bench stops at 30 minutes. Each
# corner has its own run folder, so `make -j3 loop-corners` keeps the runs apart, and its log is kept
# in build/loop-corners.
LOOP_CORNERS := tt ss ff

loop-corners: $(LOOP_CORNERS:%=loop-corner-%)

loop-corner-%: setup
	mkdir -p build/loop-corners
	SIGNOFF_CORNER=$* SIGNOFF_DIR=$(abspath build/loop-corners/$*) LEAJIT_WHOLE_DECK=1 \
	$(PYTHON) benches/loop.py --plot build/loop-corners/lock_transient_$*.png > build/loop-corners/$*.log 2>&1; \
	status=$$?; grep -E '^ *(band|dt_code|icp_range|icp_mantissa|start_error_ps|locked_cycles|settle_us|power_mw|sub_count_errors|sub_sign_errors|run_minutes|bench_minutes) =' \
	build/loop-corners/$*.log; exit $$status

# The pump's proportional current through R_P into VMID, about 4 minutes a point. No row reads it,
# so it runs outside signoff, and its runs are recorded in doc/lf_return.rst.
LF_RETURN_POINTS ?= tt:-40 tt:125 ss:-40 ss:125 ff:-40 ff:125
LF_RETURN_JOBS   ?= 1

lf-return: setup
	mkdir -p build/lf-return
	$(PYTHON) benches/lf_return.py $(LF_RETURN_POINTS:%=--point %) --jobs $(LF_RETURN_JOBS) \
	> build/lf-return/summary.txt 2>&1; status=$$?; cat build/lf-return/summary.txt; exit $$status

# The ring's phase-noise budget at 800 MHz, an estimate from its impulse sensitivity function and
# .noise, at tt and at ss 125 C, about 6 minutes a point. RING picks another ring netlist.
RING ?= analog/ring.sp

budget: setup
	mkdir -p build/budget
	$(PYTHON) model/budget.py --netlist $(RING) --point tt --point ss:125 --plot doc/phase_noise_ring.png \
	> build/budget/summary.txt 2>&1; status=$$?; cat build/budget/summary.txt; exit $$status

# ---- control logic
RTL := $(addprefix rtl/,leajit_pkg.sv seq_divide.sv seq_sqrt.sv div_count.sv band_search.sv \
       lock_det.sv gain_cal.sv regs.sv seq.sv leajit_ctrl.sv)

lint:
	verilator --lint-only -Wall --top-module leajit_ctrl $(RTL)

# yosys keeps its scratch files in TMPDIR, and the cell count is the last line printed
synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log \
	  -p "read_slang $(RTL); synth -top leajit_ctrl; tee -q -o build/synth/stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$|Number of cells' build/synth/stat.txt | tail -n 1 | sed 's/^ */synth: leajit_ctrl /'

logic: setup
	python3 tb/run.py

tables: setup
	$(PYTHON) -m tools.leajit.tables rtl/leajit_pkg.sv

# ---- Python environment, made once and kept until requirements.txt changes
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
