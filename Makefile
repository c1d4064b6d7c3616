# ==============================================================================
# Makefile             Leajit runs, tests and sign-off
# ==============================================================================
CORNER ?= tt
BENCH  ?= loop
VENV   := build/venv
PYTHON := $(VENV)/bin/python3

# signoff's command benches call python3, so the environment's comes first
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all loop timing test signoff bench crossings setup clean

# ---- main job: the closed loop at tt on transistors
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

# ---- Python environment, made once and kept until requirements.txt changes
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
