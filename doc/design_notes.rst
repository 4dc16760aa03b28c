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
       chain gain at code 63 against 7.0 dB before). Withdrawn, and the case
       stands in ``signoff/pending``.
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
