#!/usr/bin/env bash
# ==============================================================================
# setup_venv.sh  Python environment of the Makefile, remade when stale
# ==============================================================================
set -euo pipefail

python=${1:?usage: setup_venv.sh PYTHON VENV}
venv=${2:?usage: setup_venv.sh PYTHON VENV}
stamp=$venv/installed

fail() {
    echo "setup: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Supported Python
# ------------------------------------------------------------------------------

# Only the form ">=A.B,<C.D" is read, because the check must also run on a
# Python too old for tomllib
range=$(sed -n 's/^requires-python *= *"\(.*\)".*/\1/p' pyproject.toml)
pattern='^>=([0-9]+)\.([0-9]+),<([0-9]+)\.([0-9]+)$'
[[ $range =~ $pattern ]] || fail "requires-python \"$range\" in pyproject.toml is not of the form >=A.B,<C.D"
lowest=$((BASH_REMATCH[1] * 100 + BASH_REMATCH[2]))
above=$((BASH_REMATCH[3] * 100 + BASH_REMATCH[4]))

found=$("$python" -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null) ||
    fail "cannot run PYTHON=$python"
number=$((${found%.*} * 100 + ${found#*.}))
if ((number < lowest || number >= above)); then
    fail "PYTHON=$python is Python $found, but altphase-sizer needs Python $range (give another as make PYTHON=...)"
fi

# ------------------------------------------------------------------------------
# Environment check
# ------------------------------------------------------------------------------

# The stamp is written last, so a venv whose install was interrupted or failed
# has none and is made again
wanted="python  $("$python" -c 'import os, sys; print(os.path.realpath(sys.executable) + " " + sys.version.split()[0])')
project $(sha256sum pyproject.toml | cut -d' ' -f1)"

if [[ -f $stamp && $(<"$stamp") == "$wanted" ]] && "$venv/bin/python" -c '' 2>/dev/null; then
    exit 0
fi

if [[ -e $venv ]]; then
    if [[ ! -f $venv/pyvenv.cfg && -n $(ls -A "$venv") ]]; then
        fail "$venv is not a virtual environment, so it is left for you to move or remove"
    fi
    if [[ ! -f $stamp ]]; then
        reason="was not finished"
    elif [[ $(head -n 1 "$stamp") != "${wanted%%$'\n'*}" ]]; then
        reason="was made by another Python"
    elif [[ $(<"$stamp") != "$wanted" ]]; then
        reason="was made for another pyproject.toml"
    else
        reason="does not run"
    fi
    echo "setup: $venv $reason, making it again"
    rm -rf "$venv"
fi

# ------------------------------------------------------------------------------
# Environment build
# ------------------------------------------------------------------------------

echo "setup: installing altphase-sizer into $venv with Python $found ($python)"
"$python" -m venv "$venv"
"$venv/bin/python" -m pip install --quiet --disable-pip-version-check -e '.[test]'
printf '%s\n' "$wanted" >"$stamp.new"
mv "$stamp.new" "$stamp"
