# ladis flow of the guarded input

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
JOBS ?= 2
SPEC := specs/sensor_input.tcl
BLOCK := guarded_input
# cells of the block, each with its schematic and layout script
CELLS := input_clamp tracking_buffer bias standby_gate channel_buffer
CONFIG := signoff/$(BLOCK).toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# c by default; rc shows the well resistance of Magic's diodes (README)
PARASITICS ?= c
VARS := -D input_clamp_parasitics=$(PARASITICS)

# Every step writes under BUILD, and the views that are committed go to
# VIEWS in the tree's own folders. TABLES may name another table folder,
# as the determinism test does.
BUILD ?= build
VIEWS := $(BUILD)/views
TABLES ?= $(VIEWS)/char
LADIS := $(TCLSH) ladis/ladis.tcl -build $(BUILD) -tables $(TABLES)
# committed groups, each a folder of VIEWS
GENERATED := char blocks lef

.PHONY: all char size netlist layout signed extract signoff test determinism regenerate

all: char signoff

char:
	$(TCLSH) ladis/characterise.tcl -jobs $(JOBS) -build $(BUILD)/char -out $(VIEWS)/char

size:
	$(LADIS) size $(SPEC) $(BLOCK)

netlist: size
	$(LADIS) netlist $(SPEC) $(BLOCK) $(CELLS)

# Magic exits 0 when a script stops on an error, so each GDS is removed
# first and must be there afterwards.
layout: size
	for cell in $(CELLS); do \
	    rm -f $(BUILD)/$(BLOCK)/$$cell.gds; \
	    LADIS_BUILD=$(BUILD) $(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
	    test -s $(BUILD)/$(BLOCK)/$$cell.gds || { echo "layout: $$cell.gds not written"; exit 1; }; \
	done

signed: netlist layout extract

# drawn wells against the sizes, then extraction of what is already built
extract:
	$(LADIS) wells $(BLOCK) input_clamp
	signoff extract $(VARS) -D input_clamp_signed= $(CONFIG) input_clamp
	$(LADIS) signed input_clamp

signoff: signed
	signoff run $(VARS) $(CONFIG)

test:
	$(TCLSH) tests/all.tcl

# size, netlist and layout twice from one spec, compared byte for byte
determinism:
	$(TCLSH) tests/determinism.tcl -build $(BUILD)/determinism -tables $(TABLES)

# every view rebuilt from nothing, then copied over the committed one
regenerate:
	rm -rf $(VIEWS)
	$(MAKE) char netlist layout
	for group in $(GENERATED); do \
	    rm -rf $$group && cp -R $(VIEWS)/$$group $$group || exit 1; \
	done
