=======================================
PAM4 receive lane: design review table
=======================================

1. Plan review
==============

The plan was read against the lane specification before any design work, by
reviewers who had no part in it. Each finding was worked as a concrete case by
reading and arithmetic, and the plan was changed before the first block was
drawn. The table below gives each finding in short, its severity, the fix, and
the test or run that covers it. A test that is not built yet says so, and its
part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After trim every data threshold sits at 0 mV, so at 300 mVppd the
       middle-level trackers see no samples and LEVELS times out on a nominal
       input.
     - serious
     - LEVELS presets the levels at error trim + (-75, -25, +25, +75) codes
       and the data thresholds at own trim + (-50, 0, +50) before tracking.
     - Logic bench training from reset, printing each tracker's sample
       count, and the model bench (``converged``, ``converge_words``) at
       every corner.
   * - 2
     - A 7-bit, 3 mV threshold DAC ends at +189 mV, so the AGC target plus a
       two-sigma error-slicer offset pins the code with no flag.
     - serious
     - 8-bit DACs at 2 mV a code (+-256 mV) in ``rx_thr_dac``, a raw slicer
       offset budget of 8 mV sigma, and a flag on any code held at an end.
     - ``make slicer`` reads the threshold at five codes, and the logic
       bench's case with +40 mV on the error slicer reaches READY with the
       top level at 150 +- 5 mV. Bench ``trim`` prints the trim codes of 20
       seeds, 111 to 151 of 0 to 255 at every corner (datasheet, section
       7.2).
   * - 3
     - Levels are measured in the error slicer's codes, so adding only each
       data slicer's trim leaves the error slicer's offset in every threshold.
     - serious
     - Data code = midpoint of the neighbouring levels - (error trim - 128) +
       (own trim - 128), in the logic.
     - Logic bench with +30 mV on the error slicer and -20/+20 mV on two data
       slicers, then the signs swapped, every threshold within 4 mV of
       midway, and the same case in ``make rtl-test``.
   * - 4
     - The loop corner moves 12 dB with the gain and 1.83 with the RC spread,
       so at ss and bottom gain 2,000 word clocks leave 7 mV of a 40 mV start,
       and the integrator had no defined start.
     - serious
     - ``rx_balance`` has a preset input and fast and slow settings. The gain
       code is held at 63 through SETTLE, TRIM and RELEASE in the fast setting.
     - Bench ``balance_settle`` at ss: codes 0 and 63, integrator released
       from each rail, time to 1 mV (``make review``). The model reads the
       loop corner at nine codes in both settings, and the logic bench trains
       from an integrator started at -250 mV.
   * - 5
     - 200 kohm and 1 pF with a 1 MHz loop wander by 15 mVpp on PRBS15, and
       the PRBS7 lane never shows it.
     - serious
     - 1 Mohm bias in ``rx_term`` (0.22 MHz at ff) and a slow loop setting of
       0.1 MHz or less in READY.
     - Bench ``chain_ac`` at ss and ff, codes 0 and 63, both settings, prints
       both low-frequency corners (``make review``). The model bench prints
       the PRBS15 wander at every corner (``prbs15_wander_mvpp``).
   * - 6
     - A switch that shorts the inputs needs thousands of fins for 40 dB and
       leaves the coupling capacitors holding the pad voltage on release.
     - serious
     - The CTLE steers its tail to a dummy pair whose gates sit at vcm. No
       switch touches the signal path.
     - Bench ``short_isolation`` at ss and ff, and ``short_release`` at tt
       (``make review``).
   * - 7
     - The sampling instant left out the 30 to 40 ps of the clock path, so the
       transistor lane would sample far from the model's choice.
     - serious
     - The lane bench characterises the delay from the bench clock crossing
       to each bank's sampling edge through ``rx_clk`` with its real loads.
     - The lane bench prints ``ck_delay_ps``, ``ckb_delay_ps`` and
       ``phase_distance_ui``, the distance of the model's phase from the
       transistor eye centre. ``make phase-sweep`` runs the lane at ss with
       the phase moved by -0.3 to +0.3 UI: 0 bit errors in 640 from -0.3 to
       +0.1 UI, 67 at +0.2 UI (datasheet, section 9), with the model
       sampling at the clock crossings. The characterisation now adds each
       bank's aperture delay, 7.4 to 10.0 ps at tt and ss, found by
       bisecting the time of a small step until the decision flips
       (datasheet, section 5.1). With it, the sweep's steps at -0.2, 0 and
       +0.2 UI at ss make no error (datasheet, section 9).
   * - 8
     - 500 simulated bits lose about 45 in flight and alignment, so fewer than
       500 are compared.
     - serious
     - 20 ns of pattern (640 bits) and a printed count of bits compared.
     - Rows ``prbs_tt_bits`` and ``prbs_corners_bits``.
   * - 9
     - A -2 to +10 dB plan is exactly 12 dB, and at ff a lower threshold
       shrinks each stage's range.
     - serious
     - 15 dB planned at tt, the gain DAC's bottom tap from a replica triode,
       and the vga bench on all three stages loaded by the bank buffers.
     - Bench ``vga`` at every corner over all 64 codes (rows ``vga_span``,
       ``vga_monotonic``).
   * - 10
     - With the loop closed there is no static transfer curve, and a plain
       staircase reads 0.95 on an ideal chain because each level droops.
     - serious
     - Mirrored staircase (+1, -1, +3, -3, -3, +3, -1, +1) at 1 ns a level,
       each level the mean of its two readings.
     - Bench ``levels`` at ss (row ``level_ratio``).
   * - 11
     - A 5 mV sigma error amplifier alone puts 15 mV at three sigma, so the
       worst of 20 seeds fails in about 5 % of seed sets.
     - serious
     - 4.3 mV sigma in all at the chain output, 3.5 mV for the error
       amplifier.
     - Bench ``offset`` at every corner, 20 seeds at gain codes 0 and 63
       (CI run, datasheet, section 7.1): worst 10.0, 13.8 and 10.0 mV at tt,
       ss and ff against 15 mV, sigma 3.98, 4.83 and 3.99 mV; the 4.83 mV at
       ss is over the 4.3 mV and stands in ``signoff/pending``.
   * - 12
     - Characterising at every corner in both the model and the lane bench,
       and faults that rerun the lane, push CI past 30 minutes.
     - serious for CI
     - Characterise once a bench run, and aim planted faults at short benches.
     - Each bench characterises once, its independent steps side by side (7
       minutes instead of 16.5 at tt on an idle machine), and the bank match
       runs inside the lane bench. The faults aim at the model and offset
       benches. The whole CI run of the corners' landing took 68.5 minutes and
       427 CPU minutes, 244.5 of them in the trim bench, with each command
       bench's CPU minutes in the datasheet, section 12.2; over the 30
       minutes and pending.
   * - 13
     - 1.5 mV rms at the slicer alone takes 21 mV of a 30 mV eye at 1e-12.
     - minor
     - 1.5 mV rms for chain and slicer together, 40 mV eyes planned at ss.
     - The model bench prints ``vmargin_1e12_mv`` with the noise and jitter
       that it assumes.

2. Second review of the plan
============================

A second reading of the plan and the specification found the cases below. Each
is entered where it held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - TRIM switches to the dummy pair straight after SETTLE. The two pairs'
       offsets differ by about 16 mV at the slicers, which the loop removes
       only over 300 ns, so slicers can freeze on a moving offset.
     - serious
     - TRIM waits seven fast-loop time constants after input_short is
       asserted before it steps any code, and the model's training case
       carries a dummy-to-signal pair offset step.
     - The model carries the pair step (``pair_offset_step_mv``), and the
       logic bench's case with a 20 mV step requires trims within one code of
       a run without it.
   * - S2
     - The trim bench reads the residual at zero threshold, where it is one
       code by construction, while four data slicers work at +-100 mV where a
       threshold gain mismatch adds an error that trim leaves.
     - serious
     - In each seed the trim bench trims all six data slicers at zero, applies
       their -50, 0 and +50 code offsets and reports the worst difference
       between actual and intended threshold.
     - Bench ``trim`` at every corner (datasheet, section 7.2): 13.2 mV at
       tt, 14.8 at ss and 15.3 at ff against 10 mV, 131 to 157 mV
       before the bank buffer's common-mode servo. The rest is the spread of
       each slicer's threshold gain against the error slicer's; not met after
       three attempts, and pending.
   * - S3
     - The bit order of the 28 demux bits and of thr_code was open, so the
       analog and logic sides could each pass with their own order.
     - serious
     - Every bit is tabulated by slicer and phase with its time order in the
       datasheet. ``rx_lane``, ``rx_demux`` and the lane bench's decode use
       that table.
     - The lane bench decodes the transistor lane's rx bits by the table and
       compares them with the sent PRBS, and replays them through the
       Verilated ``rx_logic``, comparing its word with the sent PRBS
       (``replay_bit_errors``).
   * - S4
     - The demux output window (50 to 400 ps after clk2g) was not the RTL's
       input constraint, so a generic input delay makes setup optimistic by up
       to 300 ps.
     - serious
     - The flow constrains all 28 inputs to 50 ps minimum and 400 ps maximum
       after clk2g with propagated clocks, and fails on any unconstrained
       input.
     - ``flow/rx_logic.sdc`` and ``flow/run.sh``, which stops after
       synthesis on any unconstrained port or endpoint; the planted fault
       rx_error_delay_missing leaves out the error slicer's four inputs and
       is caught there (datasheet, section 14).
   * - S5
     - The integrator preset had no port, so a reset in READY left the loop
       in whatever state it held, possibly railed.
     - serious
     - ``rx_balance`` and ``rx_lane`` have a preset input, which the logic
       asserts in reset and releases on entering SETTLE.
     - Bench ``balance_settle`` releases the integrator from each rail at ss.
       ``rx_logic`` drives loop_preset, high in reset (Icarus reset test) and
       released on entering SETTLE (model trace).

3. Review of the first lane
===========================

The first lane on transistors, with all seven slicers on the VGA3 output, was
run at tt, ss and ff and its waveforms were read. The cases below come from
those runs. Each is entered with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Each clock edge kicked the shared slicer bus by 30 to 50 mV, the
       opening against phase was a 3 ps peak ahead of the kick, and outer
       levels were read as inner ones (4 errors in 640 at tt).
     - serious
     - ``rx_slicer_buf``, one bank buffer for each bank. 32-fin slicer
       pairs, neutralisers from each input to the opposite inner node, and
       clock-driven compensation of the common-mode kick on all four inputs,
       which held the in-situ threshold gain at 1.46 without it.
     - Bench ``kickback`` at every corner (row ``kickback`` of the project's
       own configuration, 5 mV), rows ``prbs_tt`` and ``prbs_corners``, and
       the lane bench's opening against phase.
   * - 15
     - The transistor CTLE took the smallest eye from 68 to 31 mV.
     - serious
     - The CTLE over-equalised. Its zero moved from 1.2 to 3.3 GHz, so it
       peaks 5.7 dB at 8 GHz into VGA1 instead of 8.7 dB. The neutralisers
       were not the cause and stay for the input short's isolation.
     - Bench ``ctle`` (peaking loaded by VGA1), the chain-only eye with both
       bank buffers that the lane bench printed before the lane was run
       (design notes, section 3), and the lane's eye rows.
   * - 16
     - A slowly resolving slicer at ss may hand the demux first rank a q
       that still moves.
     - serious
     - Budget of 55 ps clock-to-output at 1 mV at ss, and 10 ps or more
       from q to the first-rank sampling edge.
     - Bench ``slicer`` at ss, with the input through the bank buffer and
       the clock through ``rx_clk``.
   * - 17
     - The lane decks' 100 Mohm node shunt loads the balancing loop's
       nanoampere branches.
     - minor
     - Measured first: it moved the chain output offset by 4.0 mV and the
       integrator's state by 8.3 mV at ss, so the shunt is gone. The decks
       hold only the TSPC flop nodes, by .ic, at the state of a first
       shunted operating point.
     - Bench ``node_shunt`` at ss. The lane bench's decks carry no shunt.
   * - 18
     - The even buffer drives four slicers and the odd one three, so the odd
       main cursor is 2 to 4 % larger and its outer thresholds, taken from
       the even bank's levels, sit off its eye centres.
     - serious
     - A clocked dummy slicer on the odd bank, its threshold inputs on the
       ladder's midpoint so its kickback lands on no DAC.
     - The lane bench at every corner (row ``bank_match`` of the project's
       own configuration, 1 %).
   * - 19
     - A unity-gain buffer puts about 4kT/C on its node, most of the 1.5 mV
       noise budget.
     - minor
     - The noise budget counts chain, bank buffer and slicer together.
     - The model bench reads .noise of the chain with both buffers and
       prints it with its margin. It reads 2.38 mV rms at tt, over the
       budget, and the slicer's own noise is assumed (pending).

4. Recorded runs
================

The runs below were made with ``make review`` and the benches named, one bench
at one corner each, on the schematic netlists with the bank buffers, before
the last sign-off run. Each figure is from the schematic unless its row says
model.

.. list-table::
   :header-rows: 1

   * - Finding
     - Bench and corner
     - Result
     - Budget
   * - 4
     - ``balance_settle``, ss, fast setting
     - To 1 mV from the low and high rail: 3.57 and 3.66 us at code 0,
       0.86 and 0.99 us at code 63. Final offset -0.012 mV.
     - 7 time constants (2.1 us) at code 63
   * - 4, 5
     - ``chain_ac``, ss
     - Fast time constant 211 ns at code 63 and 1003 ns at code 0. Slow
       corner 12.7 kHz at code 63 and 2.6 kHz at code 0. AC coupling corner
       0.120 MHz. Loop DC gain 35.3 dB in the slow setting at code 0.
     - 300 ns, 0.1 MHz, 40 dB (DC gain missed, in ``signoff/pending``)
   * - 5
     - ``chain_ac``, ff
     - Fast time constant 32 ns at code 63. Slow corner 89 kHz at code 63.
       AC coupling corner 0.220 MHz. Loop DC gain 61 dB or more.
     - 0.1 MHz, 0.22 MHz, 40 dB
   * - 6
     - ``short_isolation``, ss and ff
     - 52.6 dB at ss, 71.4 dB at ff, at 8 GHz at the chain output, code 63
     - 40 dB
   * - 6
     - ``short_release``, tt
     - Bus at most 0.36 mV while shorted. After a release in a top-level
       symbol the bus differs from a run without the short by 2.8 mV at
       0.5 ns and 2.7 mV at 1 ns.
     - none set
   * - 7
     - ``lane``, every corner
     - The trained phase from the model lies 0.009, 0.010 and 0.013 UI from
       the transistor eye centre at tt, ss and ff (``phase_distance_ui``).
     - 0.05 UI
   * - 14
     - ``kickback``, every corner
     - 3.42 mV at tt, 1.60 mV at ss, 4.98 mV at ff. Buffer bandwidth with
       the bank in precharge 29.8, 26.6 and 34.1 GHz.
     - 5 mV, 25 GHz
   * - 15
     - ``ctle``, every corner, and the lane bench's chain run
     - Peaking at 8 GHz 5.66, 5.74 and 4.49 dB at tt, ss and ff. Smallest
       chain-only eye with both buffers 81.6, 82.9 and 73.1 mV.
     - 40 mV at ss
   * - 16
     - ``slicer``, ss
     - 48.7 ps from the clock to q at 1 mV, 48.3 ps from q to the demux
       first-rank edge.
     - 55 ps, 10 ps
   * - 17
     - ``node_shunt``, ss
     - The chain output offset reads -0.30 mV without a shunt and -4.34 mV
       with 100 Mohm on every node, the integrator's state moves 8.3 mV.
     - 1 mV, so the decks carry no shunt
   * - 18
     - ``banks`` (now inside ``lane``), every corner
     - Odd main cursor 0.27 %, 0.27 % and 0.32 % above the even one at tt,
       ss and ff, with the trained codes and phase.
     - 1 %
   * - 1, 2, 3, S1
     - ``logic``, on the typical characterisation
     - Model and RTL: nine cases pass, training in 11,558 words with 1158 to 1165 samples
       on each tracker, top level 151.9 mV with +40 mV on the error slicer,
       thresholds at most 2.51 mV from midway, trims unchanged by a 20 mV
       pair step. No output bit unknown after reset.
     - 4 mV, 150 +- 5 mV
   * - 5, 13, 19
     - ``model``, every corner
     - Model: PRBS15 wander 1.82, 1.21 and 2.99 mVpp at tt, ss and ff, and
       margin at 1e-12 23.8, 31.8 and 29.4 mV (estimates) with 2.48, 2.11 and
       2.80 mV of total sigma. Schematic: the chain and buffers give 2.38,
       1.98 and 2.71 mV rms in .noise.
     - 3 mVpp, 15 mV, 1.5 mV (noise missed, in ``signoff/pending``)
   * - S3
     - ``lane``, every corner
     - The transistor lane's rx words (schematic) replayed through
       ``rx_logic`` (RTL): 0 bit errors in 512 at each corner.
     - 0

5. Review of the corners
========================

The lane with bank buffers, the logic and the model, with the first mismatch
benches and crossed-corner runs, was reviewed from a clean CI run and the
datasheet's mismatch, crossed-corner and phase-sweep tables, and the bias and
buffer netlists were read against them. A fresh reading of the changed plan
followed (findings 26 to 31). Each finding is entered with its fix and the
run that covers it; every figure is from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 20
     - The bank buffer's tails were copied 60:1 from a 2-fin diode, so its
       output common mode spread from 386 to 607 mV over 20 seeds at tt, and
       each slicer's threshold gain followed it.
     - serious
     - Each buffer servoes its output common mode to thr_mid (port cmref) by
       an error amplifier on 2048-fin pairs that sets both tails, with a
       4 pF dominant pole; each slicer pair reaches the clocked tail through
       its own 1 kohm.
     - Bench ``offset`` at tt: buffer common mode 2.48 and 2.21 mV sigma,
       worst 4.87 and 4.92 mV from nominal. Bench ``trim`` at tt: worst
       5.57 mV (odd buffer) from its seed's thr_mid, against 5 mV (pending);
       loop phase margin 73, 82 and 66 degrees at tt, ss and ff (design
       notes, section 1.8). Threshold gain within 2.4 to 3.4 % sigma of the
       error slicer's, against 2 % (pending).
   * - 21
     - Every CML tail was copied from a 2-fin diode, about 30 % sigma.
     - serious
     - Reference and copies as 24-device nMOS stacks, each block's diode at
       its tail density, the ladder sunk straight from the reference.
     - Bench ``offset`` at tt: output common mode of the CTLE and VGAs 6.0
       to 9.4 mV sigma (load current 3.3 to 5.2 %), buffers 2.2 to 2.5 mV;
       at ss and ff as in the datasheet, section 7.1.
   * - 22
     - The trim figure counted the corner's common threshold gain as error.
     - moderate
     - At -50 and +50 codes each data slicer against the error slicer at the
       same setting in the same seed, at the trim code against zero; the
       error against 2 mV a code printed beside it.
     - Bench ``trim`` at tt: worst 13.2 mV (seed 19, -50 codes), 2.25 mV at
       the trim code, against 10 mV (pending, three attempts in the design
       notes, section 1.6); ss and ff in the datasheet, section 7.2. Known
       answers for both readings in both orders in its tests.
   * - 23
     - CI took 84 minutes and 501 CPU minutes on 8 cores.
     - serious for CI
     - KLU in every deck but .noise, a cheaper characterisation, the trim
       bench as one transient a seed, and each command bench printing its
       own CPU minutes.
     - The whole .ci/run timed on a clean clone (datasheet, section 12.2):
       68.5 minutes and 427 CPU minutes on eight cores, of which trim 244.5
       and the three lanes 88.1. Not met after three attempts (design notes,
       section 1.2; pending, ci-cpu-budget).
   * - 24
     - The VGA span left the R spread to the triode device (10.6 dB at
       ss_rc_low).
     - serious
     - Top tap from a replica loop that holds the triode's on-resistance at
       a fraction of a resistor of the loads' kind; the LEVELS time-out
       mended in the model's compression.
     - ``make crossed-corners``: VGA span 14.76 to 16.51 dB and level ratio
       0.936 to 0.967 at the four crossings; the logic bench's high-gain
       case (13.8 dB at code 63) trains in 13,975 words.
   * - 25
     - Eye widths and the phase sweep disagreed.
     - minor
     - The sweep steps 0.1 UI over +-0.3 UI and prints each eye's opening
       around its trained threshold and the errors by slicer.
     - ``make phase-sweep`` at ss (datasheet, section 9): error-free from
       -0.3 to +0.1 UI, usable width 0.3 UI against eye widths of 0.64 UI,
       with the model sampling at the clock crossings; the characterisation
       now places each bank's aperture delay (finding 7).
   * - 26
     - The two slicer budgets contradicted each other.
     - serious
     - 0.15 % a millivolt or less.
     - Bench ``slicer``: 0.78, 0.77 and 0.81 % a millivolt at tt, ss and ff,
       the same gain for DELVTRAND on the signal pair as for the common-mode
       step within 0.17, 0.02 and 0.32 %. Not met after three attempts
       (design notes, section 1.6; pending).
   * - 27
     - The odd bank's thresholds carried a systematic 3.8 %.
     - serious
     - Odd data slicers within 0.5 % of the error slicer without mismatch;
       both buffers on one source in bench trim.
     - Bench ``trim`` at tt, run without mismatch: 0.87 % (pending); ss and
       ff in the datasheet, section 7.2.
   * - 28
     - The threshold ladder's current had no mismatch budget.
     - serious
     - Ladder current and its copy within 3 % sigma; each seed's mean slope
       within 5 % of the corner's.
     - Bench ``offset`` at tt: ladder span 1.05 % sigma. Bench ``trim`` at
       tt: mean slope within 2.21 %, span 239 to 250 mV, thr_mid 514 to
       522 mV.
   * - 29
     - A replica loop cannot raise a gate that sits at the rail.
     - serious
     - Triode devices and the replica's fraction sized for 50 mV of headroom
       at ss_rc_low with 13 dB of span and at most +9 dB at code 63.
     - Bench ``vga`` at the crossings: 155 mV below vdd at ss_rc_low; chain
       gain at code 63 from -0.8 dB (ss_rc_low, pending) to 8.42 dB
       (ff_rc_high).
   * - 30
     - The CI budget rested on one KLU measurement, and trim was a fault
       target.
     - serious for CI
     - KLU measured on each deck; trim as one transient a seed and no fault
       aimed at it; an allowance for each bench.
     - Datasheet, section 12: the solver table and each bench's CPU
       minutes. No fault aims at trim or the lane.
   * - 31
     - The bank match assumed which UI the even bank samples.
     - minor
     - Each bank's pulse read at the slot that it samples under the trained
       phase; the lane's figures print before a side measurement fails.
     - The cursor code's known-answer test at both UIs; bench
       ``lane_late`` at tt: 0 errors in 640 bits, bank match 0.34 %.

6. Review of the flow landing
=============================

The landing that routed the logic and ran the eye scan was reviewed by
reading the changed netlists and logic against the datasheet, and by working
the threshold calibration and the CPU allowances through concrete cases. A
second reading of the changed plan replayed the DAC and the training loops'
word counts (findings 37 to 40). Each finding is entered with its fix and the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - Each threshold DAC settled with 150 ns at tt and about 200 ns at ss,
       while the logic blanked 4 words after a code change and the model
       moved a code at once.
     - serious
     - R-2R at 40 kohm on the kept 150 fF; a blank register of 64 words;
       LEVELS tracks one level to its dither at a time; every threshold DAC
       and the gain DAC a first-order state in the model, at the time
       constants of the characterisation's step decks.
     - Bench ``dac`` (schematic): 6.25, 8.22 and 4.56 ns at tt, ss and ff.
       The lane bench's characterisation prints dac_tau_ns and
       gain_dac_tau_ns at every corner and trains with them (datasheet,
       section 11). The logic bench's case j trains with 20 ns threshold
       DACs and twice the gain DAC's figure.
   * - 33
     - The CPU allowances did not hold for the parts left as they were.
     - serious for CI
     - Each bench prints its CPU minutes. The characterisation's decks
       leave out the demuxes and unloaded dividers, the lane runs 528 bits
       with a shorter warm-up, and the flow runs on every thread.
     - The whole CI run, timed (datasheet, section 12.2).
   * - 34
     - The time-outs left CAL 4,824 words of the 50,000.
     - minor
     - Time-outs in units of 64 words: PRESET 16, SETTLE 2,101, TRIM
       8,192, RELEASE 2,101, AGC 11,520, LEVELS 12,800 and CAL 12,800.
     - Logic bench case n: timeout_sum_words = 49,530.
   * - 35
     - PRBS15 wander would be frozen into the calibrated codes.
     - minor
     - The balancing loop goes to its slow setting on entering CAL.
     - Logic bench case l (PRBS15, model): worst calibrated threshold
       1.25 mV from the midpoint of its level medians, against 3 mV.
   * - 36
     - The outer thresholds' distance from the eye centre was not measured.
     - minor
     - The lane bench prints each eye's distance above and below its
       threshold at the effective sampling instants.
     - Bench ``lane`` at every corner (datasheet, section 11).
   * - 37
     - A 10 ns DAC draws the ladder's taps out of shape.
     - serious
     - thr_lo is regulated by an error amplifier and a 192-fin shunt from
       thr_hi, so the DACs' current no longer passes the ladder, with 10 pF
       on each tap.
     - Bench ``dac`` (schematic): worst code step 0.28, 0.36 and 0.25 LSB
       from one LSB with the other DACs at their heaviest code, and a full
       sweep of another DAC moves a threshold by 0.019, 0.040 and
       0.016 mV, at tt, ss and ff.
   * - 38
     - READY would throw away what CAL calibrated.
     - serious
     - The levels are held through CAL, and from CAL on each data code is
       its CAL code plus the change in its two levels' midpoint, kept in
       quarter codes.
     - Logic bench case m: no data code changed across the entry to READY,
       and none left CAL code plus midpoint change over 40,000 READY words.
   * - 39
     - The allowances did not add up at the measured costs.
     - serious for CI
     - The model's rows are read from the lane bench, so each corner is
       characterised once, and the model bench is a make target.
     - The whole CI run, timed on eight cores and on two (datasheet,
       section 12.2).
   * - 40
     - The CAL row said the balancing loop was fast.
     - minor
     - CAL runs the loop slow, as in finding 35.
     - As finding 35.
   * - 41
     - At code 0 the VGA tails' mismatch outran the balancing loop's 200 uA
       steer and railed its integrator.
     - serious
     - 248-fin VGA tails over 110 ohm, 400 uA steer.
     - Bench ``offset``, VGA tail case at every code (row
       ``offset_loop_range``).
