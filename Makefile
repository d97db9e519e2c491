PYTHON ?= python3
DESIGN ?= designs/bandgap.json

.PHONY: all netlist views layout rules test unit signoff clean

all: netlist layout

# build/netlist is what signoff compares with the committed netlist/
netlist:
	$(PYTHON) -m desgap.cli --design $(DESIGN) netlist --out build/netlist

views: netlist
	cp build/netlist/*.spice netlist/

layout:
	$(PYTHON) -m desgap.cli --design $(DESIGN) layout --out build/gds

rules: layout
	$(PYTHON) -m desgap.cli --design $(DESIGN) rules --gds build/gds --out build/rules

unit:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/bandgap.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit rules signoff

clean:
	rm -rf build
