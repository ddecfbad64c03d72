PDK_ROOT ?= /opt/pdk

CTRL_KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Yosys writes the gate netlist and its SPICE subcircuit in one run.
# TMPDIR and TERM are pinned because abc can hang under a long TMPDIR or a dumb terminal.
build/ctrl/benga_ctrl.spice: rtl/benga_ctrl.sv flow/benga_ctrl.tcl flow/ctrl.mk $(CTRL_KIT_LIBERTY) $(CTRL_KIT_SPICE)
	mkdir -p $(@D)
	rm -f $@ $(@D)/benga_ctrl.v
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp TERM=xterm yosys -q -l $(@D)/benga_ctrl_yosys.log -c flow/benga_ctrl.tcl
