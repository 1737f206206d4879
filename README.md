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
 ckp/ckn - rx_esd - clkbuf - clk_i/clk_ib (data), clk_cal (qsel, cph[4:0]), clkdiv - wclk
 ibias - bias - DAC references (the CTLE tails mirror their own rsil reference)
 dfe_phase = clkmux (late[6:0]), 2 x (slicer + thdac + trimdac + pd), dfemux, srlatch
```

## Results

The lane, model, offset, resolve and logic figures below come from the sign-off run in CI (`make test`, which
runs `signoff run signoff/lane.toml`) of this design, where a row names no other command. Every lane figure
comes from the whole receiver lane in transistors, with every leaf simulated from its schematic and the levels
above carrying estimated wire loads (no layout is drawn yet). A PRBS7 run of 127 compared bits proves no low
error rate, and ngspice's devices are silent in transient, so no error rate is claimed. Model figures are
estimates from the link model with its parameters taken from block simulations at the same corner.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel | 0 | 0 | 0 | 0 | schematic, trained codes, 127 bits compared after 16 settling bits |
| PRBS7 errors, short channel | 0 | 0 | 0 | 0 | schematic, trained codes, 127 bits compared after 16 settling bits |
| vertical eye at the slicer inputs, long channel | at least 60 mV | 271.0 mV | 388.2 mV | 138.7 mV | schematic (the extracted DFE phase is not drawn yet) |
| vertical eye at the slicer inputs, short channel (reported) | none | 503.0 mV | 534.6 mV | 478.6 mV | schematic |
| latency, pad to the word-clock edge presenting the word | at most 24 UI | 10.32 UI | 10.32 UI | 10.30 UI | schematic, long channel |
| energy per bit, clock buffers included | at most 9 pJ/bit | 6.49 pJ/bit | (5.33 pJ/bit) | (8.27 pJ/bit) | schematic, long channel, judged at typical only |
| model against transistors, long-channel eye | at most 20 % | 1.5 % | 2.3 % | 3.0 % | model and schematic, same bits, instants and thresholds |
| peak-distortion eye, short channel, trained boost | at least 150 mV | 767.9 mV | 762.0 mV | 663.6 mV | model (`make model CORNER=...`) |
| peak-distortion eye, long channel (reported) | none | 441.6 mV | 428.5 mV | 325.7 mV | model (`make model CORNER=...`) |
| offset loop settling from +40 mV | at most 4000 word clocks | 1088 | 1214 | 1354 | model with the real logic under cocotb (`make model CORNER=...`) |
| offset loop settling from -40 mV | at most 4000 word clocks | 1088 | 1228 | 1130 | model with the real logic under cocotb (`make model CORNER=...`) |
| bit errors while a 20 mV offset step is tracked (stretch) | 0 | 0 | 0 | 0 | model, 31968 bits; the trims remove the step to within 10 mV at typical and fast, not at slow (see below) |
| offset after trim, worst slicer, ten mismatch samples (before trim) | at most 10 mV | 1.62 (20.88) mV | 3.01 (20.25) mV | 2.67 (23.62) mV | schematic DFE phase at the codes the logic reaches on the model, the worst of ten samples at each corner |
| 20 mV resolve time, clock to mux output | at most 700 ps | 417.4 ps | 587.0 ps | 301.6 ps | schematic DFE phase at the model's h1 code of each channel (the extracted phase is not drawn yet) |
| logic bench failures | 0 | 0 | | | RTL under cocotb on Icarus around the link model's typical set (`make logic`) |
| outputs unknown after reset | 0 | 0 | | | RTL, Icarus (`make logic`) |
| flow routing, setup and hold slack | no violation, slack at least 0 | not built | | | |

Every row that is not built or not met is listed with its reason in `signoff/pending`, which CI prints. The
offset bench runs ten fixed mismatch samples at each corner: it measures both slicers' offsets by bisection on
the schematic DFE phase, runs the logic's offset step on the link model with that sample's offsets and trim
transfer, and measures the offsets again at the codes reached. The block simulations of the link model hold no
mismatch, so the model, lane, offset and resolve benches of one corner share them through the deck cache in
`build/cache` (`enatrim/deckcache.py`) and simulate each deck once.

Three planted faults under `tests/faults/` are in `signoff/lane.toml`, each applied to a copy of the project by
the sign-off run: the trim DAC's sign swapped (against offset_settle_positive, through the model bench), the mux
select polarity swapped (against resolve_20mv, which runs the DFE phase at the model's h1 code of both channels,
so that the short channel's thresholds lie far apart) and a vote filter that counts reads with both outputs fired
as up votes (against logic_bench). In the CI run each fault failed its row: settle_positive_words 4001, a
delay_ps of 1000 (the wrong output rose), and 3 logic bench failures.

In the model bench, tracking removes a 20 mV offset step to within 10 mV at typical and fast (residuals at most
9.3 and 6.1 mV) with no bit error. At slow the trims hold and the step stays (residuals 19.9 to 22.2 mV), which
is listed; no bit is lost there either.

The lane's codes come from training. Each lane bench first runs the block simulations of the link model at its
corner, then one full training run of rx_logic under cocotb on that model (reset, offset step, lock, search and
track), and drives the transistor lane with the boost, h1, trim and sampling-phase codes it found. The codes found
in the CI run:

| Channel | Typical | Slow | Fast |
|---|---|---|---|
| long | boost 1, h1 0, trims 0 0 0 0, sampling phase 5440 ps, clock delay 627 ps | boost 1, h1 0, trims 0 0 0 0, sampling phase 5440 ps, clock delay 289 ps | boost 1, h1 0, trims 0 0 0 0, sampling phase 5420 ps, clock delay 42 ps |
| short | boost 0, h1 0, trims 0 0 0 0 (flagged), sampling phase 1220 ps, clock delay 407 ps | boost 0, h1 0, trims 0 0 0 0, sampling phase 1380 ps, clock delay 229 ps | boost 0, h1 0, trims 0 0 0 0 (flagged), sampling phase 1200 ps, clock delay 622 ps |

The link model's figures, its assumptions and its residue at the calibration clock are in `doc/link_model.rst`,
the logic's sequence and registers in `doc/rx_logic.rst`, and a training trace on the model in
`doc/plots/training_trace.png` (`make training-trace`).

A lane command runs the block simulations of the link model (shared through the deck cache with the other
benches of its corner), one training run under cocotb and the lane transient with its threshold search in the
same session. In the CI run the long-channel lane at typical took 620 CPU seconds of block simulations (the decks
that no other bench had run yet), 45 s of training and 1375 s for the lane session (160 UI of data after 48 UI of
search), about 8.6 CPU seconds per UI of data on a machine loaded with eight benches at once
(`doc/notes/lane-cpu-time.rst`). The thirty offset samples took 9390 CPU seconds beside the shared model decks.
That CI run took 4555 s on 8 cores: 3388 s for the specification rows, whose six lane benches
ended about 33 minutes after the start and whose offset samples took the rest, and 1136 s for the three faults.
CI's wall time is therefore above the 45 minutes aimed at, and is listed.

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
