#!/usr/bin/env bash
# Install klayout-pex (kpex) into .venv-kpex/ at the repo root.
#
# kpex needs Python >= 3.12; the project's own Python ($PYTHON_EXE) is 3.11, so kpex
# lives in its own venv and signoff/pex.py calls its `kpex` as a subprocess.
# Idempotent: does nothing when the pinned version is already installed.
#
# Python 3.12 is found, in this order:
#   1. $PYTHON312 (path to a python3.12 interpreter)
#   2. pyenv: $PYENV_ROOT, `pyenv root`, or the folder of the pyenv program;
#      newest versions/3.12.*/bin/python3.12
#      (absolute path: the pyenv shims pick the *global* version, which is not 3.12 here)
#   3. python3.12 on PATH, if it really runs as 3.12
#   4. python3.13 or python3 on PATH (Debian's apt python3 is 3.13): kpex 0.6.12 and the
#      pins below install and extract the same netlists under 3.13
# Works with an empty HOME (nothing is read from ~).
set -euo pipefail

KPEX_VERSION=0.6.12

REPO=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
VENV="$REPO/.venv-kpex"

die() { echo "setup_kpex: $*" >&2; exit 1; }

is_py312() {  # $1 runs and reports version 3.12
    [ -n "$1" ] && [ -x "$1" ] &&
        "$1" -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 12) else 1)' 2>/dev/null
}

is_kpex_python() {  # $1 runs as 3.12 or 3.13, with venv
    [ -n "$1" ] && [ -x "$1" ] &&
        "$1" -c 'import sys, venv; sys.exit(0 if (3, 12) <= sys.version_info[:2] <= (3, 13) else 1)' 2>/dev/null
}

find_py312() {
    if [ -n "${PYTHON312:-}" ]; then
        is_py312 "$PYTHON312" || die "PYTHON312=$PYTHON312 is not a runnable Python 3.12"
        echo "$PYTHON312"; return
    fi
    local roots=() root cand
    [ -n "${PYENV_ROOT:-}" ] && roots+=("$PYENV_ROOT")
    if command -v pyenv >/dev/null 2>&1; then
        root=$(pyenv root 2>/dev/null || true)
        [ -n "$root" ] && roots+=("$root")
        # without PYENV_ROOT, `pyenv root` says $HOME/.pyenv: also try where pyenv itself lives
        root=$(dirname "$(dirname "$(readlink -f "$(command -v pyenv)")")")
        roots+=("$root")
    fi
    for root in "${roots[@]}"; do
        # newest 3.12.x first
        for cand in $(ls -d "$root"/versions/3.12.*/bin/python3.12 2>/dev/null | sort -rV); do
            if is_py312 "$cand"; then echo "$cand"; return; fi
        done
    done
    cand=$(command -v python3.12 2>/dev/null || true)
    if is_py312 "$cand"; then echo "$cand"; return; fi
    for cand in python3.13 python3; do
        cand=$(command -v "$cand" 2>/dev/null || true)
        if is_kpex_python "$cand"; then echo "$cand"; return; fi
    done
    die "no Python 3.12 found (klayout-pex $KPEX_VERSION needs >= 3.12): set PYTHON312=/path/to/python3.12, or install 3.12 with pyenv (looked in: ${roots[*]:-no pyenv root} and PATH)"
}

installed_version() {
    [ -x "$VENV/bin/python" ] || return 0
    "$VENV/bin/python" -c 'import importlib.metadata as m; print(m.version("klayout-pex"))' 2>/dev/null || true
}

if [ "$(installed_version)" = "$KPEX_VERSION" ] && [ -x "$VENV/bin/kpex" ] \
        && is_kpex_python "$VENV/bin/python"; then
    echo "setup_kpex: klayout-pex $KPEX_VERSION already in $VENV"
    exit 0
fi

PY312=$(find_py312)
echo "setup_kpex: creating $VENV with $PY312"
"$PY312" -m venv --clear "$VENV"

# The dependency closure of klayout-pex 0.6.12, pinned so that every machine gets the same
# set (as resolved by pip for CPython 3.12 on Linux x86_64).
CONSTRAINTS="$VENV/kpex-constraints.txt"
cat > "$CONSTRAINTS" <<'EOF'
klayout-pex==0.6.12
klayout==0.30.12
cairocffi==1.7.1
CairoSVG==2.9.1
cffi==2.1.1
contourpy==1.4.0
cssselect2==0.10.1
cycler==0.12.1
defusedxml==0.7.1
fonttools==4.69.1
kiwisolver==1.5.1
markdown-it-py==4.3.0
matplotlib==3.11.2
mdurl==0.1.2
numpy==2.5.5
packaging==26.4
pillow==13.0.0
protobuf==7.37.0
pycparser==3.12
Pygments==2.21.0
pyparsing==3.3.3
python-dateutil==4.0.0
rich==15.0.0
rich-argparse==1.8.0
tinycss2==1.5.1
tzdata==2026.6
webencodings==0.6.1
EOF

PIP_DISABLE_PIP_VERSION_CHECK=1 "$VENV/bin/python" -m pip install --no-input \
    -c "$CONSTRAINTS" "klayout-pex==$KPEX_VERSION"

got=$(installed_version)
[ "$got" = "$KPEX_VERSION" ] || die "installed klayout-pex is '$got', expected $KPEX_VERSION"
"$VENV/bin/kpex" --version >/dev/null || die "$VENV/bin/kpex does not run"
echo "setup_kpex: klayout-pex $KPEX_VERSION installed in $VENV"
