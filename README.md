# second-light PAM4 receive lane

The 16 GBd PAM4 (32 Gb/s) receive lane of a retimer in a pluggable optical
module, designed at transistor level on the ASAP7 predictive FinFET kit at
0.7 V. A source-degenerated CTLE and three triode-degenerated VGA stages with a
balancing offset loop drive two bank buffers, each feeding one half-rate bank
of StrongARM slicers with 8-bit threshold DACs. The decisions are
demultiplexed 1:4 in CMOS and handed to the logic with a 2 GHz clock. Every
block is a hand-written ngspice subcircuit in `circuits/`. The logic in
`rtl/` trims the slicers, sets the gain, tracks the levels, calibrates each
data slicer's threshold in its own codes on live data and follows the levels
from the decisions, and the link model in `model/` runs it symbol by symbol
on figures read from the transistor blocks at each corner, with every DAC's
settling. The datasheet is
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

Each figure names its run and says whether it comes from the schematic
(transistor netlists with estimated wire loads, no layout) or from the link
model. `lane` is the lane bench (`make lane CORNER=..`): characterisation,
training of the logic on the model with every DAC's settling, the model's
own figures, then 16.5 ns of PRBS7 (528 bits simulated) through the
transistor lane with the trained codes and phase. `model` rows come from the
same bench's model part. The others
are the benches of the same name (`make offset CORNER=..` and so on). Each was
run once at each corner shown, and rows marked pending stand in
`signoff/pending`. The mismatch benches `offset` and `trim` each run 20 fixed
seeds with a threshold offset of 25 mV over the root of the fin count on every
transistor.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| bit errors in 528 bits | 0 | 0 | 0 | 0 | schematic, lane |
| bits compared | 528 | 528 | 528 | 500 or more | schematic, lane |
| eye height lower / middle / upper (mV) | 76.2 / 88.6 / 76.7 | 71.9 / 81.8 / 71.8 | 76.8 / 87.5 / 74.5 | 30 or more at ss | schematic, lane |
| eye width lower / middle / upper (UI) | 0.73 / 0.73 / 0.73 | 0.65 / 0.66 / 0.65 | 0.76 / 0.76 / 0.75 | 0.30 or more at ss | schematic, lane |
| energy (pJ/bit) | 0.252 | 0.206 | 0.317 | 0.6 or less at tt | schematic, lane |
| middle eye, model against transistors (%) | 2.55 | 3.26 | 1.66 | 20 or less | model and schematic, lane |
| trained phase from the transistor eye centre, at the effective sampling instant (UI) | 0.009 | 0.021 | 0.010 | under 0.05 (plan) | schematic, lane |
| aperture delay after the clock crossing, even / odd bank (ps) | 7.1 / 7.9 | 8.3 / 10.0 | 5.6 / 6.7 |  | schematic, lane (characterisation) |
| phase range with no error and every eye open around its threshold (UI) | | 0.4, from -0.2 to +0.2 (errors at -0.3 and +0.3) | | | schematic, phase_sweep |
| upper eye opening of the even bank, the logic's eye scan at twelve codes (mV) | 57.7 (54.0 to 57.7 for a scan of every code) | | | | schematic and RTL, eye_scan (earlier chain and logic) |
| rx bits replayed through the logic, bit errors | 0 in 384 | 0 in 384 | 0 in 384 |  | schematic and RTL, lane |
| trained gain code | 41 | 46 | 45 |  | model, lane |
| chain gain at code 63, bench source to even buffer at 125 MHz (dB) | 5.34 | 3.48 | 5.19 | 9 or less at every corner (plan) | schematic, lane (characterisation) |
| word clocks to train at 300 mVppd | 19,482 | 18,585 | 18,514 | 50,000 or less | model, lane |
| trained at 300 mVppd / time-out flag at 60 mVppd | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | model, lane |
| margin at 1e-12, estimate (mV) | 24.3 | 27.4 | 31.0 | 15 or more (stretch) | model, lane |
| noise assumed: chain and buffers (.noise), slicer, total sigma (mV rms) | 1.97, 0.7, 2.09 | 1.89, 0.7, 2.01 | 2.00, 0.7, 2.12 | 1.5 (plan, pending) | model, lane |
| bathtub width at 1e-12, narrowest eye (UI) | 0.50 |  |  |  | model, make bathtub |
| PRBS15 baseline wander, slow loop (mVpp) | 1.70 | 1.17 | 2.70 | 3 or less (plan) | model, lane |
| model speed around the Verilated logic (symbols a second of the thread's CPU time) | 3.83 M | 4.25 M | 4.69 M | 1 M or more (plan) | model, lane |
| logic bench failures / cases / unknown outputs after reset | 0 / 17 / 0 |  |  | 0 / 3 or more / 0 | model and RTL, logic |
| logic after place and route: setup / hold slack at slow, at fast (ps) | +17.4 / +18.7, +86.2 / +18.7 | | | 0 or more, 5 % derate | flow (OpenROAD, each corner alone) |
| route violations / cells / flow time (minutes) | 0 / 10,591 / 20.2 | | | 0 / - / about 10 (plan, pending) | flow |
| kickback at a slicer input (mV) | 3.35 | 1.84 | 4.66 | 5 or less (own row) | schematic, kickback |
| bank buffer bandwidth, bank in precharge (GHz) | 30.2 | 27.0 | 34.6 | 25 or more (own row) | schematic, kickback |
| odd against even main cursor (%) | 0.25 | 0.22 | 0.27 | 1 or less (own row) | schematic, lane |
| chain output offset, loop closed, untrimmed, worst of 20 seeds at codes 0 and 63 and the VGA tail case at every code (mV) | 7.95 | 8.68 | 8.00 | 15 or less | schematic, offset |
| chain output offset, sigma over the 20 seeds (mV) | 3.51 | 3.56 | 3.52 | 4.3 or less (plan) | schematic, offset |
| balancing injection steer, largest of the VGA tail case / of the seeds (%) | 81.5 / 46.7 | 72.1 / 39.4 | 81.3 / 47.9 | under 100 | schematic, offset |
| offset runs with the balancing integrator within 50 mV of a rail | 0 | 0 | 0 | 0 (own row) | schematic, offset |
| bank buffer output offset, worst of 20 seeds (mV) | 18.0 | 12.8 | 20.0 | part of the raw slicer offset | schematic, offset |
| output common mode, sigma over 20 seeds, largest of CTLE and VGAs / bank buffers (mV) | 8.06 / 1.89 | 6.41 / 1.84 | 8.93 / 1.95 | 18 or less (plan) | schematic, offset |
| threshold ladder span, sigma over 20 seeds (%) | 1.98 | 1.87 | 2.04 | 3 or less (plan) | schematic, offset |
| raw slicer offset with the bank buffer, sigma over 20 seeds (mV) | 11.8 | 12.2 | 12.1 | 13 or less (plan) | schematic, trim |
| data-slicer offset after trim and calibration, worst of 20 seeds (mV) | 4.88 | 6.54 | 4.93 | 10 or less | schematic, trim |
| thresholds mapped from the error slicer's levels without calibration, worst of 20 seeds (mV) | 21.9 | 16.7 | 24.1 | for comparison | schematic, trim |
| data slicers' threshold gain against the error slicer's, sigma over 20 seeds (%) | 2.8 to 7.5 | 2.9 to 7.1 | 2.6 to 8.0 | 2 or less (plan, pending) | schematic, trim (calibrated bench, gains fitted over a curved transfer) |
| odd data slicers against the error slicer without mismatch (%) | 0.87 | 0.83 | 0.90 | 0.5 or less (plan, pending) | schematic, trim (earlier bench, before calibration) |
| bank buffer common mode against thr_mid, worst of 20 seeds, even / odd (mV) | +2.05 / +2.53 | +3.25 / +4.30 | -3.66 / -4.15 | 5 or less (plan) | schematic, trim |
| in-situ threshold gain | 0.966 | 0.936 | 0.966 | 1 (plan, pending) | schematic, slicer |
| threshold gain against the pairs' common-mode difference (% a mV) | 0.78 | 0.77 | 0.81 | 0.15 or less (plan, pending) | schematic, slicer |
| slicer clock-to-output at 1 mV (ps) | 40.8 | 52.1 | 32.7 | 55 or less at ss (plan) | schematic, slicer |
| q to the demux first-rank edge at 1 mV (ps) | 48.9 | 45.5 | 52.3 | 10 or more (plan) | schematic, slicer |
| demux setup / hold at clk2g (ps) | 197 / 224 | 177 / 237 | 209 / 216 | 100 / 50 or more (plan) | schematic, clocks |
| VGA gain span (dB) | 16.9 | 16.2 | 16.7 | 12 or more | schematic, vga |
| smallest VGA gain step (dB) | 0.173 | 0.151 | 0.182 | 0.01 or more | schematic, vga |
| VGA3 bandwidth at code 63 (GHz) | 38.8 | 34.1 | 44.1 | 25 or more (plan) | schematic, vga |
| threshold DAC time constant, full-scale and one-code step (ns) | 6.25 | 8.22 | 4.56 | 10 or less at ss | schematic, dac |
| threshold DAC worst code step with the other DACs loading the taps / cross move of another DAC's sweep | 0.28 LSB / 0.019 mV | 0.36 LSB / 0.040 mV | 0.25 LSB / 0.016 mV | 0.5 LSB / 0.5 mV | schematic, dac |
| threshold DAC ripple at the sampling instant (mV differential) | 0.031 | 0.041 | 0.048 | 1 or less | schematic, dac |
| threshold DAC time constant in the characterisation / gain DAC (ns) | 6.13 / 8.42 | 8.10 / 8.94 | 4.43 / 7.64 | | schematic, lane (characterisation) |
| gain DAC top tap below vdd (mV) | 226 | 194 | 240 | 50 or more at ss with R at -15 % (plan) | schematic, vga |
| level-spacing ratio (smallest spacing over the mean spacing) at 300 mVppd, slicer inputs | | 0.950 | | 0.90 or more at ss | schematic, levels |
| CTLE peaking at 8 GHz into VGA1 (dB) | 5.88 | 6.13 | 4.67 | | schematic, ctle |
| trace loss at 8 GHz (dB) | 6.02 | 6.02 | 6.02 | 5.8 to 6.2 | schematic, channel |
| pulse against FFT of S21 (%) | 0.05 | 0.05 | 0.05 | 5 or less | schematic, channel |
| input short isolation at 8 GHz (dB) | | 53.4 | 72.2 | 40 or more (plan) | schematic, short_isolation |
| balancing loop, fast time constant at code 63 (ns) | | 181 | 39 | 300 or less (plan) | schematic, chain_ac |

The lane, model, offset, trim, kickback, vga, levels, channel, logic, flow
and DAC rows come from the CI run of the datasheet, section 12, on the final
netlists. The ctle, short_isolation and chain_ac rows come from one run of
each bench at each corner on the same chain, the bathtub from `make bathtub`
on the committed characterisation made from it (datasheet, section 5.5), and
the margins with doubled wire loads (datasheet, section 10) from one `make
wire-loads` run on it. The slicer rows come from bench slicer once at each
corner after the slicer's tail resistors and before the divider flops'
output stages grew to 2 fins, which adds one fin of gate to each ring flop
on the slicer clocks, and the clocks rows from bench clocks after it. Neither
bench holds a block that changed since. The phase range is from one `make
phase-sweep` run of seven steps at ss on the same chain (datasheet, section 9).
The eye scan is from `make eye-scan` on the chain before its 248-fin VGA
tails and 400 uA injection steer and before the logic's BLANK register and
CAL (datasheet, section 13); a run on the present lane failed at every code
and stands in `signoff/pending`.
The model's speed is taken on the CPU time of
the thread that runs it. A 528-bit run proves no low error rate.
ngspice's devices carry no noise in transient, so the bit counts above are
noiseless, and the model's margin is an estimate with the noise and jitter
stated in the table. The plots are in the datasheet, section 11.

Four faults are planted by the sign-off's faults check (datasheet, section
14): the gain DAC's legs driven from the code rather than its complement,
which the lane bench's characterisation reads as a gain that falls with the
code, so that training fails and the bench stops after the model's rows (row
`training_done`); a half-size output branch of
the balancing amplifier's mirror, which the offset bench reads as a chain
offset over 15 mV (row `offset_closed_loop`); a Gray low bit taken from the
wrong thermometer pair, which keeps the PRBS checker of the logic bench from
locking (row `logic_failures`); and the error slicer's four rx inputs left out
of the SDC, which stops the flow script at its constraint check.

Not met, and listed in `signoff/pending` with their best figures: the CI's
CPU budget and its run on two cores, the flow's time, the trim bench's retry
of a stopped time step at ff, the DAC blank deck's own check, the eye scan
target's failed run on the present lane, the slicer's common-mode gain
sensitivity and the other budgets of the plan named there.
No release run of the sign-off has been made. The
crossed corners, the phase sweep and the margins with every wire load doubled
are in the datasheet, sections 8, 9 and 10.

## Running

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, g++
and make, FFTW 3, Verilator 5, Icarus Verilog and Yosys with `read_slang`,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the logic's
layout, gnuplot for the plots, KLayout's Python module (`$PYTHON_EXE`) for the
layout picture, and `signoff`, the project's sign-off tool.
Only a run that ends `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending` with its reason.

| Command | What it does |
|---|---|
| `make lane` | builds the programs, trains the logic on the model and runs the transistor lane at tt, printing its figures |
| `make model` | the characterisation and the model's training figures at tt (`CORNER=..` for another); in CI the lane bench prints the same rows |
| `make logic` | the logic bench on the committed characterisation `tests/cases/model/tt.params` |
| `make model-params` | remakes that characterisation from bench model at tt |
| `make lint`, `make synth`, `make rtl-test`, `make reset-test` | Verilator lint, Yosys synthesis, the logic's own testbenches, the Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow on ASAP7, then each corner's slack alone (bench flow) |
| `make flow-plot` | the picture of the routed logic from the last `make flow` |
| `make bathtub` | the model's bathtub at 1e-12 from the committed characterisation |
| `make plots`, `make training-plots` | the eye plots from the last lane run and the training plots from the last model run at `CORNER` |
| `make check` | the tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make lane CORNER=ss` | the lane at another corner (likewise `make model`, `make offset`, `make trim`, `make kickback`, `make vga`, `make levels`, `make channel`, `make ctle`, `make clocks`, `make slicer`) |
| `make offset`, `make trim` | the mismatch benches, 20 fixed seeds each: chain output offset with the loop closed, with the VGA tail case of `tests/cases/offset` at every gain code and the balancing integrator's state of every run, and slicer thresholds after trim and calibration |
| `make dac` | the threshold DAC bench: settling of a full-scale and a one-code step, code steps with the other DACs loading the taps, cross moves, DNL, INL and ripple |
| `make phase-sweep` | the transistor lane at ss with the sampling phase moved by -0.3 to +0.3 UI in steps of 0.1 UI from the model's choice, four runs at a time, printing each eye's opening around its trained threshold, the errors of each slicer and the usable width |
| `make eye-scan` | the transistor lane at tt once for each of twelve error slicer codes over the upper eye, four runs at a time, with each run's rx words scanned through the logic; the table goes to `doc/eye_scan_tt.txt` and its plot to `doc/plots/eye_scan_tt.png` |
| `make lane-late` | the lane bench with the bench clock one UI later than the trained phase, at `CORNER` |
| `make wire-loads` | the lane bench, with the model's figures, at every corner with every wire load doubled |
| `make crossed-corners` | each block's shortest bench at the crossed corners (slow and cold, fast and hot at low supply, passives against transistors) |
| `make review` | the design review runs: balancing loop settling at ss, closed-chain .ac and input-short isolation at ss and ff, short release, CTLE peaking at every corner, slicer decision time and node shunt at ss |
| `make lane-behavioural SWAP="rx_term ..."` | the lane flow on the behavioural stand-ins of `tests/behavioural`, with the named blocks in transistors (the swap record in the design notes was made before the lane bench trained on the model, and the target has not been run since) |

`make check` is the test command. CI runs `.ci/run`, which installs what it uses
and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, `rx_lane.sp` on top |
| `bench/` | ngspice decks, the channel and the bench driver |
| `rtl/`, `tb/` | the logic in SystemVerilog, its testbenches and the logic bench |
| `model/` | the link model around the Verilated logic (C++) |
| `flow/` | the OpenROAD flow script, its settings and the SDC of the logic |
| `tools/` | the lane bench program and the measurement library (C++) |
| `signoff/` | `lane.toml`, the locked `lane.limits.toml`, `pending` |
| `doc/` | datasheet, design review table, design notes, plots |
| `tests/` | measurement and model tests, `cases/`, behavioural stand-ins |
