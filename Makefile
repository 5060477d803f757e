PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

# every target, post script and command bench runs the clone's own Python
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)

BLOCKS := cmp_pair ota mdac clkgen bias
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CORNER ?= tt
VDD ?=
TEMP ?=
AT := $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

.PHONY: all netlists setup check test signoff trip convert sndr clean

all: netlists build/sequencer/sequencer.so build/layout/cmp_pair.gds

netlists: $(NETLISTS)

# xschem exits non-zero even on success, so the netlist itself is checked
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	-@xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no netlist for $*, see $(@D)/$*.log"; exit 1; }

# Debian's python3 refuses pip outside a virtual environment, and its venv module needs python3-venv
setup:
	@command -v g++ >/dev/null && command -v make >/dev/null || { apt-get update -qq && apt-get install -y -qq g++ make; }
	@for tool in ngspice xschem verilator iverilog vvp signoff; do command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@test -x $(VENV)/bin/python3 || python3 -c 'import ensurepip, venv' 2>/dev/null || \
		{ apt-get update -qq && apt-get install -y -qq python3-venv; }
	@test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir -r requirements.txt

test:
	python3 -m pytest -q tests

# the comparator pair as drawn, extracted by signoff
build/extracted/cmp_pair.spice: build/layout/cmp_pair.gds build/netlist/cmp_pair.spice
	signoff extract signoff/cmp_pair.toml cmp_pair > build/layout/extract.log

trip: netlists build/extracted/cmp_pair.spice
	python3 -m weytrip.trip --corner $(CORNER) $(AT)

convert: netlists build/sequencer/sequencer.so build/extracted/cmp_pair.spice
	python3 -m weytrip.convert --corner $(CORNER) $(AT)

sndr: all build/extracted/cmp_pair.spice
	python3 -m weytrip.model

# every configuration runs, and the first that fails fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: all test rules signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

-include mk/*.mk

# sequencer for d_cosim: the steps of ngspice's vlnggen script, done here because the script stopped before its link step on this machine
COSIM_SRC := $(shell ngspice --version >/dev/null 2>&1 && dirname $$(readlink -f $$(which ngspice)))/../share/ngspice/scripts/src
SEQUENCER_RTL := rtl/sequencer_cosim.sv rtl/sequencer.sv
COSIM_DIR := build/sequencer/obj

build/sequencer/sequencer.so: $(SEQUENCER_RTL)
	@rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	verilator --Mdir $(COSIM_DIR) --prefix Vlng --CFLAGS -fpic --cc $(SEQUENCER_RTL) > build/sequencer/verilator.log
	@for pair in IN:inputs OUT:outputs INOUT:inouts; do \
		file=$(COSIM_DIR)/$${pair#*:}.h; echo '/* generated from Vlng.h */' > $$file; \
		sed -n -e "s/.*VL_$${pair%:*}\([0-9]*\)(&\([^;]*\));.*/VL_DATA(\1,\2)/p" $(COSIM_DIR)/Vlng.h >> $$file; done
	verilator --Mdir $(COSIM_DIR) --prefix Vlng --CFLAGS -I$(abspath $(COSIM_SRC)) --CFLAGS -fpic --cc --build --exe \
		$(COSIM_SRC)/verilator_main.cpp $(COSIM_SRC)/verilator_shim.cpp $(SEQUENCER_RTL) >> build/sequencer/verilator.log
	g++ --shared $(COSIM_DIR)/verilator_shim.o $(COSIM_DIR)/verilated.o $(COSIM_DIR)/verilated_threads.o \
		$(COSIM_DIR)/Vlng__ALL.a -pthread -lpthread -o $@
