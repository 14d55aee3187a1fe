# ==============================================================================
# Makefile: ridgedrive build, benches and checks
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt

.PHONY: all setup build sizing layout layout-png sequencer typical test signoff check bench clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
build: sizing layout sequencer

sizing: build/sizing/gmid.csv

build/sizing/gmid.csv: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py --out build/sizing --jobs 4

DRAWN := rd_integrator rd_leg_driver rd_pwm_comparator rd_carrier rd_leg_control rd_bias

REDUCED := rd_leg_driver rd_pwm_comparator rd_carrier rd_bias

layout: $(DRAWN:%=build/layout/%.gds) $(REDUCED:%=build/layout/%.reduced.spice)

# Each script writes the cell's GDS and its LEF abstract from the same geometry;
# the LEF takes its pin names from the schematic's .subckt line
build/layout/%.gds build/layout/%.lef: layout/%.py layout/primitives.py cells/%.spice | setup
	$(PYTHON) $< --out build/layout/$*.gds --lef build/layout/$*.lef

# The whole-circuit benches simulate these cells' capacitance extraction with
# the fingers of each device merged; the cell's pex variable set empty makes
# signoff extract write Magic's own netlist, which the reduction reads
build/layout/%.reduced.spice: build/layout/%.gds cells/%.spice rdpex/reduce.py
	signoff extract signoff/ridgedrive.toml $* -D pex_$*= -j 1 \
	  --out build/layout/extract_$* --to build/layout/magic
	$(PYTHON) -m rdpex.reduce build/layout/magic/$*.spice $@

# The stock flow's netlist of the sequencer: on the kit's cell SPICE
# (rd_sequencer.spice, for the recorded runs of doc/sequencer.rst), and its pin
# cells on transistors around the gate-level netlist in Icarus
# (rd_sequencer_cosim.spice, in every deck)
sequencer: build/sequencer/rd_sequencer_cosim.spice

build/sequencer/rd_sequencer_cosim.spice: build/sequencer/rd_sequencer.spice flow/cosim.py flow/rd_sequencer_cosim.sv
	$(PYTHON) flow/cosim.py build/sequencer

build/sequencer/rd_sequencer.spice: rtl/rd_sequencer.sv flow/cdl.py flow/config.mk flow/constraint.sdc
	TMPDIR=/tmp $(PYTHON) flow/cdl.py build/sequencer

# The flow's netlist is the sequencer's schematic in the library
# (cells/rd_sequencer.spice, committed); signoff's rebuilt check compares the
# two, so renew the copy after any change to the RTL or the flow
.PHONY: sequencer-schematic
sequencer-schematic: build/sequencer/rd_sequencer.spice
	cp $< cells/rd_sequencer.spice

# Pictures of the drawn blocks for the documents, by KLayout's Python module
layout-png: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do \
	  $${PYTHON_EXE:-python3} doc/plots/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png \
	    || exit 1; \
	done

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------
typical: setup build
	signoff sim signoff/ridgedrive.toml idle tone4k fullscale --corner tt -j 3

# One bench at one corner while designing: make bench BENCH=idle CORNER=slow_cold
bench: build
	signoff sim signoff/ridgedrive.toml $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

# The configurations run side by side; each log is printed whole when it ends.
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-run-%)

signoff: build
	$(MAKE) --no-print-directory -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

signoff-run-%:
	@mkdir -p build/logs
	@status=0; signoff run signoff/$*.toml > build/logs/signoff-$*.log 2>&1 || status=$$?; \
	  echo "== signoff run signoff/$*.toml"; cat build/logs/signoff-$*.log; exit $$status

check: test signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet curves, outside CI
# ------------------------------------------------------------------------------
# The sweep runs only what is missing under build/datasheet.
.PHONY: datasheet-plots
datasheet-plots: setup build
	$(PYTHON) doc/plots/datasheet.py --sweep --jobs 2

# ------------------------------------------------------------------------------
# CPU profile of a whole-circuit period, outside CI (doc/simulation_cost.rst)
# ------------------------------------------------------------------------------
.PHONY: profile
PROFILE_CORNERS ?= tt,fast_cold

profile: build
	PROFILE_JOBS=3 signoff sim profile/profile.toml profile --corner $(PROFILE_CORNERS) \
	  --out build/profile
	cat build/profile/spec/profile/*/profile.md

# ------------------------------------------------------------------------------
# Settling before the whole-circuit windows, outside CI (doc/simulation_cost.rst)
# ------------------------------------------------------------------------------
# Each run is twice as long as its bench, at its row's worst corner.
.PHONY: settling
settling: build
	signoff sim crossings/settling.toml settle_idle --corner slow_cold --out build/settling/idle & \
	signoff sim crossings/settling.toml settle_fullscale --corner slow_hot --out build/settling/fullscale & \
	signoff sim crossings/settling.toml settle_tone4k --corner tt --out build/settling/tone4k & \
	wait

# ------------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI (doc/crossings.rst)
# ------------------------------------------------------------------------------
.PHONY: crossings
CROSSINGS        := slow_cold_low_rc,fast_hot_low_vdd,slow_hot_low_rc,fast_cold_high_rc
CROSSING_BENCHES := blk_carrier blk_pwm_comparator_edge blk_bridge_leg_edge blk_integrator \
                    offset_mc blk_sense_edge sense_ac

crossings: build
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 3 \
	  --out build/crossings/blocks
