* short_release.sp  --  input short released during a top-level symbol

* ----------------------------------------------------------------------------
* short_release.sp  --  release of the input short in mid symbol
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

.param code=63 fast=1 preset=0 short=0 amp=0.5 release=2093.8p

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

Vshort  short   0  PWL(0 {vdd*short} {release} {vdd*short} {release+20p} 0)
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

* repeating 16-symbol PAM4 pattern at 62.5 ps a symbol, amp is the outer
* open-circuit span, each side about its own mid-rail level behind 50 ohm
Vdrvp   drvp    dp  PWL(0.0p {amp*0/12} 500.0p {amp*0/12} 520.0p {amp*3/12} 562.5p {amp*3/12} 582.5p {amp*-1/12} 625.0p {amp*-1/12} 645.0p {amp*1/12} 687.5p {amp*1/12} 707.5p {amp*-3/12} 750.0p {amp*-3/12} 770.0p {amp*3/12} 812.5p {amp*3/12} 832.5p {amp*1/12} 875.0p {amp*1/12} 895.0p {amp*-1/12} 937.5p {amp*-1/12} 957.5p {amp*-3/12} 1000.0p {amp*-3/12} 1020.0p {amp*1/12} 1062.5p {amp*1/12} 1082.5p {amp*3/12} 1125.0p {amp*3/12} 1145.0p {amp*-3/12} 1187.5p {amp*-3/12} 1207.5p {amp*-1/12} 1250.0p {amp*-1/12} 1270.0p {amp*3/12} 1312.5p {amp*3/12} 1332.5p {amp*-1/12} 1375.0p {amp*-1/12} 1395.0p {amp*1/12} 1437.5p {amp*1/12} 1457.5p {amp*-3/12} 1500.0p {amp*-3/12} 1520.0p {amp*3/12} 1562.5p {amp*3/12} 1582.5p {amp*-1/12} 1625.0p {amp*-1/12} 1645.0p {amp*1/12} 1687.5p {amp*1/12} 1707.5p {amp*-3/12} 1750.0p {amp*-3/12} 1770.0p {amp*3/12} 1812.5p {amp*3/12} 1832.5p {amp*1/12} 1875.0p {amp*1/12} 1895.0p {amp*-1/12} 1937.5p {amp*-1/12} 1957.5p {amp*-3/12} 2000.0p {amp*-3/12} 2020.0p {amp*1/12} 2062.5p {amp*1/12} 2082.5p {amp*3/12} 2125.0p {amp*3/12} 2145.0p {amp*-3/12} 2187.5p {amp*-3/12} 2207.5p {amp*-1/12} 2250.0p {amp*-1/12} 2270.0p {amp*3/12} 2312.5p {amp*3/12} 2332.5p {amp*-1/12} 2375.0p {amp*-1/12} 2395.0p {amp*1/12} 2437.5p {amp*1/12} 2457.5p {amp*-3/12} 2500.0p {amp*-3/12} 2520.0p {amp*3/12} 2562.5p {amp*3/12} 2582.5p {amp*-1/12} 2625.0p {amp*-1/12} 2645.0p {amp*1/12} 2687.5p {amp*1/12} 2707.5p {amp*-3/12} 2750.0p {amp*-3/12} 2770.0p {amp*3/12} 2812.5p {amp*3/12} 2832.5p {amp*1/12} 2875.0p {amp*1/12} 2895.0p {amp*-1/12} 2937.5p {amp*-1/12} 2957.5p {amp*-3/12} 3000.0p {amp*-3/12} 3020.0p {amp*1/12} 3062.5p {amp*1/12} 3082.5p {amp*3/12} 3125.0p {amp*3/12} 3145.0p {amp*-3/12} 3187.5p {amp*-3/12} 3207.5p {amp*-1/12} 3250.0p {amp*-1/12} 3270.0p {amp*3/12} 3312.5p {amp*3/12} 3332.5p {amp*-1/12} 3375.0p {amp*-1/12} 3395.0p {amp*1/12} 3437.5p {amp*1/12} 3457.5p {amp*-3/12} 3500.0p {amp*-3/12} 3520.0p {amp*3/12} 3562.5p {amp*3/12} 3582.5p {amp*-1/12} 3625.0p {amp*-1/12} 3645.0p {amp*1/12} 3687.5p {amp*1/12} 3707.5p {amp*-3/12} 3750.0p {amp*-3/12} 3770.0p {amp*3/12} 3812.5p {amp*3/12} 3832.5p {amp*1/12} 3875.0p {amp*1/12} 3895.0p {amp*-1/12} 3937.5p {amp*-1/12} 3957.5p {amp*-3/12} 4000.0p {amp*-3/12} 4020.0p {amp*1/12} 4062.5p {amp*1/12} 4082.5p {amp*3/12} 4125.0p {amp*3/12} 4145.0p {amp*-3/12} 4187.5p {amp*-3/12} 4207.5p {amp*-1/12} 4250.0p {amp*-1/12} 4270.0p {amp*3/12} 4312.5p {amp*3/12} 4332.5p {amp*-1/12} 4375.0p {amp*-1/12} 4395.0p {amp*1/12} 4437.5p {amp*1/12} 4457.5p {amp*-3/12} 4500.0p {amp*-3/12})
Vdrvn   drvn    dn  PWL(0.0p {-amp*0/12} 500.0p {-amp*0/12} 520.0p {-amp*3/12} 562.5p {-amp*3/12} 582.5p {-amp*-1/12} 625.0p {-amp*-1/12} 645.0p {-amp*1/12} 687.5p {-amp*1/12} 707.5p {-amp*-3/12} 750.0p {-amp*-3/12} 770.0p {-amp*3/12} 812.5p {-amp*3/12} 832.5p {-amp*1/12} 875.0p {-amp*1/12} 895.0p {-amp*-1/12} 937.5p {-amp*-1/12} 957.5p {-amp*-3/12} 1000.0p {-amp*-3/12} 1020.0p {-amp*1/12} 1062.5p {-amp*1/12} 1082.5p {-amp*3/12} 1125.0p {-amp*3/12} 1145.0p {-amp*-3/12} 1187.5p {-amp*-3/12} 1207.5p {-amp*-1/12} 1250.0p {-amp*-1/12} 1270.0p {-amp*3/12} 1312.5p {-amp*3/12} 1332.5p {-amp*-1/12} 1375.0p {-amp*-1/12} 1395.0p {-amp*1/12} 1437.5p {-amp*1/12} 1457.5p {-amp*-3/12} 1500.0p {-amp*-3/12} 1520.0p {-amp*3/12} 1562.5p {-amp*3/12} 1582.5p {-amp*-1/12} 1625.0p {-amp*-1/12} 1645.0p {-amp*1/12} 1687.5p {-amp*1/12} 1707.5p {-amp*-3/12} 1750.0p {-amp*-3/12} 1770.0p {-amp*3/12} 1812.5p {-amp*3/12} 1832.5p {-amp*1/12} 1875.0p {-amp*1/12} 1895.0p {-amp*-1/12} 1937.5p {-amp*-1/12} 1957.5p {-amp*-3/12} 2000.0p {-amp*-3/12} 2020.0p {-amp*1/12} 2062.5p {-amp*1/12} 2082.5p {-amp*3/12} 2125.0p {-amp*3/12} 2145.0p {-amp*-3/12} 2187.5p {-amp*-3/12} 2207.5p {-amp*-1/12} 2250.0p {-amp*-1/12} 2270.0p {-amp*3/12} 2312.5p {-amp*3/12} 2332.5p {-amp*-1/12} 2375.0p {-amp*-1/12} 2395.0p {-amp*1/12} 2437.5p {-amp*1/12} 2457.5p {-amp*-3/12} 2500.0p {-amp*-3/12} 2520.0p {-amp*3/12} 2562.5p {-amp*3/12} 2582.5p {-amp*-1/12} 2625.0p {-amp*-1/12} 2645.0p {-amp*1/12} 2687.5p {-amp*1/12} 2707.5p {-amp*-3/12} 2750.0p {-amp*-3/12} 2770.0p {-amp*3/12} 2812.5p {-amp*3/12} 2832.5p {-amp*1/12} 2875.0p {-amp*1/12} 2895.0p {-amp*-1/12} 2937.5p {-amp*-1/12} 2957.5p {-amp*-3/12} 3000.0p {-amp*-3/12} 3020.0p {-amp*1/12} 3062.5p {-amp*1/12} 3082.5p {-amp*3/12} 3125.0p {-amp*3/12} 3145.0p {-amp*-3/12} 3187.5p {-amp*-3/12} 3207.5p {-amp*-1/12} 3250.0p {-amp*-1/12} 3270.0p {-amp*3/12} 3312.5p {-amp*3/12} 3332.5p {-amp*-1/12} 3375.0p {-amp*-1/12} 3395.0p {-amp*1/12} 3437.5p {-amp*1/12} 3457.5p {-amp*-3/12} 3500.0p {-amp*-3/12} 3520.0p {-amp*3/12} 3562.5p {-amp*3/12} 3582.5p {-amp*-1/12} 3625.0p {-amp*-1/12} 3645.0p {-amp*1/12} 3687.5p {-amp*1/12} 3707.5p {-amp*-3/12} 3750.0p {-amp*-3/12} 3770.0p {-amp*3/12} 3812.5p {-amp*3/12} 3832.5p {-amp*1/12} 3875.0p {-amp*1/12} 3895.0p {-amp*-1/12} 3937.5p {-amp*-1/12} 3957.5p {-amp*-3/12} 4000.0p {-amp*-3/12} 4020.0p {-amp*1/12} 4062.5p {-amp*1/12} 4082.5p {-amp*3/12} 4125.0p {-amp*3/12} 4145.0p {-amp*-3/12} 4187.5p {-amp*-3/12} 4207.5p {-amp*-1/12} 4250.0p {-amp*-1/12} 4270.0p {-amp*3/12} 4312.5p {-amp*3/12} 4332.5p {-amp*-1/12} 4375.0p {-amp*-1/12} 4395.0p {-amp*1/12} 4437.5p {-amp*1/12} 4457.5p {-amp*-3/12} 4500.0p {-amp*-3/12})
Vmidp   dp      0   {vdd/2}
Vmidn   dn      0   {vdd/2}
Rdrvp   drvp    padp  50
Rdrvn   drvn    padn  50

* ============================================================================
* Release against a run with the short held off
* ============================================================================

.option klu

* The short is held from the start and released in the middle of a top-level
* symbol. The bus is compared with a run that never had the short, 0.5, 1 and
* 2 ns after the release and at the end.
.control
alterparam short = 0
reset
tran 0.5p 4.5n 0 1p
let bus = v(busp) - v(busn)
meas tran ref_a find bus at=2.5938n
meas tran ref_b find bus at=3.0938n
meas tran ref_c find bus at=4.0938n
meas tran ref_peak max bus from=2.0938n to=4.5n
set ref_a = "$&ref_a"
set ref_b = "$&ref_b"
set ref_c = "$&ref_c"
set ref_peak = "$&ref_peak"
destroy all

alterparam short = 1
reset
tran 0.5p 4.5n 0 1p
let stop = time[length(time) - 1]
if stop < 4.49e-9
  echo error: transient stopped early
  quit 1
end
let bus = v(busp) - v(busn)
meas tran rel_a find bus at=2.5938n
meas tran rel_b find bus at=3.0938n
meas tran rel_c find bus at=4.0938n
meas tran rel_peak max bus from=2.0938n to=4.5n
meas tran held max bus from=0.6n to=2.0938n
let dev_500ps_mv = 1000 * (rel_a - $ref_a)
let dev_1ns_mv = 1000 * (rel_b - $ref_b)
let dev_2ns_mv = 1000 * (rel_c - $ref_c)
let peak_ref_mv = 1000 * $ref_peak
let peak_rel_mv = 1000 * rel_peak
let held_mv = 1000 * held
echo release_ns = 2.0938
echo bus_max_while_shorted_mv = $&held_mv
echo deviation_500ps_mv = $&dev_500ps_mv
echo deviation_1ns_mv = $&dev_1ns_mv
echo deviation_2ns_mv = $&dev_2ns_mv
echo peak_after_release_mv = $&peak_rel_mv
echo peak_without_short_mv = $&peak_ref_mv
.endc

.end
