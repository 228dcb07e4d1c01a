# ==============================================================================
# Makefile  Set-up, build and test of altphase-sizer
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CELLS  := allpass_pair
LOCK   := ../shared/lock

.PHONY: run test install lut lut-timing size netlists layouts rebuilt signoff lock clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

# Phony on purpose, because the script compares the stamp in .venv with the
# interpreter and pyproject.toml on every run and makes .venv again on a change
install:
	@bash tools/setup_venv.sh '$(PYTHON)' '$(VENV)'

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

# The sizing step prints the report, which stays in build/size/allpass.txt
run: lut netlists layouts

# The kit cross-checks read the tables, so they are swept first
test: install lut
	$(BIN)/python -m pytest -q

# ------------------------------------------------------------------------------
# gm/ID tables
# ------------------------------------------------------------------------------

lut: install
	$(BIN)/altphase-sizer lut

lut-timing: install
	$(BIN)/python tools/time_lut.py

# ------------------------------------------------------------------------------
# Sizing and views
# ------------------------------------------------------------------------------

# R1 (ohm) and the pairs' gm/ID, allpass.CHOSEN_POINT, because the sweep's region is
# empty and the sizing stops without a point
POINT  := 2600,12.8

size: lut
	$(BIN)/altphase-sizer size allpass --point $(POINT)

netlists: size
	$(BIN)/altphase-sizer netlist $(CELLS) allpass

layouts: install
	$(BIN)/altphase-sizer layout $(CELLS)

# Netlists written apart from cells/, which signoff compares with the committed ones
rebuilt: size
	$(BIN)/altphase-sizer netlist --out build/cells $(CELLS) allpass

signoff: layouts rebuilt
	signoff run signoff/allpass.toml

# The lock is copied by a designer, never by CI
lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
