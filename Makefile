PYTHON ?= python3
DESIGN ?= designs/bandgap.json
DESGAP = $(PYTHON) -m desgap.cli --design $(DESIGN)
INSTALLED = build/installed.stamp

.PHONY: all build relations tables size noise netlist views layout extracted rules test unit signoff clean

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
build: netlist layout extracted

tables: $(INSTALLED)
	$(DESGAP) tables --out build/gmid

# build/netlist is what signoff compares with the committed netlist/
netlist: $(INSTALLED)
	$(DESGAP) netlist --out build/netlist

views: netlist
	cp build/netlist/*.spice build/netlist/*.nodeset netlist/

layout: $(INSTALLED)
	$(DESGAP) layout --out build/gds

# the top cell's extraction as signoff simulates it, without the shorted dummies that LVS drops too
extracted: layout
	signoff extract signoff/bandgap.toml bandgap -D simulated= --out build/signoff/extract --to build/extracted/magic
	$(PYTHON) -m desgap.extraction build/extracted/magic/bandgap.spice build/extracted/bandgap.simulated.spice

rules: layout
	$(DESGAP) rules --gds build/gds --out build/rules

unit: $(INSTALLED)
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/bandgap.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# The schematic's figures that the datasheet sets beside the extracted ones, every bench at every
# corner. A bench that fails or misses a row stops the target and leaves the committed file as it was.
.PHONY: schematic-values
schematic-values: $(INSTALLED)
	set -e; for bench in dc ac noise stb startup; do signoff sim signoff/bandgap.toml $$bench --schematic; done
	set -e; head -n 1 build/signoff/bandgap.sim.dc/spec/values.csv > build/schematic-values.csv; \
	for bench in dc ac noise stb startup; do tail -n +2 build/signoff/bandgap.sim.$$bench/spec/values.csv; done \
		>> build/schematic-values.csv; \
	mv build/schematic-values.csv doc/bandgap.schematic.csv

test: unit rules signoff

clean:
	rm -rf build
