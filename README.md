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
 ckp/ckn - clkbuf - clk_i/clk_ib (data), clk_cal (qsel, cph[4:0]), clkdiv - wclk
 ibias - bias - ctle tails, DAC references
 dfe_phase = clkmux (late[3:0]), 2 x (slicer + thdac + trimdac + pd), dfemux, srlatch
```

## Results

Every lane figure below comes from the whole receiver lane in transistors, with every leaf simulated from its
schematic and the levels above carrying estimated wire loads (no layout is drawn yet). The lane rows come from
the sign-off run in CI (`make test`, which runs `signoff run signoff/lane.toml`), benches lane_long and
lane_short, on 2026-12-20. A PRBS7 run of 127 compared bits proves no low error rate, and ngspice's devices are
silent in transient, so no error rate is claimed.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| PRBS7 errors, long channel (lane_long.errors) | 0 | 0 | 0 | 0 | schematic, 127 bits compared after 16 settling bits |
| PRBS7 errors, short channel (lane_short.errors) | 0 | 0 | 0 | 0 | schematic, 127 bits compared after 16 settling bits |
| vertical eye at the slicer inputs, long channel | at least 60 mV | 520.7 mV | 323.5 mV | 221.4 mV | schematic (the extracted DFE phase is not drawn yet) |
| vertical eye at the slicer inputs, short channel (reported) | none | 657.7 mV | 705.9 mV | 586.7 mV | schematic |
| latency, pad to the word-clock edge presenting the word | at most 24 UI | 10.27 UI | 10.68 UI | 9.99 UI | schematic, long channel |
| energy per bit, clock buffers included | at most 9 pJ/bit | 3.55 pJ/bit | (3.18) | (3.99) | schematic, long channel, judged at typical only |
| peak-distortion eye, short channel | at least 150 mV | not built | | | model |
| offset loop settling from +40 and -40 mV | at most 4000 word clocks | not built | | | model |
| offset after trim, worst slicer | at most 10 mV | not built | | | extracted DFE phase |
| 20 mV resolve time, clock to mux output | at most 700 ps | not built | | | extracted DFE phase |
| model against transistors, long-channel eye | at most 20 % | not built | | | model and schematic |
| logic bench, reset test, flow slack and routing | 0 failures, 0 unknowns, no violation, slack at least 0 | not built | | | RTL |

Every row that is not built or not met is listed with its reason in `signoff/pending`, which CI prints. The
slicer alone resolves 20 mV in 382 ps at the slow corner (`benches/slicer_resolve.sp`, schematic), which is not
the resolve row: that row is taken on the extracted DFE phase from the clock edge to the mux output.

The boost code, the h1 code, the trims and the sampling delay of the lane are not yet chosen by the training
logic and the link model, which do not exist yet. They are fixed values in `benches/lane.py`, picked by a
recorded sweep at the typical corner (boost 3 and h1 code -3 on the long channel, boost 1 and h1 code -3 on the
short channel, trims 0, clock delays 650 and 600 ps), and the same values are used at every corner. The sweep is
recorded in `doc/notes/lane-sampling-sweep.rst`.

One lane command costs about 12 CPU seconds per simulated UI (2077 s of user time for 168 UI on the long channel
at typical, lane transient and threshold search together; `signoff sim signoff/lane.toml lane_long --corner
typical`). CI's wall time is given in the last line of `.ci/run`'s output; the run of 2026-12-20 took 1842 s on 8 cores.

## Building and testing

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and `signoff`, the project's sign-off tool. The last line of `signoff run` is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, netlists the schematics, writes the channels and runs the typical long-channel lane in transistors, printing its errors, bits, eye, latency and energy and writing `doc/plots/eye_long_typical.png` |
| `make test` | the same set-up, then `pytest` on the measurement code and `signoff run signoff/lane.toml`, and prints `signoff/pending` |

`.ci/run` installs its Debian packages and calls `make test`. Other make targets run the longer block benches
outside CI (for example `make term-powerup`, the termination power-up at three corners).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a block |
| `spice/` | the hand-written levels above the leaves (`dfe_phase`, `rx_lane`) with estimated wire loads |
| `benches/` | ngspice block testbenches and the lane bench `lane.py` |
| `enatrim/` | channel models, PRBS7 stimulus, measurement code and the ngspice runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, block documents, design notes and plots |
| `tests/` | pytest on the measurement code, channels and stimulus |
