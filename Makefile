PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_RUN := build/signoff/disquad.sim.demux/spec/demux/tt

.PHONY: all setup unit em test demo blocks layout layout-png offsets datasheet signoff-run crossed power area clock-requirements jitter stop-states supply-ramp clean

all: test

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# the electromigration tests read the drawn cells back, so they are drawn first
unit: setup layout
	$(PYTHON) -m pytest -q tests

# every DC path of the drawn cells against the kit's current limits
em: setup layout
	$(PYTHON) -m disquad.em build/layout/core.gds build/layout/output_buffer.gds

# signoff exits 0 on PASS and OPEN, so a FAIL or ERROR stops here
test: unit
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# The configuration simulates the drawn core, so the demo draws it first. signoff sim exits 1
# while a pending row (hold_window) is missed at tt, so only a higher status stops here, and the
# plot fails on a missing record.
demo: setup layout
	$(SIGNOFF) sim signoff/disquad.toml demux --corner tt; test $$? -le 1
	$(PYTHON) -m disquad.plots demux $(DEMO_RUN)/record.txt build/demo/demux_tt.png
	@echo "wrote build/demo/demux_tt.png"

# block testbenches at typical, plain ngspice in their own folders
BLOCK_DECKS := $(wildcard benches/blocks/*_tb.sp)

blocks: $(BLOCK_DECKS:benches/blocks/%.sp=build/blocks/%.log)

build/blocks/%.log: benches/blocks/%.sp spice/*.sp benches/blocks/kit_tt.inc
	mkdir -p build/blocks/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/$*/
	echo "set num_threads=1" >> build/blocks/$*/.spiceinit
	cd build/blocks/$* && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$< > log.txt 2>&1
	grep -E '^[a-z_0-9]+ += ' build/blocks/$*/log.txt | tee $@

# drawn core, from the kit's PCells
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# always redrawn (2 s), so that a patched script is never hidden by an older GDS. The kit's PCell
# library writes a preprocessed module under the temporary folder and removes it after loading, so
# two builds at once (signoff builds its faults side by side) race on one file in /tmp: each build
# gets its own temporary folder.
LAYOUT_TMP := $(CURDIR)/build/layout/tmp

layout:
	mkdir -p build/layout $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/output_buffer.py

layout-png: layout
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py
	CORE_GDS=build/layout/output_buffer.gds CORE_PNG=doc/output_buffer_layout.png CORE_PNG_SIZE=700x450 \
		TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/plot.py

# each device group's share of the held channel offsets, in the worst mismatch sample and in sample 3
OFFSET_RUNS := build/offsets/signoff

# signoff sim exits 1 while offset_spread is missed, so only a higher status stops here
offsets: setup
	$(SIGNOFF) sim signoff/disquad.toml mismatch --corner tt --samples 16 --schematic -j 2 --out $(OFFSET_RUNS); test $$? -le 1
	$(PYTHON) -m disquad.offsets --runs $(OFFSET_RUNS) --sample worst --sample 3 --out build/offsets

# datasheet plots and characteristics table from the last full sign-off run, next to the drawn core
SIGNOFF_RUN := build/signoff/disquad

# listed first, so that a missing run stops make before the core is redrawn
datasheet: signoff-run setup layout-png
	$(PYTHON) -m disquad.datasheet $(SIGNOFF_RUN) doc --sheet doc/datasheet.md

# clock jitter at each window edge that keeps the model's SNDR at its limit, per corner and seed,
# from the model bench's folders of the last full sign-off run
jitter: signoff-run setup
	$(PYTHON) -m disquad.model_bench jitter $(SIGNOFF_RUN)

signoff-run:
	@test -d $(SIGNOFF_RUN) || { echo "datasheet: $(SIGNOFF_RUN) is missing, run make test first" >&2; exit 1; }

# block testbenches, demux and stress at the crossed corners, with the locked ones for reference
# Run by hand, never in CI: about 7 minutes on three cores. Missed rows go into the table. A run
# that gives no figures reads 'failed' there and stops make after the table is written.
CROSSED_CONFIG := benches/crossed/crossed.toml

crossed: setup layout
	$(SIGNOFF) validate $(CROSSED_CONFIG)
	$(PYTHON) -m disquad.crossed --config $(CROSSED_CONFIG) --out build/crossed --jobs 3 --signoff $(SIGNOFF)

# supply power of each block in the whole circuit, held to the demux bench's power_mw within 0.1 %
# Run by hand, never in CI: the power and demux benches at tt take about 2 minutes on one core.
# POWER_CORNERS="tt slow_cold fast_hot slow_hot fast_cold" runs every corner, about 12 minutes, and
# POWER_FLAGS=--schematic takes the core and followers from their schematics.
POWER_CONFIG := benches/power/power.toml
POWER_CORNERS ?= tt
POWER_FLAGS ?=

power: setup layout
	$(SIGNOFF) validate $(POWER_CONFIG)
	$(PYTHON) -m disquad.power --config $(POWER_CONFIG) --out build/power/signoff --corners "$(POWER_CORNERS)" \
		--signoff $(SIGNOFF) $(POWER_FLAGS)

# drawn sizes of the core and follower, the clock buffer and bias mirror estimated from their netlists
area: setup layout
	$(PYTHON) -m disquad.area --out build/area/table.md

# I/Q phase error, clock amplitude range and time from clock start, tabulated in build/clock/table.md
# Run by hand, never in CI: about 95 minutes on two cores, 190 core-minutes, over half of it the
# clock-start bench. Missed rows go into the table. A run that gives no figures reads 'failed' there
# and stops make after the table is written. python3 -m disquad.clocking table --out build/clock
# writes the table again from the runs.
CLOCK_CONFIG := benches/clock/clock.toml

clock-requirements: setup layout
	$(SIGNOFF) validate $(CLOCK_CONFIG)
	$(PYTHON) -m disquad.clocking run --config $(CLOCK_CONFIG) --out build/clock --jobs 2 --signoff $(SIGNOFF)

# A clock that stops while it runs, run by hand (about 35 core-minutes): the four stopped states at
# the two fast corners, then the stress bench over 16 mismatch samples at fast_cold and with the
# weakest and strongest clocks of the datasheet's range. The stress bench keeps the worst state.
# signoff sim exits 1 on a missed row, so only a higher status stops here.
STOPS_CONFIG := benches/clock/stops.toml

stop-states: setup layout
	$(SIGNOFF) validate $(STOPS_CONFIG)
	$(SIGNOFF) sim $(STOPS_CONFIG) stop_states --corner fast_cold --out build/stops/fast_cold
	$(SIGNOFF) sim $(STOPS_CONFIG) stop_states --corner fast_hot --out build/stops/fast_hot
	$(SIGNOFF) sim signoff/disquad.toml stress --corner fast_cold --samples 16 -j 2 --out build/stops/samples; test $$? -le 1
	$(SIGNOFF) sim signoff/disquad.toml stress --corner fast_cold --at vclock=0.212,0.424 --out build/stops/amplitude; test $$? -le 1

# VCC ramped from 0 with the clocks running, at the two fast corners, run by hand and never in CI.
# RAMP_TIMES are in seconds, the slowest first, so that the longest runs start first (27 minutes on
# three cores). A run that gives no figures reads 'failed' in the table and stops make after the
# table is written to build/ramp/table.md.
RAMP_CONFIG := benches/clock/ramp.toml
RAMP_TIMES ?= 60e-9,30e-9,10e-9,3e-9,1e-9
RAMP_RUNS := build/ramp/signoff

supply-ramp: setup layout
	$(SIGNOFF) validate $(RAMP_CONFIG)
	$(SIGNOFF) sim $(RAMP_CONFIG) supply_sweep --corner fast_cold,fast_hot -j 2 --out build/ramp/sweep; test $$? -le 1
	$(SIGNOFF) sim $(RAMP_CONFIG) supply_ramp --corner fast_cold,fast_hot --at tsupply=$(RAMP_TIMES) -j 3 \
		--out $(RAMP_RUNS); status=$$?; \
		$(PYTHON) -m disquad.ramp table $(RAMP_RUNS) --corners fast_cold,fast_hot --ramps $(RAMP_TIMES) \
		--out build/ramp/table.md && exit $$status

clean:
	rm -rf build
