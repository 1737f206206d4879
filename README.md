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

RESULTS_TABLE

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
