# ==============================================================================
# Makefile  Set-up, build and test of altphase-sizer
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CELLS  := allpass_pair allpass_mirror
LOCK   := ../shared/lock

.PHONY: run test install lut lut-timing size netlists layouts rebuilt signoff lock clean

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
	@cat build/size/allpass.txt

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

size: lut
	$(BIN)/altphase-sizer size allpass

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
