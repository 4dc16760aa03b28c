* vga.sp  --  VGA1..VGA3 with the gain DAC, gain over every code

* ----------------------------------------------------------------------------
* vga.sp  --  three VGA stages and gain DAC on the slicer bus
* ----------------------------------------------------------------------------

.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp
.include ../circuits/rx_slicer.sp

* ============================================================================
* Supply, bias and code
* ============================================================================

Vsupply vdd    0  {vdd}

* The bias block is not part of this bench. Each ibias gets the current that
* rx_bias would give it from an ideal source.
Ivga1   vdd    ibias1  {10u/rfactor}
Ivga2   vdd    ibias2  {10u/rfactor}
Ivga3   vdd    ibias3  {10u/rfactor}
Igain   vdd    ibiasg  {10u/rfactor}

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
Cw_vgain vgain 0 {1f*wire}
Cw_out1p out1p 0 {1f*wire}
Cw_out1n out1n 0 {1f*wire}
Cw_out2p out2p 0 {1f*wire}
Cw_out2n out2n 0 {1f*wire}
Cw_busp  busp  0 {1f*wire}
Cw_busn  busn  0 {1f*wire}

* ============================================================================
* Slicer bus
* ============================================================================

* Thresholds sit at the bus common mode and every clock is low, so the
* slicers load the bus in precharge.
Vref    ref    0  {vdd-0.18}
Vclk    clk    0  0
Xslc0   busp busn ref ref clk q0 qb0 vdd 0 rx_slicer
Xslc1   busp busn ref ref clk q1 qb1 vdd 0 rx_slicer
Xslc2   busp busn ref ref clk q2 qb2 vdd 0 rx_slicer
Xslc3   busp busn ref ref clk q3 qb3 vdd 0 rx_slicer
Xslc4   busp busn ref ref clk q4 qb4 vdd 0 rx_slicer
Xslc5   busp busn ref ref clk q5 qb5 vdd 0 rx_slicer
Xslc6   busp busn ref ref clk q6 qb6 vdd 0 rx_slicer

* ============================================================================
* Gain over the code
* ============================================================================

.control
op
let supply = v(vdd)
set supply = "$&supply"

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
echo gain_min_db = $&lowest
echo gain_max_db = $&highest
echo gain_span_db = $&span
echo min_step_db = $&smallest

* stage bandwidth at the top code, the code the loop left applied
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
