PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
BLOCK ?= mirrors
BENCH ?=
CORNER ?= tt
RUNS ?=
SEED ?= 1
JOBS ?=
CONFIG := signoff/$(BLOCK).toml
BUILD := build
VIEWS := $(BUILD)/views
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem needs $HOME/.xschem; a HOME of our own works where there is none
XHOME := $(abspath $(BUILD))/xschem-home
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELL_SCRIPTS := cells/mirrors.tcl cells/bounds.tcl cells/comparator.tcl cells/adc8_units.tcl

.PHONY: views gds signoff sim mc test cace lvs-kit ringcheck datasheet clean

views:
	@test -f $(MAGICRC) || { echo "views: the kit's Magic rc file $(MAGICRC) is missing"; exit 1; }
	rm -rf $(VIEWS) && mkdir -p $(VIEWS) $(XHOME)/.xschem
	for s in $(CELL_SCRIPTS); do \
	  GASTROSTIM_VIEWS=$(VIEWS) GASTROSTIM_SCRIPT=$$s $(MAGIC) cells/batch.tcl </dev/null >$(VIEWS)/$$(basename $$s .tcl).magic.log 2>&1 \
	    || { cat $(VIEWS)/$$(basename $$s .tcl).magic.log; echo "views: $$s failed"; exit 1; }; \
	done
	for sch in $(VIEWS)/*.sch; do \
	  c=$$(basename $$sch .sch); \
	  HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(abspath $(VIEWS))" \
	    -o $(VIEWS) -N $$c.spice $$sch >$(VIEWS)/$$c.xschem.log 2>&1; \
	  grep -q "^.subckt $$c " $(VIEWS)/$$c.spice 2>/dev/null || { cat $(VIEWS)/$$c.xschem.log; echo "views: xschem wrote no netlist of $$c"; exit 1; }; \
	done
	@echo "views: $$(ls $(VIEWS)/*.mag | wc -l) cells in $(VIEWS)"

# gds and mc read their arguments before they rebuild the views, so the views are made from the
# recipe rather than named as a prerequisite.
gds:
	@test -f $(CONFIG) || { echo "gds: no configuration $(CONFIG) for BLOCK=$(BLOCK)"; exit 1; }
	@$(MAKE) --no-print-directory views
	@mkdir -p $(BUILD)/gds
	@GASTROSTIM_VIEWS=$(VIEWS) GASTROSTIM_GDS=$(BUILD)/gds GASTROSTIM_CONFIG=$(CONFIG) GASTROSTIM_SCRIPT=cells/gds.tcl \
	  $(MAGIC) cells/batch.tcl </dev/null >$(BUILD)/gds/$(BLOCK).log
	@echo "gds: $$(grep -c '^gds: wrote ' $(BUILD)/gds/$(BLOCK).log) cells of $(CONFIG) in $(BUILD)/gds"

signoff: views
	signoff run $(CONFIG)

sim: views
	@test -n "$(BENCH)" || { echo "sim: name the bench, BENCH=..."; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

mc:
	@bash tools/mc.sh --check "$(CONFIG)" "$(BENCH)" "$(RUNS)" "$(SEED)" "$(JOBS)" >/dev/null
	@$(MAKE) --no-print-directory views
	bash tools/mc.sh "$(CONFIG)" "$(BENCH)" "$(RUNS)" "$(SEED)" "$(JOBS)"

test:
	bash tests/run

cace lvs-kit ringcheck datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf $(BUILD)
