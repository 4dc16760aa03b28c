dac: seven threshold DACs on the ladder, the one under test loaded by its slicer
* ----------------------------------------------------------------------------
* dac.sp  --  threshold DAC settling, steps, cross moves and ripple
* ----------------------------------------------------------------------------

.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_thr_dac.sp
.include ../circuits/rx_slicer.sp

* ============================================================================
* Supplies and bias
* ============================================================================

* ladder and DACs on a supply of their own, so that their power is read alone
Vsupply vsupply 0  {vdd}
Vtaps   vtaps   0  {vdd}
Vlo     lo      0  0

* rx_bias would sink the ladder's current. Its reference stack stops the
* DC sweeps here, and no figure of this bench reads its mismatch.
Ithr    ib_thr  lo  {100u/rfactor}

Xladder thr_hi thr_mid thr_lo ib_thr vtaps lo  rx_thr_ladder

* ============================================================================
* Codes
* ============================================================================

* Each DAC's code is a voltage, split into bits here, so that a DC sweep of
* one source steps a DAC through every code.
.subckt dac_code code c7 c6 c5 c4 c3 c2 c1 c0 vdd=0.7
B7 c7 0 V = {vdd}*(floor((v(code)+0.01)/128) - 2*floor((v(code)+0.01)/256))
B6 c6 0 V = {vdd}*(floor((v(code)+0.01)/64) - 2*floor((v(code)+0.01)/128))
B5 c5 0 V = {vdd}*(floor((v(code)+0.01)/32) - 2*floor((v(code)+0.01)/64))
B4 c4 0 V = {vdd}*(floor((v(code)+0.01)/16) - 2*floor((v(code)+0.01)/32))
B3 c3 0 V = {vdd}*(floor((v(code)+0.01)/8) - 2*floor((v(code)+0.01)/16))
B2 c2 0 V = {vdd}*(floor((v(code)+0.01)/4) - 2*floor((v(code)+0.01)/8))
B1 c1 0 V = {vdd}*(floor((v(code)+0.01)/2) - 2*floor((v(code)+0.01)/4))
B0 c0 0 V = {vdd}*(floor(v(code)+0.01) - 2*floor((v(code)+0.01)/2))
.ends dac_code

* e0 is the DAC under test. Its code source steps for the settling runs.
.param from=128 to=128
Vcode_e0  code_e0  0  dc {from} pulse({from} {to} 100p 1p 1p 1 2)
Vcode_e1  code_e1  0  dc 128
Vcode_e2  code_e2  0  dc 128
Vcode_o0  code_o0  0  dc 128
Vcode_o1  code_o1  0  dc 128
Vcode_o2  code_o2  0  dc 128
Vcode_err code_err 0  dc 128

Xc_e0   code_e0  a7 a6 a5 a4 a3 a2 a1 a0  dac_code vdd={vdd}
Xc_e1   code_e1  b7 b6 b5 b4 b3 b2 b1 b0  dac_code vdd={vdd}
Xc_e2   code_e2  d7 d6 d5 d4 d3 d2 d1 d0  dac_code vdd={vdd}
Xc_o0   code_o0  f7 f6 f5 f4 f3 f2 f1 f0  dac_code vdd={vdd}
Xc_o1   code_o1  g7 g6 g5 g4 g3 g2 g1 g0  dac_code vdd={vdd}
Xc_o2   code_o2  h7 h6 h5 h4 h3 h2 h1 h0  dac_code vdd={vdd}
Xc_err  code_err k7 k6 k5 k4 k3 k2 k1 k0  dac_code vdd={vdd}

* ============================================================================
* DACs and slicers
* ============================================================================

Xdac_e0  a7 a6 a5 a4 a3 a2 a1 a0 thr_hi thr_lo refp_e0 refn_e0 vtaps lo  rx_thr_dac
Xdac_e1  b7 b6 b5 b4 b3 b2 b1 b0 thr_hi thr_lo refp_e1 refn_e1 vtaps lo  rx_thr_dac
Xdac_e2  d7 d6 d5 d4 d3 d2 d1 d0 thr_hi thr_lo refp_e2 refn_e2 vtaps lo  rx_thr_dac
Xdac_o0  f7 f6 f5 f4 f3 f2 f1 f0 thr_hi thr_lo refp_o0 refn_o0 vtaps lo  rx_thr_dac
Xdac_o1  g7 g6 g5 g4 g3 g2 g1 g0 thr_hi thr_lo refp_o1 refn_o1 vtaps lo  rx_thr_dac
Xdac_o2  h7 h6 h5 h4 h3 h2 h1 h0 thr_hi thr_lo refp_o2 refn_o2 vtaps lo  rx_thr_dac
Xdac_err k7 k6 k5 k4 k3 k2 k1 k0 thr_hi thr_lo refp_err refn_err vtaps lo  rx_thr_dac

* Only the DAC under test carries its slicer, because no figure here reads a
* slicer's load on another DAC. The slicer's inputs sit at thr_mid, as the
* servoed bank buffers hold them. The static runs overdrive it by 300 mV,
* above any threshold, so its latch holds one state. The ripple run places
* the input 40 mV either side of the threshold, alternating each period.
.param level=0.3 swing=0
Vinp    inp  thr_mid  dc {level/2} pulse({level/2-swing/4} {level/2+swing/4} 150p 5p 5p 120p 250p)
Vinn    inn  thr_mid  dc {-level/2} pulse({-level/2+swing/4} {-level/2-swing/4} 150p 5p 5p 120p 250p)

* Bank clock. It stays high in the static and settling runs, so that the
* slicers load their DACs in evaluation, and runs at 8 GHz in the ripple run.
.param ckrun=0
Vck     ck   0  dc {vdd} pulse({vdd} {(1-ckrun)*vdd} 20p 15p 15p 47.5p 125p)

Xsl_e0  inp inn refp_e0 refn_e0 ck q_e0 qb_e0 vsupply lo  rx_slicer
Cq_e0   q_e0  0  2f

* wire between blocks
Cw_thr_hi   thr_hi   0  {1f*wire}
Cw_thr_lo   thr_lo   0  {1f*wire}
Cw_thr_mid  thr_mid  0  {1f*wire}
Cw_ib_thr   ib_thr   0  {1f*wire}
Cw_ck       ck       0  {1f*wire}
Cw_refp_e0  refp_e0  0  {1f*wire}
Cw_refn_e0  refn_e0  0  {1f*wire}

.option klu

.control

* ============================================================================
* Operating point and power
* ============================================================================

op
let power = -i(vtaps) * v(vtaps) * 1000
let span = (v(thr_hi) - v(thr_lo)) * 1000
let mid = v(thr_mid) * 1000
echo "dac_power_mw = $&power"
echo "dac_span_mv = $&span"
echo "dac_thr_mid_mv = $&mid"

* ============================================================================
* Static transfer
* ============================================================================

* e0 swept through every code with the other six at code 85, where they draw
* the most current from the taps. Every DC point needs gmin stepping here, so
* the sweep with the others at code 0, which draw nothing, is left out: it
* read within 0.002 LSB of this one at tt and ss.
foreach source vcode_e1 vcode_e2 vcode_o0 vcode_o1 vcode_o2 vcode_err
  alter $source dc = 85
end
dc vcode_e0 0 255 1
let out = v(refp_e0) - v(refn_e0)
set lsb = 0
if length(out) lt 256
  echo "error: sweep of e0 stopped"
else
  let lsb = (out[255] - out[0]) / 255
  let steps = out[1,255] - out[0,254]
  let fit = out[0] + lsb * v(code_e0)
  let inl = vecmax(abs(out - fit)) / lsb
  let dnl = vecmax(abs(steps / lsb - 1))
  let smallest = vecmin(steps) / lsb
  let monotonic = 0
  if smallest gt 0
    let monotonic = 1
  end
  let lsb_mv = lsb * 1000
  set lsb = "$&lsb"
  echo "dac_lsb_mv = $&lsb_mv"
  echo "dac_dnl_lsb = $&dnl"
  echo "dac_inl_lsb = $&inl"
  echo "dac_worst_step_lsb = $&dnl"
  echo "dac_smallest_step_lsb = $&smallest"
  echo "dac_monotonic = $&monotonic"
end

* Cross moves: the error slicer's DAC sweeps its whole range in steps of 5
* codes, which hold 0 and 255 (no current from the taps) and 85 and 170 (the
* most), while the others hold codes 0, 255, 78, 178, 128 and 203. A move is
* referred to the slicer input at 2 mV a code.
alter vcode_e0 dc = 0
alter vcode_e1 dc = 255
alter vcode_e2 dc = 78
alter vcode_o0 dc = 178
alter vcode_o1 dc = 128
alter vcode_o2 dc = 203
dc vcode_err 0 255 5
set cross = 0
if length(v(code_err)) lt 52 | $lsb eq 0
  echo "error: sweep of err stopped"
  set cross = -1
end
if $cross ge 0
  foreach name e0 e1 e2 o0 o1 o2
    let out = v(refp_{$name}) - v(refn_{$name})
    let move = (vecmax(out) - vecmin(out)) / $lsb * 2
    let cm = (v(refp_{$name}) + v(refn_{$name})) / 2
    let cm_move = (vecmax(cm) - vecmin(cm)) * 1000
    echo "dac_cross_{$name}_mv = $&move"
    echo "dac_cross_cm_{$name}_mv = $&cm_move"
    if move gt $cross
      set cross = "$&move"
    end
  end
  echo "dac_cross_mv = $cross"
end
foreach source vcode_e0 vcode_e1 vcode_e2 vcode_o0 vcode_o1 vcode_o2 vcode_err
  alter $source dc = 128
end

* ============================================================================
* Settling
* ============================================================================

* A full-scale step (0 to 255) and a one-code step across the MSB (127 to
* 128), each from the operating point at the first code. The time constant is
* half the time between the crossings at 1 - 1/e and 1 - 1/e^3 of the final
* value, read from an operating point at the second code, so the delay of the
* code inverters drops out.
* A 1e12 ohm shunt on every node keeps these runs at ss from stopping on the
* ladder's sink node, and loads a DAC output by 40 ppb. The DC sweeps run
* without it, because with it the sweep at ff stopped at code 187. It is set
* after each reset, which drops it.
set slowest = 0
foreach to 255 128
  if $to eq 255
    set from = 0
    set case = full
  else
    set from = 127
    set case = step
  end
  alter vcode_e0 dc = $to
  op
  let final = v(refp_e0) - v(refn_e0)
  set final = "$&final"
  alterparam from = $from
  alterparam to = $to
  reset
  option rshunt=1e12
  alter vcode_e0 dc = $from
  tran 10p 40n 0 200p
  let tend = time[length(time) - 1]
  let out = v(refp_e0) - v(refn_e0)
  let start = out[0]
  let level1 = start + ($final - start) * (1 - exp(-1))
  let level3 = start + ($final - start) * (1 - exp(-3))
  let t1 = -1
  let t3 = -1
  meas tran t1 when out = $&level1 cross=last
  meas tran t3 when out = $&level3 cross=last
  if tend lt 39.9n
    echo "error: $case step stopped at $&tend"
    set slowest = -1
  else
    if t1 lt 0 | t3 lt 0
      echo "error: $case step never settled"
      set slowest = -1
    else
      let tau = (t3 - t1) / 2 * 1e9
      echo "dac_tau_{$case}_ns = $&tau"
      if tau gt $slowest & $slowest ge 0
        set slowest = "$&tau"
      end
    end
  end
end
if $slowest gt 0
  echo "dac_tau_ns = $slowest"
end
alterparam from = 128
alterparam to = 128
reset
alter vcode_e0 dc = 128

* ============================================================================
* Ripple
* ============================================================================

* e0 at code 178 (+100 mV) with its slicer clocked at 8 GHz and its decisions
* alternating. The output is read at every sampling instant (the clock's
* rising crossing), and the ripple is the largest second difference of those
* readings, the alternating part with any slow drift of the DAC removed.
alter vcode_e0 dc = 178
op
let threshold = v(refp_e0) - v(refn_e0)
set threshold = "$&threshold"
alterparam from = 178
alterparam to = 178
alterparam level = $threshold
alterparam swing = 0.08
alterparam ckrun = 1
reset
alter vcode_e0 dc = 178
tran 1p 2.2n 0 2p
let tend = time[length(time) - 1]
let out = v(refp_e0) - v(refn_e0)
let half = v(vsupply)[0] / 2
let samples = vector(16)
let decisions = vector(16)
let edge = 0
while edge lt 16
  let count = edge + 1
  meas tran instant when v(ck) = $&half rise=$&count
  meas tran value find out at=$&instant
  let later = instant + 60p
  meas tran decision find v(q_e0) at=$&later
  let samples[edge] = value
  let decisions[edge] = decision
  let edge = edge + 1
end
let ripple = 0
let toggles = 0
let edge = 2
while edge lt 15
  let second = abs(samples[edge] - (samples[edge - 1] + samples[edge + 1]) / 2) * 1000
  if second gt ripple
    let ripple = second
  end
  if abs(decisions[edge] - decisions[edge - 1]) gt $&half
    let toggles = toggles + 1
  end
  let edge = edge + 1
end
if tend lt 2.19n
  echo "error: ripple run stopped at $&tend"
else
  if toggles lt 13
    echo "error: the slicer under test did not alternate ($&toggles toggles)"
  else
    echo "dac_ripple_mv = $&ripple"
  end
end

rusage all

.endc

.end
