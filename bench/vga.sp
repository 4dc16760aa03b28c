vga bench: VGA1 to VGA3 and the gain DAC, loaded by the bank buffers
* ----------------------------------------------------------------------------
* vga.sp  --  chain gain over every gain code
* ----------------------------------------------------------------------------

.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp
.include ../circuits/rx_slicer_buf.sp
.include ../circuits/rx_slicer.sp

* ============================================================================
* Supply, bias and code
* ============================================================================

Vsupply vdd    0  {vdd}

* The bias block is not in this bench. Ideal sources give each ibias the
* current that rx_bias delivers.
Ivga1   vdd    ibias1  {200u/rfactor}
Ivga2   vdd    ibias2  {200u/rfactor}
Ivga3   vdd    ibias3  {200u/rfactor}
Igain   vdd    ibiasg  {10u/rfactor}
Ibufe   vdd    ibiase  {10u/rfactor}
Ibufo   vdd    ibiaso  {10u/rfactor}

* code pins, set by the loop below
Vcode5  code5  0  0
Vcode4  code4  0  0
Vcode3  code3  0  0
Vcode2  code2  0  0
Vcode1  code1  0  0
Vcode0  code0  0  0

* ============================================================================
* Chain
* ============================================================================

* input at the common mode of the stage before
Vinp    inp    0  dc {vdd-0.18} ac 0.5
Vinn    inn    0  dc {vdd-0.18} ac 0.5 180

Xgain   code5 code4 code3 code2 code1 code0 vgain ibiasg vdd 0 rx_gain_dac
Xvga1   inp   inn   vgain out1p out1n ibias1 vdd 0 rx_vga
Xvga2   out1p out1n vgain out2p out2n ibias2 vdd 0 rx_vga
Xvga3   out2p out2n vgain busp  busn  ibias3 vdd 0 rx_vga

* wire between blocks
Cw_vgain vgain  0  {1f*wire}
Cw_out1p out1p  0  {1f*wire}
Cw_out1n out1n  0  {1f*wire}
Cw_out2p out2p  0  {1f*wire}
Cw_out2n out2n  0  {1f*wire}
Cw_busp  busp   0  {1f*wire}
Cw_busn  busn   0  {1f*wire}

* ============================================================================
* Bank buffers and slicers
* ============================================================================

* The even bank is held in evaluation and the odd bank in precharge, the load
* at an even sampling instant. Even thresholds are set away from zero so that
* every latch settles in the operating point.
Xbuf_e  busp busn thr0 bep ben ibiase vdd 0 rx_slicer_buf
Xbuf_o  busp busn thr0 bop bon ibiaso vdd 0 rx_slicer_buf
Cw_bep  bep    0  {1f*wire}
Cw_ben  ben    0  {1f*wire}
Cw_bop  bop    0  {1f*wire}
Cw_bon  bon    0  {1f*wire}

Vck     ck     0  {vdd}
Vckb    ckb    0  0
Vthrp   thrp   0  {vdd-0.13}
Vthrn   thrn   0  {vdd-0.23}
Vthep   thep   0  {vdd-0.105}
Vthen   then   0  {vdd-0.255}
Vthr0   thr0   0  {vdd-0.18}

* even bank, thresholds -100, +100, +100 and +150 mV
Xeven0  bep ben thrn thrp ck  qe0 qbe0 vdd 0 rx_slicer
Xeven1  bep ben thrp thrn ck  qe1 qbe1 vdd 0 rx_slicer
Xeven2  bep ben thrp thrn ck  qe2 qbe2 vdd 0 rx_slicer
Xerror  bep ben thep then ck  qe3 qbe3 vdd 0 rx_slicer

* odd bank and its dummy slicer
Xodd0   bop bon thr0 thr0 ckb qo0 qbo0 vdd 0 rx_slicer
Xodd1   bop bon thr0 thr0 ckb qo1 qbo1 vdd 0 rx_slicer
Xodd2   bop bon thr0 thr0 ckb qo2 qbo2 vdd 0 rx_slicer
Xdummy  bop bon thr0 thr0 ckb qo3 qbo3 vdd 0 rx_slicer

* ============================================================================
* Gain over the code
* ============================================================================

.option klu

.control
op
let supply = v(vdd)
set supply = "$&supply"

* top tap from the replica loop, and its distance below the supply
let top = v(xgain.vtop)
let headroom = (v(vdd) - v(xgain.vtop)) * 1000
echo vtop_v = $&top
echo vtop_headroom_mv = $&headroom

* gains are kept in a plot of their own, since every ac run opens a new one
setplot new
set results = $curplot
let gains = vector(64)
let code = 0
while code < 64
  let rest = code
  let weight = 32
  foreach pin vcode5 vcode4 vcode3 vcode2 vcode1 vcode0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let weight = weight / 2
    let level = bit * $supply
    alter $pin dc = $&level
  end
  ac lin 1 100meg 100meg
  let gain = db(v(busp) - v(busn))
  set gain = "$&gain"
  setplot $results
  let gains[code] = $gain
  let code = code + 1
end

let steps = gains[1,63] - gains[0,62]
let span = gains[63] - gains[0]
let smallest = vecmin(steps)
let lowest = gains[0]
let highest = gains[63]
echo gain_code0_db = $&lowest
echo gain_code63_db = $&highest
echo gain_span_db = $&span
echo min_step_db = $&smallest

* stage bandwidth at code 63, the code the loop left applied
ac dec 50 1g 300g
let freq = real(frequency)
let response1 = db((v(out1p) - v(out1n)) / (v(inp) - v(inn)))
let response2 = db((v(out2p) - v(out2n)) / (v(out1p) - v(out1n)))
let response3 = db((v(busp) - v(busn)) / (v(out2p) - v(out2n)))
foreach stage 1 2 3
  let response = response$stage
  let corner = response[0] - 3
  let above = response ge corner
  let index = floor(mean(above) * length(above)) - 1
  let ratio = (corner - response[index]) / (response[index + 1] - response[index])
  let bandwidth = freq[index] * (freq[index + 1] / freq[index]) ^ ratio / 1e9
  echo vga{$stage}_bw_ghz = $&bandwidth
end
.endc

.end
