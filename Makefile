# ==============================================================================
# Makefile  Set-up, build and test of altphase-sizer
# ==============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
CELLS  := allpass_pair allpass_mirror
LOCK   := ../shared/lock

.PHONY: run test install netlists layouts rebuilt signoff lock clean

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

run: netlists layouts

test: install
	$(BIN)/python -m pytest -q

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
