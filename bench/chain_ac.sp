* chain_ac.sp  --  closed chain .ac at gain codes 0 and 63, fast and slow

* ----------------------------------------------------------------------------
* chain_ac.sp  --  closed-chain ac, coupling and balancing-loop corners
* ----------------------------------------------------------------------------

.include ../circuits/rx_bias.sp
.include ../circuits/rx_term.sp
.include ../circuits/rx_ctle.sp
.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp
.include ../circuits/rx_balance.sp
.include ../circuits/rx_slicer_buf.sp
.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_slicer.sp

.param code=63 fast=1 preset=0 short=0

* ============================================================================
* Supply, bias and controls
* ============================================================================

Vsupply vdd     0  {vdd}
Iref    vdd     iref  {10u/rfactor}

* gain code bits from the parameter code, MSB first
Vcode5  code5   0  {vdd*(floor(code/32)-2*floor(code/64))}
Vcode4  code4   0  {vdd*(floor(code/16)-2*floor(code/32))}
Vcode3  code3   0  {vdd*(floor(code/8)-2*floor(code/16))}
Vcode2  code2   0  {vdd*(floor(code/4)-2*floor(code/8))}
Vcode1  code1   0  {vdd*(floor(code/2)-2*floor(code/4))}
Vcode0  code0   0  {vdd*(code-2*floor(code/2))}

Vshort  short   0  {short*vdd}
Vfast   fast    0  {fast*vdd}
Vpreset preset  0  {preset*vdd}

* ============================================================================
* Chain
* ============================================================================

Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vdd 0  rx_bias
Xterm   padp padn vcm acp acn vdd 0                                        rx_term
Xctle   acp acn short c1p c1n vcm ib_ctle vdd 0                            rx_ctle
Xvga1   c1p c1n vgain v1p v1n ib_vga1 vdd 0                                rx_vga
Xvga2   v1p v1n vgain v2p v2n ib_vga2 vdd 0                                rx_vga
Xvga3   v2p v2n vgain busp busn ib_vga3 vdd 0                              rx_vga
Xgain   code5 code4 code3 code2 code1 code0 vgain ib_gain vdd 0            rx_gain_dac
Xbal    busp busn fast preset c1p c1n ib_bal vdd 0                         rx_balance

* The threshold ladder sets the bank buffers' common-mode reference
Xladder thr_hi thr_mid thr_lo ib_thr vdd 0                                 rx_thr_ladder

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
Cw_busp     busp     0  {1f*wire}
Cw_busn     busn     0  {1f*wire}
Cw_vgain    vgain    0  {1f*wire}
Cw_ib_ctle  ib_ctle  0  {1f*wire}
Cw_ib_vga1  ib_vga1  0  {1f*wire}
Cw_ib_vga2  ib_vga2  0  {1f*wire}
Cw_ib_vga3  ib_vga3  0  {1f*wire}
Cw_ib_gain  ib_gain  0  {1f*wire}
Cw_ib_bal   ib_bal   0  {1f*wire}
Cw_ib_thr   ib_thr   0  {1f*wire}
Cw_thr_mid  thr_mid  0  {1f*wire}
Cw_ib_bufe  ib_bufe  0  {1f*wire}
Cw_ib_bufo  ib_bufo  0  {1f*wire}

* ============================================================================
* Slicer bus
* ============================================================================

* Both bank buffers, each with its four slicers. Thresholds sit at the bus
* common mode and every clock is low, so the slicers load the buffers in
* precharge.
Xbuf_e  busp busn thr_mid bep ben ib_bufe vdd 0 rx_slicer_buf
Xbuf_o  busp busn thr_mid bop bon ib_bufo vdd 0 rx_slicer_buf
Vref    ref     0  {vdd-0.18}
Vclk    clk     0  0
Xslc0   bep ben ref ref clk q0 qb0 vdd 0 rx_slicer
Xslc1   bep ben ref ref clk q1 qb1 vdd 0 rx_slicer
Xslc2   bep ben ref ref clk q2 qb2 vdd 0 rx_slicer
Xslc3   bep ben ref ref clk q3 qb3 vdd 0 rx_slicer
Xslc4   bop bon ref ref clk q4 qb4 vdd 0 rx_slicer
Xslc5   bop bon ref ref clk q5 qb5 vdd 0 rx_slicer
Xslc6   bop bon ref ref clk q6 qb6 vdd 0 rx_slicer
Xslc7   bop bon ref ref clk q7 qb7 vdd 0 rx_slicer
Cw_bep  bep     0  {1f*wire}
Cw_ben  ben     0  {1f*wire}
Cw_bop  bop     0  {1f*wire}
Cw_bon  bon     0  {1f*wire}

* ============================================================================
* Bench driver
* ============================================================================

* 1 V differential open circuit behind 50 ohm a side
Vdrvp   drvp    0  dc 0 ac 0.5
Vdrvn   drvn    0  dc 0 ac 0.5 180
Rdrvp   drvp    padp  50
Rdrvn   drvn    padn  50

* ============================================================================
* Corners of the closed chain
* ============================================================================

.option klu

* The coupling corner is read from the pads to the CTLE input and the loop
* corner from the CTLE input to the bus, each 3 dB below its mid-band value.
* The loop gain at DC is the mid-band gain over the gain at 10 mHz.
.control

alterparam code = 0
alterparam fast = 1
reset
ac dec 20 10m 40g
let chain = db((v(busp) - v(busn)) / (v(drvp) - v(drvn)))
let coupling = db((v(acp) - v(acn)) / (v(padp) - v(padn)))
let loop = db((v(busp) - v(busn)) / (v(acp) - v(acn)))
let slope = deriv(chain)
meas ac coupling_mid find coupling at=100meg
let coupling_edge = coupling_mid - 3
meas ac coupling_corner when coupling = coupling_edge cross=1
meas ac loop_mid find loop at=50meg
let loop_edge = loop_mid - 3
meas ac loop_corner when loop = loop_edge cross=1
meas ac loop_low find loop at=10m
meas ac chain_mid find chain at=100meg
meas ac chain_peak max chain from=100meg to=40g
meas ac peak_freq when slope = 0 fall=1 from=100meg
let ac_corner_mhz = coupling_corner / 1e6
let loop_corner_khz = loop_corner / 1e3
let loop_dc_gain_db = loop_mid - loop_low
let peak_ghz = peak_freq / 1e9
let loop_time_constant_ns = 1e9 / (2 * pi * loop_corner)
echo ac_corner_mhz_c0_fast = $&ac_corner_mhz
echo loop_corner_khz_c0_fast = $&loop_corner_khz
echo loop_time_constant_ns_c0_fast = $&loop_time_constant_ns
echo loop_dc_gain_db_c0_fast = $&loop_dc_gain_db
echo gain_100mhz_db_c0_fast = $&chain_mid
echo peak_gain_db_c0_fast = $&chain_peak
echo peak_freq_ghz_c0_fast = $&peak_ghz
destroy all

alterparam code = 63
alterparam fast = 1
reset
ac dec 20 10m 40g
let chain = db((v(busp) - v(busn)) / (v(drvp) - v(drvn)))
let coupling = db((v(acp) - v(acn)) / (v(padp) - v(padn)))
let loop = db((v(busp) - v(busn)) / (v(acp) - v(acn)))
let slope = deriv(chain)
meas ac coupling_mid find coupling at=100meg
let coupling_edge = coupling_mid - 3
meas ac coupling_corner when coupling = coupling_edge cross=1
meas ac loop_mid find loop at=50meg
let loop_edge = loop_mid - 3
meas ac loop_corner when loop = loop_edge cross=1
meas ac loop_low find loop at=10m
meas ac chain_mid find chain at=100meg
meas ac chain_peak max chain from=100meg to=40g
meas ac peak_freq when slope = 0 fall=1 from=100meg
let ac_corner_mhz = coupling_corner / 1e6
let loop_corner_khz = loop_corner / 1e3
let loop_dc_gain_db = loop_mid - loop_low
let peak_ghz = peak_freq / 1e9
let loop_time_constant_ns = 1e9 / (2 * pi * loop_corner)
echo ac_corner_mhz_c63_fast = $&ac_corner_mhz
echo loop_corner_khz_c63_fast = $&loop_corner_khz
echo loop_time_constant_ns_c63_fast = $&loop_time_constant_ns
echo loop_dc_gain_db_c63_fast = $&loop_dc_gain_db
echo gain_100mhz_db_c63_fast = $&chain_mid
echo peak_gain_db_c63_fast = $&chain_peak
echo peak_freq_ghz_c63_fast = $&peak_ghz
destroy all

alterparam code = 0
alterparam fast = 0
reset
ac dec 20 10m 40g
let chain = db((v(busp) - v(busn)) / (v(drvp) - v(drvn)))
let coupling = db((v(acp) - v(acn)) / (v(padp) - v(padn)))
let loop = db((v(busp) - v(busn)) / (v(acp) - v(acn)))
let slope = deriv(chain)
meas ac coupling_mid find coupling at=100meg
let coupling_edge = coupling_mid - 3
meas ac coupling_corner when coupling = coupling_edge cross=1
meas ac loop_mid find loop at=50meg
let loop_edge = loop_mid - 3
meas ac loop_corner when loop = loop_edge cross=1
meas ac loop_low find loop at=10m
meas ac chain_mid find chain at=100meg
meas ac chain_peak max chain from=100meg to=40g
meas ac peak_freq when slope = 0 fall=1 from=100meg
let ac_corner_mhz = coupling_corner / 1e6
let loop_corner_khz = loop_corner / 1e3
let loop_dc_gain_db = loop_mid - loop_low
let peak_ghz = peak_freq / 1e9
let loop_time_constant_ns = 1e9 / (2 * pi * loop_corner)
echo ac_corner_mhz_c0_slow = $&ac_corner_mhz
echo loop_corner_khz_c0_slow = $&loop_corner_khz
echo loop_time_constant_ns_c0_slow = $&loop_time_constant_ns
echo loop_dc_gain_db_c0_slow = $&loop_dc_gain_db
echo gain_100mhz_db_c0_slow = $&chain_mid
echo peak_gain_db_c0_slow = $&chain_peak
echo peak_freq_ghz_c0_slow = $&peak_ghz
destroy all

alterparam code = 63
alterparam fast = 0
reset
ac dec 20 10m 40g
let chain = db((v(busp) - v(busn)) / (v(drvp) - v(drvn)))
let coupling = db((v(acp) - v(acn)) / (v(padp) - v(padn)))
let loop = db((v(busp) - v(busn)) / (v(acp) - v(acn)))
let slope = deriv(chain)
meas ac coupling_mid find coupling at=100meg
let coupling_edge = coupling_mid - 3
meas ac coupling_corner when coupling = coupling_edge cross=1
meas ac loop_mid find loop at=50meg
let loop_edge = loop_mid - 3
meas ac loop_corner when loop = loop_edge cross=1
meas ac loop_low find loop at=10m
meas ac chain_mid find chain at=100meg
meas ac chain_peak max chain from=100meg to=40g
meas ac peak_freq when slope = 0 fall=1 from=100meg
let ac_corner_mhz = coupling_corner / 1e6
let loop_corner_khz = loop_corner / 1e3
let loop_dc_gain_db = loop_mid - loop_low
let peak_ghz = peak_freq / 1e9
let loop_time_constant_ns = 1e9 / (2 * pi * loop_corner)
echo ac_corner_mhz_c63_slow = $&ac_corner_mhz
echo loop_corner_khz_c63_slow = $&loop_corner_khz
echo loop_time_constant_ns_c63_slow = $&loop_time_constant_ns
echo loop_dc_gain_db_c63_slow = $&loop_dc_gain_db
echo gain_100mhz_db_c63_slow = $&chain_mid
echo peak_gain_db_c63_slow = $&chain_peak
echo peak_freq_ghz_c63_slow = $&peak_ghz
destroy all
.endc

.end
