# ==============================================================================
# Makefile  Set-up, build and test of altphase-sizer
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CELLS  := allpass_pair allpass_mirror
LOCK   := ../shared/lock

.PHONY: run test install lut lut-timing netlists layouts rebuilt signoff lock clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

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
# Views
# ------------------------------------------------------------------------------

netlists: install
	$(BIN)/altphase-sizer netlist $(CELLS)

layouts: install
	$(BIN)/altphase-sizer layout $(CELLS)

# Netlists written apart from cells/, which signoff compares with the committed ones
rebuilt: install
	$(BIN)/altphase-sizer netlist --out build/cells $(CELLS)

signoff: layouts rebuilt
	signoff run signoff/allpass.toml

# The lock is copied by a designer, never by CI
lock:
	rsync -rl --exclude pending $(LOCK)/ .

clean:
	rm -rf build
