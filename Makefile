# ==============================================================================
# Makefile  netlists, benches and sign-off of the 0.6 V reference
# ==============================================================================

SHELL      := /bin/bash
PDK        := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES     := bgr_mirror bgr_boost bgr_qarray bgr_rarray bgr_erramp bgr_bias \
              bgr_startup bgr_testdec bgr_testmux bgr_testbuf
NETLISTS   := $(LEAVES:%=build/xschem/%.spice)
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN      := bgr_qarray bgr_rarray bgr_mirror
LAYOUTS    := $(DRAWN:%=build/gds/%.gds)
VENV       := build/venv
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out signoff/bgr.toml,$(CONFIGS))

# The benches' measurements run under the project's own Python.
export PDK
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layout python typical unit signoff check ramps clean

all: netlists layout python

# ------------------------------------------------------------------------------
# Python for the measurements and their tests
# ------------------------------------------------------------------------------
python: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
# xschem exits 1 with no netlist where HOME has no .xschem folder.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# Each Magic script writes build/gds/CELL.gds from the project's root.
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "no $@, see build/gds/$*.log"; exit 1; }

# Magic writes rppd without EXTBlock, which the array's GDS gets afterwards.
build/gds/bgr_rarray.gds: layout/bgr_rarray.tcl layout/extblock.py $(VENV)/ready
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bgr_rarray.tcl < /dev/null > build/gds/bgr_rarray.log 2>&1
	@test -s $@ || { echo "no $@, see build/gds/bgr_rarray.log"; exit 1; }
	$(VENV)/bin/python layout/extblock.py $@ || { rm -f $@; exit 1; }

# LU.b and wide-line spacing margins of each drawn block
.PHONY: margins
margins: layout python
	@for gds in $(LAYOUTS); do \
	    echo "== $$gds"; \
	    $(VENV)/bin/python layout/rule_margins.py $$gds || exit 1; \
	done

# Wiring resistance of each drawn block's current paths, from its GDS and the
# kit's typical interconnect table
.PHONY: wiring
wiring: layout python
	@mkdir -p build/wiring
	$(VENV)/bin/python layout/wiring.py build/gds --json build/wiring/paths.json

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
typical: netlists python
	signoff sim signoff/bgr.toml op --corner tt --samples 0

unit: python
	$(VENV)/bin/python -m pytest -q tests

# bgr.toml takes every core. The drawn blocks' configurations (DRC, LVS,
# extraction and three tempco runs each) go alongside it at the lowest
# priority, so that they take the cores that bgr.toml leaves idle and never
# delay its longest runs. Their reports are printed after its own, each with
# its wall time.
signoff: netlists layout python
	@mkdir -p build/logs; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { start=$$(date +%s); nice -n 19 signoff run $$config -j 2 > build/logs/$$name.log 2>&1; \
	      echo "$$? $$(( $$(date +%s) - start ))" > build/logs/$$name.status; } & \
	done; \
	status=0; start=$$(date +%s); \
	signoff run signoff/bgr.toml || status=1; \
	echo "wall time of signoff/bgr.toml: $$(( $$(date +%s) - start )) s"; \
	wait; \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config .toml); code=; seconds=; \
	    cat build/logs/$$name.log; \
	    read code seconds < build/logs/$$name.status || status=1; \
	    echo "wall time of $$config: $$seconds s"; \
	    [ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

check: unit signoff margins
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Runs outside CI
# ------------------------------------------------------------------------------
# Supply ramps of 1 us at every corner, against the 10 us ramp of the start-up
# row. The figures go to doc/design_notes.rst.
ramps: netlists python
	@for corner in tt slow fast; do \
	    signoff sim signoff/bgr.toml startup --corner $$corner --samples 0 --at ramp=1u || exit 1; \
	done

# The configurations in runs/ lie outside the loop over signoff/*.toml, so CI
# never reaches them. Each target runs all of its parts and fails at the end
# if any part failed or missed a row, so that one miss does not hide the rest.
.PHONY: crossings startup-extras process-mc mismatch-groups

CROSSING_CORNERS := slow_hot,fast_cold,fast_low_hot,ss_bcs,ff_wcs,sf_low_cold,sf_high_hot,fs_low_cold,fs_high_hot
SKEWED_CORNERS   := sf_low_cold,sf_high_hot,fs_low_cold,fs_high_hot
EXTRA_CORNERS    := tt,slow,fast
MISMATCH_SAMPLES := 40
PROCESS_SEEDS    := 40
RUN_JOBS         := 3

# Crossings on nominal devices, then mismatch of the op bench at sf and fs.
crossings: netlists python
	@status=0; \
	signoff sim runs/crossings.toml op startup loops --corner $(CROSSING_CORNERS) \
	    --samples 0 -j $(RUN_JOBS) --out build/sim/crossings || status=1; \
	signoff sim runs/crossings.toml op --corner $(SKEWED_CORNERS) \
	    --samples $(MISMATCH_SAMPLES) -j $(RUN_JOBS) --out build/sim/crossings_mismatch || status=1; \
	exit $$status

# Start from the low-current state with mismatch at the slow corner, a 1 ms
# supply ramp at every corner, and the supply current with the select pins at
# half the supply, EN low and then EN at half the supply too. The 1 ms ramp
# runs 50 us past its end, as the 10 us one does. The run with EN at half the
# supply misses its row (design notes, note 1.16) and stands in the pending
# list, so this target ends with a failure until the EN input is redrawn.
startup-extras: netlists python
	@status=0; \
	signoff sim runs/startup_extras.toml startup_low --corner slow \
	    --samples $(MISMATCH_SAMPLES) -j $(RUN_JOBS) --out build/sim/startup_low || status=1; \
	signoff sim runs/startup_extras.toml startup --corner $(EXTRA_CORNERS) --samples 0 \
	    --at ramp=1m --at stop=1.05m -j $(RUN_JOBS) --out build/sim/ramp_1ms || status=1; \
	signoff sim runs/startup_extras.toml select_mid --corner tt \
	    --samples 0 --out build/sim/select_mid || status=1; \
	signoff sim runs/startup_extras.toml select_mid --corner tt \
	    --samples 0 --at en_half=1 --out build/sim/select_mid_en || status=1; \
	exit $$status

# Process and mismatch drawn together at 2.97 V and -40 C, in plain ngspice,
# because signoff's corners do not reach the kit's statistical sections.
process-mc: netlists python
	$(VENV)/bin/python runs/process_mc.py --seeds $(PROCESS_SEEDS) --jobs $(RUN_JOBS) --out build/sim/process_mc

# Vref spread at tt, 27 and 125 C, with the mismatch of one group of devices
# at a time (each MOS block, resistors, bipolars, capacitors).
mismatch-groups: netlists python
	$(VENV)/bin/python runs/mismatch_groups.py --samples 20 --jobs $(RUN_JOBS) --out build/sim/mm_groups

# Vref at tt and fast with the drawn wiring's resistances added to copies of
# the extracted netlists, one path at a time and all together. WIRING_PATHS
# is a file of paths with their resistance and their place in the netlist.
.PHONY: wiring-check
WIRING_PATHS ?= build/wiring/paths.json
wiring-check: netlists wiring
	WIRING_PATHS=$(WIRING_PATHS) WIRING_JOBS=$(RUN_JOBS) signoff sim runs/wiring.toml wiring \
	    --corner tt,fast --samples 0 -j 2 --out build/sim/wiring

# ------------------------------------------------------------------------------
# Noise, model records and datasheet plots
# ------------------------------------------------------------------------------
.PHONY: noise model-records plots logic flow

# Output noise of Vref at tt, an estimate from .noise, on the extracted core
noise: netlists layout python
	signoff sim runs/noise.toml noise --corner tt --samples 0 --out build/sim/noise

# The model's spread and white noise, against the group runs, the sign-off
# run's samples and the noise run. RUN is a sign-off run folder.
RUN ?= build/signoff/bgr
model-records: python
	$(VENV)/bin/python model/records.py $(RUN) --noise build/sim/noise

# Datasheet plots from a sign-off run folder and the noise run
PLOT_LABEL  ?= local run
NOISE_LABEL ?= local noise run
PLOTS       ?= vref_temperature psrr startup vref_histogram noise model
plots: python
	$(VENV)/bin/python doc/plots/plots.py $(RUN) --run "$(PLOT_LABEL)" \
	    --noise build/sim/noise --noise-run "$(NOISE_LABEL)" --only $(PLOTS)

# Test-control logic alone: the Icarus bench and the stock flow
logic: python
	$(VENV)/bin/python benches/logic.py

flow: python
	$(VENV)/bin/python flow/run.py

clean:
	rm -rf build spec
