PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all demo test plots crossings clean

all: xschem build/ctrl/benga_ctrl.spice

include xschem/xschem.mk
include flow/ctrl.mk

# MAIN JOB AT TYPICAL
demo: all
	signoff sim signoff/benga.toml ac --corner tt
	signoff sim signoff/benga.toml thd --corner tt --samples 0
	signoff sim signoff/benga.toml noise --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/benga.toml
	signoff run signoff/benga_ota.toml

# DATASHEET PLOTS
# Regenerates doc/img from typical-corner runs of the ac, gm and thd benches.
plots: all
	signoff sim signoff/benga.toml ac --corner tt
	signoff sim signoff/benga.toml gm --corner tt
	signoff sim signoff/benga.toml thd --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) doc/plots.py

# CROSSING RUNS
crossings: all
	$(PYTHON) -m benga.crossings

clean:
	rm -rf build
