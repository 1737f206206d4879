PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))
CHANNELS := build/channel/channel_short.sp build/channel/channel_long.sp
CORNER ?= typical

.PHONY: all deps netlists channels lane test signoff term-powerup crossed-corners crossed-clkbuf-slow-cold crossed-clkmux-slow-cold clean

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
