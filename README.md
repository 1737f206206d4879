# Enatrim

Enatrim is a 1.25 Gb/s NRZ receiver slice on IHP SG13G2 thin-oxide CMOS at 1.2 V ±5 %, -40 to 105 °C. It takes
a differential pad pair, a 625 MHz half-rate clock pair and a 100 µA bias current, and delivers an 8-bit
transistor word on a 156.25 MHz word clock (the 16-bit word on 78.125 MHz comes from the logic). The data path is
an untrimmed 100 Ω rppd termination, a source-degenerated CTLE with four boost codes, and two DFE phases of two
StrongARM slicers each at +h1 and -h1 (a loop-unrolled one-tap DFE), whose 2:1 muxes are selected by the other
phase's last decision and feed NOR SR latches. A transistor 1:8 deserialiser follows. Slicer offset is removed
by phase-domain offset reduction: phase detectors at every slicer's outputs, a majority-voting filter and a
coarse and fine state machine that step a signed current DAC at the slicer's integrating nodes.

```
 padp/padn - rx_esd - rx_term - ctle -+- dfe_phase even -+ d_even +- deser - word[7:0] -- rx_logic - data[15:0], oclk
                         (boost[1:0]) +- dfe_phase odd  -+ d_odd  +- (wclk)
 ckp/ckn - rx_esd - clkbuf - clk_i/clk_ib (data), clk_cal (qsel, cph[5:0]), clkdiv - wclk
 ibias - bias - DAC references (the CTLE tails mirror their own rsil reference)
 rx_logic pd_clr - clrpulse - clear of about 1 ns to every pd
 dfe_phase = clkmux (late[6:0]), 2 x (slicer + thdac + trimdac + pd), dfemux, srlatch
```

## Results

The figures below come from the sign-off run in CI (`make test`, which runs `signoff run signoff/dfe_phase.toml`
beside `signoff run signoff/lane.toml`) of the design with its DFE-phase core drawn, before its last two repairs,
where a row names no other command. In that run the lane, model and offset benches stopped at the slow corner,
because the link model's clock deck changed the late code while a late edge was still on its way on the drawn
core's wire (`enatrim/link.py`, CODE_CHANGE, repaired since), so the slow column is empty for them. With that
repair the slow lane then stopped at the first time step of its transient, because its operating point did not
converge with the threshold search's current applied from time zero; the current now steps in after it
(`benches/lane.py`), and the slow lane benches then passed when run alone (marked (a)). None of these repairs, nor the one to the threshold reading below, has been through CI yet. Every lane, offset and resolve figure
comes from transistors, with the DFE-phase core (slicers, DACs, pds and mux) simulated from its extracted layout
(capacitance only) and every other block from its schematic with estimated wire loads. A PRBS7 run of 127
compared bits proves no low error rate, and ngspice's devices are silent in transient, so no error rate is
claimed. Model figures are estimates from the link model with its parameters taken from block simulations at the
same corner.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 (a) | 0 | extracted core, trained codes, 127 bits compared after 16 settling bits |
| PRBS7 errors, short channel | 0 | 0 | 0 (a) | 0 | extracted core, trained codes, 127 bits compared after 16 settling bits |
| vertical eye at the slicer inputs, long channel | at least 60 mV | 467.2 mV (b) | 448.8 mV (b) | 359.3 mV (b) | extracted core |
| vertical eye at the slicer inputs, short channel (reported) | none | 651.9 mV (b) | 528 mV (a) | 472.1 mV | extracted core |
| latency, pad to the word-clock edge presenting the word | at most 24 UI | 10.33 UI (b) | 10.4 UI (b) | 10.21 UI (b) | extracted core, long channel |
| energy per bit, clock buffers included | at most 9 pJ/bit | 7.25 pJ/bit (b) | (6.0 pJ/bit) (b) | (9.16 pJ/bit) (b) | extracted core, long channel, judged at typical only |
| model against transistors, long-channel eye | at most 20 % | 0.7 % (b) | 2.5 % (b) | 1.9 % (b) | model and extracted core, same bits, instants and thresholds |
| peak-distortion eye, short channel, trained boost | at least 150 mV | 736.4 mV | 758.7 mV | 649.0 mV | model at the codes the real logic trained to (`make model CORNER=...`) |
| peak-distortion eye, long channel (reported) | none | 435.2 mV | 403.0 mV | 304.5 mV | model at the codes the real logic trained to (`make model CORNER=...`) |
| eye lost at the trained codes against the best codes, worse channel | at most 10 % | 5.1 % | 5.9 % | 6.4 % | model with the real logic under cocotb (`make model CORNER=...`) |
| offset loop settling from +40 mV | at most 4000 word clocks | 1088 | 1298 | 4001 (unmet) | model with the real logic under cocotb (`make model CORNER=...`) |
| offset loop settling from -40 mV | at most 4000 word clocks | 1088 | 1298 | 4001 (unmet) | model with the real logic under cocotb (`make model CORNER=...`) |
| bit errors while a 20 mV offset step is tracked (stretch) | 0 | 0 | 0 | 0 | model, 31968 bits |
| offset after trim, worst slicer, ten mismatch samples (before trim) | at most 10 mV | 1.96 (31.89) mV | not run | 5.40 (25.62) mV, nine samples | extracted core at the codes the logic reaches on the model; at fast the first sample stopped on a threshold reading that the repair below now accepts |
| 20 mV resolve time, clock to mux output | at most 700 ps | 472.9 ps | 683.5 ps | 339.7 ps | extracted core at the model's h1 code of each channel (lane configuration) |
| 20 mV resolve time on the drawn block alone | at most 700 ps | 472.9 ps | 683.5 ps | 339.7 ps | extracted core (`signoff run signoff/dfe_phase.toml`: DRC, LVS and this row passed, SIGNOFF PASS) |
| logic bench failures | 0 | 0 | | | RTL under cocotb on Icarus around the link model's typical set (`make logic`) |
| outputs unknown after reset | 0 | 0 | | | RTL, Icarus (`make logic`) |
| flow routing, setup and hold slack | no violation, slack at least 0 | not built | | | |

(a) From `signoff sim signoff/lane.toml lane_long --corner slow` and the same for lane_short, run once after the
repairs to the clock deck and the search current, with the extracted core; not yet through CI.

(b) From `signoff sim signoff/lane.toml lane_long --corner typical` and the same for lane_short, and from
lane_long at slow and fast, with the extracted core, at the codes that the late-flag search trains to (typical:
long channel boost 3 and h1 -4, short channel boost 3 and h1 -26; slow: long channel boost 2 and h1 -1; fast: long
channel boost 3 and h1 -4), with 0 PRBS7 errors in 127 bits in each; not yet through CI. The other entries of these
rows come from runs at the earlier codes (boost 1 and h1 0 on the long channel, boost 0 and h1 0 on the short
one).

At fast the offset loop does not settle: the long channel's calibration residue is 67.4 mV at the best cph code
(model), above the 30 mV that the trim range allows, so the logic flags all four slicers and leaves their trims
at zero. The clock buffer's new first stage and the drawn core's clock load moved the calibration clock against
the preamble crossing there. This is listed in `signoff/pending`.

The drawn core is 20 567 µm² with 1669 fF of wiring (`signoff run signoff/dfe_phase.toml`); the Layout document
(`doc/layout.rst`) compares its extracted wire loads with the estimates they replace (`make layout-loads`) and
shows it (`doc/plots/dfe_core_layout.png`, `make layout-plot`).

Every row that is not built or not met is listed with its reason in `signoff/pending`, which CI prints. The
offset bench runs ten fixed mismatch samples at each corner: it measures both slicers' offsets by bisection on
the DFE phase with its extracted core, runs the logic's offset step on the link model with that sample's offsets and trim
transfer, and measures the offsets again at the codes reached. The block simulations of the link model hold no
mismatch. Every bench simulates the decks it needs at its own corner, one ngspice process at a time, and reads no
other bench's results. The whole set of decks takes 191 to 203 CPU seconds a corner (`make model`, schematic), of
which an offset sample reruns about 55 s and a lane about 190 s (`doc/notes/block-simulation-cost.rst`).

Four planted faults under `tests/faults/` are applied to a copy of the project by the sign-off runs. In
`signoff/lane.toml`: the trim DAC's sign swapped (against offset_settle_positive, through the model bench), the sel
and selb pair swapped on the core instance of the DFE phase (against resolve_20mv, run at the model's h1 code of
both channels) and a vote filter that counts reads with both outputs fired as up votes (against logic_bench). In
`signoff/dfe_phase.toml`: one via2 left out of the slicer's clock wiring in the layout script (against LVS). In
the CI run with the drawn core the mux fault gave a delay_ps of 1000 (the wrong output rose), the vote fault 3
logic bench failures and the layout fault an LVS mismatch (clk_s lost four tail gates). The trim DAC fault could
catch nothing, because offset_settle_positive already failed at fast without it; it is listed.

In the model bench of that run, tracking removes a 20 mV offset step to within 10 mV at typical (residuals at
most 8.6 mV) with no bit error. At fast, where calibration left the trims at zero, it moves them but leaves
residuals up to 15.6 mV, with no bit error; slow was not run. In the CI run before the core was drawn, the slow
trims held and the step stayed, which is listed.

The lane's codes come from training. Each lane bench first runs the block simulations of the link model at its
corner, then one full training run of rx_logic under cocotb on that model (reset, offset step, lock, search and
track), and drives the transistor lane with the boost, h1, trim and sampling-phase codes it found. The codes found
in the CI run:

| Channel | Typical | Slow | Fast |
|---|---|---|---|
| long | boost 1, h1 0, trims 0 0 0 0, sampling phase 5440 ps, clock delay 595 ps | not run | boost 1, h1 0, trims 0 0 0 0, sampling phase 5440 ps, clock delay 23 ps |
| short | boost 0, h1 0, trims 0 0 0 0, sampling phase 1220 ps, clock delay 375 ps | not run | boost 0, h1 0, trims 0 0 0 0, sampling phase 1200 ps, clock delay 583 ps |

The link model's figures, its assumptions and its residue at the calibration clock are in `doc/link_model.rst`,
the logic's sequence and registers in `doc/rx_logic.rst`, and a training trace on the model in
`doc/plots/training_trace.png` (`make training-trace`).

A lane command runs the block simulations of the link model that its channel needs, one training run under
cocotb and the lane transient with its threshold search in the same session. In the CI run with the drawn core,
when the benches still shared their block simulations, the long-channel lane at typical took 115 CPU seconds of
block simulations (the decks that no other bench had run yet), 18 s of training and 2000 s for the lane session
(160 UI of data after 48 UI of search), about 12.5 CPU seconds per UI of data on a machine loaded with eight
benches at once, against 8.6 s on the schematic core (`doc/notes/lane-cpu-time.rst`). The nineteen offset
samples that ran at typical and fast took 8938 CPU seconds beside the model decks that the run shared. That CI
run has not been repeated since every bench simulates its own decks.
The CI run with the drawn core took about 91 minutes on 8 cores (3849 s for the lane's specification rows, beside
1195 s for the drawn core's configuration, and 1404 s for the lane's faults), with the slow lane, model and offset
benches stopped early, so CI's wall time is above the 45 minutes aimed at, and is listed.

## Building and testing

The project needs ngspice, xschem, Magic, netgen, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with the
packages in `requirements.txt`, a Python with KLayout's module named by `PYTHON_EXE`, and `signoff`, the project's
sign-off tool. The last line of `signoff run` is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics, writes the channels and runs the typical long-channel lane in transistors, printing its errors, bits, eye, latency and energy and writing `doc/plots/eye_long_typical.png` |
| `make test` | the same set-up and the drawn core's layout, then `pytest` on the measurement code, `signoff run signoff/dfe_phase.toml` beside `signoff run signoff/lane.toml`, and prints `signoff/pending` |

`.ci/run` installs its Debian packages and calls `make test`. Other make targets run single benches and the
longer sweeps outside CI:

| Command | What it does |
|---|---|
| `make model CORNER=slow` | block simulations at one corner, the link model's figures and the real logic on that model |
| `make lane-short` | the typical short-channel lane in transistors and `doc/plots/eye_short_typical.png` |
| `make clock-load CORNER=typical` | the link model's clock deck with the gates that the pd presents to clk_late against the deck with four whole pds |
| `make link-parameters` | the typical parameter set `tests/cases/link_typical.json` that the logic bench reads, and `doc/plots/link_pulses_typical.png` |
| `make logic` | the logic bench (cocotb on Icarus) and the reset test |
| `make rtl-lint` | Yosys reads `rtl/` and synthesises it, failing on any latch |
| `make offset CORNER=typical SEED=1` | one mismatch sample of the offset bench |
| `make resolve CORNER=slow` | the 20 mV resolve bench on one DFE phase (schematic core) |
| `make layout` | draws the DFE phase's core with Magic into `build/layout/dfe_core.gds` |
| `make layout-loads`, `make layout-plot` | the core's extracted wire loads against the estimates, and `doc/plots/dfe_core_layout.png` |
| `make build/gds/pd.gds`, `make pd-flags DRAWN=pd` | one leaf cell drawn alone, and the pd benches on its extraction |
| `make pd-flags`, `make ctle-headroom`, `make clkbuf-phase`, `make dac-transfer-short`, `make trim-carry` | block benches at the three corners (slow and cold too for the CTLE) |
| `make clkbuf-mismatch JOBS=3` | the clkbuf phase bench over ten mismatch seeds at typical, writing `doc/tables/clkbuf-mismatch.rst` |
| `make crossed-corners` | every block bench at the crossed corners, writing `doc/crossed_corners.csv` |
| `make lane-sweep` | the hand sweep of lane codes and sampling phase, writing `doc/tables/lane-sampling-sweep.rst` |
| `make term-powerup` | the termination power-up at three corners, pre released after the logic's default reset count |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a block |
| `spice/` | the hand-written levels above the leaves (`dfe_core`, `dfe_phase`, `rx_lane`), with estimated wire loads outside the drawn core |
| `layout/` | the Magic Tcl scripts of the drawn core (`dfe_core.tcl`) and of its leaf cells, the GDS marks Magic omits, the picture script |
| `rtl/` | rx_logic in SystemVerilog |
| `benches/` | ngspice block testbenches, the command benches of the sign-off run (`lane.py`, `model.py`, `logic.py`, `resolve.py`) and `offset.py` |
| `enatrim/` | channel models, PRBS7 stimulus, the link model (`link.py`), measurement code and the ngspice runner |
| `signoff/` | the sign-off configurations (`lane.toml`, `dfe_phase.toml` for the drawn core), the locked limits and the pending list |
| `doc/` | the design review, block documents, design notes and plots |
| `tests/` | pytest on the measurement code, channels, stimulus and model; `tests/cases/` holds the link model's typical parameter set, `tests/faults/` the planted faults |
