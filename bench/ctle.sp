* ctle.sp  --  CTLE loaded by VGA1, gain, peaking and power

* ----------------------------------------------------------------------------
* ctle.sp  --  CTLE peaking and power, loaded by VGA1
* ----------------------------------------------------------------------------

.include ../circuits/rx_bias.sp
.include ../circuits/rx_term.sp
.include ../circuits/rx_ctle.sp
.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp
.include ../circuits/rx_balance.sp

* ============================================================================
* Supply, bias and controls
* ============================================================================

* Vctle carries the CTLE's supply alone, including the balancing loop's
* injection, which flows through the CTLE loads.
Vsupply vdd      0         {vdd}
Vctle   vdd      vdd_ctle  0
Iref    vdd      iref      {10u/rfactor}

* gain code 32
Vcode5  code5    0  {vdd}
Vcode4  code4    0  0
Vcode3  code3    0  0
Vcode2  code2    0  0
Vcode1  code1    0  0
Vcode0  code0    0  0

Vshort  short    0  0
Vfast   fast     0  {vdd}
Vpreset preset   0  0

* ============================================================================
* CTLE and its load
* ============================================================================

* The balancing loop senses the VGA2 output. With no VGA3 the loop gain is
* lower, but it still holds the CTLE load at its operating point.
Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vdd 0  rx_bias
Xterm   padp padn vcm acp acn vdd 0                                        rx_term
Xctle   acp acn short c1p c1n vcm ib_ctle vdd_ctle 0                       rx_ctle
Xvga1   c1p c1n vgain v1p v1n ib_vga1 vdd 0                                rx_vga
Xvga2   v1p v1n vgain v2p v2n ib_vga2 vdd 0                                rx_vga
Xgain   code5 code4 code3 code2 code1 code0 vgain ib_gain vdd 0            rx_gain_dac
Xbal    v2p v2n fast preset c1p c1n ib_bal vdd 0                           rx_balance

* Diodes at the blocks' own density hold the unused mirror outputs at their
* operating point, and a resistor from the supply stands for the ladder on
* its sink.
Rthr    vdd      ib_thr    {3k*rfactor}
Nvga3   ib_vga3  ib_vga3  0  0  nmos_slvt  l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2.72u pdej=2.72u
Nbufe   ib_bufe  ib_bufe  0  0  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n
Nbufo   ib_bufo  ib_bufo  0  0  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n

* wire between blocks
Cw_padp     padp     0  {1f*wire}
Cw_padn     padn     0  {1f*wire}
Cw_vcm      vcm      0  {1f*wire}
Cw_acp      acp      0  {1f*wire}
Cw_acn      acn      0  {1f*wire}
Cw_c1p      c1p      0  {1f*wire}
Cw_c1n      c1n      0  {1f*wire}
Cw_v1p      v1p      0  {1f*wire}
Cw_v1n      v1n      0  {1f*wire}
Cw_v2p      v2p      0  {1f*wire}
Cw_v2n      v2n      0  {1f*wire}
Cw_vgain    vgain    0  {1f*wire}
Cw_ib_ctle  ib_ctle  0  {1f*wire}
Cw_ib_vga1  ib_vga1  0  {1f*wire}
Cw_ib_vga2  ib_vga2  0  {1f*wire}
Cw_ib_vga3  ib_vga3  0  {1f*wire}
Cw_ib_gain  ib_gain  0  {1f*wire}
Cw_ib_bal   ib_bal   0  {1f*wire}
Cw_ib_thr   ib_thr   0  {1f*wire}

* ============================================================================
* Bench driver
* ============================================================================

* 1 V differential open circuit behind 50 ohm a side
Vdrvp   drvp    0  dc 0 ac 0.5
Vdrvn   drvn    0  dc 0 ac 0.5 180
Rdrvp   drvp    padp  50
Rdrvn   drvn    padn  50

* ============================================================================
* Gain, peaking and power
* ============================================================================

.option klu

* A failed meas keeps its old value, so each result is preset to a sentinel
* and tested before it is printed. The bandwidth is read 3 dB below the peak.
.control
op
let ctle_power_uw = 1e6 * i(vctle) * v(vdd)
let ctle_out_drop_mv = 1e3 * (v(vdd) - (v(c1p) + v(c1n)) / 2)
echo ctle_power_uw = $&ctle_power_uw
echo ctle_out_drop_mv = $&ctle_out_drop_mv

ac dec 50 10meg 100g
let gain = db((v(c1p) - v(c1n)) / (v(padp) - v(padn)))

let gain_low = -1e30
meas ac gain_low find gain at=100meg
let gain_nyquist = -1e30
meas ac gain_nyquist find gain at=8g

* peak by search over the sweep
let k = 0
let kpeak = 0
while k lt length(gain)
  if gain[k] gt gain[kpeak]
    let kpeak = k
  end
  let k = k + 1
end
let peak_freq = real(frequency[kpeak])
let ctle_peak_freq_ghz = peak_freq / 1e9
let bw_level = gain[kpeak] - 3
let bw_freq = -1e30
meas ac bw_freq when gain = bw_level fall=1 from=$&peak_freq

* results
if gain_low lt -1e29 or gain_nyquist lt -1e29
  echo error: ctle gain at 100 MHz or 8 GHz not measured
else
  let ctle_gain_100mhz_db = gain_low
  let ctle_gain_8ghz_db = gain_nyquist
  let ctle_peaking_db = gain_nyquist - gain_low
  echo ctle_gain_100mhz_db = $&ctle_gain_100mhz_db
  echo ctle_gain_8ghz_db = $&ctle_gain_8ghz_db
  echo ctle_peaking_db = $&ctle_peaking_db
end
if kpeak eq 0 or kpeak eq length(gain) - 1
  echo error: ctle peak at the end of the sweep
else
  echo ctle_peak_freq_ghz = $&ctle_peak_freq_ghz
end
if bw_freq lt -1e29
  echo error: ctle_bw_ghz not measured
else
  let ctle_bw_ghz = bw_freq / 1e9
  echo ctle_bw_ghz = $&ctle_bw_ghz
end
.endc

.end
