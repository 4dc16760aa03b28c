* levels.sp  --  mirrored PAM4 staircase, level-spacing ratio at the slicers

* ----------------------------------------------------------------------------
* levels.sp  --  level-spacing ratio from a mirrored staircase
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

.param code=63 fast=1 preset=0 short=0 amp=0.5
.option klu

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

* Open-circuit staircase +1 -1 +3 -3 -3 +3 -1 +1 in sixths of amp, so amp
* is the differential open-circuit span of the outer levels. Each side sits about
* its own mid-rail level behind 50 ohm.
Vdrvp   drvp    dp  PWL(0p {amp*0/12} 1000p {amp*0/12} 1020p {amp*1/12} 2000p {amp*1/12} 2020p {amp*-1/12} 3000p {amp*-1/12} 3020p {amp*3/12} 4000p {amp*3/12} 4020p {amp*-3/12} 5000p {amp*-3/12} 6000p {amp*-3/12} 6020p {amp*3/12} 7000p {amp*3/12} 7020p {amp*-1/12} 8000p {amp*-1/12} 8020p {amp*1/12} 9000p {amp*1/12} 9020p {amp*0/12})
Vdrvn   drvn    dn  PWL(0p {-amp*0/12} 1000p {-amp*0/12} 1020p {-amp*1/12} 2000p {-amp*1/12} 2020p {-amp*-1/12} 3000p {-amp*-1/12} 3020p {-amp*3/12} 4000p {-amp*3/12} 4020p {-amp*-3/12} 5000p {-amp*-3/12} 6000p {-amp*-3/12} 6020p {-amp*3/12} 7000p {-amp*3/12} 7020p {-amp*-1/12} 8000p {-amp*-1/12} 8020p {-amp*1/12} 9000p {-amp*1/12} 9020p {-amp*0/12})
Vmidp   dp      0   {vdd/2}
Vmidn   dn      0   {vdd/2}
Rdrvp   drvp    padp  50
Rdrvn   drvn    padn  50

* ============================================================================
* Levels and ratio
* ============================================================================

.option klu

* Each level is read 0.9 ns into its slot, once in each half of the mirrored
* staircase, and the two readings are averaged so the droop of the coupling
* and the balancing loop cancels. The drive is scaled twice so the outer
* levels land 300 mV apart at the even bank's slicer inputs.
.control
set drive = 0.4
foreach pass 1 2 3
  alterparam amp = $drive
  reset
  tran 0.5p 9.5n 0 1p
  let stop = time[length(time) - 1]
  if stop < 9.49e-9
    echo error: transient stopped early
    quit 1
  end
  let bus = v(bep) - v(ben)
  meas tran r0 find bus at=1.9n
  meas tran r1 find bus at=2.9n
  meas tran r2 find bus at=3.9n
  meas tran r3 find bus at=4.9n
  meas tran r4 find bus at=5.9n
  meas tran r5 find bus at=6.9n
  meas tran r6 find bus at=7.9n
  meas tran r7 find bus at=8.9n
  let plus1 = (r0 + r7) / 2
  let minus1 = (r1 + r6) / 2
  let plus3 = (r2 + r5) / 2
  let minus3 = (r3 + r4) / 2
  let spacings = vector(3)
  let spacings[0] = minus1 - minus3
  let spacings[1] = plus1 - minus1
  let spacings[2] = plus3 - plus1
  let ratio = vecmin(spacings) / ((plus3 - minus3) / 3)
  let outer_mvppd = 1000 * (plus3 - minus3)
  let drive_mvppd = 1000 * $drive
  let next = $drive * 0.3 / (plus3 - minus3)
  set drive = "$&next"
  set drive_mvppd = "$&drive_mvppd"
  set outer_mvppd = "$&outer_mvppd"
  set ratio = "$&ratio"
  destroy all
end
echo drive_mvppd = $drive_mvppd
echo outer_mvppd = $outer_mvppd
echo ratio = $ratio
.endc

.end
