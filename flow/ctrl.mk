PDK_ROOT ?= /opt/pdk

CTRL_KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_PORTS := vdd vss rst_n en range_lo on on_n bank clear

# TMPDIR and TERM are pinned because abc can hang under a long TMPDIR or a dumb terminal.
build/ctrl/benga_ctrl.spice: rtl/benga_ctrl.sv flow/benga_ctrl.tcl flow/netlist_to_spice.py flow/ctrl.mk $(CTRL_KIT_LIBERTY) $(CTRL_KIT_SPICE)
	mkdir -p $(@D)
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp TERM=xterm yosys -q -l $(@D)/benga_ctrl_yosys.log -c flow/benga_ctrl.tcl
	python3 flow/netlist_to_spice.py $(@D)/benga_ctrl.json $(CTRL_KIT_SPICE) $@ --top benga_ctrl --ports $(CTRL_PORTS)
