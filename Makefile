XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bias cmref ls_up ls_pd ls_down failsafe rx_core drv_predrv drv_core cmfb_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI := build/stim/prbs1.inc build/stim/prbs2.inc build/stim/prbs_pause.inc build/stim/trim.inc build/stim/trim_sweep.inc
CONFIGS := $(filter-out signoff/dev_%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORNER ?= tt_3v3_27

.PHONY: all build netlist gates stimuli layout extracted prbs powerup-slow plots datasheet dev crossings measure-test test clean
.PHONY: model-fit model-params model-prbs model-trim model-hyst model-failsafe model-records
all: prbs

build: netlist stimuli layout extracted gates
netlist: $(NETLISTS)
gates: build/netlist/enarep_ctrl.spice build/netlist/enarep_ctrl_normal.spice
stimuli: $(STIMULI)

# XSCHEM NETLISTS
# Several xschem runs started together lose netlists unless undo stays in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) -N $*.spice $*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# CONTROL LOGIC AS TRANSISTORS
# Yosys maps enarep_ctrl to the kit's cells, and the gate netlist is typed out as SPICE so that
# every whole-circuit bench runs the logic. TM low holds every flop in reset, so the normal-mode
# netlist keeps only the cells between the pins and the outputs, with tie cells for the flops.
# abc hangs on a long TMPDIR.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

build/netlist/enarep_ctrl.spice: rtl/enarep_ctrl.sv spice/enarep_ctrl_synth.tcl spice/gates_to_spice.py
	@mkdir -p $(@D)
	CTRL_JSON=build/netlist/enarep_ctrl.json TMPDIR=/tmp yosys -q -l build/netlist/enarep_ctrl.log \
	  -c spice/enarep_ctrl_synth.tcl
	python3 spice/gates_to_spice.py build/netlist/enarep_ctrl.json $(STDCELL)/spice/sg13g2_stdcell.spice $@

build/netlist/enarep_ctrl_normal.spice: build/netlist/enarep_ctrl.spice
	python3 spice/gates_to_spice.py --normal-mode build/netlist/enarep_ctrl.json \
	  $(STDCELL)/spice/sg13g2_stdcell.spice $@

# LAYOUT
# The script runs in a Python that has the klayout module, or else in KLayout itself.
KLAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -b -r)

layout: build/layout/rx_core.gds

build/layout/rx_core.gds: layout/rx_core.py build/netlist/rx_core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT_PYTHON) layout/rx_core.py

# EXTRACTED NETLIST
# Sign-off simulates rx_core with its parallel fingers merged, since Magic writes every finger as
# a device of its own. Magic's netlist comes through a configuration that drops the merged one.
MAGIC := build/magic

extracted: build/layout/rx_core_merged.spice

$(MAGIC)/magic.toml: signoff/rx_core.toml
	@mkdir -p $(@D)
	printf 'include = "signoff/rx_core.toml"\n\n[[cell]]\nname = "rx_core"\nextracted = ""\n' > $@

build/layout/rx_core_merged.spice: build/layout/rx_core.gds layout/merge_fingers.py $(MAGIC)/magic.toml
	rm -f $@ $(MAGIC)/rx_core.spice
	signoff extract $(MAGIC)/magic.toml rx_core --to $(MAGIC) --out $(MAGIC)/log
	python3 layout/merge_fingers.py $(MAGIC)/rx_core.spice $@

# BENCH STIMULI
build/stim/prbs%.inc: measure/prbs.py
	@mkdir -p $(@D)
	python3 -m measure.prbs --periods $* $@

build/stim/prbs_pause.inc: measure/prbs.py
	@mkdir -p $(@D)
	python3 -m measure.prbs --periods 1 --pause-after 24 $@

build/stim/trim.inc: measure/trim.py
	@mkdir -p $(@D)
	python3 -m measure.trim stimulus $@

build/stim/trim_sweep.inc: measure/trim.py
	@mkdir -p $(@D)
	python3 -m measure.trim sweep $@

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

# SLOW POWER-UP
# The powerup bench with 1 ms supply ramps, too long for CI, in both supply orders. The ramps are
# slow against every loop in the macro, so the maximum step grows to 100 ns.
powerup-slow: build
	signoff sim signoff/enarep.toml powerup --corner $(or $(SLOW_CORNER),ss_3v0_m40) \
	  --at t_ramp=1m --at t_max=100n --out build/signoff/powerup_slow -j 2

# DATASHEET PLOTS
# Plots of the runs of make test in SIGNOFF_RUN. The code sweeps are not in CI, so plots runs them
# here into build/plots. Installs matplotlib where it is missing.
SIGNOFF_RUN ?= build/signoff
SWEEP_RUN := build/plots
ALL_CORNERS := tt_3v3_27,ss_3v0_m40,ss_3v0_85,ff_3v6_m40,ff_3v6_85
plots: build build/dev.toml
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install -q matplotlib
	signoff sim build/dev.toml trim_sweep --corner $(ALL_CORNERS) --at ibias_host=15u,20u,25u \
	  --out $(SWEEP_RUN)/dev -j 2
	echo "make plots on commit $$(git rev-parse --short HEAD), $$(date -u '+%Y-%m-%d %H:%M UTC')" > $(SWEEP_RUN)/name.txt
	python3 doc/plot_trim.py $(SWEEP_RUN)/dev/spec/trim_sweep --title "trim_sweep at each corner: IBIAS 20 uA solid, 15 uA dotted, 25 uA dashed"
	python3 doc/plot_prbs.py $(SIGNOFF_RUN)/enarep/spec/prbs/tt_3v3_27_vcm_1.2 --title "prbs bench, tt_3v3_27, 400 Mb/s, vcm 1.2 V"
	python3 doc/plot_wake.py $(SIGNOFF_RUN)/enarep/spec/wake --title "wake bench, 200 MHz clock data, 10 pF per output"
	python3 doc/plot_cmfb.py $(SIGNOFF_RUN)/enarep/spec/cmfb --title "cmfb bench, code 8, data 1: solid 2 pF, dashed 10 pF per output"
	python3 doc/plot_hyst.py $(SIGNOFF_RUN)/rx_core/spec/hyst --title "hyst bench on rx_core alone, extracted, tt_3v3_27"
	python3 doc/plot_failsafe.py $(SIGNOFF_RUN)/enarep/spec/failsafe --title "failsafe bench, vcm 0.2 V, 2 pF per pin"

# DATASHEET
# RUN_NAME names the run in SIGNOFF_RUN, for example RUN_NAME="CI run of commit 7c0ce91, 2026-12-25 09:01 UTC".
datasheet:
	@test -n "$(RUN_NAME)" || { echo "datasheet: RUN_NAME must name the run in $(SIGNOFF_RUN)"; exit 1; }
	python3 doc/datasheet.py --run $(SIGNOFF_RUN) "$(RUN_NAME)" --run $(SWEEP_RUN) "$$(cat $(SWEEP_RUN)/name.txt)"

# CHECKS
measure-test:
	python3 -c "import pytest" 2> /dev/null || python3 -m pip install -q pytest
	python3 -m tests.bench_options
	python3 -m pytest -q tests

test: build measure-test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# CROSSINGS
# Outside CI: block benches at the crossings of the ranges, then prbs, trim and failsafe at the two worst,
# and the operating-point sweep of the macro at every crossing.
# The crossings configuration includes the sign-off one, so its corners are named here.
CROSS_CORNERS := ss_3v0_m40_bcs,ff_3v6_m40_wcs,ff_3v0_85,sf_3v6_m40,fs_3v0_85
CROSS_WORST ?= ss_3v0_m40_bcs fs_3v0_85
CROSS_BLOCKS := bias_tran cmref_wake ls_tran ls_keeper rx_tran drv_predrv drv_cmfb_op drv_cmfb_pair fs_threshold
# Every part runs even where an earlier one missed a row, and the log holds each verdict.
crossings: build
	-signoff sim crossings/crossings.toml $(CROSS_BLOCKS) --corner $(CROSS_CORNERS) \
	  --out build/crossings/blocks -j $(or $(JOBS),4)
	-for corner in $(CROSS_WORST); do \
	  signoff sim crossings/crossings.toml prbs trim failsafe --corner $$corner --at vcm=0.2,2.4 \
	    --out build/crossings/$$corner -j $(or $(JOBS),4); \
	done
	-signoff sim crossings/crossings.toml opsweep --corner $(CROSS_CORNERS) \
	  --out build/crossings/opsweep -j $(or $(JOBS),4)

# MODEL RECORDS
# Records too long for CI, run on the real-number model. They read the parameter files that the
# model bench wrote at each corner under MODEL_FITS, which make model-fit fills (five runs of
# the model bench, about 2.5 CPU-minutes each). Each table lands in build/model/.
MODEL_FITS ?= build/model/fit/spec/model

model-fit: build
	signoff sim signoff/enarep.toml model --out build/model/fit -j 2

# The fit at tt_3v3_27 is kept in model/params for the logic testbench.
model-params:
	cp $(MODEL_FITS)/tt_3v3_27/params.txt model/params/tt_3v3_27.txt

model-prbs model-trim model-hyst model-failsafe: model-%:
	python3 -m model.records $* $(MODEL_FITS) --out build/model/$*.md

model-records: model-prbs model-trim model-hyst model-failsafe

# LOGIC
# Icarus is on PATH in the machine image. A plain Debian host gets Debian's package.
.PHONY: logic flow iverilog
test: iverilog

iverilog:
	@command -v iverilog > /dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }

logic: iverilog
	signoff sim signoff/enarep.toml logic --out build/signoff/logic

flow:
	signoff sim signoff/enarep.toml flow --out build/signoff/flow
