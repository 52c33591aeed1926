# domlet build: schematics, netlists, layouts and LEF of the drawn cells, tests and sign-off

CELLS   := lif_mirror lif_membrane lif_leak spike_generator reset_refractory lif_neuron
PARTS   := lif_mirror lif_membrane lif_leak spike_generator reset_refractory
VENV    ?= .venv
# the project's venv where there is one, else the python on PATH (planted-fault copies have no venv)
PY      ?= $(firstword $(wildcard $(VENV)/bin/python) python3)
SIZES   := designs/lif_neuron/sizes.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
LEFS     := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells schematics venv test check-signed check-guard check-va signoff crossings lock clean char bench-char noise match size bench-size sources
.DELETE_ON_ERROR:

all: cells

venv: $(VENV)/bin/python

$(VENV)/bin/python: pyproject.toml
	python3.11 -m venv $(VENV) || python3 -m venv $(VENV)
	$@ -m pip install -q --upgrade pip
	$@ -m pip install -q -e .
	touch $@

cells: $(NETLISTS) $(LAYOUTS) $(LEFS) build/views/lif_neuron.sym build/netlist/dpi_synapse.spice

# The .sch files are committed as generated; a change of sizes, templates or their generator
# rewrites them before their netlists are written, also under make -j.
SCHEMATICS := $(CELLS:%=cells/%.sch) cells/dpi_synapse.sch
SYMBOLS := $(PARTS:%=cells/%.sym)
schematics: $(SCHEMATICS)

cells/%.sch: cells/templates/%.sch.j2 cells/templates/devices.j2 cells/templates/symbol.sym.j2 domlet/schematic.py $(SIZES)
	$(PY) -m domlet.cli schematic $*

# the synapse's schematic is drawn from its own sizes
cells/dpi_synapse.sch: designs/dpi_synapse/sizes.toml

# a part's symbol is written with its schematic
cells/%.sym: cells/%.sch
	$(PY) -m domlet.cli schematic $*

# the top cell's netlist takes in every part it places
build/netlist/lif_neuron.spice: $(SCHEMATICS) $(SYMBOLS)

# xschem wants a HOME with a .xschem folder, and undo in memory when many runs start at once.
# It runs in cells/, where it finds the symbols of the parts that the top cell places.
LVS_NETLIST := 1
# The synapse's netlist keeps each device's diffusion areas, which carry the junction leakage
# of its picoampere node; netgen drops them from the size match.
build/netlist/dpi_synapse.spice: LVS_NETLIST := 0
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem-home/.xschem
	cd cells && HOME=$(abspath build/xschem-home) xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath build/netlist) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist $(LVS_NETLIST)' $(notdir $<)
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

build/gds/%.gds: layout/%.py layout/sky130.py $(SIZES)
	@mkdir -p build/gds
	$(PY) layout/$*.py --sizes $(SIZES) --gds $@

# the top cell's layout draws every part through the part's own generator
build/gds/lif_neuron.gds: $(PARTS:%=layout/%.py)

# the neuron's symbol, which signoff compares with the committed one
build/views/lif_neuron.sym: domlet/views.py
	@mkdir -p build/views
	$(PY) -m domlet.cli symbol neuron --out $@

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$*.magic.log 2>&1 \
	    || { cat build/lef/$*.magic.log; exit 1; }
	@test -s $@ || { cat build/lef/$*.magic.log; echo "magic wrote no $@"; exit 1; }

test:
	$(PY) -m pytest -q --ignore=tests/after_signoff

# Checks that read the sign-off's figures, so they run after it
check-signed:
	$(PY) -m pytest -q tests/after_signoff

# The committed Verilog-A view against the rates that the last sign-off run extracted
check-va:
	$(PY) -m domlet.cli check-va

# Guard rings of the spike generator
check-guard: build/gds/spike_generator.gds
	$(PY) layout/check_guard.py build/gds/spike_generator.gds

# Regenerates the committed device tables, plots and summaries under data/char
char:
	$(PY) -m domlet.cli char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,pfet_01v8,pfet_01v8_hvt,nfet_01v8

# Regenerates the committed noise reports under data/noise: the nominal bench and both sweeps
NOISE_DEVICES := pfet_01v8_lvt nfet_01v8_lvt
noise:
	@mkdir -p data/noise
	for device in $(NOISE_DEVICES); do \
	    $(PY) -m domlet.cli noise --device $$device --w 4 --l 2 --id 1n --band 10k --out data/noise || exit 1; \
	    for sweep in bias size; do \
	        $(PY) -m domlet.cli noise --device $$device --w 4 --l 2 --id 1n --band 10k --sweep $$sweep \
	            --out data/noise || exit 1; \
	    done; \
	done

# Regenerates the jitter bench's noise sources from the neuron's table of noisy devices
sources:
	$(PY) -m domlet.cli noise --sources designs/lif_neuron/noise_sources.toml --out benches/jitter_sources.lib

# Regenerates the committed matching reports under data/match
MATCH_DEVICES := nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt pfet_01v8 pfet_01v8_hvt nfet_01v8
match:
	@mkdir -p data/match
	for device in $(MATCH_DEVICES); do \
	    $(PY) -m domlet.cli match --device $$device --areas 1,4,16 --out data/match || exit 1; \
	done

# Regenerates the sizes of the neuron for its use profiles, and the synapse's; sensor-hub's are the ones the cells are built from
size:
	$(PY) -m domlet.cli size neuron --use sensor-hub
	$(PY) -m domlet.cli size neuron --use wearable
	$(PY) -m domlet.cli size synapse --use sensor-hub

# Counts the ngspice runs of one sensor-hub sizing and times it; writes its part of doc/performance.md
bench-size:
	$(PY) -m domlet.bench_size

# Times char with the section headers against a .lib load per run; writes doc/performance.md
bench-char:
	$(PY) -m domlet.bench_char

# both designs are signed off even when the first one fails
signoff: cells
	status=0; \
	signoff run signoff/lif_neuron.toml || status=1; \
	signoff run signoff/dpi_synapse.toml || status=1; \
	exit $$status

# Each block's shortest benches at the slow and cold and the fast and hot crossings, outside CI:
# the neuron's on its extracted cell, the synapse's on its schematic. The printed figures are
# kept in build/crossings/ for the notes' tables.
NEURON_CROSSING_BENCHES := rate quiescent rest_margin leak parts_reset spike_width
SYNAPSE_CROSSING_BENCHES := syn_quiescent syn_decay syn_response syn_response_wide
crossings: cells
	@mkdir -p build/crossings
	signoff sim signoff/lif_neuron.toml $(NEURON_CROSSING_BENCHES) --samples 0 --corner ss --at temp=-40 \
	    > build/crossings/lif_neuron_slow_cold.txt
	signoff sim signoff/lif_neuron.toml $(NEURON_CROSSING_BENCHES) --samples 0 --corner ff --at temp=85 \
	    > build/crossings/lif_neuron_fast_hot.txt
	signoff sim signoff/dpi_synapse.toml $(SYNAPSE_CROSSING_BENCHES) --samples 0 --corner ss --at temp=-40 \
	    > build/crossings/dpi_synapse_slow_cold.txt
	signoff sim signoff/dpi_synapse.toml $(SYNAPSE_CROSSING_BENCHES) --samples 0 --corner ff --at temp=85 \
	    > build/crossings/dpi_synapse_fast_hot.txt
	tail -n 3 build/crossings/*.txt

# Copies the locked specification into the project; CI compares, never copies.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
