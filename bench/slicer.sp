slicer: even-bank slicer behind its bank buffer, clocked through rx_clk, into its demux
* ----------------------------------------------------------------------------
* slicer.sp  --  slicer threshold and decision time under real drive
* ----------------------------------------------------------------------------

.include ../circuits/rx_slicer_buf.sp
.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_thr_dac.sp
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_clk.sp
.include ../circuits/rx_demux.sp

* ============================================================================
* Supplies and bias
* ============================================================================

* slicer under test on its own supply so its current is read alone
Vsupply vdd     0  {vdd}
Vslicer vdds    0  {vdd}

* The clock block and the demultiplexers ramp up from zero, so their TSPC
* nodes start from a defined state without a node shunt. A shunt would load
* the 1 to 2 Mohm DAC ladders and move the thresholds under test.
Vclock  vddclk  0  pwl(0 0 200p {vdd})

* rx_bias would give these currents, and it sinks the ladder's
Ithr    ib_thr  0  {100u/rfactor}
Ibufe   vdd  ib_bufe  {10u/rfactor}
Ibufo   vdd  ib_bufo  {10u/rfactor}

* code of the slicer under test
Vcode7  code7  0  0
Vcode6  code6  0  0
Vcode5  code5  0  0
Vcode4  code4  0  0
Vcode3  code3  0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0

* ============================================================================
* Input, VGA3's load at its output common mode
* ============================================================================

* The differential source is base + track + step amplitude x step, with the
* base and the amplitude set from the control section.
*
* A threshold search drives track by successive approximation. While ckb is
* high, after each even-bank decision from 325 ps to 1950 ps, it moves the
* input against the slicer's decision, by 64 mV first and by 0.55 of the
* previous step after that. Its 13 steps cover +-140 mV to within 0.06 mV.
*
* The step alternates +-1 each cycle and changes midway between even-bank
* decisions.
Vbase     base      0  dc 0
Vsearch   search    0  dc 0
Vstepamp  stepamp   0  dc 0
Vstart    start     0  pwl(0 0 325p 0 330p 1 1950p 1 1955p 0)
Vstep     step      0  pulse(-1 1 70p 5p 5p 120p 250p)
Ctrack    track     0  1p
Rtrack    track     0  1G
Btrack    0  track  i = -1.28m * v(search) * v(start) * v(ckb) / {vdd}
+                       * exp(-0.5978 * (time - 325e-12) / 125e-12)
+                       * tanh((v(q) - {vdd} / 2) / 20m)
Bdiff     diff      0  v = v(base) + v(track) + v(stepamp) * v(step)

Vcm       cm        0  {vdd-0.18}
Esrcp     srcp      cm    diff  0   0.5
Esrcn     srcn      cm    diff  0  -0.5
Rsrcp     srcp      busp  {300*rfactor}
Rsrcn     srcn      busn  {300*rfactor}

* ============================================================================
* Bank buffers
* ============================================================================

Xbuf_e  busp busn thr_mid bep ben ib_bufe vdd 0  rx_slicer_buf
Xbuf_o  busp busn thr_mid bop bon ib_bufo vdd 0  rx_slicer_buf

* ============================================================================
* Thresholds
* ============================================================================

* The neighbours and the odd bank take fixed thresholds from ideal references,
* -100, +100 and +150 mV in the even bank as in the lane, so the ladder
* carries the DAC under test alone.
Xladder  thr_hi thr_mid thr_lo ib_thr vdd 0  rx_thr_ladder
Xdac     code7 code6 code5 code4 code3 code2 code1 code0 thr_hi thr_lo refp refn vdd 0  rx_thr_dac

Vm100p   m100p  0  {vdd-0.23}
Vm100n   m100n  0  {vdd-0.13}
Vp100p   p100p  0  {vdd-0.13}
Vp100n   p100n  0  {vdd-0.23}
Vp150p   p150p  0  {vdd-0.105}
Vp150n   p150n  0  {vdd-0.255}

* ============================================================================
* Slicers
* ============================================================================

* slicer under test, the middle data slicer of the even bank
* The two sources shift its inputs' common mode away from the bus and the
* threshold pair, so the control section can read the threshold gain against
* the difference.
Vcmp     sip      bep  dc 0
Vcmn     sin      ben  dc 0
Xslicer  sip sin refp     refn     ck   q      qb      vdds 0  rx_slicer

Xsl_e0   bep ben m100p    m100n    ck   d_e0   db_e0   vdd  0  rx_slicer
Xsl_e2   bep ben p100p    p100n    ck   d_e2   db_e2   vdd  0  rx_slicer
Xsl_err  bep ben p150p    p150n    ck   d_err  db_err  vdd  0  rx_slicer
Xsl_o0   bop bon m100p    m100n    ckb  d_o0   db_o0   vdd  0  rx_slicer
Xsl_o1   bop bon thr_mid  thr_mid  ckb  d_o1   db_o1   vdd  0  rx_slicer
Xsl_o2   bop bon p100p    p100n    ckb  d_o2   db_o2   vdd  0  rx_slicer
Xsl_dum  bop bon thr_mid  thr_mid  ckb  d_dum  db_dum  vdd  0  rx_slicer

* ============================================================================
* Clocks and demultiplexers
* ============================================================================

* 8 GHz through 50 ohm a side, ck8p crossing at 110 ps + k*125 ps
Vck8p   cks_p  0  pulse(0 {vdd} 100p 20p 20p 42.5p 125p)
Vck8n   cks_n  0  pulse({vdd} 0 100p 20p 20p 42.5p 125p)
Rck8p   cks_p  ck8p  50
Rck8n   cks_n  ck8n  50

Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vddclk 0  rx_clk

Xdm     q     ck4   ck2    rx1  rx4  rx7  rx10  vddclk 0  rx_demux
Xdm_e0  d_e0  ck4   ck2    rx0  rx3  rx6  rx9   vddclk 0  rx_demux
Xdm_e2  d_e2  ck4   ck2    rx2  rx5  rx8  rx11  vddclk 0  rx_demux
Xdm_err d_err ck4   ck2    rx24 rx25 rx26 rx27  vddclk 0  rx_demux
Xdm_o0  d_o0  ck4b  clk2g  rx12 rx15 rx18 rx21  vddclk 0  rx_demux
Xdm_o1  d_o1  ck4b  clk2g  rx13 rx16 rx19 rx22  vddclk 0  rx_demux
Xdm_o2  d_o2  ck4b  clk2g  rx14 rx17 rx20 rx23  vddclk 0  rx_demux

* ============================================================================
* Wire and logic loads
* ============================================================================

Cw_busp     busp     0  {1f*wire}
Cw_busn     busn     0  {1f*wire}
Cw_bep      bep      0  {1f*wire}
Cw_ben      ben      0  {1f*wire}
Cw_bop      bop      0  {1f*wire}
Cw_bon      bon      0  {1f*wire}
Cw_ib_bufe  ib_bufe  0  {1f*wire}
Cw_ib_bufo  ib_bufo  0  {1f*wire}
Cw_ib_thr   ib_thr   0  {1f*wire}
Cw_thr_hi   thr_hi   0  {1f*wire}
Cw_thr_mid  thr_mid  0  {1f*wire}
Cw_thr_lo   thr_lo   0  {1f*wire}
Cw_refp     refp     0  {1f*wire}
Cw_refn     refn     0  {1f*wire}

Cw_ck       ck       0  {1f*wire}
Cw_ckb      ckb      0  {1f*wire}
Cw_ck4      ck4      0  {1f*wire}
Cw_ck4b     ck4b     0  {1f*wire}
Cw_ck2      ck2      0  {1f*wire}
Cw_clk2g    clk2g    0  {1f*wire}
Cl_clk2g    clk2g    0  2f

Cw_q        q        0  {1f*wire}
Cw_d_e0     d_e0     0  {1f*wire}
Cw_d_e2     d_e2     0  {1f*wire}
Cw_d_err    d_err    0  {1f*wire}
Cw_d_o0     d_o0     0  {1f*wire}
Cw_d_o1     d_o1     0  {1f*wire}
Cw_d_o2     d_o2     0  {1f*wire}
Cw_d_dum    d_dum    0  {1f*wire}

* demux outputs, wire and one logic input each
Cw_rx0      rx0      0  {1f*wire + 1f}
Cw_rx1      rx1      0  {1f*wire + 1f}
Cw_rx2      rx2      0  {1f*wire + 1f}
Cw_rx3      rx3      0  {1f*wire + 1f}
Cw_rx4      rx4      0  {1f*wire + 1f}
Cw_rx5      rx5      0  {1f*wire + 1f}
Cw_rx6      rx6      0  {1f*wire + 1f}
Cw_rx7      rx7      0  {1f*wire + 1f}
Cw_rx8      rx8      0  {1f*wire + 1f}
Cw_rx9      rx9      0  {1f*wire + 1f}
Cw_rx10     rx10     0  {1f*wire + 1f}
Cw_rx11     rx11     0  {1f*wire + 1f}
Cw_rx12     rx12     0  {1f*wire + 1f}
Cw_rx13     rx13     0  {1f*wire + 1f}
Cw_rx14     rx14     0  {1f*wire + 1f}
Cw_rx15     rx15     0  {1f*wire + 1f}
Cw_rx16     rx16     0  {1f*wire + 1f}
Cw_rx17     rx17     0  {1f*wire + 1f}
Cw_rx18     rx18     0  {1f*wire + 1f}
Cw_rx19     rx19     0  {1f*wire + 1f}
Cw_rx20     rx20     0  {1f*wire + 1f}
Cw_rx21     rx21     0  {1f*wire + 1f}
Cw_rx22     rx22     0  {1f*wire + 1f}
Cw_rx23     rx23     0  {1f*wire + 1f}
Cw_rx24     rx24     0  {1f*wire + 1f}
Cw_rx25     rx25     0  {1f*wire + 1f}
Cw_rx26     rx26     0  {1f*wire + 1f}
Cw_rx27     rx27     0  {1f*wire + 1f}

.options method=gear maxord=2
.option klu

.control
set noaskquit
let supply = @vsupply[dc]
let half = supply/2

let codes = vector(5)
let codes[0] = 28
let codes[1] = 78
let codes[2] = 128
let codes[3] = 178
let codes[4] = 228
let origin = 0 * vector(5)
let slope = 0 * vector(5)
let threshold = 0 * vector(5)
let dacout = 0 * vector(5)
let thr_failed = 0
let source128 = 0

* ----------------------------------------------------------------------------
* Buffer transfer
* ----------------------------------------------------------------------------

* The clocks stand still at the operating point, so this is the buffer's
* static transfer. It gives each search its starting level, the one that puts
* the nominal threshold at the slicer input.
dc vbase -0.4 0.4 2m
let slicerin = v(bep) - v(ben)
let transfer = deriv(slicerin)
let index = 0
while index lt 5
  let code = codes[index]
  let target = 2m * (code - 128)
  let level = 1
  let g = -1
  meas dc level when slicerin=$&target cross=1 > /dev/null
  meas dc g find transfer at=$&level > /dev/null
  if (level gt 0.5) or (g le 0)
    echo "error: buffer output does not reach the threshold of code $&code"
    let thr_failed = 1
  else
    let origin[index] = level
    let slope[index] = g
  end
  let index = index + 1
end
destroy all

* ----------------------------------------------------------------------------
* Threshold at five codes, then at the end codes with the common mode moved
* ----------------------------------------------------------------------------

* The slicer input is read from the buffer output 2.5 ps before the clock
* crossing, ahead of the bank's own kickback, at the two decisions after the
* search ends. The bank's kickback leaves about 0.1 mV of the previous
* decisions on it.
*
* The decision runs take 0.5 ps steps, which agree with 0.25 ps to 0.1 ps,
* and code 128, which centres them, takes the same. The other codes take
* 1 ps, which moves them by about 0.1 mV and holds the run time.
*
* Trials 5 to 12 repeat codes 28 and 228 with the signal pair's common mode
* 5 mV up and 5 mV down, and with DELVTRAND of +5 mV and -5 mV on both
* signal-pair devices. In this kit a positive DELVTRAND lowers the device
* threshold, the same as raising its gate, so each is paired with the step
* of the same sign.
let cmstep = 5m
let trialcode = vector(13)
let trialindex = vector(13)
let trialcm = 0 * vector(13)
let trialvt = 0 * vector(13)
let trialread = 0 * vector(13)
let trial = 0
while trial lt 13
  if trial lt 5
    let trialindex[trial] = trial
  else
    let trialindex[trial] = 4 * ((trial - 5) % 2)
    let variant = floor((trial - 5) / 2)
    let trialcm[trial] = cmstep * ((variant eq 0) - (variant eq 1))
    let trialvt[trial] = cmstep * ((variant eq 2) - (variant eq 3))
  end
  let trialcode[trial] = codes[trialindex[trial]]
  let trial = trial + 1
end

let trial = 0
while trial lt 13
  let index = trialindex[trial]
  let code = trialcode[trial]
  let bit = 0
  while bit lt 8
    let level = supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let level = origin[index]
  alter vbase dc = $&level
  alter vsearch dc = 1
  alter vstepamp dc = 0
  let level = trialcm[trial]
  alter vcmp dc = $&level
  alter vcmn dc = $&level
  let level = trialvt[trial]
  alter @n.xslicer.ninp[delvtrand] = $&level
  alter @n.xslicer.ninn[delvtrand] = $&level

  if trial eq 2
    tran 0.5p 2.16n 0 0.5p
  else
    tran 1p 2.16n 0 1p
  end
  let tend = time[length(time) - 1]
  if tend lt 2.15n
    echo "error: threshold search of trial $&trial (code $&code) stopped at $&tend"
    let thr_failed = 1
  end
  if trial lt 5
    let dacout[index] = v(refp)[0] - v(refn)[0]
  end

  let slicerin = v(bep) - v(ben)
  let tlook = 1.95n
  let first = 1
  let sum = 0
  let source = 0
  let read = 0
  while read lt 2
    let tck = -1
    meas tran tck when v(ck)=$&half rise=1 td=$&tlook > /dev/null
    if tck lt 0
      echo "error: no clock edge after the threshold search of trial $&trial (code $&code)"
      let thr_failed = 1
      break
    end
    let tin = tck - 2.5p
    let vin = 1
    let vsrc = 1
    meas tran vin find slicerin at=$&tin > /dev/null
    meas tran vsrc find v(diff) at=$&tin > /dev/null
    if (vin gt 0.5) or (vsrc gt 0.5)
      echo "error: slicer input not read after the threshold search of trial $&trial (code $&code)"
      let thr_failed = 1
      break
    end
    if read eq 0
      let first = vin
    end
    let sum = sum + vin
    let source = source + vsrc
    let tlook = tck + 10p
    let read = read + 1
  end
  if read eq 2
    let trialread[trial] = sum / 2
    if trial lt 5
      let threshold[index] = sum / 2
    end
    if abs(vin - first) gt 0.3m
      echo "error: slicer input moved after the threshold search of trial $&trial (code $&code)"
      let thr_failed = 1
    end
    if abs(source / 2 - origin[index]) gt 125m
      echo "error: threshold of trial $&trial (code $&code) lies outside the search range"
      let thr_failed = 1
    end
    if trial eq 2
      let source128 = source / 2
    end
  end
  destroy all
  let trial = trial + 1
end
alter vcmp dc = 0
alter vcmn dc = 0
alter @n.xslicer.ninp[delvtrand] = 0
alter @n.xslicer.ninn[delvtrand] = 0

* ----------------------------------------------------------------------------
* Decisions at 5 mV and 1 mV about the threshold, code 128
* ----------------------------------------------------------------------------

* The input alternates about the slicer's own threshold, so every decision
* is made against the opposite previous one. Eight decisions are read from
* 600 ps, once the dividers run.
*
* The buffer's gain with the bank clocked differs from its static gain, so
* the 1 mV pass scales its step by the input the 5 mV pass read.
let size = 0 * vector(2)
let size[0] = 5m
let size[1] = 1m
let pass_failed = 0 * vector(2)
let delay_rise = 0 * vector(2)
let delay_fall = 0 * vector(2)
let margin = 0 * vector(2)
let nearest = 0 * vector(2)
let farthest = 0 * vector(2)
let mean = 0 * vector(2)
let correction = 1
let current = 1

let bit = 0
while bit lt 8
  let level = supply * (bit eq 7)
  alter vcode$&bit dc = $&level
  let bit = bit + 1
end

let pass = 0
while pass lt 2
  let millivolts = size[pass] * 1000
  if thr_failed ne 0
    let pass_failed[pass] = 1
  else
    let amplitude = correction * size[pass] / slope[2]
    alter vbase dc = $&source128
    alter vsearch dc = 0
    alter vstepamp dc = $&amplitude

    tran 0.5p 1.75n 0 0.5p
    let tend = time[length(time) - 1]
    if tend lt 1.74n
      echo "error: $&millivolts mV decision pass stopped at $&tend"
      let pass_failed[pass] = 1
    end

    let slicerin = v(bep) - v(ben)
    let tlook = 600p
    let rise = 0
    let fall = 0
    let early = 1
    let near = 1
    let far = 0
    let total = 0
    let first = -1
    let decision = 0
    while decision lt 8
      let tck = -1
      let tq = -1
      let t4 = -1
      meas tran tck when v(ck)=$&half rise=1 td=$&tlook > /dev/null
      meas tran tq when v(q)=$&half cross=1 td=$&tck > /dev/null
      meas tran t4 when v(ck4)=$&half cross=1 td=$&tck > /dev/null
      let tin = tck - 2.5p
      let tread = tck + 120p
      let tcap = t4 + 40p
      let vin = 1
      let qlevel = -1
      let ck4level = -1
      meas tran vin find slicerin at=$&tin > /dev/null
      meas tran qlevel find v(q) at=$&tread > /dev/null
      meas tran ck4level find v(ck4) at=$&tcap > /dev/null
      let sample = -1
      if ck4level gt half
        meas tran sample find v(xdm.s0n) at=$&tcap > /dev/null
      else
        meas tran sample find v(xdm.s1n) at=$&tcap > /dev/null
      end
      if (tck lt 0) or (tq lt 0) or (t4 lt 0) or (vin gt 0.5) or (qlevel lt 0) or (ck4level lt 0) or (sample lt 0)
        echo "error: decision $&decision of the $&millivolts mV pass not read"
        let pass_failed[pass] = 1
        break
      end
      let up = qlevel gt half
      let above = vin gt threshold[2]
      if first lt 0
        let first = tck
      end
      if (tq - tck) gt 125p
        echo "error: decision $&decision of the $&millivolts mV pass took more than a cycle"
        let pass_failed[pass] = 1
      end
      if up ne above
        echo "error: decision $&decision of the $&millivolts mV pass went the wrong way"
        let pass_failed[pass] = 1
      end
      if (sample lt half) ne up
        echo "error: demux first rank took the wrong value at decision $&decision of the $&millivolts mV pass"
        let pass_failed[pass] = 1
      end
      if up
        let rise = max(rise, tq - tck)
      else
        let fall = max(fall, tq - tck)
      end
      let early = min(early, t4 - tq)
      let near = min(near, abs(vin - threshold[2]))
      let far = max(far, abs(vin - threshold[2]))
      let total = total + abs(vin - threshold[2])
      let tlook = tck + 10p
      let decision = decision + 1
    end
    let delay_rise[pass] = rise
    let delay_fall[pass] = fall
    let margin[pass] = early
    let nearest[pass] = near
    let farthest[pass] = far
    let mean[pass] = total / 8
    if (pass eq 0) and (pass_failed[0] eq 0)
      let correction = size[0] / mean[0]
    end

    if (pass eq 0) and (first gt 0)
      let tstop = first + 1000p
      meas tran current avg i(vslicer) from=$&first to=$&tstop > /dev/null
      if current gt 0
        echo "error: supply current of the slicer not read"
        let pass_failed[pass] = 1
      end
    end
    destroy all
  end
  let pass = pass + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if thr_failed eq 0
  let thr28  = threshold[0] * 1000
  let thr78  = threshold[1] * 1000
  let thr128 = threshold[2] * 1000
  let thr178 = threshold[3] * 1000
  let thr228 = threshold[4] * 1000
  let gain = (threshold[4] - threshold[0]) / 400m
  let nominal = 2m * (codes - 128)
  let errmax = vecmax(abs(threshold - nominal)) * 1000
  let dacmax = vecmax(abs(dacout - nominal)) * 1000
  echo "threshold_code28_mv = $&thr28"
  echo "threshold_code78_mv = $&thr78"
  echo "threshold_code128_mv = $&thr128"
  echo "threshold_code178_mv = $&thr178"
  echo "threshold_code228_mv = $&thr228"
  echo "threshold_gain = $&gain"
  echo "threshold_error_max_mv = $&errmax"
  echo "dac_error_max_mv = $&dacmax"

  let cmup = (trialread[6] - trialread[5]) / 400m
  let cmdown = (trialread[8] - trialread[7]) / 400m
  let vtup = (trialread[10] - trialread[9]) / 400m
  let vtdown = (trialread[12] - trialread[11]) / 400m
  let cmslope = (cmup - cmdown) / (2 * cmstep * 1000) / gain * 100
  let vtslope = (vtup - vtdown) / (2 * cmstep * 1000) / gain * 100
  let cmsense = abs(cmslope)
  let apart = max(abs(vtup - cmup), abs(vtdown - cmdown)) / gain * 100
  echo "threshold_gain_cm_up = $&cmup"
  echo "threshold_gain_cm_down = $&cmdown"
  echo "threshold_gain_vt_up = $&vtup"
  echo "threshold_gain_vt_down = $&vtdown"
  echo "threshold_gain_cm_slope_pct_per_mv = $&cmslope"
  echo "threshold_gain_vt_slope_pct_per_mv = $&vtslope"
  echo "threshold_gain_cm_sensitivity_pct_per_mv = $&cmsense"
  echo "threshold_gain_vt_against_cm_pct = $&apart"
end

if pass_failed[0] eq 0
  let rise = delay_rise[0] * 1e12
  let fall = delay_fall[0] * 1e12
  let ctq = max(rise, fall)
  let isup = -current * 1e6
  let power = -current * supply * 1e6
  let average = mean[0] * 1000
  echo "clk_to_q_rise_ps = $&rise"
  echo "clk_to_q_fall_ps = $&fall"
  echo "clk_to_q_ps = $&ctq"
  echo "supply_current_ua = $&isup"
  echo "power_uw = $&power"
  echo "input_5mv_mv = $&average"
end

if pass_failed[1] eq 0
  let rise = delay_rise[1] * 1e12
  let fall = delay_fall[1] * 1e12
  let ctq = max(rise, fall)
  let early = margin[1] * 1e12
  let near = nearest[1] * 1000
  let far = farthest[1] * 1000
  echo "clk_to_q_1mv_rise_ps = $&rise"
  echo "clk_to_q_1mv_fall_ps = $&fall"
  echo "clk_to_q_1mv_ps = $&ctq"
  echo "demux_margin_ps = $&early"
  echo "input_1mv_min_mv = $&near"
  echo "input_1mv_max_mv = $&far"
end
.endc

.end
