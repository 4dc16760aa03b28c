node_shunt: analog lane with and without the 100 Mohm node shunt

* ----------------------------------------------------------------------------
* node_shunt.sp  --  what the lane decks' node shunt moves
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

.param code=32 fast=0 preset=0 short=0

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
* Bench driver at the pattern mean
* ============================================================================

Vdrvp   drvp    0  {vdd-0.2}
Vdrvn   drvn    0  {vdd-0.2}
Rdrvp   drvp    padp  50
Rdrvn   drvn    padn  50

* ============================================================================
* Operating point with and without the shunt
* ============================================================================

.option klu

* The lane decks need the shunt for the TSPC flops, which this deck leaves
* out, so both operating points converge. The loop is in its slow setting,
* as in the lane, where its branches carry tens of nanoamperes.
.control
op
let offset = v(busp) - v(busn)
let slicer = v(bep) - v(ben)
let state = v(xbal.vint) - v(xbal.vref)
set offset = "$&offset"
set slicer = "$&slicer"
set state = "$&state"

option rshunt=1e8
op
let offset_shunt_mv = 1000 * (v(busp) - v(busn))
let offset_plain_mv = 1000 * $offset
let offset_shift_mv = abs(1000 * (v(busp) - v(busn) - $offset))
let slicer_shift_mv = abs(1000 * (v(bep) - v(ben) - $slicer))
let state_shift_mv = abs(1000 * (v(xbal.vint) - v(xbal.vref) - $state))
echo offset_plain_mv = $&offset_plain_mv
echo offset_shunt_mv = $&offset_shunt_mv
echo offset_shift_mv = $&offset_shift_mv
echo slicer_shift_mv = $&slicer_shift_mv
echo integrator_shift_mv = $&state_shift_mv
.endc

.end
