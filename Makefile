PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CHANNELS := build/channel/channel_short.sp build/channel/channel_long.sp
CORNER ?= typical
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps netlists channels layout layout-plot layout-loads lane lane-short lane-sweep test signoff term-powerup rtl-lint logic pd-flags dac-transfer dac-transfer-short trim-carry crossed-corners crossed-clkbuf-slow-cold crossed-clkmux-slow-cold clkbuf-phase clkbuf-mismatch offset resolve clean

all: netlists channels layout

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/netlist
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	grep -q '^.subckt $* ' $@

build/netlist:
	mkdir -p $@ $(HOME)/.xschem

channels: $(CHANNELS)

# the drawn dfe core: magic draws it in a folder of its own, then the kit's marks that magic omits
layout: build/layout/dfe_core.gds

build/layout/dfe_core.gds: $(wildcard layout/*.tcl) layout/gds_marks.py
	rm -rf build/layout/magic build/layout/dfe_core_magic.gds $@
	mkdir -p build/layout/magic
	cd build/layout/magic && printf '%s\n' \
	  'if {[catch {source ../../../layout/dfe_core.tcl} message]} {puts stderr $$message; exit 1}' \
	  | DFE_CORE_GDS=../dfe_core_magic.gds magic -dnull -noconsole -rcfile $(MAGICRC) >magic.log 2>&1 \
	  || { tail -5 magic.log; exit 1; }
	test -s build/layout/dfe_core_magic.gds
	$(KLAYOUT_PYTHON) layout/gds_marks.py build/layout/dfe_core_magic.gds $@

# the drawn core's picture in the documents, and its extracted wire loads against the estimates
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/dfe_core.gds doc/plots/dfe_core_layout.png

layout-loads: layout netlists
	signoff extract signoff/dfe_phase.toml dfe_core
	$(PYTHON) -m enatrim.wireload build/extracted/dfe_core.spice

$(CHANNELS) &: enatrim/channel.py
	$(PYTHON) -m enatrim.channel --out build/channel

# the typical long-channel lane, its figures and its eye plot
lane: deps all
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER) \
	  --rundir build/runs/lane_long_$(CORNER) --plot doc/plots/eye_long_typical.png

# the typical short-channel lane and its eye plot
lane-short: deps all
	$(PYTHON) benches/lane.py --channel short --corner typical \
	  --rundir build/runs/lane_short_typical --plot doc/plots/eye_short_typical.png

# the lane sampling sweep at typical and its table doc/tables/lane-sampling-sweep.rst
lane-sweep: deps all
	$(PYTHON) benches/lane_sweep.py --rundir build/runs/sweep

test: deps all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# the drawn core's configuration runs beside the lane's and prints after it
signoff:
	mkdir -p build
	signoff run signoff/dfe_phase.toml >build/signoff-dfe_phase.log 2>&1 & phase=$$!; \
	signoff run signoff/lane.toml; lane=$$?; \
	wait $$phase; drawn=$$?; cat build/signoff-dfe_phase.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	test $$lane -eq 0 -a $$drawn -eq 0

# rx_term power-up from a discharged start at the three corners, pre released after the
# logic's default reset count; fails where the common mode is more than 1 mV off
term-powerup: all
	words=$$($(PYTHON) -m enatrim.rtl RESET_WORDS) || exit 1; \
	for corner in typical slow fast; do \
	  log=$$($(PYTHON) -m enatrim.spice benches/term_powerup.sp --corner $$corner \
	    --param reset_words=$$words --rundir build/runs/term_powerup_$$corner) || exit 1; \
	  echo "corner = $$corner"; \
	  echo "$$log" | grep -E '^(release_us|term_cm_error_mv[a-z_]*|zdiff_ohm) = ' || exit 1; \
	  echo "$$log" | awk '$$1 == "term_cm_error_mv" && $$2 == "=" { found = 1; if ($$3 + 0 > 1.0) bad = 1 } \
	    END { exit !(found && !bad) }' || { echo "term_cm_error_mv above 1 mV or missing"; exit 1; }; \
	done

# clkbuf phase, duty, skew and the cph table at the three corners
clkbuf-phase: all
	for corner in typical slow fast; do \
	  $(PYTHON) -m enatrim.spice benches/clkbuf_phase.sp --corner $$corner \
	    --rundir build/runs/clkbuf_phase_$$corner | grep -E '^[a-z_0-9]+(\[[0-9]+\])? = ' || exit 1; \
	done

# clkbuf even-to-odd spacing and duty cycle over ten mismatch seeds at typical, and their table
# doc/tables/clkbuf-mismatch.rst
JOBS ?= 1
clkbuf-mismatch: all
	$(PYTHON) benches/clkbuf_mismatch.py --rundir build/runs/clkbuf_mismatch --jobs $(JOBS) --table

# link model: block simulations at one corner, then the model's figures; link-parameters
# writes the typical set that the tests and the logic bench read
.PHONY: model link-parameters
model: deps all
	$(PYTHON) benches/model.py --corner $(CORNER) --rundir build/runs/model/$(CORNER)

link-parameters: deps all
	$(PYTHON) benches/model.py --corner typical --rundir build/runs/model/typical \
	  --parameters tests/cases/link_typical.json --plot doc/plots/link_pulses_typical.png

# the model's clock deck with the pd's clock input against four whole pds on clk_late
.PHONY: clock-load
clock-load: all
	$(PYTHON) benches/clock_load.py --corner $(CORNER) --rundir build/runs/clock_load/$(CORNER)

# rx_logic: synthesis that fails on any latch, and the cocotb bench around the lane model
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*

rtl-lint:
	mkdir -p build
	yosys -q -l build/rtl-lint.log -p 'read_slang rtl/*.sv; hierarchy -check -top rx_logic; synth -top rx_logic; select -assert-none $(LATCHES); tee -o build/rtl-lint.stat stat'
	grep -E '^ +[0-9]+ cells$$' build/rtl-lint.stat

logic: deps
	$(PYTHON) benches/logic.py --rundir build/runs/logic $(if $(PARAMETERS),--parameters $(PARAMETERS))

# pd flag cases, the select against the pd enable in two DFE phases and the clear pulse over four
# pds, at the three corners; DRAWN=pd runs them on the extracted layout of the cells named
PD_RUNS ?= build/runs/pd$(if $(DRAWN),_drawn)
DRAWN ?=
pd-flags: all $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))
	@total=0; for corner in typical slow fast; do for bench in pd_flags pd_select clrpulse; do \
	  echo "corner = $$corner"; \
	  log=$$($(PYTHON) -m enatrim.spice benches/$$bench.sp --corner $$corner $(addprefix --drawn ,$(DRAWN)) \
	    --rundir $(PD_RUNS)/$${bench}_$$corner) || { echo "$$bench: ngspice failed"; total=$$((total + 1)); continue; }; \
	  echo "$$log" | grep -E '^(pd|clrpulse)_'; \
	  count=$$(echo "$$log" | sed -n "s/^$${bench}_failures = \([0-9]*\)$$/\1/p"); \
	  if [ -z "$$count" ]; then echo "$$bench: no failure count"; count=1; fi; \
	  total=$$((total + count)); \
	done; done; echo "pd_failures = $$total"; [ $$total -eq 0 ]

# ctle pair and tail headroom over a dc sweep to 0.5 V of differential input
.PHONY: ctle-headroom
ctle-headroom: all
	for corner in typical slow slow_cold; do \
	  $(PYTHON) benches/ctle_headroom.py --corner $$corner --rundir build/runs/ctle_headroom_$$corner || exit 1; \
	done

# one training on the typical model, its trims against word clocks
.PHONY: training-trace
training-trace: deps
	$(PYTHON) benches/logic.py --rundir build/runs/training_trace --plot doc/plots/training_trace.png

# threshold at every trim and threshold code, and the trim carry at swept clock phases
dac-transfer: all
	$(PYTHON) benches/dac_transfer.py --corner typical --corner slow --corner fast \
	  --rundir build/runs/dac_transfer --table doc/dac_transfer.csv

dac-transfer-short: all
	$(PYTHON) benches/dac_transfer.py --corner $(CORNER) --short --rundir build/runs/dac_transfer_short

trim-carry: all
	$(PYTHON) benches/trim_carry.py --corner typical --corner slow --corner fast \
	  --rundir build/runs/trim_carry

# block benches at the crossed corners, narrowed with CROSSED_BENCHES=a,b and CROSSINGS=c,d
crossed-corners: all
	$(PYTHON) -m enatrim.crossed $(if $(CROSSED_BENCHES),--benches $(CROSSED_BENCHES)) \
	  $(if $(CROSSINGS),--crossings $(CROSSINGS)) --out doc/crossed_corners.csv --rundir build/runs/crossed

# the clock buffer's duty-cycle case and the clock mux's late-code case at slow and cold
crossed-clkbuf-slow-cold:
	$(MAKE) crossed-corners CROSSED_BENCHES=clkbuf_phase CROSSINGS=slow_cold

crossed-clkmux-slow-cold:
	$(MAKE) crossed-corners CROSSED_BENCHES=clkmux_delay CROSSINGS=slow_cold

clean:
	rm -rf build

# offset bench by hand, one mismatch sample (about 4 CPU minutes beside the model's decks)
SEED ?= 1
offset: deps all
	$(PYTHON) benches/offset.py --corner $(CORNER) --seed $(SEED) --rundir build/runs/offset/$(CORNER)_$(SEED)

# resolve bench by hand
resolve: deps all
	$(PYTHON) benches/resolve.py --corner $(CORNER) --rundir build/runs/resolve/$(CORNER)

# a drawn leaf cell alone, layout/CELL.tcl with its draw_CELL, written by Magic into build/gds

build/gds/%.gds: layout/%.tcl | build/gds
	cd build/gds && rm -f $*.gds && printf '%s\n' \
	  'if {[catch {source ../../layout/$*.tcl; draw_$*; gds write $*.gds} message]} {puts stderr $$message; exit 1}' \
	  'quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGICRC) >$*.log 2>&1 || { tail -5 $*.log; exit 1; }
	test -s $@

build/gds:
	mkdir -p $@

# its extracted netlist (capacitance only), written by signoff extract from a configuration of its own
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	mkdir -p build/layout
	printf '%s\n' 'kind = "analog"' 'kit = "ihp-sg13g2"' '[library]' 'cells = ["$*"]' \
	  'layout = "build/gds/{cell}.gds"' 'schematic = "build/netlist/{cell}.spice"' \
	  '[[corner]]' 'name = "typical"' 'process = "tt"' 'vdd = 1.2' 'temp = 27' >build/layout/$*.toml
	signoff extract build/layout/$*.toml $*
	test -s $@
