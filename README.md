# second-light PAM4 receive lane

The 16 GBd PAM4 (32 Gb/s) receive lane of a retimer in a pluggable optical
module, designed at transistor level on the ASAP7 predictive FinFET kit at
0.7 V. A source-degenerated CTLE and three triode-degenerated VGA stages with a
balancing offset loop drive two bank buffers, each feeding one half-rate bank
of StrongARM slicers with 8-bit threshold DACs. The decisions are
demultiplexed 1:4 in CMOS and handed to the logic with a 2 GHz clock. Every
block is a hand-written ngspice subcircuit in `circuits/`. The datasheet is
`doc/datasheet.rst`.

```
 bench CML   20 mm RLGC    rx_term          rx_ctle     rx_vga x3          rx_slicer_buf
 300 mVppd --trace 6 dB--> 150 fF, 50 ohm, -> (RC deg, --> [gd]-[gd]-[gd] --+--> even --> 3 data + 1 error slicer, ck
                           1 pF, 1 Mohm      dummy pair)      ^            +--> odd  --> 3 data + 1 dummy slicer, ckb
                                                ^             | rx_gain_dac|              | rx_slicer + rx_thr_dac
                                                +-- rx_balance (RC, integrator, preset) <-+              v
 bench 8 GHz CK8P/CK8N --> rx_clk: receiver, ck/ckb buffers, /2, /2 ----------------------> rx_demux x7 (1:4, clk2g)
                                                                                            | rx[27:0] + clk2g
                                                                                            v  to the logic
```

## Results

All figures are from the schematic (transistor netlists with estimated wire
loads, no layout); no figure comes from a model yet. Each names the run that
made it: `lane` is the lane bench (`make lane CORNER=..`, 20 ns of PRBS7,
640 bits simulated), the others are the benches of the same name
(`make banks CORNER=..` and so on), each run once at each corner shown.
Rows marked pending stand in `signoff/pending`.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| bit errors in 640 bits | 0 | 0 | 0 | 0 | lane |
| bits compared | 640 | 640 | 640 | 500 or more | lane |
| eye height lower / middle / upper (mV) | 80.7 / 93.2 / 81.1 | 81.3 / 93.8 / 81.9 | 72.5 / 80.4 / 70.3 | 30 or more at ss | lane |
| eye width lower / middle / upper (UI) | 0.71 / 0.71 / 0.71 | 0.63 / 0.64 / 0.63 | 0.75 / 0.74 / 0.73 | 0.30 or more at ss | lane |
| energy (pJ/bit) | 0.216 | 0.175 | 0.273 | 0.6 or less at tt | lane |
| sampling phase from the eye centre (UI) | 0.002 | 0.002 | 0.006 | under 0.05 (plan) | lane |
| smallest chain-only eye, both buffers (mV) | 81.6 | 82.9 | 73.1 | 40 (plan, ss) | lane |
| gain code chosen | 29 | 53 | 23 | | lane |
| kickback at a slicer input (mV) | 3.41 | 1.60 | 4.97 | 5 or less (own row) | kickback |
| bank buffer bandwidth, bank in precharge (GHz) | 29.8 | 26.6 | 34.1 | 25 or more (own row) | kickback |
| odd against even main cursor (%) | 0.27 | 0.24 | 0.35 | 1 or less (own row) | banks |
| slicer clock-to-output at 1 mV (ps) | 36.3 | 48.7 | 28.6 | 55 or less at ss (plan) | slicer |
| q to the demux first-rank edge at 1 mV (ps) | 52.9 | 48.3 | 56.0 | 10 or more (plan) | slicer |
| VGA gain span (dB) | 16.4 | 13.8 | 17.5 | 12 or more | vga |
| smallest VGA gain step (dB) | 0.077 | 0.080 | 0.071 | 0.01 or more | vga |
| VGA3 bandwidth at code 63 (GHz) | 43.8 | 32.1 | 39.7 | 25 or more (plan) | vga |
| level-spacing ratio at 300 mVppd, slicer inputs | | 0.949 | | 0.90 or more at ss | levels |
| CTLE peaking at 8 GHz into VGA1 (dB) | 5.66 | 5.74 | 4.49 | | ctle |
| trace loss at 8 GHz (dB) | 6.02 | 6.02 | 6.02 | 5.8 to 6.2 | channel |
| pulse against FFT of S21 (%) | 0.05 | 0.05 | 0.05 | 5 or less | channel |
| input short isolation at 8 GHz (dB) | | 52.6 | 71.4 | 40 or more (plan) | short_isolation |
| balancing loop, fast time constant at code 63 (ns) | | 211 | 32 | 300 or less (plan) | chain_ac |

A 640-bit run proves no low error rate. ngspice's devices carry no noise in
transient, so the bit counts above are noiseless. The plots in `doc/plots/`
are the trace's loss (bench channel) and, from the lane at tt, both banks'
eyes at the slicer inputs and their opening against sampling phase.

Not built yet, and listed in `signoff/pending`: the logic, the link model and
the training it drives (the lane bench picks its codes and phase from its own
characterisation meanwhile), the offset and trim mismatch benches, the flow,
the four planted faults, the eye-scan target and the wire-load study.

## Running

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++
and make, gnuplot for the plots, and `signoff`, the project's sign-off tool.
Only a run that ends `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | builds the programs and runs the transistor lane at tt, printing its figures |
| `make check` | the tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make lane CORNER=ss` | the lane at another corner (likewise `make banks`, `make kickback`, `make vga`, `make levels`, `make channel`, `make ctle`, `make clocks`, `make slicer`) |
| `make review` | the design review runs: balancing loop settling at ss, closed-chain .ac and input-short isolation at ss and ff, short release, CTLE peaking at every corner, slicer decision time and node shunt at ss |
| `make lane-behavioural SWAP="rx_term ..."` | the lane flow on the behavioural stand-ins of `tests/behavioural`, with the named blocks in transistors |

`make check` is the test command. CI runs `.ci/run`, which installs what it uses
and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, `rx_lane.sp` on top |
| `bench/` | ngspice decks, the channel and the bench driver |
| `tools/` | the lane bench program and the measurement library (C++) |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, `pending` |
| `doc/` | datasheet, design review table, design notes, plots |
| `tests/` | measurement tests, `cases/`, behavioural stand-ins |
