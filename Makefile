PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all demo test plots crossings layout flow sweeps clean

all: xschem layout build/ctrl/benga_ctrl.spice build/model/benga_ota.osdi

include xschem/xschem.mk
include flow/ctrl.mk

# LAYOUT
# Magic draws benga_ota from layout/benga_ota.tcl in batch and writes its LEF
# (benga_ota.lef) beside the GDS; the GDS lacks EXTBlock over the rppd
# resistors, which layout/extblock.py adds.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/benga_ota.gds

build/layout/benga_ota.gds: layout/benga_ota.tcl layout/extblock.py
	@test -f $(MAGICRC) || { echo "missing $(MAGICRC)"; exit 1; }
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/benga_ota.tcl) < /dev/null > magic.log 2>&1 \
	  || { cat $(@D)/magic.log; exit 1; }
	@! grep -E 'Error parsing|^Error|error:' $(@D)/magic.log | grep -v 'out-of-date timestamp' || { rm -f $(@D)/*.gds; exit 1; }
	@test -s $(@D)/benga_ota_magic.gds || { echo "Magic wrote no GDS"; exit 1; }
	@test -s $(@D)/benga_ota.lef || { echo "Magic wrote no LEF"; exit 1; }
	$(PYTHON) layout/extblock.py $(@D)/benga_ota_magic.gds $@

# MODEL
build/model/benga_ota.osdi: model/benga_ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# CONTROL LOGIC FLOW
# The flow bench of signoff/benga.toml runs the same script in its own folder.
flow:
	$(PYTHON) -m benga.flow --run build/flow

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
# Regenerates doc/img from runs of the ac and gm benches at every corner, the
# noise and startup benches at tt, the model sweeps' doc/sweeps.csv, and the
# GDS of the drawn benga_ota.
plots: all
	signoff sim signoff/benga.toml ac --out build/plots/ac
	signoff sim signoff/benga.toml gm --samples 0 --out build/plots/gm
	signoff sim signoff/benga.toml noise --corner tt --out build/plots/noise
	signoff sim signoff/benga.toml startup --corner tt --out build/plots/startup
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_png.py build/layout/benga_ota.gds doc/img/layout.png

# MODEL SWEEPS
# THD against amplitude and frequency on the model filter at each corner,
# written to doc/sweeps.rst and doc/sweeps.csv.
sweeps: all
	$(PYTHON) -m benga.sweeps --jobs 4

# CROSSING RUNS
crossings: all
	$(PYTHON) -m benga.crossings

clean:
	rm -rf build
