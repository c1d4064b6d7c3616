# ==============================================================================
# Makefile             Leajit runs, tests and sign-off
# ==============================================================================
PYTHON ?= python3
CORNER ?= tt
BENCH  ?= loop

.PHONY: all loop timing test signoff bench lock clean

# ---- main job: the closed loop at tt on transistors
all: loop

loop:
	$(PYTHON) benches/loop.py --plot doc/lock_transient.png

timing:
	$(PYTHON) benches/loop.py --timing

# ---- tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# ---- sign-off
signoff:
	signoff run signoff/leajit.toml

bench:
	signoff sim signoff/leajit.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
