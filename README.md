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

The figures below come from the sign-off run in CI on a clean clone (`.ci/run`, which calls `make test`:
`signoff run signoff/dfe_phase.toml` beside `signoff run signoff/lane.toml`), where a row names no other command.
Every lane, offset and resolve figure comes from transistors, with the DFE-phase core (slicers, DACs, pds and mux)
simulated from its extracted layout (capacitance only) and every other block from its schematic with estimated
wire loads. Where no mismatch is drawn, the extraction's exactly parallel devices are merged into one device each
(`enatrim/parallel.py`). A PRBS7 run of 127 compared bits proves no low error rate, and ngspice's devices are
silent in transient, so no error rate is claimed. Model figures are estimates from the link model with its
parameters taken from block simulations at the same corner, assuming 1.0 mV rms of noise and 2.0 ps rms of
jitter.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | 0 | extracted core, trained codes, 127 bits compared after 16 settling bits |
| PRBS7 errors, short channel | 0 | 0 | 0 | 0 | extracted core, trained codes, 127 bits compared after 16 settling bits |
| vertical eye at the slicer inputs, long channel | at least 60 mV | 466.7 mV | 445.8 mV | 364.4 mV | extracted core |
| vertical eye at the slicer inputs, short channel (reported) | none | 635.7 mV | 647.2 mV | 583.3 mV | extracted core |
| latency, pad to the word-clock edge presenting the word | at most 24 UI | 10.33 UI | 10.42 UI | 10.20 UI | extracted core, long channel |
| energy per bit, clock buffers included | at most 9 pJ/bit | 7.33 pJ/bit | (6.02 pJ/bit) | (9.33 pJ/bit) | extracted core, long channel, judged at typical only |
| model against transistors, long-channel eye | at most 20 % | 0.8 % | 2.7 % | 0.3 % | model and extracted core, same bits, instants and thresholds |
| peak-distortion eye, short channel, trained codes | at least 150 mV | 725.2 mV | 715.7 mV | 632.2 mV | model at the codes the real logic trained to |
| peak-distortion eye, long channel, trained codes (reported) | none | 435.5 mV | 392.1 mV | 325.2 mV | model at the codes the real logic trained to |
| eye lost at the trained codes against the best codes, worse channel (project row) | at most 10 % | 6.7 % | 8.5 % | 5.8 % | model with the real logic under cocotb |
| offset loop settling from +40 mV, worse channel | at most 4000 word clocks | 1600 | 1978 | 2132 | model with the real logic under cocotb |
| offset loop settling from -40 mV, worse channel | at most 4000 word clocks | 1600 | 1908 | 4001 (unmet) | model with the real logic under cocotb |
| bit errors while a 20 mV offset step is tracked (stretch) | 0 | 0 | 0 | 0 | model, 31968 bits |
| offset after trim, worst slicer, ten mismatch samples (before trim) | at most 10 mV | 2.25 (31.89) mV | 2.54 (30.62) mV | 1.91 (32.23) mV | extracted core at the codes the logic reaches on the model |
| 20 mV resolve time, clock to mux output | at most 700 ps | 473.9 ps | 683.5 ps | 338.9 ps | extracted core at the model's h1 code of each channel (lane configuration) |
| 20 mV resolve time on the drawn block alone | at most 700 ps | 473.9 ps | 683.5 ps | 338.9 ps | extracted core (`signoff run signoff/dfe_phase.toml`, with DRC and LVS clean) |
| pd flags on the drawn block alone | 0 failures | not built | | | listed (the drawn pd fails its own flag benches) |
| logic bench failures | 0 | 0 | | | RTL under cocotb on Icarus around the link model's typical set |
| outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| flow routing, setup and hold slack | no violation, slack at least 0 | not built | | | |

At fast the -40 mV start does not settle on the short channel. The calibration residue is 2.0 mV there, but the
trim DAC reaches only about ±50 mV at fast as the lane runs it, less than 40 mV of offset and the residue need, so
the logic flags all four slicers. This is listed in `signoff/pending` with the trim range and its attempts.

At slow_cold (ss, 1.14 V, -40 °C) clk_cal does not toggle, so the offset step cannot trim there. This is listed in
the pending list.

The lane's codes come from training. Each lane bench first runs the block simulations that its channel needs at
its corner, then one full training run of rx_logic under cocotb on that model (reset, offset step, lock, search and
track), and drives the transistor lane with the boost, h1, trim and sampling-phase codes it found. The codes found
in the CI run:

| Channel | Typical | Slow | Fast |
|---|---|---|---|
| long | boost 3, h1 -4, trims 0 0 0 0, sampling phase 5460 ps | boost 3, h1 3, trims 0 0 0 0, sampling phase 5540 ps | boost 3, h1 -3, trims 0 0 0 0, sampling phase 5360 ps |
| short | boost 3, h1 -24, trims 0 0 0 0, sampling phase 1400 ps | boost 2, h1 -17, trims 1 1 1 1, sampling phase 1400 ps | boost 3, h1 -21, trims 2 2 2 2, sampling phase 1220 ps |

The eyes at these codes are drawn in `doc/plots/eye_long_typical.png` (`make lane`) and
`doc/plots/eye_short_typical.png` (`make lane-short`), both from the schematic core at typical, and a training
trace on the model in `doc/plots/training_trace.png` (`make training-trace`).

The drawn core is 20 567 µm² with 1669 fF of wiring (`signoff run signoff/dfe_phase.toml`); the Layout document
(`doc/layout.rst`) compares its extracted wire loads with the estimates they replace (`make layout-loads`) and
shows it (`doc/plots/dfe_core_layout.png`, `make layout-plot`).

Every row that is not built or not met is listed with its reason in `signoff/pending`, which CI prints. The
offset bench runs ten fixed mismatch samples at each corner: it measures both slicers' offsets by bisection on
the DFE phase with its extracted core, runs the logic's offset step on the link model with that sample's offsets
and trim transfer, and measures the offsets again at the codes reached. The block simulations of the link model
hold no mismatch.

Four planted faults under `tests/faults/` are applied to a copy of the project by the sign-off runs. In
`signoff/lane.toml`: the trim DAC's sign swapped (against offset_settle_positive, through the model bench) and a
vote filter that counts reads with both outputs fired as up votes (against logic_bench). In
`signoff/dfe_phase.toml`: one via2 left out of the slicer's clock wiring in the layout script (against LVS) and
the sel and selb pair swapped on the core instance of the DFE phase (against resolve_20mv_drawn). In the CI run the trim DAC fault gave
4001 word clocks at every corner, the vote fault 6 logic bench failures, the layout fault an LVS mismatch (clk_s
lost four tail gates) and the mux fault a delay_ps of 1000 at every corner (the wrong output rose).

### Cost

Every bench simulates the decks it needs at its own corner, one ngspice process at a time, and reads no other
bench's results. CPU seconds of the CI run, user and system time of each bench's processes as the benches print
them:

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| lane_long: block simulations, training, lane session | 356, 16, 743 | 350, 16, 669 | 361, 16, 778 |
| lane_short: block simulations, training, lane session | 337, 15, 751 | 320, 16, 638 | 336, 15, 759 |
| model: block simulations | 369 | 360 | 377 |
| offset, one sample with its block simulations | 357 to 502 | 445 to 681 | 388 to 599 |

The lane sessions run 208 UI (long) and 216 UI (short) each, 48 and 56 UI of them the threshold search, so they cost
3.0 to 3.7 CPU seconds a simulated UI. The model, resolve and logic benches print no total of their own CPU time;
signoff's report gives their wall time only. CI took 65 minutes on 8 cores (3913 s; 3453 s for the lane's specification rows and 423 s for its faults, beside 580 s and 524 s for the drawn block's), against the 60-minute
interim bound, and is listed.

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
