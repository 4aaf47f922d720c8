# ladis flow of the guarded input

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TCLSH ?= tclsh
JOBS ?= 2
SPEC := specs/sensor_input.tcl
BLOCK := guarded_input
CONFIG := signoff/$(BLOCK).toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GENERATED := char blocks lef
# c by default; rc shows the well resistance of Magic's diodes (README)
PARASITICS ?= c
VARS := -D input_clamp_parasitics=$(PARASITICS)

.PHONY: all char size netlist layout signed extract signoff test regenerate unchanged

all: char signoff

char:
	$(TCLSH) ladis/characterise.tcl -jobs $(JOBS)

size:
	$(TCLSH) ladis/ladis.tcl size $(SPEC) $(BLOCK)

netlist: size
	$(TCLSH) ladis/ladis.tcl netlist $(SPEC) $(BLOCK) input_clamp

layout: size
	$(MAGIC) layout/input_clamp.tcl </dev/null

signed: netlist layout extract

# extraction of what is already built
extract:
	signoff extract $(VARS) -D input_clamp_signed= $(CONFIG) input_clamp
	$(TCLSH) ladis/ladis.tcl signed input_clamp

signoff: signed
	signoff run $(VARS) $(CONFIG)

test:
	$(TCLSH) tests/all.tcl

# every committed generated file rebuilt and compared with the tree
regenerate: char netlist layout
	$(MAKE) unchanged

unchanged:
	git status --porcelain --untracked-files=all -- $(GENERATED)
	test -z "$$(git status --porcelain --untracked-files=all -- $(GENERATED))"
