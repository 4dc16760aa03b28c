kickback: VGA3, both bank buffers and every slicer clocked through rx_clk
* ----------------------------------------------------------------------------
* kickback.sp  --  slicer kickback at the bank buffer outputs
* ----------------------------------------------------------------------------

.include ../circuits/rx_bias.sp
.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp
.include ../circuits/rx_slicer_buf.sp
.include ../circuits/rx_thr_ladder.sp
.include ../circuits/rx_thr_dac.sp
.include ../circuits/rx_slicer.sp
.include ../circuits/rx_clk.sp

* The TSPC dividers in rx_clk have no DC path on their dynamic nodes, so the
* deck puts 100 Mohm on every node to find an operating point. That loads the
* DACs' megohm ladders by about 1 %, a millivolt at the thresholds used here,
* while the buffer outputs that are read sit on 300 ohm.
.option rshunt=1e8

* ============================================================================
* Supply, bias and codes
* ============================================================================

Vsupply vsupply 0  {vdd}
Vlo     lo      0  0
Iref    vsupply iref  {10u/rfactor}

* Threshold codes 78, 128, 178 in both banks (-100, 0 and +100 mV) and 203
* in the error slicer (+150 mV). Gain code 40.
.param c78=78 c128=128 c178=178 c203=203 gcode=40
Vg5 g5 0 {vdd*(floor(gcode/32)-2*floor(gcode/64))}
Vg4 g4 0 {vdd*(floor(gcode/16)-2*floor(gcode/32))}
Vg3 g3 0 {vdd*(floor(gcode/8)-2*floor(gcode/16))}
Vg2 g2 0 {vdd*(floor(gcode/4)-2*floor(gcode/8))}
Vg1 g1 0 {vdd*(floor(gcode/2)-2*floor(gcode/4))}
Vg0 g0 0 {vdd*(gcode-2*floor(gcode/2))}

.subckt kick_code c7 c6 c5 c4 c3 c2 c1 c0 code=128 vdd=0.7
V7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
V6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
V5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
V4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
V3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
V2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
V1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
V0 c0 0 {vdd*(code-2*floor(code/2))}
.ends kick_code

Xc78  a7 a6 a5 a4 a3 a2 a1 a0  kick_code code={c78}  vdd={vdd}
Xc128 b7 b6 b5 b4 b3 b2 b1 b0  kick_code code={c128} vdd={vdd}
Xc178 d7 d6 d5 d4 d3 d2 d1 d0  kick_code code={c178} vdd={vdd}
Xc203 e7 e6 e5 e4 e3 e2 e1 e0  kick_code code={c203} vdd={vdd}

* ============================================================================
* Input and VGA3
* ============================================================================

* DC input behind the 300 ohm loads of VGA2, at VGA2's output common mode.
* The negative side mirrors the positive one about the common mode, so one
* source sweeps the differential input.
Vcm     cmn     0  {vdd-0.18}
Vinp    srcp    0  dc {vdd-0.18} ac 0.5
Einn    srcn    cmn  cmn srcp  1
Rinp    srcp    v2p  {300*rfactor}
Rinn    srcn    v2n  {300*rfactor}

Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vsupply lo  rx_bias
Xgain   g5 g4 g3 g2 g1 g0 vgain ib_gain vsupply lo  rx_gain_dac
Xvga3   v2p v2n vgain busp busn ib_vga3 vsupply lo  rx_vga

* bias lines of the blocks that are not in this bench
Nctle   ib_ctle ib_ctle lo lo nmos_slvt l=20n nfin=20 asej=1.84e-14 adej=1.84e-14 psej=1.36u pdej=1.36u
Nvga1   ib_vga1 ib_vga1 lo lo nmos_slvt l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2.72u pdej=2.72u
Nvga2   ib_vga2 ib_vga2 lo lo nmos_slvt l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2.72u pdej=2.72u
Nbal    ib_bal  ib_bal  lo lo nmos_slvt l=20n nfin=32 asej=2.944e-14 adej=2.944e-14 psej=2.176u pdej=2.176u

* ============================================================================
* Bank buffers, thresholds and slicers
* ============================================================================

Xbuf_e  busp busn thr_mid bep ben ib_bufe vsupply lo  rx_slicer_buf
Xbuf_o  busp busn thr_mid bop bon ib_bufo vsupply lo  rx_slicer_buf

Xladder thr_hi thr_mid thr_lo ib_thr vsupply lo  rx_thr_ladder
Xdac_e0  a7 a6 a5 a4 a3 a2 a1 a0 thr_hi thr_lo refp_e0 refn_e0 vsupply lo  rx_thr_dac
Xdac_e1  b7 b6 b5 b4 b3 b2 b1 b0 thr_hi thr_lo refp_e1 refn_e1 vsupply lo  rx_thr_dac
Xdac_e2  d7 d6 d5 d4 d3 d2 d1 d0 thr_hi thr_lo refp_e2 refn_e2 vsupply lo  rx_thr_dac
Xdac_err e7 e6 e5 e4 e3 e2 e1 e0 thr_hi thr_lo refp_err refn_err vsupply lo  rx_thr_dac
Xdac_o0  a7 a6 a5 a4 a3 a2 a1 a0 thr_hi thr_lo refp_o0 refn_o0 vsupply lo  rx_thr_dac
Xdac_o1  b7 b6 b5 b4 b3 b2 b1 b0 thr_hi thr_lo refp_o1 refn_o1 vsupply lo  rx_thr_dac
Xdac_o2  d7 d6 d5 d4 d3 d2 d1 d0 thr_hi thr_lo refp_o2 refn_o2 vsupply lo  rx_thr_dac

Xsl_e0  bep ben refp_e0 refn_e0 ck  q_e0 qb_e0 vsupply lo  rx_slicer
Xsl_e1  bep ben refp_e1 refn_e1 ck  q_e1 qb_e1 vsupply lo  rx_slicer
Xsl_e2  bep ben refp_e2 refn_e2 ck  q_e2 qb_e2 vsupply lo  rx_slicer
Xsl_err bep ben refp_err refn_err ck  q_err qb_err vsupply lo  rx_slicer
Xsl_o0  bop bon refp_o0 refn_o0 ckb q_o0 qb_o0 vsupply lo  rx_slicer
Xsl_o1  bop bon refp_o1 refn_o1 ckb q_o1 qb_o1 vsupply lo  rx_slicer
Xsl_o2  bop bon refp_o2 refn_o2 ckb q_o2 qb_o2 vsupply lo  rx_slicer
Xsl_dum bop bon thr_mid thr_mid ckb q_dum qb_dum vsupply lo  rx_slicer

* demux inputs
Cq_e0   q_e0  0  2f
Cq_e1   q_e1  0  2f
Cq_e2   q_e2  0  2f
Cq_err  q_err 0  2f
Cq_o0   q_o0  0  2f
Cq_o1   q_o1  0  2f
Cq_o2   q_o2  0  2f

* ============================================================================
* Clocks, 8 GHz through 50 ohm a side
* ============================================================================

.param ckrest=0
Vck8p   cks_p  0  pulse({ckrest*vdd} {(1-ckrest)*vdd} 240p 20p 20p 42.5p 125p)
Vck8n   cks_n  0  pulse({(1-ckrest)*vdd} {ckrest*vdd} 240p 20p 20p 42.5p 125p)
Rck8p   cks_p  ck8p  50
Rck8n   cks_n  ck8n  50
Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vsupply lo  rx_clk

* demux clock loads
Cck4    ck4   0  4f
Cck4b   ck4b  0  4f
Cck2    ck2   0  4f
Cclk2g  clk2g 0  4f

* wire between blocks
Cw_v2p   v2p   0  {1f*wire}
Cw_v2n   v2n   0  {1f*wire}
Cw_busp  busp  0  {1f*wire}
Cw_busn  busn  0  {1f*wire}
Cw_bep   bep   0  {1f*wire}
Cw_ben   ben   0  {1f*wire}
Cw_bop   bop   0  {1f*wire}
Cw_bon   bon   0  {1f*wire}
Cw_ck    ck    0  {1f*wire}
Cw_ckb   ckb   0  {1f*wire}
Cw_vgain vgain 0  {1f*wire}

* ============================================================================
* Bandwidth and kickback
* ============================================================================

.option klu

* With the bench clocks standing still at ckrest = 0, ck is low and ckb high,
* so the even bank loads its buffer in precharge, as it tracks the data ahead
* of its sampling edge, and the odd bank in evaluation. ckrest = 1 swaps them.
*
* Each transient holds the buffer outputs at one threshold: -100, 0, +100 and
* +150 mV, found by a sweep of the input. The marginal slicer then resolves
* slowly while its neighbours decide both ways.
.control
set wr_singlescale
let failed = 0

foreach rest 0 1
  alterparam ckrest = $rest
  reset
  ac dec 40 1g 200g
  let even = db((v(bep) - v(ben)) / (v(busp) - v(busn)))
  let odd = db((v(bop) - v(bon)) / (v(busp) - v(busn)))
  meas ac even_lf find even at=1g
  meas ac odd_lf find odd at=1g
  let even_edge = even_lf - 3
  let odd_edge = odd_lf - 3
  let even_bw = -1
  let odd_bw = -1
  meas ac even_bw when even = $&even_edge fall=1
  meas ac odd_bw when odd = $&odd_edge fall=1
  if even_bw lt 0 | odd_bw lt 0
    echo "error: buffer bandwidth not found"
    let failed = 1
  end
  let even_ghz = even_bw / 1e9
  let odd_ghz = odd_bw / 1e9
  let gain = even_lf
  set even_ghz$rest = "$&even_ghz"
  set odd_ghz$rest = "$&odd_ghz"
  set gain$rest = "$&gain"
end
alterparam ckrest = 0
reset

op
let cm = v(cmn)
set cm = "$&cm"

let low = $cm - 0.1
let high = $cm + 0.1
dc vinp $&low $&high 0.1m
let bus = v(bep) - v(ben)
foreach target -0.1 0 0.1 0.15
  let at = -1
  meas dc at when bus = $target cross=1
  if at lt 0
    echo "error: no input reaches $target V at the buffer output"
    let failed = 1
  end
  set input$target = "$&at"
end

set case = 0
foreach input $input-0.1 $input0 $input0.1 $input0.15
  alter vinp dc = $input
  tran 0.5p 1.5n 0 1p
  let tend = time[length(time) - 1]
  if tend lt 1.49n
    echo "error: transient $case stopped at $&tend"
    let failed = 1
  end
  wrdata kick_{$case}.txt v(bep) v(ben) v(bop) v(bon) v(ck) v(ckb)
  let next = $case + 1
  set case = "$&next"
end

if failed = 0
  echo "buffer_bw_even_ghz = $even_ghz0"
  echo "buffer_bw_odd_ghz = $odd_ghz1"
  echo "buffer_bw_even_evaluating_ghz = $even_ghz1"
  echo "buffer_bw_odd_evaluating_ghz = $odd_ghz0"
  echo "buffer_gain_db = $gain0"
end
.endc

.end
