# Sultrio: one target per bench at the typical corner, the centring generator, tests and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/sultrio.toml
CORNER ?= tt
PYTHON ?= python3

BENCHES := tx sense bias_loop startup lock_range lock_en duty_loop valid

.PHONY: all test signoff centring centring-crossings centring-check $(BENCHES) phases spurs-duty power crossings lock lock-plots plots clean layout fold core layout-plot modes seq seq-netlist flow build core-views model model-bench evm python

all: test

# What every simulation needs: the Python packages of the post-processing, the compiled model
# (loaded by every run of the configuration), the folded core and the sequencer's gates. Each is
# a file target, so a fresh clone builds it once and later runs find it in place.
PYTHON_STAMP := build/python.stamp
GDS := build/layout/sultrio_core.gds
FOLDED := build/layout/sultrio_core_folded.spice
OSDI := build/model/sultrio_stage.osdi
SEQ_SPICE := build/seq/sultrio_seq.spice
VIEWS := $(PYTHON_STAMP) $(OSDI) $(FOLDED) $(SEQ_SPICE)

python: $(PYTHON_STAMP)

$(PYTHON_STAMP): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check ".[test]"
	touch $@

# SAMPLES=8 adds the mismatch samples of the spur rows
SAMPLES ?= 0
$(BENCHES): $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# each part's skew and duty and the free-running frequency over the eight mismatch seeds at tt
phases: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) phases --corner tt --samples 8

# the spur rows' eight mismatch samples with REFCLK at 55% duty and 200 ps edges, outside CI
spurs-duty: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) tx --corner tt --samples 8 --at duty=0.55 --at tedge=200p \
	    --out build/spurs-duty

# supply power block by block at tt and ss_hot, for the datasheet
power: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) power --corner tt,ss_hot --samples 0 --out build/power

# one point of the lock sweep (FIN=310e6 PHASE=120 for another)
FIN ?= 300e6
PHASE ?= 0
lock: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) lock --corner $(CORNER) --at fin=$(FIN) --at inj_phase=$(PHASE)

# the three start phases at 300 MHz, kept for the datasheet plot
lock-plots: $(VIEWS)
	for phase in 0 120 240; do \
	    $(SIGNOFF) sim $(CONFIG) lock --corner tt --out build/plots/lock_$$phase \
	        --at fin=300e6 --at inj_phase=$$phase || exit 1; \
	    cp $$(find build/plots/lock_$$phase -name lock.dat | head -n 1) build/plots/lock_$$phase.dat; \
	done

# Mode changes on the top level (EN, TEST, REFCLK), each run once outside CI, three at a time.
# Each needs the folded core and the sequencer's gates, which the target builds first.
MODES := modes_en modes_test modes_refclk
modes: $(VIEWS)
	mkdir -p build/modes
	for bench in $(MODES); do echo $$bench; done | \
	    xargs -P 3 -I{} sh -c '/usr/bin/time -f "{} $(CORNER): %U s CPU" \
	        $(SIGNOFF) sim $(CONFIG) {} --corner $(CORNER) --samples 0 \
	        --out build/modes/{}-$(CORNER) > build/modes/{}-$(CORNER).log 2>&1'; \
	status=$$?; for bench in $(MODES); do \
	    grep "CPU$$" build/modes/$$bench-$(CORNER).log; \
	    cat build/modes/$$bench-$(CORNER)/spec/$$bench/$(CORNER)/post.log; \
	done; exit $$status

test: $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q tests

centring: $(PYTHON_STAMP)
	$(PYTHON) benches/centring.py

CROSSINGS := slow_cold_low fast_hot_low slow_hot_high fast_cold_low
centring-crossings: $(PYTHON_STAMP)
	$(PYTHON) benches/centring.py --config benches/crossings.toml --corners $(CROSSINGS) \
	    --output benches/vctrl_crossings.spice --work build/centring-crossings

# each block's shortest bench once at every crossing, outside CI
CROSSING_BENCHES := bias_loop startup phases sense tx lock_range
crossings: $(VIEWS)
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$corner $$bench; done; done | \
	    xargs -P 6 -n 2 sh -c '$(SIGNOFF) sim benches/crossings.toml $$1 --corner $$0 --samples 0 \
	        --out build/crossings/$$0/$$1 > build/crossings/$$0-$$1.log 2>&1'; \
	status=$$?; cat build/crossings/*.log | grep -v "^Not a sign-off"; exit $$status

# the committed centring values must equal a fresh run of the generator
# CI runs this beside the build, after installing the Python packages and compiling the model,
# so it builds no more than the model itself: the centring bench simulates no core
centring-check: $(OSDI)
	$(PYTHON) benches/centring.py --output build/centring/vctrl.spice
	diff -u benches/vctrl.spice build/centring/vctrl.spice

signoff: $(VIEWS)
	$(SIGNOFF) run $(CONFIG)

# what CI builds from source before sign-off, side by side with make -j
build: core-views seq-netlist flow model

core-views:
	$(MAKE) layout
	$(MAKE) fold

# Verilog-A output stage, loaded by every simulation through the configuration's osdi key
model: $(OSDI)

$(OSDI): model/sultrio_stage.va
	mkdir -p build/model
	openvaf $< -o $@

# model fit and output power against the transistors
model-bench: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --samples 0

# BPSK record on the model
evm: $(VIEWS)
	$(SIGNOFF) sim $(CONFIG) evm --corner tt --samples 0

# drawn output stage
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 after a Tcl error in its script, so the GDS is removed first and checked after.
# Its thousands of lines of output go to build/layout/magic.log. The phony targets layout, fold
# and seq-netlist always rebuild (CI and the layout fault use them); the file targets build once
# for the benches.
define draw_core
	rm -f $(GDS)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sultrio_core.tcl </dev/null \
	    > build/layout/magic.log 2>&1 || { tail -n 40 build/layout/magic.log; exit 1; }
	test -s $(GDS) || { tail -n 40 build/layout/magic.log; exit 1; }
endef

layout:
	$(draw_core)

$(GDS): layout/sultrio_core.tcl
	$(draw_core)

# Magic extracts a transistor a finger. The benches take them folded back.
define fold_core
	$(SIGNOFF) extract layout/extract.toml sultrio_core
	$(PYTHON) -m sultrio.fold build/extracted/sultrio_core.spice $(FOLDED)
endef

fold:
	$(fold_core)

$(FOLDED): $(GDS) layout/extract.toml sultrio/fold.py sultrio/netlist.py
	$(fold_core)

layout-plot:
	klayout -zz -rd gds=build/layout/sultrio_core.gds \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	    -rd png=doc/plots/core_layout.png -r layout/plot.py

core: $(VIEWS)
	$(SIGNOFF) sim signoff/sultrio_core.toml core --corner $(CORNER) --samples 0

# sequencer: RTL testbench, gate netlist for the transistor benches, and its flow
seq: $(PYTHON_STAMP)
	$(SIGNOFF) sim $(CONFIG) seq --corner tt

FLOW_HOME ?= /opt/orfs/flow
SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_SYNTH := build/seq/results/sky130hd/sultrio_seq/base/1_2_yosys.v
SEQ_PORTS := tck rst_n test en ring_en force_en force2 force1 force0 \
    sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd vss

# The flow's own synthesis alone, logged in build/seq/synth.log. MAKEFLAGS is cleared so that our
# variables stay out of it.
define seq_gates
	rm -rf build/seq
	mkdir -p build/seq
	env MAKEFLAGS= make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/build/seq SULTRIO_ROOT=$(CURDIR) $(CURDIR)/$(SEQ_SYNTH) \
	    > build/seq/synth.log 2>&1 || { tail -n 60 build/seq/synth.log; exit 1; }
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	    read_verilog $(SEQ_SYNTH); hierarchy -top sultrio_seq; write_json build/seq/sultrio_seq.json"
	$(PYTHON) -m sultrio.gates build/seq/sultrio_seq.json $(SC_HD)/spice/sky130_fd_sc_hd.spice \
	    $(SEQ_SPICE) --top sultrio_seq --ports "$(SEQ_PORTS)"
endef

seq-netlist:
	$(seq_gates)

$(SEQ_SPICE): rtl/sultrio_seq.sv flow/config.mk flow/sultrio_seq.sdc sultrio/gates.py sultrio/netlist.py
	$(seq_gates)

flow:
	bash flow/run.sh

plots: $(PYTHON_STAMP)
	$(PYTHON) -m sultrio.plots

clean:
	rm -rf build
