PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CHANNELS := build/channel/channel_short.sp build/channel/channel_long.sp
CORNER ?= typical

.PHONY: all deps netlists channels lane test signoff term-powerup clkbuf-phase rtl-lint logic clean

all: netlists channels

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

$(CHANNELS) &: enatrim/channel.py
	$(PYTHON) -m enatrim.channel --out build/channel

# the typical long-channel lane, its figures and its eye plot
lane: deps all
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER) \
	  --rundir build/runs/lane_long_$(CORNER) --plot doc/plots/eye_long_typical.png

test: deps all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	signoff run signoff/lane.toml; status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# rx_term power-up from a discharged start, at the three corners
term-powerup: all
	for corner in typical slow fast; do \
	  $(PYTHON) -m enatrim.spice benches/term_powerup.sp --corner $$corner \
	    --rundir build/runs/term_powerup_$$corner | grep -E '^(term_cm_error_mv|zdiff_ohm)' || exit 1; \
	done

# clkbuf phase, duty, skew and the cph table at the three corners
clkbuf-phase: all
	for corner in typical slow fast; do \
	  $(PYTHON) -m enatrim.spice benches/clkbuf_phase.sp --corner $$corner \
	    --rundir build/runs/clkbuf_phase_$$corner | grep -E '^[a-z_0-9]+(\[[0-9]+\])? = ' || exit 1; \
	done

# link model: block simulations at one corner, then the model's figures; link-parameters
# writes the typical set that the tests and the logic bench read
.PHONY: model link-parameters
model: deps all
	$(PYTHON) benches/model.py --corner $(CORNER) --rundir build/runs/model/$(CORNER)

link-parameters: deps all
	$(PYTHON) benches/model.py --corner typical --rundir build/runs/model/typical \
	  --parameters tests/cases/link_typical.json --plot doc/plots/link_pulses_typical.png

# rx_logic: synthesis that fails on any latch, and the cocotb bench around the lane model
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*

rtl-lint:
	mkdir -p build
	yosys -q -l build/rtl-lint.log -p 'read_slang rtl/*.sv; hierarchy -check -top rx_logic; synth -top rx_logic; select -assert-none $(LATCHES); tee -o build/rtl-lint.stat stat'
	grep -E '^ +[0-9]+ cells$$' build/rtl-lint.stat

logic: deps
	$(PYTHON) benches/logic.py --rundir build/runs/logic $(if $(PARAMETERS),--parameters $(PARAMETERS))

clean:
	rm -rf build
