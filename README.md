# second-light PAM4 receive lane

The 16 GBd PAM4 (32 Gb/s) receive lane of a retimer in a pluggable optical
module, designed at transistor level on the ASAP7 predictive FinFET kit at
0.7 V. A source-degenerated CTLE and three triode-degenerated VGA stages with a
balancing offset loop drive seven StrongARM slicers with 8-bit threshold DACs,
whose decisions are demultiplexed 1:4 in CMOS and handed to the logic with a
2 GHz clock. Every block is a hand-written ngspice subcircuit in `circuits/`.
The datasheet is `doc/datasheet.rst`.

```
 bench CML   20 mm RLGC    rx_term            rx_ctle     rx_vga x3            slicer bus
 300 mVppd --trace 6 dB--> 150 fF, 50 ohm, --> (RC deg,  --> [gd]-[gd]-[gd] --+--> 3 data + 1 error slicer, ck  (even)
                           1 pF, 1 Mohm        dummy pair)      ^              |    3 data slicers, ckb           (odd)
                                                  ^             | rx_gain_dac  |         | rx_slicer + rx_thr_dac x7
                                                  +-- rx_balance (RC, integrator, preset) <--+         v
 bench 8 GHz CK8P/CK8N --> rx_clk: receiver, ck/ckb buffers, /2, /2 ------------------> rx_demux x7 (1:4, clk2g)
                                                                                             | rx[27:0] + clk2g
                                                                                             v  to the logic
```

## Results

RESULTS_TABLE

## Running

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++
and make, gnuplot for the plots, and `signoff`, the project's sign-off tool.
Only a run that ends `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | builds the programs and runs the transistor lane at tt, printing its figures |
| `make check` | the tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make lane CORNER=ss` | the lane at another corner (likewise `make vga`, `make levels`, `make channel`, `make clocks`, `make slicer`) |
| `make review` | the design review runs: balancing loop settling at ss, closed-chain .ac and input-short isolation at ss and ff, short release |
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
