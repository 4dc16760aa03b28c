clocks: clock receiver, dividers and demultiplexers under slicer load
* ----------------------------------------------------------------------------
* clocks.sp  --  clock block and demultiplexers with their real loads
* ----------------------------------------------------------------------------

.include ../circuits/rx_slicer.sp
.include ../circuits/rx_clk.sp
.include ../circuits/rx_demux.sp

* ============================================================================
* Supplies
* ============================================================================

.param vcm={vdd-0.18}
.param bhi={vcm+0.075} blo={vcm-0.075}

* Supplies ramp up from zero, so the dividers start from a power-up state and
* the operating point has no floating dynamic node to resolve.
Vdd     vdd     0  pwl(0 0 200p {vdd})
Vclk    vddclk  0  pwl(0 0 200p {vdd})
Vdmx    vdddmx  0  pwl(0 0 200p {vdd})
Vsl     vddsl   0  pwl(0 0 200p {vdd})

* ============================================================================
* Bench clock, 8 GHz through 50 ohm a side
* ============================================================================

* Crossings at 110 ps + k*125 ps (ck8p rising) and 172.5 ps + k*125 ps.
Vck8p   srcp  0  pulse(0 {vdd} 100p 20p 20p 42.5p 125p)
Vck8n   srcn  0  pulse({vdd} 0 100p 20p 20p 42.5p 125p)
Rck8p   srcp  ck8p  50
Rck8n   srcn  ck8n  50

* ============================================================================
* Slicer bus, PRBS4 at 16 GBd
* ============================================================================

* Symbol edges fall midway between the even and odd sampling instants for a
* clock delay near 25 ps, so every slicer sees +-150 mV at its instant.
Vbusp bussp 0 pwl(0 {blo} 98.75p {blo} 108.75p {bhi} 161.25p {bhi} 171.25p {bhi}
+ 223.75p {bhi} 233.75p {bhi} 286.25p {bhi} 296.25p {bhi} 348.75p {bhi}
+ 358.75p {blo} 411.25p {blo} 421.25p {blo} 473.75p {blo} 483.75p {blo}
+ 536.25p {blo} 546.25p {bhi} 598.75p {bhi} 608.75p {blo} 661.25p {blo}
+ 671.25p {blo} 723.75p {blo} 733.75p {bhi} 786.25p {bhi} 796.25p {bhi}
+ 848.75p {bhi} 858.75p {blo} 911.25p {blo} 921.25p {bhi} 973.75p {bhi}
+ 983.75p {blo} 1036.25p {blo}
+ ) r=98.75p
Vbusn bussn 0 pwl(0 {bhi} 98.75p {bhi} 108.75p {blo} 161.25p {blo} 171.25p {blo}
+ 223.75p {blo} 233.75p {blo} 286.25p {blo} 296.25p {blo} 348.75p {blo}
+ 358.75p {bhi} 411.25p {bhi} 421.25p {bhi} 473.75p {bhi} 483.75p {bhi}
+ 536.25p {bhi} 546.25p {blo} 598.75p {blo} 608.75p {bhi} 661.25p {bhi}
+ 671.25p {bhi} 723.75p {bhi} 733.75p {blo} 786.25p {blo} 796.25p {blo}
+ 848.75p {blo} 858.75p {bhi} 911.25p {bhi} 921.25p {blo} 973.75p {blo}
+ 983.75p {bhi} 1036.25p {bhi}
+ ) r=98.75p
Vref    vref  0  {vcm}

* bank buffer output resistance
Rbusp   bussp busp  {450*rfactor}
Rbusn   bussn busn  {450*rfactor}

* ============================================================================
* Clock block, slicers and demultiplexers
* ============================================================================

Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vddclk vss  rx_clk

Xsl_e0  busp busn vref vref ck   d_e0  db_e0  vddsl vss  rx_slicer
Xsl_e1  busp busn vref vref ck   d_e1  db_e1  vddsl vss  rx_slicer
Xsl_e2  busp busn vref vref ck   d_e2  db_e2  vddsl vss  rx_slicer
Xsl_err busp busn vref vref ck   d_err db_err vddsl vss  rx_slicer
Xsl_o0  busp busn vref vref ckb  d_o0  db_o0  vddsl vss  rx_slicer
Xsl_o1  busp busn vref vref ckb  d_o1  db_o1  vddsl vss  rx_slicer
Xsl_o2  busp busn vref vref ckb  d_o2  db_o2  vddsl vss  rx_slicer
Xsl_dum busp busn vref vref ckb  d_dum db_dum vddsl vss  rx_slicer

Xdm_e0  d_e0  ck4  ck2    rx0  rx3  rx6  rx9   vdddmx vss  rx_demux
Xdm_e1  d_e1  ck4  ck2    rx1  rx4  rx7  rx10  vdddmx vss  rx_demux
Xdm_e2  d_e2  ck4  ck2    rx2  rx5  rx8  rx11  vdddmx vss  rx_demux
Xdm_err d_err ck4  ck2    rx24 rx25 rx26 rx27  vdddmx vss  rx_demux
Xdm_o0  d_o0  ck4b clk2g  rx12 rx15 rx18 rx21  vdddmx vss  rx_demux
Xdm_o1  d_o1  ck4b clk2g  rx13 rx16 rx19 rx22  vdddmx vss  rx_demux
Xdm_o2  d_o2  ck4b clk2g  rx14 rx17 rx20 rx23  vdddmx vss  rx_demux

Vss     vss   0  0

* ============================================================================
* Wire and logic loads
* ============================================================================

* clock nets, clk2g with the logic's clock input
Cw_ck8p   ck8p   vss  {1f*wire}
Cw_ck8n   ck8n   vss  {1f*wire}
Cw_ck     ck     vss  {1f*wire}
Cw_ckb    ckb    vss  {1f*wire}
Cw_ck4    ck4    vss  {1f*wire}
Cw_ck4b   ck4b   vss  {1f*wire}
Cw_ck2    ck2    vss  {1f*wire}
Cw_clk2g  clk2g  vss  {1f*wire}
Cl_clk2g  clk2g  vss  3f

* slicer outputs
Cw_d_e0   d_e0   vss  {1f*wire}
Cw_d_e1   d_e1   vss  {1f*wire}
Cw_d_e2   d_e2   vss  {1f*wire}
Cw_d_err  d_err  vss  {1f*wire}
Cw_d_o0   d_o0   vss  {1f*wire}
Cw_d_o1   d_o1   vss  {1f*wire}
Cw_d_o2   d_o2   vss  {1f*wire}

* outputs, wire and one logic input each
Cw_rx0    rx0    vss  {1f*wire + 1f}
Cw_rx1    rx1    vss  {1f*wire + 1f}
Cw_rx2    rx2    vss  {1f*wire + 1f}
Cw_rx3    rx3    vss  {1f*wire + 1f}
Cw_rx4    rx4    vss  {1f*wire + 1f}
Cw_rx5    rx5    vss  {1f*wire + 1f}
Cw_rx6    rx6    vss  {1f*wire + 1f}
Cw_rx7    rx7    vss  {1f*wire + 1f}
Cw_rx8    rx8    vss  {1f*wire + 1f}
Cw_rx9    rx9    vss  {1f*wire + 1f}
Cw_rx10   rx10   vss  {1f*wire + 1f}
Cw_rx11   rx11   vss  {1f*wire + 1f}
Cw_rx12   rx12   vss  {1f*wire + 1f}
Cw_rx13   rx13   vss  {1f*wire + 1f}
Cw_rx14   rx14   vss  {1f*wire + 1f}
Cw_rx15   rx15   vss  {1f*wire + 1f}
Cw_rx16   rx16   vss  {1f*wire + 1f}
Cw_rx17   rx17   vss  {1f*wire + 1f}
Cw_rx18   rx18   vss  {1f*wire + 1f}
Cw_rx19   rx19   vss  {1f*wire + 1f}
Cw_rx20   rx20   vss  {1f*wire + 1f}
Cw_rx21   rx21   vss  {1f*wire + 1f}
Cw_rx22   rx22   vss  {1f*wire + 1f}
Cw_rx23   rx23   vss  {1f*wire + 1f}
Cw_rx24   rx24   vss  {1f*wire + 1f}
Cw_rx25   rx25   vss  {1f*wire + 1f}
Cw_rx26   rx26   vss  {1f*wire + 1f}
Cw_rx27   rx27   vss  {1f*wire + 1f}

* ============================================================================
* Analysis
* ============================================================================

.option klu

.control
tran 1p 6.6n 0 1p
let tlast = time[length(time) - 1]
if tlast lt 6.599n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

* normalised waveforms
let vsup = v(vdd)[length(time) - 1]
let nsp  = v(srcp)/vsup
let nsn  = v(srcn)/vsup
let nck  = v(ck)/vsup
let nckb = v(ckb)/vsup
let nc4  = v(ck4)/vsup
let nc4b = v(ck4b)/vsup
let nc2  = v(ck2)/vsup
let ncg  = v(clk2g)/vsup

* ---------------------------------------------------------------- slicer clocks
* worst of four cycles from 2.5 ns
let ck_delay_ps = 0
let ckb_delay_ps = 0
let duty_error_ps = 0
let skew_ps = 0
let start = 2.5n
let cycle = 0
while cycle lt 4
  meas tran tsp  when nsp=0.5  rise=1 td=$&start  > /dev/null
  meas tran tck  when nck=0.5  rise=1 td=$&tsp    > /dev/null
  meas tran tckf when nck=0.5  fall=1 td=$&tck    > /dev/null
  meas tran tsn  when nsn=0.5  rise=1 td=$&tsp    > /dev/null
  meas tran tcb  when nckb=0.5 rise=1 td=$&tsn    > /dev/null
  meas tran tcbf when nckb=0.5 fall=1 td=$&tcb    > /dev/null
  let tlook = tcbf - 30p
  meas tran tck2 when nck=0.5  rise=1 td=$&tlook  > /dev/null
  let ck_delay_ps  = max(ck_delay_ps, (tck - tsp)*1e12)
  let ckb_delay_ps = max(ckb_delay_ps, (tcb - tsn)*1e12)
  let duty_error_ps = max(duty_error_ps, abs(tckf - tck - 62.5p)*1e12)
  let duty_error_ps = max(duty_error_ps, abs(tcbf - tcb - 62.5p)*1e12)
  let skew_ps = max(skew_ps, abs(tcb - tckf)*1e12)
  let skew_ps = max(skew_ps, abs(tck2 - tcbf)*1e12)
  let start = tck2 - 20p
  let cycle = cycle + 1
end
let phase_error_ps = (tcb - tck)*1e12 - 62.5
print ck_delay_ps ckb_delay_ps duty_error_ps skew_ps phase_error_ps

* ---------------------------------------------------------------- dividers
* ck4b follows ck4, and clk2g follows ck2, half an 8 GHz period late.
meas tran t4a  when nc4=0.5  rise=1 td=2.5n   > /dev/null
meas tran t4b  when nc4=0.5  rise=9 td=2.5n   > /dev/null
meas tran t4o  when nc4b=0.5 rise=1 td=$&t4a  > /dev/null
meas tran t2a  when nc2=0.5  rise=1 td=2.5n   > /dev/null
meas tran t2b  when nc2=0.5  rise=5 td=2.5n   > /dev/null
meas tran t2o  when ncg=0.5  rise=1 td=$&t2a  > /dev/null
let ck4_period_ps = (t4b - t4a)*1e12/8
let ck2_period_ps = (t2b - t2a)*1e12/4
let ck4b_lag_ps = (t4o - t4a)*1e12
let clk2g_lag_ps = (t2o - t2a)*1e12
let divider_ok = 1
if abs(ck4_period_ps - 250) gt 1
  let divider_ok = 0
end
if abs(ck2_period_ps - 500) gt 1
  let divider_ok = 0
end
if abs(ck4b_lag_ps - 62.5) gt 31
  let divider_ok = 0
end
if abs(clk2g_lag_ps - 62.5) gt 31
  let divider_ok = 0
end
print ck4_period_ps ck2_period_ps ck4b_lag_ps clk2g_lag_ps divider_ok

* ---------------------------------------------------------------- power
meas tran vsupply avg v(vdd)    from=2.5n to=6.5n > /dev/null
meas tran iclk    avg i(vclk)   from=2.5n to=6.5n > /dev/null
meas tran idmx    avg i(vdmx)   from=2.5n to=6.5n > /dev/null
meas tran isl     avg i(vsl)    from=2.5n to=6.5n > /dev/null
let clock_power_mw  = -iclk*vsupply*1e3
let demux_power_mw  = -idmx*vsupply*1e3
let slicer_power_mw = -isl*vsupply*1e3
print clock_power_mw demux_power_mw slicer_power_mw

* ---------------------------------------------------------------- demux order
* Nine clk2g edges from 2 ns. At each, the even and odd phases are read as one
* group of eight symbols and appended to the stream, which must be PRBS4.
* Every other demultiplexer must agree with the first of its bank.
let vth = vsupply/2
let nedge = 9
let edges = vector(nedge)
let start = 2n
let k = 0
while k lt nedge
  meas tran tedge when ncg=0.5 rise=1 td=$&start > /dev/null
  let edges[$&k] = tedge
  let start = tedge + 10p
  let k = k + 1
end

let stream = vector(8*nedge)
let demux_mismatches = 0
let k = 0
while k lt nedge
  let tk = edges[$&k]
  let p = 0
  while p lt 4
    let ne0 = 3*p
    let ne1 = 3*p + 1
    let ne2 = 3*p + 2
    let ner = 24 + p
    let no0 = 12 + 3*p
    let no1 = 13 + 3*p
    let no2 = 14 + 3*p
    meas tran be0 find v(rx$&ne0) at=$&tk > /dev/null
    meas tran be1 find v(rx$&ne1) at=$&tk > /dev/null
    meas tran be2 find v(rx$&ne2) at=$&tk > /dev/null
    meas tran ber find v(rx$&ner) at=$&tk > /dev/null
    meas tran bo0 find v(rx$&no0) at=$&tk > /dev/null
    meas tran bo1 find v(rx$&no1) at=$&tk > /dev/null
    meas tran bo2 find v(rx$&no2) at=$&tk > /dev/null
    let ie = 8*k + 2*p
    let io = ie + 1
    let stream[$&ie] = be0 gt vth
    let stream[$&io] = bo0 gt vth
    let demux_mismatches = demux_mismatches + ((be1 gt vth) ne (be0 gt vth))
    let demux_mismatches = demux_mismatches + ((be2 gt vth) ne (be0 gt vth))
    let demux_mismatches = demux_mismatches + ((ber gt vth) ne (be0 gt vth))
    let demux_mismatches = demux_mismatches + ((bo1 gt vth) ne (bo0 gt vth))
    let demux_mismatches = demux_mismatches + ((bo2 gt vth) ne (bo0 gt vth))
    let p = p + 1
  end
  let k = k + 1
end

compose pattern values 1 1 1 1 0 0 0 1 0 0 1 1 0 1 0
let demux_order_ok = 0
let offset = 0
while offset lt 15
  let bad = 0
  let i = 0
  while i lt 8*nedge
    let j = offset + i
    let j = j - 15*floor(j/15)
    let bad = bad + (stream[$&i] ne pattern[$&j])
    let i = i + 1
  end
  if bad eq 0
    let demux_order_ok = 1
  end
  let offset = offset + 1
end
print demux_order_ok demux_mismatches

* ---------------------------------------------------------------- demux timing
* Setup and hold of the first even and first odd demultiplexer, from each
* output edge to the clk2g rising edges either side of it. A cycle without
* a change must not cross mid-rail at all.
let demux_setup_ps = 500
let demux_hold_ps = 500
let demux_edges = 0
let demux_glitches = 0
foreach net rx0 rx3 rx6 rx9 rx12 rx15 rx18 rx21
  let k = 0
  while k lt nedge - 1
    let ta = edges[$&k]
    let kn = k + 1
    let tb = edges[$&kn]
    meas tran va find v($net) at=$&ta > /dev/null
    meas tran vb find v($net) at=$&tb > /dev/null
    if (va gt vth) ne (vb gt vth)
      meas tran tx when v($net)=$&vth cross=1 td=$&ta > /dev/null
      let demux_hold_ps = min(demux_hold_ps, (tx - ta)*1e12)
      let demux_setup_ps = min(demux_setup_ps, (tb - tx)*1e12)
      let demux_edges = demux_edges + 1
    else
      meas tran vlow  min v($net) from=$&ta to=$&tb > /dev/null
      meas tran vhigh max v($net) from=$&ta to=$&tb > /dev/null
      if (vlow lt vth) and (vhigh gt vth)
        let demux_glitches = demux_glitches + 1
      end
    end
    let k = k + 1
  end
end
print demux_setup_ps demux_hold_ps demux_edges demux_glitches
.endc

.end
