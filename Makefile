PYTHON ?= python3
DESIGN ?= designs/bandgap.json
DESGAP = $(PYTHON) -m desgap.cli --design $(DESIGN)

.PHONY: all build tables netlist views layout rules test unit signoff clean

# the main job: kit tables, then every netlist and layout
all: tables build

# what CI rebuilds from the committed design
build: netlist layout

tables:
	$(DESGAP) tables --out build/gmid

# build/netlist is what signoff compares with the committed netlist/
netlist:
	$(DESGAP) netlist --out build/netlist

views: netlist
	cp build/netlist/*.spice netlist/

layout:
	$(DESGAP) layout --out build/gds

rules: layout
	$(DESGAP) rules --gds build/gds --out build/rules

unit:
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bandgap.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit rules signoff

clean:
	rm -rf build
