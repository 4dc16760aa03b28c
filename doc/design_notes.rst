==========================================
PAM4 receive lane: design notes
==========================================

1. Failures and fixes
=====================

Each entry is a failure met while the lane was designed, with its cause and
fix. Entries are grouped by block and kept in the order they were met.

1.1 Channel and measurements
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Trace delay 153 ps and Z0 58 ohm at 1 GHz on the first fit.
     - The skin-effect branches add 1 to 3 nH of internal inductance to the
       external 6.8 nH.
     - External inductance cut to 5.9 nH and capacitance to 2.6 pF: 140 ps
       and about 50 ohm at 8 GHz.
   * - An inverted S21 read 198 % against the transient instead of 200 %.
     - The DC bin of the inverse FFT took the magnitude of the lowest S21
       sample and lost its sign.
     - The DC bin takes the real part of the delay-removed lowest sample. A
       sign-flip case is in the pulse check's tests.
   * - The channel bench printed its loss twice.
     - A measure and an echo both wrote the figure.
     - One measure, named as the figure.
   * - A rising-edge search counted an edge that crossed before its window.
     - The window was tested on the sample after the crossing.
     - The interpolated crossing time is tested. Caught by the edge test with
       a late window.

1.2 Lane bench and decks
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The whole lane's supply read -2e8 V in the first run.
     - ngspice took the net name vdd in the long instance line of rx_lane as
       the parameter vdd, so the lane's supply port was a net of its own with
       nothing on it.
     - The bench decks name the supply net vsupply.
   * - The operating point of the whole transistor lane was never found
       (gmin, source stepping and the transient op all failed after 5 to 7
       minutes).
     - The TSPC flops' dynamic nodes have no DC path when the clock stands
       still, so the matrix is near singular.
     - First attempt: the analog part's operating point as initial conditions
       with uic. The devices' internal nodes still started at zero, the
       start-up glitch moved the bias line, thr_lo by 150 mV and vgain by
       0.2 V, and the tt lane read 81 bit errors with the lower eye closed.
       Fix: a shunt on every node (ngspice rshunt) in the lane bench's decks.
       With 1 Gohm the tt operating point converged in about 15 s, within
       0.1 mV and 1 mV of the analog part's own on the bus and vgain, but the
       ss one still failed. 100 Mohm converges at ss in about 25 s.
   * - One bit error in 640 at tt, with eye heights of 28.5, 34.1 and
       34.9 mV at the slicer bus.
     - The thresholds sat midway between the level means of the chain run,
       in which the slicers were held in precharge. The lane's ISI and
       kickback are not symmetric about the means, and a run of the sampled
       values showed the lower eye's threshold about 16 mV low and the upper
       eye's 12 mV high against their vertical openings.
     - The characterisation clocks the slicers through rx_clk, so their
       kickback is on the bus, and places each threshold at the middle of its
       eye's vertical opening at the sampling phase.
   * - 4 bit errors in 640 at tt and 1 at ss after that change, 0 at ff. The
       bus eyes grew to 32, 38 and 39 mV at tt and 41, 47 and 49 mV at ss.
     - The errors are decisions of +1 as +3 and of -1 as -3, although the
       bus eyes at the eye centre leave 16 mV or more to each threshold. The
       opening against phase (``doc/plots/lane_tt_margin.png``) peaks at
       about 30 ps and falls to 15 to 20 mV within 8 ps, where the slicers'
       kickback (bumps of about 30 mV on the bus) arrives. The count moves
       between runs that differ only in the clock and demux (section 2, runs
       8, 9 and 10 read 2, 0 and 4), so the decisions sit on that edge.
     - Each bank now has its own buffer, the slicers have 32-fin pairs with
       kickback neutralisers and common-mode compensation (sections 1.6 and
       1.8), and the CTLE's zero moved up (section 1.3). The record of the
       repair is in section 3.

   * - The kickback deck ran all four cases at the same input.
     - In ngspice control lines ``$positive{$case}`` does not expand to the
       variable named by the case, and the source was set to the case
       number.
     - The loop runs over the found input values themselves.
   * - The 100 Mohm node shunt moved the chain output offset from -0.30 to
       -4.34 mV and the balancing integrator's state by 8.3 mV at ss in the
       slow setting (bench ``node_shunt``).
     - 5 nA through each shunt against the loop's 25 nA branches.
     - The lane decks carry no shunt. A first operating point with a 1 Mohm
       shunt gives the TSPC flops' state, and the deck holds only the flop
       nodes at it with .ic while it finds its own operating point. That
       gives the chain offset without the shunt (-0.30 mV at ss).
   * - The first operating point failed at tt with a 100 Mohm shunt on some
       gain and threshold codes.
     - Newton's iteration on the near-floating flop nodes.
     - 1 Mohm, whose analog values are thrown away.

   * - The model characterisation's slicer deck (the even bank on a bus
       source) found no first operating point once the odd bank's slicers
       were left out.
     - Not isolated. The same deck with any clocked slicer on the odd
       buffer converged, as did one with demuxes on every even slicer.
     - The odd buffer carries the dummy slicer, as in the lane.
   * - The chain's .noise run stopped with "doAnalyses: not found".
     - The noise input source was named as a top-level source, but the
       driver's sources sit inside its subcircuit.
     - The input source is named v.xdrv.vdrvp.
   * - A lane run whose training chose a phase one UI later than usual
       (98 ps against 36 to 41 ps) was error-free on transistors, but the
       bench stopped in the bank match with "cursor mismatch needs two
       positive cursors" and printed no figure of the lane.
     - The bank match read the even bank on the even slot's pulse and the
       odd bank on the odd slot's, which holds only while ck decides the even
       symbols. The eyes assumed the same, and any failed side measurement
       ended the bench before the lane's figures were printed.
     - Each bank reads the pulse whose peak lies nearest its own clock
       crossings, and each eye is read over the symbols that its bank's edges
       decide. Figures are printed before any failure. Bench ``lane_late`` at
       tt (schematic, clock 62.5 ps after the trained 38.8 ps): 0 errors in
       640 bits, ck on the odd symbols, bank match 0.34 % (113.1 mV on slot
       73 against 112.7 mV on slot 40), eyes 82.4, 95.6 and 82.9 mV.
   * - The phase sweep's step at +0.1 UI at ss made 2 errors in 640 (one
       each in slicers o0 and o2), although every eye was open by 27 mV or
       more around its trained threshold at the clock crossings. The step at
       the model's phase made none.
     - The slicers decide on the bus about 12 ps after their clock's
       crossing at the slicers. The two wrong decisions are the two odd-bank
       edges whose bus reached the far side of the threshold 11.75 and
       12.25 ps after the crossing, with -130.6 and +129.0 mV at the crossing
       against thresholds of -96.9 and +95.4 mV. The characterisation places
       the sampling instant at the crossing itself, so at the model's phase
       the first such reach is 17.25 ps after the crossing, about 5 ps of
       margin on the late side.
     - Not fixed here. The clock-path delay would have to be measured to the
       slicer's effective instant rather than to the ck crossing. The sweep
       counts the errors by slicer beside the openings, so its usable width
       shows the loss.
   * - The characterisation's staircase stopped with "Timestep too small" at
       its first edge (90 ps) at tt with a 10 ps largest step (bench model,
       KLU).
     - The step was too long for the 20 ps edges of the drive.
     - 4 ps, which reads the same level means as 2 ps to 0.1 uV and a cubic
       compression 1e-5 apart, for 60 % of the CPU time.
   * - The slicer deck of the characterisation at a 4 ps largest step moved
       the clock-to-output delays by about 1 ps and changed one decision
       (tt, KLU).
     - The SR latch's edges are resolved by the step.
     - Not taken. The slicer deck keeps 2 ps.
   * - Pulse responses from a 250 MHz ac grid (4 ns window) moved every
       cursor by up to 0.06 mV at code 63 (tt).
     - The chain's slow settling tail aliases into the shorter window.
     - The grid stays at 125 MHz, and the bins stop at 60 GHz instead, which
       moves no pulse sample by more than 5 uV.
   * - The CI budget is not met: 187 CPU minutes added up from single bench
       runs with KLU (trim at its planned 10 minutes) against 180, and about
       35 minutes estimated on eight cores against 30.
     - KLU runs the whole lane's 21.8 ns 1.6 times faster, not four times, so
       its transient still takes 18 to 20 CPU minutes a corner and is the
       longest process of the run. Nine characterisations (lane, model and
       the gain-DAC fault at three corners) take 4.6 to 6.3 CPU minutes each.
     - KLU in every deck but .noise (kickback 1.5, vga 2.1, offset 3.4 times
       faster), and a cheaper characterisation (15.0 to 4.8 CPU minutes for
       bench model at tt, its figures unchanged). The lane's transient itself
       is left as it is.
   * - The whole .ci/run on a clean clone took 68.5 minutes and 427 CPU
       minutes on eight cores against about 30 and 180 (datasheet, section
       12.2), after the bank buffer's servo, the bias sizing and the trim
       bench on transistors.
     - The trim bench takes 244.5 of them: 21 transients a corner of 85
       clock periods, with seven threshold DACs on transistors, at about
       15 CPU seconds a simulated nanosecond, and ten of the 21 runs at ff
       stop their time step and run again. The three lanes take 88.1.
     - Three attempts, none enough: KLU on every deck but .noise and a
       cheaper characterisation (row above; the lane, model and offset
       benches now take 119 CPU minutes at three corners), and the trim
       bench rebuilt from some 760 short runs a corner into one transient a
       seed with smooth fixture windows and a 5 ps largest step (24 to 15.3
       CPU seconds a nanosecond; section 5). The DACs held at their settled
       outputs in the transient, which would about halve trim, and fewer
       trip tests are not made. The budget stands in ``signoff/pending``.
   * - The phase sweep at ss was error-free from -0.3 to +0.1 UI around the
       model's phase and made 67 errors in 640 bits at +0.2 UI (bench
       ``phase_sweep``, schematic), so the trained phase sat 0.1 to 0.2 UI
       from the late edge.
     - The model sampled each bank at its slicers' clock crossing, while a
       StrongARM decides on its input some picoseconds later. The
       characterisation measured the clock path only.
     - The characterisation searches each bank's aperture delay, from its
       clock crossing to the instant at its buffer output where a -4 to +4 mV
       step flips the middle slicer's decision, and the model samples at the
       crossing plus it: 7.42 and 7.59 ps at tt, 8.31 and 10.00 ps at ss
       (bench ``model`` and ``lane``, schematic). At the new phase bench
       ``lane`` makes no error in 640 bits at tt and at ss, every locked row
       met, with the effective instants 0.010 and 0.022 UI from the
       transistor eye centre and the model's middle eye within 2.5 and 3.7 %.
       The phase sweep was not run again.
   * - The first search of the aperture delay ran the clock path's whole
       deck for 1.66 ns in each of eight rounds, about 16 CPU minutes at tt
       (bench ``model``).
     - The demultiplexers' flops take 58 % of that deck's CPU time, and the
       four probes and the reference steps were spread over 13 clock periods
       with an 80 ps bracket.
     - The transient leaves out the demultiplexers, which moves neither
       buffer output by more than 0.01 mV, the probes are packed into
       1.09 ns with the reference steps ahead of them, and six rounds halve a
       40 ps bracket to 0.63 ps: 3.1 CPU minutes at tt. Holding the
       other slicers' DAC outputs at their operating point as well cut it to
       about two thirds but was not taken, because it took away the kickback
       through their threshold pairs and moved the instants by 0.4 and 0.8 ps.
   * - ``make eye-scan`` at tt on the chain with the 248-fin VGA tails
       failed at every code: the scan through the logic did not finish on
       eleven codes, and the lane of code 184 stopped on its first operating
       point (lane_state). The target's earlier run passed, before the
       logic's BLANK register and CAL.
     - Likely the blank: the logic drops samples for BLANK words after a
       code change and twice that after a jump, and the scan's start is a
       jump, so 128 words now pass before its first sample against a scan
       window of about 33 words in the bench. Not tested. The operating
       point was not looked into.
     - None yet. ``doc/eye_scan_tt.txt`` holds the failed run, the failure
       stands in ``signoff/pending`` (eye-scan-deck), and the datasheet's eye
       scan is the earlier run's.

1.3 Termination, bias and CTLE
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice rejected the pMOS instances.
     - The kit's OSDI devices must be named from N.
     - Every device is named from N.
   * - Bias copies 7 % low at ss, and the vcm branch out of headroom.
     - 2-fin pMOS stacks ran at too high a current density.
     - 4-fin stacks, 2.7 % or less.
   * - CTLE tails 6 to 7 % low.
     - The bias diode sat at 0.33 V against 0.17 V on the tails.
     - A replica of the pair in the bias stack puts the diode's drain where
       the tails' drains sit.
   * - Only 0.19 V across the CTLE tails.
     - vcm at 0.45 V.
     - vcm is one pair gate-source drop above 0.25 V, made by a replica and a
       current in a resistor.
   * - The smallest eye fell from 68 to 31 mV when the behavioural CTLE was
       swapped for transistors, although the CTLE peaks 8.7 dB at 8 GHz into
       VGA1 at tt (7.7 dB at ss, bench ``ctle``), inside the planned 8 to
       9 dB.
     - Over-equalisation. 300 fF across 440 ohm put the zero at 1.2 GHz, so
       the boost from 1 to 4 GHz left a second post-cursor of -18 % of the
       main cursor at the bus. The behavioural CTLE peaked 6.0 dB.
     - 110 fF, zero near 3.3 GHz, 5.7 dB at 8 GHz. On scratch chain decks
       without the bank buffers (not kept), PRBS7 scaled to 300 mVppd opened
       from 37 to 84 mV at tt and from 42 to 85 mV at ss. The lane bench's
       chain run with both buffers reads 85 mV at tt and 84 mV at ss
       (``chain_eye_min_mv``). The eye, not the 8 GHz peaking, is the
       criterion.
   * - The neutralising devices on the CTLE outputs were suspected of
       holding its bandwidth down.
     - They are 6.6 of 32 fF a side. Removing them moved the 8 GHz peaking
       by 0.06 dB but dropped the input-short isolation to 37.4 dB at ss.
     - Kept at 80 fins (52.6 dB at ss, 71.4 dB at ff).
   * - Every CML tail copied within 20 to 40 % sigma of its nominal over
       mismatch and the ladder current within 16 to 24 %, so a VGA's output
       common mode spread by 41 to 76 mV sigma (chain operating points
       without slicers on scratch decks, seeds 1 to 20 at tt, ss and ff).
     - Each block's mirror diode had 2 fins, and the reference, its copy
       and every pMOS output were three-device stacks of 2 and 4 fins. At
       25 mV over the root of the fin count and a gm/I near 14, the 2-fin
       diode alone moves its copy by 24 %.
     - The reference diode and its copies are 24-device nMOS stacks, which
       act as one long device (1.2 % at 10 uA). The ladder's 100 uA is sunk
       in rx_bias straight from the reference, the pMOS diode takes 200 uA,
       and each block's diode is sized at its tail density for the current
       it now receives (CTLE 100 uA, VGA 200 uA, balancing loop 80 uA). Bench
       ``offset`` at tt, ss and ff: common mode of the CTLE and VGAs 4.9 to
       10.5 mV sigma, ladder span 0.90 to 1.11 %. Chain-only scratch runs of 60
       seeds: tails 3.8 to 5.6 %, ladder 1.1 to 1.3 %. The ladder current is
       now 100.2 uA at tt against 101.2 uA, so its halves are 1231 ohm and
       Rtop 592 ohm, which keeps the span and thr_mid of the tuned threshold
       gain.
   * - First attempt at the row above: 8-device pMOS stacks on every output
       and the ladder fed through its own mirror of two 16-device stacks.
       It met the budgets (tails 5 to 7 %, ladder 2 %, 60 seeds), but the
       operating points of the offset deck took 34,233 Newton iterations for
       seeds 1 to 3 at tt, ss and ff against 12,574 before, and bench
       ``offset`` took 18.5 CPU minutes at tt against 8.7.
     - Not isolated. Shorter pMOS stacks and .nodeset lines moved the count
       between 13,050 and 24,759 without a pattern, and 8-device nMOS
       stacks made some decks run for over ten minutes. The long pMOS
       copies also read 3.5 to 4.9 % low at ss with R at -15 % at 1 uA a
       fin, and 1 to 2.7 % high at every corner at 0.5 uA a fin.
     - Withdrawn. The design kept (row above) has three-device pMOS stacks
       and no pMOS path to the ladder: 18,290 iterations for seeds 1 to 3
       and 16,288 against 20,065 before for seeds 4 to 6, and bench
       ``offset`` 11.0, 11.9 and 13.4 CPU minutes at tt, ss and ff with one
       more run for the nominal. Every seed now draws other values, so the
       chain output offset is a new sample (worst 6.68, 8.39 and 8.43 mV
       against 5.40, 7.79 and 7.08 mV). On chain-only decks of 100 seeds at
       ss its sigma is 3.49 mV against 3.70 mV before.
   * - The three-device pMOS copies read 1.4 to 5.8 % high over the corners
       and crossings.
     - Their drains sit at the block diodes, about 0.13 V below the pMOS
       diode's, and a short stack's output resistance passes the
       difference.
     - The pMOS diode has 165 fins against 160 in the 200 uA copies, and the
       CTLE copy 81 for 80 because the CTLE's diode sits 60 mV higher. Every
       copy holds within 1.4 % at tt, ss and ff and within 2.7 % at the
       crossings. vcm's copy, 0.2 V below the supply, still reads 6 to 14 %
       low, as before.

1.4 Balancing loop
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Recovery from a large offset was slew-limited and the preset reached
       only 0.57 V against 0.49 V.
     - Three resistor preamplifiers ahead of a gm-C integrator clipped at
       about 1 mV, and the reference node could only source current.
     - A Miller integrator with no gain ahead of it.
   * - The preamplifier pair was in triode at ss.
     - A 192-fin slvt pair at 100 C had 48 mV of gate-source voltage.
     - rvt and lvt pairs.
   * - The slow setting's tail had no bias.
     - Its bias branch had two nMOS sinks and nothing feeding it.
     - A pMOS copy feeds it.
   * - Mirror ratio 1.5 in the slow setting.
     - 31 nA in a 112-fin slvt mirror gave 30 mV of source-gate voltage.
     - rvt stacks, with at least about 1 nA a fin.
   * - A shelf in the loop response in one of the settings.
     - A fixed nulling resistor put the Miller zero near the fast crossover.
     - The nulling resistor is switched, 2k fast and 190k slow.
   * - Up to 5 mV of systematic offset at ss, depending on the setting.
     - A fixed-current output stage sat away from the mirror diode.
     - The output stage and its reference scale with the setting, and the
       reference follows the integrator.
   * - The integrator leaked at 100 C.
     - slvt preset switches.
     - rvt switches.
   * - The loop railed.
     - The transconductor's inputs were swapped.
     - Sign restored, checked in the closed-chain .ac.
   * - Loop DC gain 22.8 dB at ss in the slow setting, code 0.
     - The integrator output sat 0.09 V below vdd and pushed the output stage
       out of saturation.
     - The reference moved down by a replica at 14 times the density, and a
       larger injection pair: 34.6 dB. Still short of the 40 dB budget (three
       attempts: 22.8, 35.9 and 34.1 dB), so it stands in ``signoff/pending``.
   * - The injection tail, which sets the CTLE load's current, copied within
       17 to 25 % sigma over mismatch (scratch chain runs, 20 to 100 seeds).
     - Its 200 uA came from a 4-fin diode stack at 2.5 uA a fin, a gm/I near
       19.
     - The diode stack takes 80 uA in 32 fins at the same density, so every
       other copy of it keeps its current: 5.3 to 6.8 % at tt, ss and ff
       (60 seeds).
   * - Chain output offset 4.83 mV sigma at ss over 20 seeds at code 63
       (bench ``offset``) against the plan's 4.3 mV, with 3.98 and 3.99 mV
       at tt and ff.
     - The same seeds at ss, rerun with the mismatch of one group of devices
       at a time (scratch decks of the bench), read 1.96 mV sigma from the
       input pair, 2.58 mV from the mirror, 1.45 mV from the 4-fin slow load,
       1.43 mV from the 2-fin slow tail and 0.57 mV from the slow bias. The
       rest of the amplifier gives 0.12 mV or less and the chain's own
       offset 0.04 mV. The load and tail reach the input because the mirror's
       output stack holds only 74 mV at 100 C, which leaves the first stage
       a gain of about 6 by the load's reading. The groups add to 3.9 mV in
       quadrature, and the rest comes from seeds in which several groups
       have one sign (seeds 7 and 19). The excess of 0.5 mV over 4.3 mV lies
       within the 16 % spread of a 20-seed sigma (0.7 mV).
     - Attempt 1: a 192-fin pair, the slow tail, load and reference sink in
       rvt at eight times their fins, and a 192-fin rvt diode. Sigma 3.58,
       3.51 and 3.52 mV at ss, tt and ff (worst 8.68, 7.95 and 8.00 mV), but
       the slow copies lost 9 % of their current and the loop's DC gain at
       ss, slow setting, code 0 fell from 34.7 to 33.3 dB (bench
       ``chain_ac``). Withdrawn. Attempt 2: the same with a 168-fin diode,
       34.7 dB and a slow corner 3.7 % higher. Sigma 3.55, 3.51 and 3.52 mV
       (worst 8.70, 7.95 and 8.00 mV). Bench ``balance_settle`` at ss settles
       within 6 % of its earlier times (0.82 us at code 63), and bench
       ``lane`` at tt makes 0 errors in 640 bits with eyes of 74.5, 87.1 and
       74.9 mV. Kept.
   * - A fixed case of 18 device offsets in the CTLE and the VGAs (the
       VGA tail case of bench ``offset``) left -20.4 mV at the chain output
       at code 0 at tt with the integrator at 0 V, and seeds 18, 19 and 20
       of the bench held the integrator at a rail at code 0 while their
       outputs stayed under 15 mV.
     - Each VGA's split tails meet only through the degeneration, so their
       current difference reaches the stage output almost whole at the low
       codes. Referred to the CTLE output, where the loop injects, the
       chain's mismatch asked 102.6 uA sigma of the injection pair's steer
       at code 0 at tt and 81.9 uA at ss, the three stages' tails 96 uA and
       75 uA of it, against a range of 200 uA (sensitivity runs on scratch
       decks of the bench, one device at a time). The case asked about
       430 uA.
     - Attempt 1: the injection pair steering 400 uA at the same gm (40
       fins on a 160-fin tail), with the CTLE's signal tails at 800 uA a
       side so that its loads keep 1 mA. The case still held the integrator
       at a rail at code 0 at tt and ff (-5.0 and -6.0 mV at the output) and
       steered 100 % at ss. Attempt 2: each VGA tail as two stacked 248-fin
       devices over 83 ohm, with the 200 uA pair. The tails' share fell to
       a third (VGA3's from 67.9 to 22.6 uA at tt), with a level ratio of
       0.949 and a span of 15.8 dB at ss, but the case still railed the
       integrator at tt and ff. Attempt 3, kept: both, with each tail a
       single 248-fin device over 110 ohm (about 65 mV), which keeps the
       case's device names, a span of 16.2 dB and a ratio of 0.950 at ss.
       The case steers 81.5, 72.1 and 81.3 % of the pair at code 0 at tt, ss
       and ff, and the seeds 47.9 % at most (bench ``offset``). Tails over
       130 and 150 ohm took the case to 75.7 and 70.5 % at tt and the ratio
       to 0.949 and 0.948 at ss.

1.5 VGA and gain DAC
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Gain steps alternating 2 and 6.5 mV of gate voltage, up to 1.4 dB.
     - A 200 kohm R-2R ladder loaded the bottom node with a code-dependent
       current.
     - A 1 Mohm ladder, step error about 0.13 LSB.
   * - Level ratio 0.979 for one stage at 300 mVppd.
     - The slvt input pair's drain sat at the knee at the low output level.
     - An lvt pair, 0.987.
   * - Steps of 0.78 dB at the bottom of the code and a ratio of 0.81 at code
       16 at ss.
     - The triode device alone set code 0, just below threshold.
     - A fixed resistor in parallel with a smaller triode device: steps of at
       most 0.55 dB, ratio 0.917 at code 16.
   * - Output common mode 6 mV high.
     - The tails run at a lower drain voltage than their diode.
     - 124-fin tails in place of 120.
   * - VGA3 bandwidth 18.7 GHz on the slicer bus against 25 GHz planned.
     - The slicer grew to 64-fin pairs (4 fF an input evaluating).
     - Not met after three attempts on the shared bus (22.7 GHz with 192-fin
       pairs on the earlier slicer, 24.6 GHz with 144 fins, 25.3 GHz with
       270 ohm loads at 1.8 dB less gain). With the two bank buffers as its
       only load VGA3 reaches 43.8 GHz at tt (bench ``vga``).
   * - The gain DAC's top tap from a replica loop holding the triode's
       on-resistance at a fixed fraction of a load-kind resistor (44-fin
       triode devices) still spread the chain's gain at code 63 from -1.1 dB
       at ss_rc_low to 10.1 dB at ff_rc_high (a scratch deck of the chain from
       the bench source to the even buffer output at 125 MHz).
     - The loop takes out the spread of R, but not the stages' gm. At one R,
       ss at 100 C and ff at 0 C differ by 3 to 4 dB in the VGA's top gain,
       and the CTLE and bank buffers, which follow gm and R too, add 2.6 dB.
     - The replica's follower runs at an eighth of the input pair's density,
       so the replica sits higher by a voltage that rises with temperature.
       That takes about 1 dB off the spread. The fraction is set for 8.4 dB
       at ff_rc_high, which leaves 14.8 dB of span at ss_rc_low. The chain's
       gain at code 63 still spreads from -0.8 dB at ss_rc_low to 8.4 dB at
       ff_rc_high, so a 300 mVppd input does not reach the AGC target at
       ss_rc_low. Rdeg at 1000 ohm would lower the bottom by another 2.5 dB
       at every corner, and the balancing loop's gain at code 0 with it, so it
       stays at 800 ohm.
   * - The loop amplifier's output sat 0.105 V below vdd at ss_rc_low (44-fin
       triode devices), its pMOS load left saturation, its gain fell to
       15 V/V, and the replica settled 10 % above its target (-8.4 mV at the
       amplifier input).
     - A load in weak inversion at 100 C needs about 0.13 V.
     - 55-fin triode devices and a 12-fin replica put vtop 155 mV below vdd
       at ss_rc_low (bench ``vga``), with 17.1 dB of loop gain there.
   * - The amplifier's mirror output device held only 70 mV of drain voltage
       at ss_rc_low (slvt mirror on 100 mV of degeneration, taps a quarter of
       the way up), an input-referred systematic offset of 2.9 mV.
     - The input pair's common mode sat low, which left the mirror node
       little room.
     - lvt mirror and taps a third of the way up: 1.5 mV at ss_rc_low and
       0.3 mV or less at every other corner.
   * - Over 20 seeds of mismatch on the gain DAC's own devices, vtop spread by
       25 mV sigma and the VGA's gain at code 63 by 2.2 dB sigma at tt
       (7.0 dB at ff_rc_high).
     - The sinks and the pMOS mirror were undegenerated copies of 4 to 8 fins
       (about 30 % sigma). Their current sets the replica's drop and so moves
       its centre.
     - Attempt 1: copies degenerated by 200, 100 and 30 mV: 14.4 mV. Attempt
       2: every copy and the input pair enlarged, the replica at 12 fins:
       11.3 mV and 1.0 dB sigma at tt, 0.54 dB at ss_rc_low and 1.9 dB at
       ff_rc_high, where the triode devices sit closest to threshold. The
       replica's own 7.2 mV is the largest part left. The spread is stated
       in the datasheet, section 8.1.
   * - A code step with a 20 ns or 1 ns edge stopped the transient of bench
       ``gain_loop`` with a time step too small at ibiasg, with and without
       KLU and with Gear integration.
     - Not isolated.
     - The bench steps the code over 100 ns.

1.6 Slicer, ladder and threshold DAC
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - q fell 48 ps after the clock at tt and 63 ps at ss.
     - In a NAND SR latch q falls two stages after outp through a series nMOS
       fighting a pMOS.
     - Separate pull-up and pull-down drivers with a weak keeper.
   * - Threshold gain about 0.95.
     - Each clock edge kicked the high-impedance DAC outputs by about 38 mV
       of common mode.
     - 150 fF hold capacitors, R halved to 1 Mohm, ladder current doubled to
       100 uA.
   * - The ladder span moved with the codes.
     - A voltage-mode R-2R draws a code-dependent current from thr_hi into
       thr_lo.
     - Mohm DAC resistors and a 100 uA ladder, 1.3 mV of span a DAC left.
   * - Offset estimate 10.5 mV sigma.
     - The latch nMOS have 0.6 to 0.7 input-referred sensitivity.
     - 64-fin pairs and 32-fin lvt latch nMOS, about 7.7 mV estimated.
   * - The slicer stopped toggling at ss after the resize.
     - 4-fin precharge devices could not reset the larger nodes in the low
       phase.
     - 12-fin inner and 6-fin output precharge devices.
   * - DNL of 0.44 code at mid-scale at ss.
     - The nMOS leg switch has only 0.3 V of gate drive from thr_lo.
     - Wider drivers for the two upper bits, 0.25 code.

   * - 69 bit errors in 640 at tt on the first lane with bank buffers, all
       outer levels read as inner ones, with eyes of 34 to 45 mV at the
       slicer inputs.
     - In situ the slicers' threshold was 1.46 times the DAC's: 146 mV at a
       100 mV code on a slow ramp (a scratch deck of one bank: buffer, four
       slicers, clock driver; not kept). Each clock edge pulls the bus common
       mode down by about 40 mV within 5 ps, while the DAC outputs sit on
       150 fF and hardly move. The signal pair then weighs less than the
       threshold pair, by about 20 % for every 20 mV between their common
       modes on the same deck.
     - A 24-fin device from the clock to each of the four inputs lifts them
       back by the charge that the pairs pull, tracking the device corners.
       The in-situ threshold gain is now read by bench ``slicer`` through the
       bank buffer and rx_clk (datasheet section 6).
   * - Three slicers deciding alike kicked the bank's bus by 21.7 mV within
       5 ps of the clock edge (bench ``kickback`` at tt, input at the lower
       threshold, slicers without neutralisers).
     - The inner nodes split during regeneration and couple through each
       input device's gate-drain capacitance.
     - A device of the pair's size from each input to the opposite inner
       node cancels the split. With the compensation above, bench
       ``kickback`` reads 4.0 mV at tt on 450 ohm buffers.

   * - The logic, trained on a model with the slicers' threshold gain of
       1.054 that bench ``slicer`` read at tt, put the top level at 160 mV at
       the slicer input instead of 150 mV (logic bench on a synthetic
       parameters file, the case with +40 mV on the error slicer and every
       training case).
     - The AGC sets the error slicer at its trim + 75 codes, which that
       threshold gain (1.062 in the model's own characterisation) made
       158 mV, and the gain code's dither settled above it.
     - The ladder's span is 6 % shorter (1219 ohm halves, Rtop 586 ohm to
       hold thr_mid at vdd - 0.18 V), so the in-situ threshold gain is 0.999
       at tt (bench ``slicer``) and the top level 151.8 mV. The spread over
       corners is left (``signoff/pending``).

   * - Threshold gain moved by 1.05 % for each millivolt of common mode
       between the signal and threshold pairs, and by the same amount for
       DELVTRAND on both signal-pair devices (scratch deck of one slicer and
       three neighbours on a 300 ohm source, DAC outputs on 1 Mohm and
       150 fF, first decision after the operating point, tt). Over 20 seeds
       of the slicer's own mismatch the threshold gain spread by 3.5 %
       sigma, and 0.91 % a millivolt was read in situ (the slicer deck of
       bench ``slicer`` with the servoed bank buffer, tt).
     - The pairs share one clocked tail node, so the pair with the higher
       common mode, or the lower mean threshold, takes the larger share of
       the tail current.
     - Attempt 1, a clocked tail of 8 fins for each pair: 0.55 % a
       millivolt, and each tail's DELVTRAND moved the gain by 0.28 % a
       millivolt, because the two tails switch on at different points of the
       clock edge. Attempt 2, a current source of 16 fins (gate at 0.5 V)
       over each pair's own clocked switch: 0.02 to 0.07 % a millivolt in
       the scratch deck and 0.00 in situ, but the threshold gain spread by
       6.1 % sigma and the raw offset by 14.5 mV sigma over 20 seeds,
       against 3.5 % and 14.3 mV for the shared tail, and the in-situ
       threshold gain was 1.197. With the sources' drop across an ideal
       resistor (32 fins, 700 ohm, shared switch) 0.13 to 0.47 % a
       millivolt, with 0.34 to 0.87 % a millivolt for each source's
       DELVTRAND. Attempt 3, kept: each pair reaches a 32-fin shared tail
       through its own 1 kohm, 0.46 % a millivolt in the scratch deck and
       1.6 % sigma of threshold gain over the same 20 seeds. In situ it
       reads 0.77 % a millivolt at tt and 0.71 at ss (bench ``slicer``),
       against the plan's 0.15, with clock-to-output at 1 mV of 40.8 ps at
       tt and 52.1 ps at ss. A capacitor across each resistor and a
       200 kohm bias under each pair's source node did not go below
       0.42 % a millivolt. The budget stands unmet.
   * - The common-mode step and DELVTRAND of the same sign moved the
       threshold gain in opposite directions in the first bench ``slicer``
       run.
     - The probe sources were placed with their nodes swapped, so a
       positive step lowered the slicer's inputs.
     - Sources turned round. The two now agree within 0.22 % (ss). Note
       that a positive DELVTRAND lowers an nMOS threshold in this kit, the
       same as raising its gate by as much.
   * - With every device mismatched, bench ``trim`` at tt reads each data
       slicer's threshold gain within 2.4 to 3.4 % sigma of the error
       slicer's (20 seeds) against the plan's 2 %, and the worst threshold
       error at -50 codes is 13.2 mV against 10 mV (row trim_offset).
     - The slicer's own pair mismatch reaches its threshold gain through the
       common-mode sensitivity (design review 26): 4.4 mV sigma between the
       two pairs' mean thresholds at 0.78 % a millivolt is 3.4 %. Of the two
       buffers' common modes, servoed within 2.2 to 2.5 mV sigma of thr_mid,
       about 1.7 % more reaches the odd bank.
     - Three attempts at trim_offset. First, the bank buffer's output
       common mode servoed to thr_mid (section 1.8), which took the worst
       error from 136.9 mV to the figure above. Second, each slicer pair
       under its own 1 kohm (the row above the previous one), kept. Third,
       2 kohm under each pair: bench ``slicer`` at ss read 0.72 % a
       millivolt against 0.77 and a clock-to-output of 65.1 ps at 1 mV
       against the 55 ps budget (52.1 ps with 1 kohm), so it was withdrawn.
       trim_offset stands in ``signoff/pending`` with its best figure. A
       sensitivity of 0.15 % a millivolt needs another slicer input stage,
       which is not made.

1.7 Clocks and demux
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Output-rank hold of 33 ps at tt, about 18 ps projected at ss.
     - ck2 came from the buffered ck4b through a slow TSPC output edge.
     - The 2 GHz flops take the inner buffer nodes, and phases 2 and 3 reach
       the output rank through two inverters.
   * - The odd bank 15 to 20 ps later than the even bank.
     - One more inverter and the logic's 3 fF on the clk2g path.
     - A larger clk2g driver and first 4 GHz buffers, 8 ps left.
   * - ck to ckb phase error 0.65 ps after the slicer grew.
     - The ckb dummy load no longer matched a slicer's clock devices.
     - Dummy resized to 32 and 36 fins.
   * - Comparisons in the clock bench's control script wrote files.
     - In ngspice control lines, > and < redirect.
     - gt and lt.
   * - With every wire load doubled, the lane at ss read 229 errors in 512
       bits with its eyes open by 75 mV (make wire-loads, bench lane at ss,
       wire = 2): clk2g ran at a period of 625 ps, five 8 GHz periods
       instead of four, and bench ``clocks`` at ss with wire = 2 found no
       2 GHz edge to measure.
     - The 2 GHz ring's flops are clocked from o4raw and e4mid, and o4raw
       is driven by a 1-fin TSPC output stage into about ten fins of gate.
       The slow edges there are the likely cause; the waveform inside the
       ring was not traced.
     - The output stages of both TSPC flops have 2 fins. Bench ``clocks`` at
       ss with wire = 2 then reads ck2 at 499.9 ps, divider_ok 1, demux
       setup 149 ps and hold 258 ps.
   * - ck4 is about 46 % duty at the demux first rank, so its falling-edge
       flop has about 10 ps less margin than the rising-edge one.
     - Not traced.
     - None needed: the smaller margin is 45.5 ps at ss (bench slicer)
       against the 10 ps budget, so the row left ``signoff/pending``.

1.8 Bank buffers
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Buffer output common mode 12 mV above the DAC outputs at tt and
       19 mV at ss.
     - The tails sat at 0.17 V against their diode's 0.3 V and copied 7 %
       low.
     - The reference runs through a replica of the pair, so the mirror
       device sits at the tails' drain voltage. Within 2 mV at every corner.
   * - Bandwidth 21 GHz at tt and 19 GHz at ss with the bank in precharge,
       and 6.1 mV of kickback at ff, on 450 ohm loads.
     - The neutralisers and compensation devices raise each slicer's input
       to 3.4 fF in precharge.
     - 300 ohm loads at 0.6 mA a side: 29.8 GHz and 3.4 mV at tt, 34.1 GHz
       and 5.0 mV at ff.
   * - Buffer output common mode spread from 386 to 607 mV over 20 seeds at
       tt (bench ``trim``).
     - The tails were copied 60:1 from a 2-fin diode through 1-fin
       replicas, about 30 % sigma.
     - The output common mode is sensed on two 20 kohm resistors and
       servoed to cmref by an error amplifier that drives the tail gates.
       Attempt 1, a single-stage amplifier (1024-fin pair and mirror) into a
       1-fin diode: 4 mV sigma over 20 seeds at tt, because the amplifier's
       gain of 10 to 30 divided the 1-fin diode's copy error and the 2-fin
       bias copy of its own tail. Attempt 2, a two-stage amplifier with a
       Miller capacitor: loop gain flat above 100 MHz and -33 degrees of
       phase margin at tt. Kept: a 2048-fin rvt pair and 2048-fin rvt
       mirror in stacks of two, a three-device bias stack, and a pMOS
       output stage near the mirror's density into a 4-fin diode that sets
       both tails. Over 20 seeds of every device of the buffer and the
       ladder, with the bank in precharge, the worst output common mode is
       2.48, 2.85 and 2.40 mV from thr_mid at tt, ss and ff (scratch
       operating points). With the bank clocking, the mean moves by +0.8 mV
       at tt and +0.7 mV at ss.
   * - Servo phase margin 16 to 38 degrees with 200 fF on the amplifier
       output.
     - The mirror node, the sense node and the tail gate put poles between
       150 and 900 MHz, and the crossover sat at 120 to 320 MHz.
     - 4 pF on the amplifier output: crossover at 38, 15 and 64 MHz and
       phase margin of 73, 82 and 66 degrees at tt, ss and ff (loop broken
       at the amplifier input with the bank in precharge). From power-up
       the capacitor slews for about 70 ns at tt and 90 ns at ss before the
       output common mode settles, and a 20 mV step of the input common
       mode with the bank clocking recovers in about 20 ns at ss without
       overshoot.

1.9 Flow
--------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The constraint check on the synthesised netlist stopped the flow
       with the word_clk output port unconstrained, with a generated clock
       on the port and with a false path to it.
     - The port carries the divided clock as data from the divider, and
       OpenSTA counts it as an endpoint with no output delay in either case.
     - The port gets an output delay against clk2g, the clock that launches
       it at the divider, so the forwarded word clock must reach it within
       300 ps of the clk2g edge.
   * - Global placement aborted on a failed bounds check in OpenSTA's
       required-time search (RequiredCmp::requiredsSave), called from the
       resizer's timing pass.
     - Timing-driven placement with two corners; the same assertion is
       reported against OpenSTA as "out-of-bounds std::vector<Delay> access
       in RequiredCmp::requiredsSave during timing-driven global placement".
     - GPL_TIMING_DRIVEN = 0. Timing is repaired after placement and after
       the tree as before.
   * - The clock tree step crashed (signal 11 in checkFanoutPreamble) with
       both corners loaded.
     - The step first clones clock inverters next to their loads and
       deletes the original, and word_clk is defined on the inverter after
       the divider register. A scratch run without that cloning built the
       tree, and one with it crashed.
     - The inverter that carries word_clk is marked dont_touch before the
       tree step (flow/pre_cts.tcl).
   * - After the tree, word_clk had 944 ps of setup skew and the worst
       setup slack was -2936 ps at the slow corner, through 313 delay
       buffers in one chain.
     - Synthesis had buffered the divided clock as a data net. The tree
       builder took each buffered branch as a subtree and balanced their
       latencies with delay buffers. Its -delay_buffer_derate option is never
       applied (the command's Tcl tests a misspelt condition), and setting the
       derate directly changed nothing.
     - Attempt 1: the buffers below the word_clk inverter removed before
       the tree. The tree builder then skipped the net, because the output
       port's buffer on it counted as a clock buffer, so ports are buffered
       on the inputs only (BUFFER_PORTS_ARGS = -inputs). It still balanced
       the enables that synthesis had put on the clock net against the
       registers, with 24 delay buffers, and the worst slack was -532 ps
       at the slow corner through them. Attempt 2, kept: the 56 enables also
       move to a copy of the inverter on the divider's output before the
       tree (flow/pre_cts.tcl). One tree of 1194 sinks, 27 ps of setup skew
       and +57 ps on the worst clk2g path before repair (scratch run from
       the placed netlist, slow corner).
   * - Setup slack -1546 ps at the slow corner after the tree, on the PRBS
       checker's error count, with the flow's repair stuck near -1316 ps.
     - The kit's adder map gives ripple chains of its full and half adder
       cells, which ABC can't restructure: the popcount and the count's
       increment took 2.5 ns at the slow corner on the placed netlist.
     - ADDER_MAP_FILE left empty, so ABC maps the adders itself: 1257 ps
       against 2293 ps on the same path of the synthesised netlist, before
       placement and buffering.
   * - With ABC's adders and regular-threshold cells (low-threshold ones
       loaded for the repair's swaps), setup slack -203 ps at the slow
       corner after the tree, on the trim and PRBS counters, and the repair
       still at -75 ps after 50 passes and about five minutes.
     - The 1 GHz paths are too long for regular-threshold cells at the slow
       corner (0.63 V, 100 C).
     - ASAP7_USE_VT = LVT, the low-threshold library throughout.
   * - The flow's own two-corner session ended its hold repair at -67 ps
       after global routing, while each corner alone read +13.2 ps at slow
       and +15.3 ps at fast, and setup -5.77 ps at slow on pair_late[0]
       (scratch STA on the global-routed netlist, bench flow's run).
     - In one session with both corners the word clock carries the slow
       corner's latency up to its divider at the fast corner too, so the
       repair fixes hold misses that no single corner has. It put 15 hold
       buffers (350 ps) on the output of pair_late[0], which feeds its own
       hold loop at 500 ps as well as the word register.
     - Attempt 1: no hold margin (HOLD_SLACK_MARGIN 0 against 10). The
       repair after the tree still found 288 endpoints with hold misses of
       up to 246 ps, all of them the front end's word registers fed by the
       pair registers, and inserted over 350 buffers; the run was stopped.
       Attempt 2: those paths are timed as they work. The pair registers
       change only on the clk2g edge that takes word_clk low, so the SDC
       moves their hold check to the word registers by one clk2g cycle
       (set_multicycle_path -hold 1), and the margin is 10 ps again.
   * - The flow's own metrics report after the clock tree had run for 3.7
       CPU minutes without finishing.
     - Not traced.
     - SKIP_REPORT_METRICS = 1. The bench takes its figures from its own
       timing of each corner.

1.10 Link model settling and characterisation cost
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With every DAC a first-order state in the model, bench ``model`` did
       not train at tt: the logic timed out in TRIM after 10,312 words with
       no level tracked, and the 60 mVppd case stopped in TRIM as well.
     - The threshold DAC's step deck reads 153.0 ns at tt (code 0 to 255,
       slicer reference pair as load), against a blank of 4 words after
       each trim step. On the logic bench with the other records of the
       committed typical characterisation, the logic as it stands trains
       with a DAC of 5 ns or less and times out in TRIM at 10 and 20 ns.
     - Not in the model: the DAC's time constant comes down to 10 ns or
       less at ss and the logic waits out the slowest DAC after each code
       change. The committed typical characterisation carries 153.0 ns
       until it is made again on those circuits.
   * - The gain DAC's step deck, cut down to the chain without the bank
       buffers, slicers, ladder and threshold DACs, stopped at its operating
       point.
     - Their wire-load capacitors stayed on nets that nothing else drove
       (bep, ben, thr_mid and the like), which have no DC path.
     - Those wire loads leave with their blocks. vgain then reads the same
       as in the whole chain at tt, in a tenth of the CPU time.
   * - With the dividers left out of the sampling-instant deck, the odd
       bank's instant moved by +1.09 ps and the even bank's by -0.30 ps at
       tt, against a bisection step of 0.63 ps.
     - The dividers' first flops are clocked by ck and ckb and load their
       edges.
     - Those flops stay, with the devices wholly on their nets and a held
       state, and the rest of the dividers and the demuxes go. Both
       instants then read within 0.003 ps of the whole deck's. The rx
       outputs and clk2g lose their drivers and are held at zero.

The model's threshold DACs and gain DAC each step once a bank sample (two
UI) toward their codes. The step decks read 153.0 ns for the threshold DAC
(490.5 mV differential from code 0 to 255) and 8.42 ns for the gain DAC
(115.7 mV on vgain from code 0 to 63) at tt, schematic, bench ``model``.

The characterisation at tt costs the CPU seconds below, each step's ngspice
runs summed by the lane bench (bench ``model``, schematic, with other runs
sharing the machine). The first run carried the gain DAC deck on the whole
chain over 2 us, and the clock path, slicer and sampling-instant decks with
their demuxes and dividers, and printed no split. The reduced clock path deck
gives the same clock delays to 1 fs and ck's high time to 2 fs, and the
sampling instants within 0.003 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - First run
     - Reduced decks
   * - pulses, staircase
     - not split
     - 21.5, 23.1
   * - clock path (operating points and 0.6 ns)
     - 25.3 (decks rerun alone)
     - 5.9
   * - loop, noise
     - not split
     - 14.5, 6.3
   * - slicer deck
     - 67.3 (deck rerun alone)
     - 48.5
   * - sampling-instant search, six rounds
     - not split
     - 59.0
   * - DAC step decks
     - not split
     - 4.9
   * - total
     - 297.6
     - 183.8

At ss and ff the reduced characterisation took 163.1 and 223.9 CPU seconds,
and the step decks read 201.8 ns and 110.9 ns for the threshold DAC and 8.94
ns and 7.68 ns for the gain DAC (bench ``model``, schematic).

Without the demux's load on q_e1 the slicer's resolution reads t0 36.79 ps
and tau 2.94 ps against 37.22 ps and 2.98 ps with it (fit standard error of
t0 0.23 ps), while its offset (0.223 mV) and threshold gain (0.93095) read the
same to 0.01 %.

The lane bench now runs 16.5 ns of pattern after its warm-up, 33 rx words
and 528 bits. At tt, with a warm-up of 1.7 ns in an 18.3 ns transient, it
compared 528 bits with no error, and its ngspice runs took 11.7 CPU minutes,
205.9 s of them in the characterisation. The first rx word free of the level
before the pattern came 1.05 ns after the pattern's start, so the warm-up is
now 1.2 ns and the transient 17.8 ns. The same waveform read that way gives
528 bits and no error again; the lane was not rerun. That run trained the logic on the model with the threshold
DAC's time constant set to 1 ps in a build that was not kept, because the
logic does not train against 153 ns. The transient took 397.8 s: 339.3 s in
device evaluation and 24.4 s in factoring and solving, over 13,044 time
points with 36 rejected. A perf record over 90 s of it put 60 % in the
BSIM-CMG model, 16 % in libm under it and 22 % in ngspice's own code. The
lane deck holds no behavioural source, and every instance of ``rx_lane``
drives a load that the lane reads, so nothing was left out of it. The bank
match deck beside it lost the dividers, which nothing loads there.

1.11 Training logic and calibration
-----------------------------------

Each failure below was seen in the logic bench (``make logic``, link model of
the committed typical characterisation, fixed seeds) or in a sweep of the
same cases over eight seeds each, built from the same RTL.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the level trackers taking turns each window, PRBS15 timed out in
       LEVELS (level 2 tracked for 2,192 samples without four alternating
       steps).
     - Baseline wander on the fast loop moves a level by a code or two, so
       four alternating decisions in a row rarely come.
     - A level, and a CAL code, dither at their third reversal.
   * - Calibrated thresholds 1 to 2 codes off, the upper means one half
       code high.
     - CAL read the data code in the cycle in which its own last write was
       still on its way to rx_levels.
     - CAL's writes reach the data codes at the edge that makes them, and its
       next step reads them from the next cycle on.
   * - With the first-order DAC states in the model, the PRBS checker
       counted 1 and 5 errors before any were planted (DAC at 153 ns).
     - READY was entered on the word after the last threshold's jump, before
       its DAC had settled.
     - CAL ends only once the blank after that jump has passed.
   * - Thresholds 3.1 to 3.3 mV from the midpoint of their level medians on a
       20 ns DAC, although CAL had set them within 0.5 mV.
     - READY follows the change of each level midpoint from its value at CAL.
       A level left LEVELS at one of its two dither codes, half a code from
       its mean, and READY's tracking then moved the data codes by that
       error.
     - Levels in half codes, left at the mean of their dither; data codes in
       quarter codes, so that CAL's means and READY's following keep their
       fractions.
   * - A positive bias of 0.3 to 0.9 mV on the thresholds in READY over eight
       seeds, none at CAL.
     - A level left at its mean (c + 1/2) stepped by whole codes from there,
       so the stored level stayed half a code above the error slicer's code;
       rounding a half up added an eighth of a code.
     - A level steps from its DAC code, and a half rounds to the even code.
       Over eight seeds each of four cases, the largest threshold error is
       2.44 mV and 99 % are within 2.43 mV.
   * - With BLANK at 8 words, training on a 20 ns threshold DAC and twice
       the characterised gain DAC timed out in 4 of six seeds, and at 16
       words in 1 of six. PRBS15 thresholds reached 3.41 mV from their
       midpoints at 8 words.
     - A one-code step of a 20 ns DAC is still a third of a code out after
       8 words, and a jump much further, so the loops decided on samples
       taken against the old code.
     - BLANK resets to 64 words (6.4 time constants of the plan's 10 ns at
       ss, twice that after a jump). At 32 and 64 words every seed trained
       on the 20 ns DAC, with thresholds within 2.62 and 2.44 mV.
   * - ``make synth`` grew from 8,645 to 11,171 cells with CAL.
     - Weighted sums on every slot, four adders a bank in CAL and seven
       code comparators for the jump blank.
     - CAL weighs slots 0 and 3 only, one adder a bank serves its jumps,
       steps, means and midpoint, CAL writes the data codes without a
       register between, and the jumps are flagged by their sources: 10,299
       cells and 1,282 flops (1,281 before CAL).

1.12 Threshold DAC settling and ladder taps
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Each threshold DAC settled with a time constant of about 150 ns at
       tt and 200 ns at ss, while the logic blanks 4 words after a code
       change (design review 32).
     - 1 Mohm of R-2R on the 150 fF hold capacitors.
     - R cut to 40 kohm with the 150 fF kept for the kickback ripple. The
       estimate for 50 kohm was 12 ns at ss, because rfactor and cfactor
       together raise the product by 1.32 and the slicer's threshold pair
       adds to the load. Bench ``dac`` reads 6.25 ns at tt, 8.22 ns at ss
       and 4.56 ns at ff for a full-scale step and for a one-code step
       across the MSB alike, and a differential ripple of 0.031, 0.041 and
       0.048 mV at the sampling instant.
   * - At 40 kohm each DAC draws 0 to 12 uA from thr_hi into thr_lo with
       its code. On the 100 uA ladder that moves the span by up to 5 % for
       each DAC (design review 37).
     - The span is the ladder current less every DAC's current, times the
       middle resistors.
     - Attempt 1, estimated and not simulated: the ladder at twenty times
       its current still moves the span by 0.5 % for a full sweep of one
       DAC, 1.3 mV at a full-scale threshold, and 0.5 mV would need about
       5 mA. Attempt 2, kept: thr_lo is a node of its own, sunk by 800 ohm,
       with a pMOS shunt from thr_hi that an error amplifier drives to hold
       thr_lo at the ladder's own low end. R0's current then passes Rtop
       whatever the codes, so thr_hi holds too. On a scratch deck of the
       ladder with 0 to 100 uA drawn between the taps (tt, ss, ff), a
       64-fin shunt and four-device amplifier stacks moved the span by 10,
       28 and 7 ohm times the load, with 2.8 to 4.3 mV of systematic offset;
       a 192-fin shunt by 2.3, 4.5 and 1.7 ohm with 0.7 to 0.8 mV; the
       192-fin shunt with eight-device stacks by 1.5, 6.3 and 1.1 ohm with
       under 0.1 mV at tt (kept). Bench ``dac`` reads cross moves of 0.019,
       0.040 and 0.016 mV and code steps within 0.28, 0.36 and 0.25 LSB of
       one LSB at tt, ss and ff. The ladder, tap and DACs draw 0.43 mW at
       tt (0.07 mW before), and with the bias, gain DAC and balancing loop
       0.79 mW against the plan's 1.7 mW (scratch operating point of those
       blocks at gain code 40).
   * - A 12 uA step between the taps moved the span by 5 mV for about 3 ns
       (scratch deck, ss), and by 3 mV for 6 ns with 10 pF on the taps and
       1 pF on the shunt's gate.
     - The amplifier's output was the dominant pole, so the loop took
       nanoseconds to answer a step that the 1 pF tap capacitors could not
       hold.
     - 10 pF on each tap as the dominant pole and 0.1 pF on the shunt's
       gate: 1.1 to 1.7 mV peak at the three corners, and within 0.3 mV
       after 6 ns.
   * - The first ripple run of bench ``dac`` read 0.013 mV, and the slicer
       under test never toggled.
     - The code source's DC value was changed for the ripple run, but a
       transient follows the source's pulse, which still held code 128, so
       the input sat 96 mV above the threshold.
     - The pulse's codes are set for that run too, and the bench now fails
       unless the slicer's decisions alternate at every sampling instant.
   * - The settling run of bench ``dac`` at ss stopped with "timestep too
       small" at 18.15 ns, on the ladder's sink node.
     - The bench's ideal sink leaves that node with 1 ohm to lo_ref and
       1 fF, the stiff node that bench ``trim`` met on iref and ib_thr.
     - A 1e12 ohm shunt on every node, as in bench ``trim``. The run then
       reaches 40 ns at every corner.
   * - Bench ``dac`` took 475 CPU seconds at tt and 642 at ff, against
       about one CPU minute planned.
     - Every point of a DC sweep of the code needs gmin stepping at 40 kohm,
       0.3 to 0.8 CPU seconds a point with seven DACs. A single leg toggled
       by a behavioural source converges, two of the LSB legs switched
       together do not, and the same sweep of the DAC at 1 Mohm converges
       at most points. The cause was not found.
     - The sweep with the other six DACs at code 0 was dropped (it read
       within 0.002 LSB of the one at code 85 at tt and ss), and the cross
       sweep steps 5 codes. The bench then took 206 CPU seconds at tt, 246
       at ss and 333 at ff (``signoff sim``), still well above the plan.
   * - The regulated tap adds its amplifier's offset to the span and to
       the DAC outputs' common mode against thr_mid.
     - thr_hi is set by Rtop, and the amplifier holds thr_lo, so its input
       offset lands on thr_lo alone.
     - Eight-device stacks of 32-fin input and 16-fin load devices. On a
       scratch deck of 20 ladders with DELVTRAND on every device (25 mV over
       the root of the fins), the offset is 3.3 mV sigma at tt (6.3 mV
       worst) and 3.2 mV at ss, so the span moves by 1.35 % sigma (2.6 %
       worst) and the common mode by half the offset. Bench ``trim`` reads
       each seed's span on the new tap (section 1.14).

1.13 Logic size and flow time
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The flow took about 88 CPU minutes in the CI run (59.7 minutes on
       two threads) against its allowance of 35.
     - Mostly the CI run's conditions (two threads beside the trim
       benches). On this machine the unchanged logic took 38.8 CPU minutes
       (16.5 minutes on three threads), 29.2 of them in detailed routing.
       Part of the front end, the eye scan and the PRBS generator also held
       state that other registers of the same block already hold: the
       decoded word and illegal flags beside the slicer bits they come from
       (32 flops), the eye scan's readings of each code before its results
       were written (8), and the generator's LFSR state, which is the last
       15 stream bits of its own word register (15). first_cycle had a load
       enable that the pair registers make needless.
     - The word and illegal flags are decoded after the word registers,
       the scan writes its results on each sample, the generator reads its
       state from its word register, and first_cycle loads on every clk2g
       edge. The flow runs on as many threads as the machine has. It then
       took 38.8 CPU minutes (15.5 minutes on three threads) with 9,041
       cells against 9,121, so the change left the cost where it was and
       the allowance is still missed.
   * - In the first flow after the front end change (stopped in detailed
       routing), the repair after the tree stayed at -68.6 ps and the one
       after global routing at -22.1 ps, both on the PRBS checker's error
       count.
     - The path runs from the LFSR state through the 32-bit lookahead, the
       package's chained popcount32, a 25-bit add and the saturation, about
       1 ns at the slow corner. ABC's mapping of it moves by tens of
       picoseconds with changes elsewhere: +33.8 ps on the unchanged logic,
       +5.9 ps after the front end change and -51 ps with a tree popcount
       alone (timing of the synthesised netlist at the slow corner with
       ideal clocks).
     - Attempt 1: the prediction registered (32 flops for the 15 of the
       state), a tree popcount and the count's upper bits incremented,
       +62.7 ps before placement and every flow row met. A comparison with
       the old checker on random words then showed that it stayed locked
       across a change of pattern, where the old one loses lock. Attempt 2,
       kept: each word's error count waits one word in a 6-bit register and
       is added on the next, while the errors output reads the sum at once,
       so the popcount and the add each have a word clock. +175 ps on that
       register and +299 ps on the count before placement, and no
       difference from the old checker in 200,000 random words with
       clears, pattern changes and enable changes, under Icarus and
       Verilator.
   * - The cell count after the flow's synthesis moved between 8,805 and
       9,241 with changes that kept the flop count.
     - ABC maps every path for the 500 ps clk2g period
       (ABC_CLOCK_PERIOD_IN_PS), so the buffering and gate choices shift
       with any change to a long path.
     - None. A cell count is compared only between runs of the flow, and
       a change of under about 3 % is not read as a gain.
   * - With the calibration logic and the earlier front end, the flow
       stopped in synthesis with no single inverter after the word clock
       divider.
     - ABC had put a buffer between the divider and its inverter, and the
       SDC looked for the inverter on the divider's own net.
     - The SDC searches through buffers one rank at a time and takes the
       first rank that holds inverters. It finds the same inverter as
       before on the netlists of the flow runs above.
   * - The planted SDC fault applied only with fuzz, and ``git apply``
       refused it.
     - The pair registers' multicycle block was added to the SDC after
       the patch was made, so its trailing context no longer matched.
     - The context is taken from the present SDC.

1.14 Trim bench
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bench ``trim`` took 79.9 CPU minutes at tt in CI against 40 for all
       three corners, and it read thresholds mapped from the error slicer's
       levels, not the calibrated ones. One seed's transient of 85 clock
       periods (10.7 ns) took 92.5 CPU seconds run alone at tt.
     - Every trip was searched on the bank input one slicer at a time, at
       three settings. The fixture rebuilt each slicer's result in every
       code-bit source and the tap span from 56 code bits, and the deck
       carried the bias copies and clock dividers that nothing loads.
     - The plan now searches codes side by side (``tools/trim.hpp``): all
       slicers at zero input, then at each held level every slicer that
       uses it, and one shared sweep reads every trip at its trim code.
       Only the trip at each calibrated code is searched on the input, in
       50 periods a seed. Each slicer's code is one node that its code bits
       follow, the span is a sum of per-slicer ladder currents, and the
       bias copies and dividers are pruned from the deck by what the loaded
       ports need. The same seed's transient then took 38.8 CPU seconds for
       6.3 ns (tt, run alone). Presetting the DAC outputs alone, without the
       98 presets of the ladders' inner nodes, took a further 14 % off (ff,
       44.3 against 38.0 CPU seconds) and moved no DAC output by more than
       0.1 mV at any edge, and the span's load is measured on each seed
       (4.98e-3 a unit on seed 8 at tt against 4.88e-3 from the 1 Mohm
       ladder), so the bench reads no node inside the DAC.
   * - The DAC preset check read 1.58 mV between the preset output and its
       settled value (seed 1, o2 at code 207, tt).
     - The check sampled 59.5 ps after the odd bank's edge, in its slicers'
       kick, and its last point followed an even edge after the plan.
     - Each bank is sampled 3 ps before its own next edge, and the last
       check falls on the last period but one.
   * - At tt, 4 of the 20 seeds' outer level codes lay at an end of their
       16-code windows.
     - The code at +-150 mV lay up to 7 codes off three times the code at
       +-50 mV, because the slicer's code against its input is curved.
     - The outer windows cover 32 codes around that estimate. Every level
       code of the next tt run lay inside its window.
   * - Read at the bench source, seed 1's outer calibrated trips lay 2.3 to
       4.3 mV inside the midpoint of their levels (tt).
     - The bank buffer compresses (-188 mV at the slicer for 200 mV at its
       gain of 1.086), so the midpoint of two levels at the source is not
       the midpoint at the slicer input, where CAL puts the threshold.
     - Attempt 1: the buffer output was sampled before each edge. The
       source alternates between the two banks' inputs, and the sampled
       trips then overlapped by up to 1.9 mV. Attempt 2: each seed's DC
       curve of both buffers (17 points over +-200 mV at the slicer) maps
       the held levels and the trips to the slicer input. Seed 1's outer
       trips then lie within 1.2 to 3.8 mV of their midpoints.
   * - Three zero-input trips of 140 lay outside the sweep of +0.25 to
       -2.25 mV, and one calibrated trip lay 6.75 mV from its midpoint
       against a search of 7.5 mV each side (tt).
     - Slicers whose trim code missed the even toggle trip just above zero,
       and a threshold gain of 1.1 puts the trip 2.2 mV below it.
     - The sweep runs from +0.75 to -3 mV in 0.75 mV steps, and the trip
       search steps 8, 4, 2 and 1 mV, 15 mV each side, to +-0.5 mV.
   * - With the rerun at a 4 ps largest step taken out, 5 of 20 seeds at ff
       stopped at 5.12 ps with "timestep too small" on node iref (seeds 6,
       8, 9, 11 and 15), as the earlier bench's retried runs had.
     - iref itself does not move. The operating point leaves the slicers of
       the bank that evaluates at t = 0 at their balanced point, every
       latch regenerates in the first picoseconds, and with a print step
       of 1 ps the first time step grew to a point where no step converged.
       Gear integration, and leaving out the initial conditions of the bias
       and ladder, stopped at the same time.
     - The transient's first step is set by a print step of 0.1 ps. All five
       seeds then passed their first 300 ps, and the bench has no rerun.
   * - With that first step, the corner's timing run at ff stopped at 37.5
       ps with the same message on node iref.
     - Without mismatch, at zero input and code 128, every slicer of that
       run resolves an exactly balanced input, and its state at t = 0 starts
       every seed's latches.
     - The timing run's input is 10 mV. Its deck then passed at ff.
   * - Seed 2 stopped the bench at ff: its first operating point at code
       128, from scratch, failed gmin and source stepping.
     - As for seed 9 at other codes.
     - The seed's operating point starts from the corner's state (.nodeset
       on the nets of bias, ladder, DACs and buffers). Seed 2 then passed.
   * - Bench ``trim`` took 14.6, 12.4 and 13.6 CPU minutes at tt, ss and ff
       (20 seeds each, run one corner at a time beside other work), 40.6 for
       the three corners against an allowance of 40.
     - A seed takes 50 clock periods against the planned 40: every
       calibrated trip needs an input search of its own (five periods for
       each data slicer, three in a bank), and the zero-input sweep and the
       toggle check take eight more.
     - Not reached. The plan went from 85 periods to 50, the deck lost the
       bias copies, the clock dividers and the ladders' inner presets, and
       the searches share every period they can. A 10 ps largest step
       ended the transient of an ff seed after 62 points, so the step
       stays at 5 ps.
   * - Seed 9 stopped the bench at tt twice: its operating point with every
       DAC at code 0, taken after the buffer curve to measure the span's
       load, and then the DAC check's operating points at the checked codes,
       each failed gmin and source stepping (singular matrix at
       xdac_e0.lp7). A DC sweep that lowered every DAC's top bit to code 0
       instead then failed on seed 8.
     - From scratch or by continuation, the DAC cells' operating point at
       codes away from 128 does not always converge on these seeds'
       mismatch; the first operating point at code 128 always did.
     - The span's load comes from the currents that the DACs draw from
       thr_hi and that the ladder sinks at code 128, through 0 V sources
       beside the ladder (0.0050 a unit on seed 8 at tt), and the DAC
       check's operating points start from the seed's own at code 128
       (.nodeset). Seeds 8 and 9 then pass at tt.
   * - At ss every seed stopped the bench: its buffer curve held 16 points,
       not 17.
     - The DC sweep's last point fell a rounding error beyond its stop.
     - The sweep stops half a step past its last point, and the curve must
       reach the level range.
   * - With the 40 kohm DACs on the regulated tap, bench ``trim`` at tt
       read worst_mv 7.78 mV but placed 157 level codes at a window edge,
       and its DAC check found the presets 38.2 mV from the settled DAC
       outputs.
     - The fixture's presets narrowed the span with the current that the
       DACs draw, a model of the 1 Mohm DACs hung from the bare ladder. With
       the regulated low tap that current no longer passes the ladder, but
       the bench still read a load of 0.16 from it.
     - Each preset is linear in the code on the seed's own span at code
       128, and the span model and its tests are gone. Bench ``trim`` at
       tt then read worst_mv 4.88 mV, no level code at a window edge and
       the presets within 0.70 mV of the settled DACs.
   * - In a CI run on the new tap, seed 1 at ff stopped bench ``trim``
       with "timestep too small" at 1.835 ns on node ib_thr, after
       "singular matrix" warnings on thr_lo. The other 59 seeds of the
       three corners ran.
     - Not found. ib_thr is the ladder's sink net, tied to the ladder's low
       end by its 1 ohm route, with the lane's 1 fF of wire. The stopped
       deck, run again alone, reached its end with 2 fF on that net, with
       the route resistor taken out, and at a 4 ps largest step, and
       stopped again with Gear integration. A first mend put a second 1 fF
       on the net from the bench, which duplicated the deck's own wire
       load and stopped every trim run of the next CI run.
     - A transient that stops on its time step runs once more at a 4 ps
       largest step, and the bench prints retried_runs. This is a retry,
       not a mend, and stands in the pending list.
   * - In the CI run of the VGA tail change, bench ``trim`` at ss failed
       seed 11: slicer o2 held code 207.97 at period 30 where the bench's
       readings of its decisions called for 205. The trim decks hold no
       block of the chain, but the bus common mode that sets up each
       corner moved by tens of microvolts.
     - At period 24 the slicer resolved late from an input at its trip:
       q crossed mid-swing at 75.5 ps after the edge. The bench read q at
       75 ps (0) while the fixture's hold, which follows q from 66 to
       78 ps, took 1.
     - The bench reads each decision at 78 ps, where the holds close. Bench
       ``trim`` at ss then reads 20 runs, worst 6.54 mV.
   * - In the same run, seed 1's DAC preset check at tt failed its first
       operating point ("timestep too small" in the transient operating
       point), so the bench reported no figure at tt.
     - The check's operating points start from the seed's own nodesets,
       without the 1e12 ohm node shunt that the transient deck carries.
     - The check carries the same shunt. The failed deck, run again with
       it, found its three operating points.

1.15 Threshold DAC against the blank
------------------------------------

Bench ``dac_blank`` (``make dac-blank``, outside CI) checks that the
logic's blank covers a threshold DAC on transistors. DAC e0 sits on the
ladder with the other six DACs at code 128, and its slicer is clocked at
8 GHz throughout. The DAC starts at its operating point at code 128, steps
to code 178 at 1 ns and back to 128 at 68 ns, with no preset of its nodes.
The slicer's trip at each code is first found on slow input ramps, each run
from the operating point at that code. At 64 ns after each step the slicer
input is held 1 mV from the trip at the new code, on the side of the old
code, and the next 16 decisions are read. The DAC output is read at the
first of those sampling instants, and again 2.5 ns later, against its
operating point at the new code. CAL's move of a data slicer between its
threshold and a level is a jump, after which the logic blanks 128 words, so
the deck reads at half the logic's wait.

The results of ``signoff sim`` at each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Figure
     - tt
     - ss
   * - Trip at code 128 (mV at the slicer input)
     - 0.016
     - 0.179
   * - Trip at code 178 (mV at the slicer input)
     - 88.228
     - 86.498
   * - Up step, DAC short of its final value after 64 ns (LSB)
     - 0.450
     - 0.343
   * - Up step, the same 2.5 ns later (LSB)
     - 0.449
     - 0.336
   * - Down step, DAC short of its final value after 64 ns (LSB)
     - 0.013
     - 0.030
   * - Down step, the same 2.5 ns later (LSB)
     - 0.012
     - 0.025
   * - Wrong decisions after the up step, of 16
     - 8
     - 8
   * - Wrong decisions after the down step, of 16
     - 0
     - 0
   * - CPU time (s)
     - 745
     - 722

The failures met on the way are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - 8 of the 16 decisions after the up step were wrong at tt and at ss,
       where none may be.
     - The DAC output after the up step lay 0.45 LSB (tt) and 0.34 LSB
       (ss) below its operating point at code 178 and held there 2.5 ns
       later, so the DAC had settled, to a value that the clocked slicer
       likely pulls away from its static one. The down step to code 128
       ended within 0.03 LSB. Each trip search runs only 4 to 8 ns from the
       operating point, so it sees part of that offset. An earlier tt run
       with a fine ramp of 48 edges found the trip at code 178 at
       88.045 mV, not 88.228 mV, and read no wrong decision.
     - Not fixed. The DAC and the logic are unchanged. A trip search after
       a clocked hold of about 50 ns at each code would place the input
       against the clocked trip, and was not run.
   * - The deck took 745 CPU seconds at tt and 722 at ss, against a few
       CPU minutes planned.
     - The clock runs through both blanks, 135 ns at a largest step of
       2 ps.
     - Not reached. With the clock running only in the last 8 ns of each
       blank and a 10 ps largest step, the first trip search stopped with
       "timestep too small" on ib_thr at 0.74 ns, and at 0.09 ns with Gear
       steps. The deck keeps the running clock and the 2 ps step.
   * - The first trip search stopped on a decision read as missing.
     - A failed measure keeps its old value, so each read starts from a
       value it cannot take. That value was tested below 0 V, and the
       latch's low output sits 5 to 7 mV below ground.
     - A missing read is now a value below -0.5 V.
   * - The fine trip search ran before the coarse one and found no trip.
     - In ngspice a word in an ``if`` condition is a vector name, so the
       test of the pass's name was false.
     - The loops run over numbers, the edges of each ramp and the sign of
       each step.

2. Swapping behavioural blocks for transistors
==============================================

The lane was first closed with behavioural stand-ins for every block
(``tests/behavioural/blocks.sp``), then each block was swapped for its
transistors and the lane bench rerun at tt (``make lane-behavioural
SWAP="..."``). Each run below is the lane bench's 20 ns of PRBS7, 640 bits,
with the codes and phase from its own characterisation.

The table gives each run's blocks in transistors (cumulative), its bit errors
in 640, the smallest eye height at the slicer bus and the energy. Runs 0 to 9
are ``make lane-behavioural`` runs, run 10 is ``make lane`` at tt. All are
schematic figures from the lane bench as it stands.

.. list-table::
   :header-rows: 1

   * - Run
     - Added in transistors
     - Bit errors
     - Smallest eye (mV)
     - Energy (pJ/bit)
   * - 0
     - none
     - 0
     - 67.8
     - 0.078
   * - 1
     - rx_term
     - 0
     - 67.8
     - 0.078
   * - 2
     - rx_bias
     - 0
     - 67.8
     - 0.079
   * - 3
     - rx_thr_ladder
     - 0
     - 67.8
     - 0.081
   * - 4
     - rx_thr_dac
     - 0
     - 67.8
     - 0.081
   * - 5
     - rx_slicer
     - 0
     - 64.5
     - 0.109
   * - 6
     - rx_vga, rx_gain_dac
     - 0
     - 69.0
     - 0.137
   * - 7
     - rx_ctle
     - 0
     - 30.6
     - 0.155
   * - 8
     - rx_balance
     - 2
     - 30.2
     - 0.157
   * - 9
     - rx_clk
     - 0
     - 32.2
     - 0.165
   * - 10
     - rx_demux (whole lane in transistors)
     - 4
     - 32.2
     - 0.168

The energy of the behavioural runs counts only the blocks already in
transistors and the stand-ins' resistors. The eye falls with the real CTLE
(run 7) because the first-cut circuit over-equalised the trace (section
1.3). From run 8 on the decisions are marginal and the error count moves
between runs (2, 0 and 4).

3. Repair of the first lane
===========================

The first lane made 4 bit errors in 640 at tt, 1 at ss and 0 at ff on its
shared slicer bus. It was repaired in the runs below, each the lane bench's
20 ns of PRBS7 (640 bits) with the codes and phase from its own
characterisation, all schematic figures.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Corner
     - Bit errors
     - Eye heights (mV)
   * - 11
     - Bank buffers on 450 ohm loads, 32-fin slicer pairs, dummy slicer,
       first CTLE, 100 Mohm node shunt
     - tt
     - 69
     - 33.9 / 44.7 / 41.5
   * - 12
     - CTLE zero at 3.3 GHz, slicer neutralisers and common-mode
       compensation, buffers on 300 ohm with replica bias, no node shunt
     - tt, ss, ff
     - 0, 0, 0
     - 84.2 / 98.1 / 84.9 at tt
   * - 13
     - Sampling edge and phase distance on the middle of the phases where all
       three eyes are open, not on the phase of the largest smallest opening
     - tt, ss, ff
     - 0, 0, 0
     - 81.3 / 93.8 / 81.9 at ss

Run 11 read every outer level as an inner one at wide-open bus eyes, which
led to the in-situ threshold gain of section 1.6. Run 12 put the sampling
edge 0.13 UI from the eye centre at ff, where the opening against phase is
flat from 21 to 39 ps and its largest point fell at one end of that top.
Run 13 is the lane in ``README.md``.

The behavioural stand-ins of ``tests/behavioural`` carry the new ports of
``rx_bias`` and ``rx_thr_ladder`` and a stand-in for ``rx_slicer_buf``. The
swap runs of section 2 were not repeated with the bank buffers.

4. Training on the model
========================

The lane's codes and sampling phase now come from the logic trained on the
link model at each corner, in place of the lane bench's own choice from the
chain's eye. The runs below, each at one corner after the ladder change of
section 1.6, gave the lane's figures in ``README.md``.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Words to train (model)
     - Gain code (model)
     - Bit errors (schematic)
     - Middle eye, model / schematic (mV)
   * - model, lane
     - tt
     - 11,267
     - 30
     - 0 in 640
     - 84.5 / 84.3
   * - model, lane
     - ss
     - 9,869
     - 48
     - 0 in 640
     - 81.3 / 82.1
   * - model, lane
     - ff
     - 11,553
     - 29
     - 0 in 640
     - 99.3 / 99.2

The model's pulses come from .ac with the slicers in precharge, so they carry
neither the slicers' kickback nor the buffers' load while evaluating. The
agreement within 1 % at the sampling instants says that both are small there,
as bench ``kickback`` found. The chain's noise with both buffers (2.38 mV rms
at tt from .noise, 1 MHz to 100 GHz) is above the plan's 1.5 mV for chain,
buffer and slicer together. The model's margin at 1e-12 is still 23.8 mV at
tt with it, and the budget stands in ``signoff/pending``.

With the gain DAC's top tap from its replica loop (section 1.5), bench
``model`` trains at tt, ss and ff in 10,081, 9,942 and 9,732 words, at gain
codes 42, 47 and 47, and a 60 mVppd input times out at each. The chain's gain
at code 63 reads 5.74, 3.93 and 5.75 dB. The PRBS15 wander at ff reads
3.07 mVpp against the plan's 3 mVpp (2.99 mVpp before), and stood in
``signoff/pending``. The lane was not rerun with the new gain DAC. After the
bias, bank-buffer and slicer changes of section 5 the CI run of the datasheet,
section 12, reads 1.63, 1.20 and 2.51 mVpp at tt, ss and ff (bench model), so
the row left the pending list.

5. Mismatch and planted faults
==============================

The entries below were met while the mismatch benches and the planted faults
were built.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A small test deck drew the same mismatch for every seed that was set
       after the corner header's lines.
     - The corner header carries its own ``.option seed``, and ngspice keeps
       the first seed that it reads.
     - The mismatch decks give their seed ahead of the header, and the
       offset bench fails when two seeds give the same figures.
   * - The bank buffers' outputs read 18.9 mV at tt in the worst of 20 seeds
       (sigma 7.2 mV), against 5.4 mV at VGA3's output.
     - The buffers sit after the point that the balancing loop holds, and
       their split tails carry most of their offset (datasheet, section
       7.1).
     - None in the circuit. The plan counts the buffer's offset in the raw
       slicer offset, which the threshold DACs trim, and the offset bench
       prints it apart from the chain output.
   * - A first planted fault for the offset bench, the balancing amplifier's
       sense resistors crossed, made one seed's operating point fail to
       converge, so the bench stopped with an error.
     - Crossed sense inputs make the loop regenerate to a rail, and the
       operating point of a latched loop is not always found. A bench that
       stops catches nothing.
     - The planted fault is a half-size output branch of the amplifier's
       mirror instead, which the bench reads as a 24 mV chain output offset
       at tt.
   * - VGA span 10.6 dB and level-spacing ratio 0.896 at ss with R and C
       at -15 % (``make crossed-corners``).
     - The stage loads follow R, while the top gain of each stage is set by
       its triode device's on-resistance, which does not, and vgain is
       already at the rail.
     - Attempt 1: triode device 44 fins, gain DAC replica 40 fins. Span 15.2
       dB and ratio 0.934 at the crossing, span 21.9, 18.9 and 23.1 dB at
       tt, ss and ff, ratio 0.957 at ss, but the logic no longer trained on
       the model at ff (time-out in LEVELS after 24,348 words, with 13.3 dB of
       chain gain at code 63 against 7.0 dB before). Withdrawn. Attempt 2:
       the gain DAC's top tap from a replica loop (section 1.5), with 55-fin
       triode devices. Span 14.8 dB and ratio 0.926 at the crossing, the
       loop's output 155 mV below vdd there (bench ``vga``, ``levels``).
   * - The logic timed out in LEVELS after 24,348 words on the model at ff
       with 13.3 dB of chain gain at code 63 (attempt 1 above, bench
       ``model``).
     - Not in the logic. The model's static compression, a cubic fitted at
       the 0 dB code, turns over past 1/sqrt(3k) (268 mV at ff) and folded
       the +3 level below the +1 level from code 40 up. The AGC then settled
       on the +1 level at code 46, and the levels came out of order, so the
       trackers could not dither.
     - The model holds the cubic's peak beyond its turning point, as a
       limiting chain does. On the same characterisation, given to the logic
       bench as its high-gain file, the logic then trains in 12,761 words at
       code 16. Case i of the logic bench trains on
       ``tests/cases/model/high_gain.params`` (13.9 dB at code 63) and checks
       the levels' order, the top level and the thresholds. It fails on the
       old model with the levels out of order.
   * - Case b of the logic bench (+40 mV on the error slicer) failed on the
       characterisation of the final netlists: top level 140.0 mV against
       150 +- 5 mV (``tests/cases/model/tt.params`` from bench model at tt,
       threshold gain 0.931).
     - The case compared with a fixed 150 mV, while the AGC holds the top
       level at 75 of the error slicer's codes, 150 mV times the threshold
       gain; the earlier characterisation had a gain near 1.
     - The case takes its target from the characterised threshold gain, as
       case i already did: 139.6 mV, and 140.0 mV passes. On the earlier
       characterisation the target is unchanged and every case passes.
   * - The trim bench reads threshold errors of 131 to 157 mV at +-50 codes
       after trim, against 10 mV, and at tt and ff a slicer of seed 12
       never trips within 280 mV at -50 codes.
     - The slicers' threshold gain spreads from 0.4 to 2.5 with mismatch and
       follows the bank buffer's output common mode (386 to 607 mV at tt),
       which the buffer's 2-fin bias and 1-fin replica devices set. The DAC
       outputs stay at the ladder's common mode, so the two pairs of each
       four-input slicer see different overdrives.
     - None yet. The buffer's bias reference and replicas need enough fins
       to hold its output common mode to a few millivolts, or the DACs'
       common mode must follow the buffers'. The trim rows stand in
       ``signoff/pending``.
   * - The trim bench took about 55 CPU minutes a corner in some 760 short
       runs, a third of a whole CI run.
     - Each step of the code search and of each trip search was a run of
       its own with its own operating point.
     - The bench was rebuilt as one transient a seed (tools/trim_bench.cpp):
       a successive approximation of every slicer's code at once through its
       own DAC, then trip searches on the shared source, the two banks
       interleaved, 85 clock periods in all.
   * - The rebuilt bench's deck, with the seven DACs on transistors, runs at
       15.3 CPU seconds a simulated nanosecond at tt with a 5 ps largest
       step (22 s with 2 ps), so a corner costs about 55 CPU minutes against
       the allowance of 10.
     - ``.option klu`` gives nothing on this deck (65 against 63 CPU seconds
       for 2 ns), and device evaluation takes 87 % of the time. The DACs'
       336 devices are half of it: the same deck without them runs at 7.0 s
       a nanosecond.
     - Not met. The fixture's windows were made smooth functions of time,
       which took the run from 24 to 15.3 s a nanosecond, and the largest
       step was set to 5 ps (absolute threshold gains read 1.2 % lower than
       with 2 ps, and every difference between slicers agrees within 0.01
       mV). Fewer tests or DACs held at their settled outputs in the
       transient would cut it further, and neither was done.
   * - The DAC outputs preset from the live ladder taps came out 2.1 mV
       wrong at +50 codes (tt, one DAC stepped from 128 to 178).
     - A code step kicks the ladder span down by 27 mV for about 200 ps, as
       the leg drivers switch, so the taps are not settled while the preset
       runs.
     - Every DAC node (both outputs and the 14 ladder nodes) is preset to
       the ideal R-2R solution on the span of the DACs' own operating point
       at code 128, scaled for the ladder current of every DAC at its
       present code, and referred to refp and refn at that operating point.
   * - After a step to -50 codes the even bank's DAC outputs were preset
       0.9 mV from their settled value (tt, reference run, checked against
       the DACs' operating point).
     - Each DAC's ladder current narrows the common span, by 0.3 % for each
       DAC between codes 128 and 178, and the odd bank steps its codes half
       a period after the even bank was preset.
     - Each bank is preset again after the other bank's step. The largest
       difference from the DACs' own operating points is then printed as
       dac_preset_error_uv.
   * - The first transient of the rebuilt bench stopped with "timestep too
       small" at the first code step, and a later one at 8.47 ns.
     - The code held by a node of its own, a floor() of the decision holds,
       jumps during the search, and Newton never converges on a node that
       jumps. Later, pow() of a base that rounding had made -1e-16 gave NaN
       at the zero of a window.
     - The code stays inside each bit's expression, and the windows became
       tanh edges with no power of a cosine.
   * - The code read back at the DAC inputs was 160.375 where the search
       called for 160 (tt, reference run), and the sum of the bits made the
       result one code high.
     - Each decision hold settled to 0.6 % within its window, and the
       residues of seven bits add up.
     - Each hold is rounded on its own in the result, and its time constant
       was cut to 2 ps within a 16 ps window.
   * - A preset of the odd bank's input reached 97 % of its target.
     - Its window was a narrow bump, and 5 ps steps crossed it with the
       trapezoidal rule's poor damping of a stiff node.
     - Every preset window is flat for 16 to 31 ps with a time constant
       near 2 ps.
   * - The operating point of the deck with the fixture failed (gmin and
       source stepping) at tt, and at ss the first time step failed.
     - The clock flops and slicer latches leave the operating point weakly
       defined, and the fixture's sources do not scale with source
       stepping. At ss a table of the ladder current against the code
       kinked exactly at code 128.
     - Attempt 1: no operating point, the transient started (uic) from the
       corner's operating point without mismatch, the clock flops held from
       a shunted operating point, and the ladder current written as a
       quadratic in the bits. See the next row.
   * - With that start 27 of the 133 slicers of 19 seeds showed no even
       toggle (tt), and seed 16's e0 trimmed to 127 with -8.6 mV left,
       because its first code test read 0 at code 128 where the same code
       later read 1.
     - A seed's bias and bank buffers took six to eight clock periods to
       settle from the operating point without mismatch (the even buffer's
       common mode from 610 to 482 mV). Initial conditions on the devices'
       internal nodes are ignored by ngspice, so a start with uic jumps the
       bias at the first step.
     - Each seed's own operating point of bias, ladder, DACs and buffers
       (the blocks that lead the deck, with the same draws, checked on four
       devices) and the corner's for the rest are given with .ic, and the
       transient's operating point holds them, converging in about five
       iterations. Seed 16's e0 then trims to 131 with -0.83 mV left.
   * - Seed 9 stopped the bench at tt: the error slicer's search at -50
       codes left 1.54 mV between its last 0 and 1.
     - The input steps were currents integrated over a window, and with 5
       ps time steps each came out 1.7 % short, so a trip next to the first
       probe was never closed in.
     - Each step presets the accumulator to the held last input plus or
       minus the step. A first version let the hold follow the accumulator
       while the step's window was still closing, and every step came out
       4.9 % long; a gap of 13 ps between the two windows made the steps
       exact to 20 uV.
   * - Seed 6 stopped the bench at tt with "timestep too small" at 4.9675
       ns (trouble with node ib_thr).
     - The stop falls on a corner of the bench clock while an even slicer
       resolves an input within a fraction of a millivolt of its trip, a
       numerical coincidence: itl4=50 stopped at the same point and gear
       integration stopped earlier (2.89 ns), while a 4 ps largest step or
       a 1e12 ohm shunt on every node ran through.
     - The run decks carry the 1e12 ohm shunt, a millionth of a DAC's
       output resistance, and a run that still stops so is run once more
       with a 4 ps largest step and counted as retried_runs.
   * - Bench ``trim`` stopped at ff at seed 3 with "timestep too small" at
       5.12 ps, on node iref, and the rerun at 4 ps was never made (bench
       ``trim`` at ff, one run).
     - The bench looked for the stop in the error's text, which names the
       first bad word of the log, and ngspice prints an Error line after a
       stopped transient, so the message said Error. The stop itself falls
       on the first time step after the operating point of the rebuilt
       bias, whose reference is a stack of 24-fin devices.
     - The stop is read from the run's log. A run that stops is run again
       with a 4 ps largest step, and if that stops too, with Gear
       integration as well, and each counts in retried_runs. The deck of
       seed 3 at ff, rerun on its own with Gear and 4 ps, passed its first
       run to its end where the trapezoidal run had stopped.
