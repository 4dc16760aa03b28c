* slicer.sp  --  slicer through its DAC and the ladder

* ----------------------------------------------------------------------------
* slicer.sp  --  slicer threshold, clock-to-q and supply current
* ----------------------------------------------------------------------------

.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_thr_dac.sp
.include ../circuits/rx_slicer.sp

* ============================================================================
* Supplies, bias and code
* ============================================================================

* slicer on its own supply so its current is read alone
Vsupply vdd    0      {vdd}
Vslicer vdds   0      {vdd}

* rx_bias would give the ladder this current
Ithr    vdd    ibias  {10u/rfactor}

Vcode7  code7  0  0
Vcode6  code6  0  0
Vcode5  code5  0  0
Vcode4  code4  0  0
Vcode3  code3  0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0

* ============================================================================
* Clock and input
* ============================================================================

* 8 GHz, 20 ps edges, first rising crossing at 110 ps
Vclk    clk    0      pulse(0 {vdd} 100p 20p 20p 42.5p 125p)

* Each side carries half the stimulus about the bus common mode. The
* stimulus alternates +-5 mV for 16 cycles, then ramps from -12 to +12 mV
* over 96 cycles (0.25 mV a cycle) from 2075 ps. The offset sources move the
* ramp onto the threshold of each code.
Vcm     cm     0      {vdd-0.18}
Voffp   offp   cm     dc 0
Voffn   cm     offn   dc 0
Vstimp  inp    offp   pwl(
+ 0p -2.5m 70p -2.5m 75p 2.5m 195p 2.5m 200p -2.5m 320p -2.5m 325p 2.5m 445p 2.5m 450p -2.5m 570p 
+ -2.5m 575p 2.5m 695p 2.5m 700p -2.5m 820p -2.5m 825p 2.5m 945p 2.5m 950p -2.5m 1070p -2.5m 
+ 1075p 2.5m 1195p 2.5m 1200p -2.5m 1320p -2.5m 1325p 2.5m 1445p 2.5m 1450p -2.5m 1570p -2.5m 
+ 1575p 2.5m 1695p 2.5m 1700p -2.5m 1820p -2.5m 1825p 2.5m 1945p 2.5m 1950p -2.5m 2070p -2.5m 
+ 2075p -6m 14075p 6m )
Vstimn  offn   inn    pwl(
+ 0p -2.5m 70p -2.5m 75p 2.5m 195p 2.5m 200p -2.5m 320p -2.5m 325p 2.5m 445p 2.5m 450p -2.5m 570p 
+ -2.5m 575p 2.5m 695p 2.5m 700p -2.5m 820p -2.5m 825p 2.5m 945p 2.5m 950p -2.5m 1070p -2.5m 
+ 1075p 2.5m 1195p 2.5m 1200p -2.5m 1320p -2.5m 1325p 2.5m 1445p 2.5m 1450p -2.5m 1570p -2.5m 
+ 1575p 2.5m 1695p 2.5m 1700p -2.5m 1820p -2.5m 1825p 2.5m 1945p 2.5m 1950p -2.5m 2070p -2.5m 
+ 2075p -6m 14075p 6m )

* ============================================================================
* Device under test
* ============================================================================

Xladder thr_hi thr_lo ibias vdd 0  rx_thr_ladder
Xdac    code7 code6 code5 code4 code3 code2 code1 code0 thr_hi thr_lo refp refn vdd 0  rx_thr_dac
Xslicer inp inn refp refn clk q qb vdds 0  rx_slicer

* demux input and wire
Cq      q      0      2f
Cqb     qb     0      1f

.options method=gear maxord=2

.control
set noaskquit
let supply = @vsupply[dc]
let half = supply/2
let failed = 0

* ----------------------------------------------------------------------------
* Threshold at five codes
* ----------------------------------------------------------------------------

let codes = vector(5)
let codes[0] = 28
let codes[1] = 78
let codes[2] = 128
let codes[3] = 178
let codes[4] = 228
let threshold = vector(5)
let dacout = vector(5)

let index = 0
while index < 5
  let code = codes[index]
  let bit = 0
  while bit < 8
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let offset = 2m * (code - 128)
  let shift = offset / 2
  alter voffp dc = $&shift
  alter voffn dc = $&shift

  tran 0.5p 14.2n
  let tend = time[length(time) - 1]
  if tend < 14.19n
    echo "error: tran stopped at $&tend for code $&code"
    let failed = 1
  end

  let dacout[index] = v(refp)[0] - v(refn)[0]
  let tflip = -1
  meas tran tflip when v(q)=$&half rise=1 td=2090p
  if tflip < 0
    echo "error: no decision change for code $&code"
    let failed = 1
  else
    let edge = 110p + 125p * floor((tflip - 110p) / 125p)
    let ramp = -12m + 24m * (edge - 2075p) / 12000p
    let threshold[index] = offset + ramp - 0.125m
  end
  destroy all
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Clock-to-q and supply current at code 128
* ----------------------------------------------------------------------------

let bit = 0
while bit < 8
  let level = 0
  if bit = 7
    let level = supply
  end
  alter vcode$&bit dc = $&level
  let bit = bit + 1
end
let shift = threshold[2] / 2
alter voffp dc = $&shift
alter voffn dc = $&shift

tran 0.5p 2.1n
let tend = time[length(time) - 1]
if tend < 2.09n
  echo "error: clock-to-q tran stopped at $&tend"
  let failed = 1
end

* decisions of 1 on even cycles, 0 on odd ones
let trise = -1
let tfall = -1
meas tran trise trig v(clk) val=$&half td=1300p rise=1 targ v(q) val=$&half td=1300p rise=1
meas tran tfall trig v(clk) val=$&half td=1420p rise=1 targ v(q) val=$&half td=1420p fall=1
let current = -1
meas tran current avg i(vslicer) from=610p to=1860p
if trise < 0 | tfall < 0 | current > 0
  echo "error: clock-to-q or supply current measurement failed"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if failed = 0
  let thr28  = threshold[0] * 1000
  let thr78  = threshold[1] * 1000
  let thr128 = threshold[2] * 1000
  let thr178 = threshold[3] * 1000
  let thr228 = threshold[4] * 1000
  let gain = (threshold[4] - threshold[0]) / 400m
  let error = abs(threshold - 2m * (codes - 128))
  let errmax = vecmax(error) * 1000
  let dacmax = vecmax(abs(dacout - 2m * (codes - 128))) * 1000
  let rise = trise * 1e12
  let fall = tfall * 1e12
  let ctq = max(rise, fall)
  let isup = -current * 1e6
  let power = -current * supply * 1e6
  echo "threshold_code28_mv = $&thr28"
  echo "threshold_code78_mv = $&thr78"
  echo "threshold_code128_mv = $&thr128"
  echo "threshold_code178_mv = $&thr178"
  echo "threshold_code228_mv = $&thr228"
  echo "threshold_gain = $&gain"
  echo "threshold_error_max_mv = $&errmax"
  echo "dac_error_max_mv = $&dacmax"
  echo "clk_to_q_rise_ps = $&rise"
  echo "clk_to_q_fall_ps = $&fall"
  echo "clk_to_q_ps = $&ctq"
  echo "supply_current_ua = $&isup"
  echo "power_uw = $&power"
end
.endc

.end
