PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

.PHONY: all demo test plots crossings layout clean

all: xschem layout build/ctrl/benga_ctrl.spice

include xschem/xschem.mk
include flow/ctrl.mk

# LAYOUT
# Magic draws benga_ota from layout/benga_ota.tcl in batch; its GDS lacks EXTBlock
# over the rppd resistors, which layout/extblock.py adds.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/benga_ota.gds

build/layout/benga_ota.gds: layout/benga_ota.tcl layout/extblock.py
	@test -f $(MAGICRC) || { echo "missing $(MAGICRC)"; exit 1; }
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/benga_ota.tcl) < /dev/null > magic.log 2>&1 \
	  || { cat $(@D)/magic.log; exit 1; }
	@! grep -E 'Error parsing|^Error|error:' $(@D)/magic.log | grep -v 'out-of-date timestamp' || { rm -f $(@D)/*.gds; exit 1; }
	@test -s $(@D)/benga_ota_magic.gds || { echo "Magic wrote no GDS"; exit 1; }
	$(PYTHON) layout/extblock.py $(@D)/benga_ota_magic.gds $@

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
# Regenerates doc/img from typical-corner runs of the ac, gm and thd benches,
# and the picture of the drawn benga_ota from its GDS.
plots: all
	signoff sim signoff/benga.toml ac --corner tt
	signoff sim signoff/benga.toml gm --corner tt
	signoff sim signoff/benga.toml thd --corner tt --samples 0
	PYTHONPATH=. $(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_png.py build/layout/benga_ota.gds doc/img/layout.png

# CROSSING RUNS
crossings: all
	$(PYTHON) -m benga.crossings

clean:
	rm -rf build
