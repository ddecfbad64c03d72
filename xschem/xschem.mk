XSCHEM ?= xschem
XSCHEM_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
XSCHEM_BUILD ?= build/xschem
XSCHEM_HOME ?= $(if $(HOME),$(HOME),$(abspath $(XSCHEM_BUILD)/home))

# SHEET HIERARCHY
# Project sheets placed on a sheet through their symbols, found recursively
xschem_children = $(sort $(foreach child,$(basename $(notdir $(shell sed -n 's/^C {\([^}]*\.sym\)}.*/\1/p' $(XSCHEM_DIR)/$(1).sch))),$(if $(wildcard $(XSCHEM_DIR)/$(child).sch),$(child) $(call xschem_children,$(child)))))

XSCHEM_SHEETS := $(basename $(notdir $(wildcard $(XSCHEM_DIR)/*.sch)))
XSCHEM_CHILDREN := $(sort $(foreach sheet,$(XSCHEM_SHEETS),$(call xschem_children,$(sheet))))
XSCHEM_CELLS ?= $(filter-out $(XSCHEM_CHILDREN),$(XSCHEM_SHEETS))

.PHONY: xschem
xschem: $(XSCHEM_CELLS:%=$(XSCHEM_BUILD)/%.spice)

# NETLIST RULE
# xschem exits with 0 when a symbol is missing, so its log is checked as well.
# It writes symbol parameters only on the .subckt line of a child sheet, so the
# defaults of the top cell are copied from its symbol template.
$(XSCHEM_BUILD)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym $(XSCHEM_DIR)/xschemrc
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT does not hold ihp-sg13g2"; exit 1; }
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	HOME=$(XSCHEM_HOME) PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x -r \
	  --rcfile $(XSCHEM_DIR)/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 0' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log; rm -f $@; exit 1; }
	@! grep -E 'not found|rror' $(@D)/$*.log || { rm -f $@; exit 1; }
	@params=$$(awk '/^template="/ { on = 1; sub(/^template="/, "") } \
	  on { text = text " " $$0 } on && /"$$/ { on = 0 } \
	  END { sub(/"$$/, "", text); n = split(text, word, /[ \t]+/); \
	        for (i = 1; i <= n; i++) if (word[i] != "" && word[i] !~ /^name=/) printf " %s", word[i] }' \
	  $(XSCHEM_DIR)/$*.sym); \
	sed -i "0,/^\.subckt $* .*/s//&$$params/" $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ \
	  || { echo "$@: no .subckt $* in the netlist"; rm -f $@; exit 1; }

# CHILD SHEETS
define xschem_cell_deps
$(XSCHEM_BUILD)/$(1).spice: $(foreach child,$(call xschem_children,$(1)),$(XSCHEM_DIR)/$(child).sch $(XSCHEM_DIR)/$(child).sym)
endef
$(foreach cell,$(XSCHEM_SHEETS),$(eval $(call xschem_cell_deps,$(cell))))
