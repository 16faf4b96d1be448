# Blat: build the library (GDS into build/, views regenerated) and run every gate.
#   make build     the library: build/blat.gds, views/lef, views/lib, views/verilog, reports
#   make check     all tests (DRC, LVS, extraction + simulation, views, block, damage, limits)
#   make release   refuses (exit 1, with the rows) while UNMET.md holds a row
#   JOBS=N         ngspice / klayout-pex processes `make build` runs at once (default: nproc)

PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)
JOBS ?= $(shell nproc)
UNMET ?= UNMET.md
VENV := .venv
KPEX := .venv-kpex/bin/kpex
LIBS := views/lib/blat_typ_1p20V_25C.lib views/lib/blat_slow_1p08V_125C.lib

.PHONY: build check release kpex clean

build: $(KPEX)
	$(PYTHON_EXE) -m blat.build build/blat.gds
	$(PYTHON_EXE) -m signoff.lef write build/blat.gds views/lef/blat.lef
	$(PYTHON_EXE) -m char.views build/blat.gds views/lib run/build --jobs $(JOBS)
	$(PYTHON_EXE) -m signoff.verilog write views/lib/blat_typ_1p20V_25C.lib views/verilog/blat.v
	$(PYTHON_EXE) -m signoff.figures report --gds build/blat.gds --pex-dir run/build/pex --run-dir run/figures --jobs $(JOBS)
	$(PYTHON_EXE) -m signoff.unmet check

check: $(VENV)/bin/pytest $(KPEX)
	$(VENV)/bin/python -m pytest -p no:cacheprovider -q tests
	$(PYTHON_EXE) -m signoff.unmet check

# The one list of what is not yet done (signoff/unmet.py): no release while it has a row.
release:
	$(PYTHON_EXE) -m signoff.unmet release $(UNMET)

$(KPEX):
	bash signoff/setup_kpex.sh

# The tests' interpreter: the kit-facing Python (klayout module) plus pytest.
$(VENV)/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install -q pytest==8.3.4

clean:
	rm -rf build run
