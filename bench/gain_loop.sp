gain_loop bench: start-up and code step of the gain DAC's top replica loop
* ----------------------------------------------------------------------------
* gain_loop.sp  --  top replica loop start-up and code step
* ----------------------------------------------------------------------------

.include ../circuits/rx_vga.sp
.include ../circuits/rx_gain_dac.sp

.option klu

* ============================================================================
* Supply, bias and code
* ============================================================================

* The DC values give the operating point at code 63. In the transient every
* source starts at 0 V, the supply and the bias ramp up over 100 ns, and the
* code steps from 0 to 63 at 1.5 us. The code edge takes 100 ns because a
* faster one stops the transient on a time step too small at ibiasg.
Vsupply vdd     0  dc {vdd}       pwl(0 0 100n {vdd})
Igain   vdd     ibiasg  dc {10u/rfactor}  pwl(0 0 100n {10u/rfactor})
Ivga1   vdd     ibias1  dc {10u/rfactor}  pwl(0 0 100n {10u/rfactor})
Ivga2   vdd     ibias2  dc {10u/rfactor}  pwl(0 0 100n {10u/rfactor})
Ivga3   vdd     ibias3  dc {10u/rfactor}  pwl(0 0 100n {10u/rfactor})
Vcode   code    0  dc {vdd}       pwl(0 0 1.5u 0 1.6u {vdd})

* ============================================================================
* Gain DAC and its load
* ============================================================================

* The three stages' triode gates load vgain. Their inputs sit at the common
* mode of the stage before, with no signal.
Xgain   code code code code code code vgain ibiasg vdd 0  rx_gain_dac
Vinp    inp     0  dc {vdd-0.18}  pwl(0 0 100n {vdd-0.18})
Vinn    inn     0  dc {vdd-0.18}  pwl(0 0 100n {vdd-0.18})
Xvga1   inp   inn   vgain out1p out1n ibias1 vdd 0 rx_vga
Xvga2   out1p out1n vgain out2p out2n ibias2 vdd 0 rx_vga
Xvga3   out2p out2n vgain out3p out3n ibias3 vdd 0 rx_vga
Cw_vgain vgain  0  {1f*wire}
Cw_out1p out1p  0  {1f*wire}
Cw_out1n out1n  0  {1f*wire}
Cw_out2p out2p  0  {1f*wire}
Cw_out2n out2n  0  {1f*wire}
Cw_out3p out3p  0  {1f*wire}
Cw_out3n out3n  0  {1f*wire}

* ============================================================================
* Start-up and code step
* ============================================================================

* vtop must settle to its operating point from 0 V and stay within 1 mV of
* it, and recover from the kick of the code step without ringing. vgain's
* settling to 1 % of its step is set by the ladder and the triode gates.
.control
op
let final = v(xgain.vtop)
set final = "$&final"
echo vtop_op_v = $&final

tran 1n 3u 0 2n uic
let stop = time[length(time) - 1]
if stop lt 2.99e-6
  echo error: transient stopped early
  quit 1
end
let top = v(xgain.vtop)
let error = abs(top - $final)

* last time outside 1 mV before the code step, and after it
let before = (time lt 1.5e-6) * (error gt 1e-3)
let after = (time ge 1.5e-6) * (error gt 1e-3)
let startup = vecmax(before * time) * 1e9
let recovery = (vecmax(after * time) - 1.5e-6) * 1e9
if recovery lt 0
  let recovery = 0
end
let overshoot = (vecmax((time lt 1.5e-6) * top) - $final) * 1000
let kick = vecmax((time ge 1.5e-6) * error) * 1000
let end_error = error[length(error) - 1] * 1000
let gain_node = v(vgain)
let gain_end = gain_node[length(gain_node) - 1]
meas tran vgain_code0_v find v(vgain) at=1.5e-6
let gain_error = abs(gain_node - gain_end) gt (0.01 * abs(gain_end - vgain_code0_v))
let gain_settle = (vecmax(gain_error * time) - 1.5e-6) * 1e9
echo startup_settle_ns = $&startup
echo startup_overshoot_mv = $&overshoot
echo code_step_kick_mv = $&kick
echo code_step_settle_ns = $&recovery
echo end_error_mv = $&end_error
echo vgain_settle_ns = $&gain_settle
.endc

.end
