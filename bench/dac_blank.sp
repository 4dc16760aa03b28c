dac_blank: one threshold DAC stepped by a level, its slicer read after the blank
* ----------------------------------------------------------------------------
* dac_blank.sp  --  slicer decisions at the end of the DAC blank
* ----------------------------------------------------------------------------

.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_thr_dac.sp
.include ../circuits/rx_slicer.sp

* ============================================================================
* Supplies and bias
* ============================================================================

Vsupply vsupply 0  {vdd}
Vtaps   vtaps   0  {vdd}
Vlo     lo      0  0
Ithr    ib_thr  lo  {100u/rfactor}

Xladder thr_hi thr_mid thr_lo ib_thr vtaps lo  rx_thr_ladder

* ============================================================================
* Codes
* ============================================================================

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

* e0 steps from the threshold to the level at t_up and back at t_down
.param from=128 to=128 t_up=1n t_down=68n
Vcode_e0  code_e0  0  dc {from} pwl(0 {from} {t_up} {from} {t_up+1p} {to} {t_down} {to} {t_down+1p} {from})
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
* DACs and slicer
* ============================================================================

Xdac_e0  a7 a6 a5 a4 a3 a2 a1 a0 thr_hi thr_lo refp_e0 refn_e0 vtaps lo  rx_thr_dac
Xdac_e1  b7 b6 b5 b4 b3 b2 b1 b0 thr_hi thr_lo refp_e1 refn_e1 vtaps lo  rx_thr_dac
Xdac_e2  d7 d6 d5 d4 d3 d2 d1 d0 thr_hi thr_lo refp_e2 refn_e2 vtaps lo  rx_thr_dac
Xdac_o0  f7 f6 f5 f4 f3 f2 f1 f0 thr_hi thr_lo refp_o0 refn_o0 vtaps lo  rx_thr_dac
Xdac_o1  g7 g6 g5 g4 g3 g2 g1 g0 thr_hi thr_lo refp_o1 refn_o1 vtaps lo  rx_thr_dac
Xdac_o2  h7 h6 h5 h4 h3 h2 h1 h0 thr_hi thr_lo refp_o2 refn_o2 vtaps lo  rx_thr_dac
Xdac_err k7 k6 k5 k4 k3 k2 k1 k0 thr_hi thr_lo refp_err refn_err vtaps lo  rx_thr_dac

* Differential input about thr_mid. It holds in_a until t_a and moves
* linearly to in_b at t_b, a ramp for the trip searches and a step between
* the two reads.
.param in_a=0 in_b=0 t_a=1n t_b=2n
Vinp    inp  thr_mid  dc {in_a/2}  pwl(0 {in_a/2}  {t_a} {in_a/2}  {t_b} {in_b/2})
Vinn    inn  thr_mid  dc {-in_a/2} pwl(0 {-in_a/2} {t_a} {-in_a/2} {t_b} {-in_b/2})

* 8 GHz bank clock, rising through vdd/2 at 90 ps and every 125 ps after
Vck     ck   0  dc {vdd} pulse({vdd} 0 20p 15p 15p 47.5p 125p)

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

set num_threads=1
set blank_ns = 64
set period = 125e-12
set first_edge = 90e-12
set maxstep = 2e-12
save refp_e0 refn_e0 q_e0 inp inn vsupply

* ============================================================================
* Final values
* ============================================================================

alter vcode_e0 dc = 178
op
let out = v(refp_e0) - v(refn_e0)
set final_level = "$&out"
alter vcode_e0 dc = 128
op
let out = v(refp_e0) - v(refn_e0)
set final_threshold = "$&out"
let lsb = ($final_level - $final_threshold) / 50
let half = v(vsupply) / 2
set lsb = "$&lsb"
set half = "$&half"

* ============================================================================
* Trips
* ============================================================================

* The slicer's trip at each code, found on a slow input ramp with the DAC
* held at its code, first over 0.7 to 1.3 times the DAC output and 4 mV
* more each side in 64 edges, then over 1.6 mV in 32 edges (0.05 mV an
* edge). The slicer weighs its two pairs unequally, so the trip is not the
* DAC output.
set above = -1
foreach code 128 178
  if $code eq 178
    set final = $final_level
  else
    set final = $final_threshold
  end
  foreach edges 64 32
    if $edges eq 64
      set pass = coarse
      let low = 0.7 * $final - 4m
      let high = 1.3 * $final + 4m
      if $final lt 0
        let low = 1.3 * $final - 4m
        let high = 0.7 * $final + 4m
      end
    else
      set pass = fine
      let low = $trip - 0.8m
      let high = $trip + 0.8m
    end
    let ramp_start = 2 * $period
    let ramp_stop = ramp_start + $edges * $period
    let stop = ramp_stop + 2 * $period
    let edge_start = $first_edge + ceil((ramp_start - $first_edge) / $period) * $period
    let read_start = edge_start + 100p
    let read_stop = edge_start + ($edges - 1) * $period + 100p
    set low = "$&low"
    set high = "$&high"
    set stop = "$&stop"
    set read_start = "$&read_start"
    set read_stop = "$&read_stop"
    alterparam from = $code
    alterparam to = $code
    alterparam in_a = $low
    alterparam in_b = $high
    alterparam t_a = $&ramp_start
    alterparam t_b = $&ramp_stop
    reset
    option rshunt=1e12
    tran 1p $stop 0 $maxstep
    let tend = time[length(time) - 1]
    if tend lt $stop * 0.999
      echo "error: $pass trip search at code $code stopped at $&tend"
      quit 1
    end

    * decisions at the first and last edges of the ramp
    let decision_start = -1
    let decision_stop = -1
    meas tran decision_start find v(q_e0) at=$read_start
    meas tran decision_stop find v(q_e0) at=$read_stop
    if decision_start lt -0.5 | decision_stop lt -0.5
      echo "error: $pass trip search at code $code read no decision"
      quit 1
    end
    let state_start = decision_start gt $half
    let state_stop = decision_stop gt $half
    if state_start eq state_stop
      echo "error: no trip from $low to $high at code $code"
      quit 1
    end
    if $above lt 0
      set above = "$&state_stop"
    end
    if state_stop ne $above
      echo "error: the slicer turned the other way at code $code"
      quit 1
    end

    * The last change of q follows the edge that first decided above the
    * trip. The trip is taken halfway between that edge's input and the
    * previous one's.
    let change = -1
    meas tran change when v(q_e0) = $half cross=last
    if change lt 0
      echo "error: $pass trip search at code $code found no change"
      quit 1
    end
    let din = v(inp) - v(inn)
    let edge_after = $first_edge + floor((change - $first_edge) / $period) * $period
    let edge_before = edge_after - $period
    let input_after = 1
    let input_before = 1
    meas tran input_after find din at=$&edge_after
    meas tran input_before find din at=$&edge_before
    if input_after eq 1 | input_before eq 1
      echo "error: $pass trip search at code $code read no input"
      quit 1
    end
    let trip = (input_after + input_before) / 2
    let trip_mv = trip * 1000
    set trip = "$&trip"
    echo "trip_{$pass}_{$code}_mv = $&trip_mv"
  end
  if $code eq 178
    set trip_level = $trip
  else
    set trip_threshold = $trip
  end
end

* ============================================================================
* Steps and reads
* ============================================================================

* Up at t_up from the operating point at code 128, and down at t_down from
* where the up step has settled. Each read holds the input 1 mV at the
* slicer from the new trip, on the side of the old one, so that a DAC short
* of its final value decides the wrong way.
let t_up = 1n
let t_down = t_up + $blank_ns * 1n + 3n
let stop = t_down + $blank_ns * 1n + 3n
let input_up = $trip_level - 1m
let input_down = $trip_threshold + 1m
let switch = t_down + 10p
set t_up = "$&t_up"
set t_down = "$&t_down"
set stop = "$&stop"
alterparam from = 128
alterparam to = 178
alterparam t_up = $t_up
alterparam t_down = $t_down
alterparam in_a = $&input_up
alterparam in_b = $&input_down
alterparam t_a = $t_down
alterparam t_b = $&switch
reset
option rshunt=1e12
tran 1p $stop 0 $maxstep
let tend = time[length(time) - 1]
if tend lt $stop * 0.999
  echo "error: step run stopped at $&tend"
  quit 1
end

* 16 decisions after each blank, read 100 ps after their edges, and the
* DAC output at the first of those edges
let out = v(refp_e0) - v(refn_e0)
let reads = 16
let decisions_read = 0
let decisions_wrong = 0
foreach sign 1 -1
  if $sign gt 0
    set direction = up
    let t_step = $t_up
    let expected = 1 - $above
    let final = $final_level
  else
    set direction = down
    let t_step = $t_down
    let expected = $above
    let final = $final_threshold
  end
  let edge = $first_edge + ceil((t_step + $blank_ns * 1n - $first_edge) / $period) * $period
  let value = 1
  meas tran value find out at=$&edge
  if value eq 1
    echo "error: no DAC output after the $direction blank"
    quit 1
  end
  let short = $sign * (final - value) / $lsb
  echo "settle_error_lsb_{$direction} = $&short"

  * the same 2.5 ns later, which tells settling from a standing offset
  let late = edge + 20 * $period
  let value = 1
  meas tran value find out at=$&late
  if value eq 1
    echo "error: no DAC output 2.5 ns after the $direction blank"
    quit 1
  end
  let short = $sign * (final - value) / $lsb
  echo "settle_error_lsb_{$direction}_late = $&short"

  let wrong = 0
  let count = 0
  while count lt reads
    let instant = edge + count * $period + 100p
    let decision = -1
    meas tran decision find v(q_e0) at=$&instant
    if decision lt -0.5
      echo "error: no decision after the $direction blank"
      quit 1
    end
    let state = decision gt $half
    if state ne expected
      let wrong = wrong + 1
    end
    let decisions_read = decisions_read + 1
    let count = count + 1
  end
  let decisions_wrong = decisions_wrong + wrong
  echo "decisions_wrong_{$direction} = $&wrong"
end

echo "blank_ns = $blank_ns"
echo "decisions_read = $&decisions_read"
echo "decisions_wrong = $&decisions_wrong"

* CPU seconds of this ngspice process, from its parent's entry in /proc
let ticks = `cut -d' ' -f4 /proc/self/stat | xargs -I@ cut -d' ' -f4 /proc/@/stat | xargs -I@ cut -d' ' -f14,15 /proc/@/stat | tr ' ' '+'`
let cpu_s = ticks / 100
echo "cpu_s = $&cpu_s"

.endc

.end
