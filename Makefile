XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias cmref ls_up ls_pd rx_core drv_predrv drv_core cmfb_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI := build/stim/prbs2.inc build/stim/trim.inc
CONFIGS := $(filter-out signoff/dev_%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORNER ?= tt_3v3_27

.PHONY: all build netlist stimuli prbs trim-drift powerup-slow plots dev measure-test test clean
all: prbs

build: netlist stimuli
netlist: $(NETLISTS)
stimuli: $(STIMULI)

# XSCHEM NETLISTS
# Several xschem runs started together lose netlists unless undo stays in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) -N $*.spice $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# BENCH STIMULI
build/stim/prbs2.inc: measure/prbs.py
	@mkdir -p $(@D)
	python3 -m measure.prbs --periods 2 $@

build/stim/trim.inc: measure/trim.py
	@mkdir -p $(@D)
	python3 -m measure.trim stimulus $@

# MAIN JOB
prbs: build
	signoff sim signoff/enarep.toml prbs --corner $(CORNER)

# BLOCK BENCHES
# Decks in benches/dev are run one at a time while designing, for example
# make dev BENCH=rx_tran CORNER=ss_3v0_85
build/dev.toml: $(wildcard benches/dev/*.sp) signoff/enarep.toml
	@mkdir -p $(@D)
	@{ echo 'include = "signoff/enarep.toml"'; \
	  for deck in $(sort $(wildcard benches/dev/*.sp)); do \
	    printf '[[bench]]\nname = "%s"\ndeck = "%s"\n' $$(basename $$deck .sp) $$deck; \
	  done; } > $@

dev: build build/dev.toml
	signoff sim build/dev.toml $(BENCH) --corner $(CORNER) -j 1

# TRIM DRIFT
# signoff voids a run whose temperature differs from its corner's, so the search at 3.3 V and
# 27 C and the hold at each corner run here, outside it.
trim-drift: build
	python3 benches/trim_drift.py -j $(or $(JOBS),4)

# SLOW POWER-UP
# The powerup bench with 10 us supply ramps, too long for CI, in both supply orders.
powerup-slow: build
	signoff sim signoff/enarep.toml powerup --corner $(or $(SLOW_CORNER),ss_3v0_m40) --at t_ramp=10u \
	  --out build/signoff/powerup_slow -j 2

# DATASHEET PLOTS
# Needs matplotlib, the tables of make trim-drift and the runs of make.
PRBS_RUN := build/signoff/enarep.sim.prbs/spec/prbs/tt_3v3_27_vcm_1.2
plots:
	python3 doc/plot_trim.py
	python3 doc/plot_prbs.py $(PRBS_RUN) --title "prbs bench, tt_3v3_27, 400 Mb/s, vcm 1.2 V"

# CHECKS
measure-test:
	python3 -m pytest -q tests

test: build measure-test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
