PYTHON ?= python3
DESIGN ?= designs/bandgap.json
DESGAP = $(PYTHON) -m desgap.cli --design $(DESIGN)
INSTALLED = build/installed.stamp

.PHONY: all build relations tables size noise netlist views layout rules test unit signoff clean

# the main job: relations and tables from the kit, sizing, then every netlist and layout
all: relations tables size views build noise

# the package and its test tools, once for each change of pyproject.toml
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	mkdir -p $(dir $@) && touch $@

relations: $(INSTALLED)
	$(DESGAP) relations --out build/relations.json --doc doc/relations.rst

size: tables relations $(INSTALLED)
	$(DESGAP) size --tables build/gmid --relations build/relations.json --report build/bandgap/sizing.json

noise: netlist $(INSTALLED)
	$(DESGAP) noise --netlist build/netlist/bandgap.spice --out build/bandgap/noise.json

# what CI rebuilds from the committed design
build: netlist layout

tables: $(INSTALLED)
	$(DESGAP) tables --out build/gmid

# build/netlist is what signoff compares with the committed netlist/
netlist: $(INSTALLED)
	$(DESGAP) netlist --out build/netlist

views: netlist
	cp build/netlist/*.spice build/netlist/*.nodeset netlist/

layout: $(INSTALLED)
	$(DESGAP) layout --out build/gds

rules: layout
	$(DESGAP) rules --gds build/gds --out build/rules

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bandgap.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit rules signoff

clean:
	rm -rf build
