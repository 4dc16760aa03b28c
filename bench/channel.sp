channel: S21 and pulse response of the 20 mm trace
* ----------------------------------------------------------------------------
* channel.sp  --  trace loss at Nyquist and single-symbol pulse response
* ----------------------------------------------------------------------------

.include trace.sp

* ============================================================================
* Ports
* ============================================================================

* Each side has its own 50 ohm source and load, so the differential ports are
* 100 ohm. The ac drive is 1 V differential open circuit, so S21 = 2*vout.
* The pulse is one top PAM4 symbol (+150 mV a side, open circuit) starting at
* 50 ps, 62.5 ps wide at half height with 20 ps edges. Sources and loads sit
* on the driver's common mode, vdd - 0.2 V as in the lane bench.
Vcm   cm    0     {vdd-0.2}
Vsp   srcp  cm    dc 0  ac  0.5    pwl(0 0  50p 0  70p  0.15  112.5p  0.15  132.5p 0)
Vsn   srcn  cm    dc 0  ac -0.5    pwl(0 0  50p 0  70p -0.15  112.5p -0.15  132.5p 0)
Rsp   srcp  inp   50
Rsn   srcn  inn   50

Xtrace inp inn outp outn trace

Rlp   outp  cm    50
Rln   outn  cm    50

* ============================================================================
* Analyses
* ============================================================================

.option klu

.control
set wr_singlescale

* s21 to 100 GHz on a 10 MHz grid
ac lin 10000 10meg 100g
let s21 = 2*(v(outp) - v(outn))
let loss_db = -db(s21)
meas ac loss_nyquist_db find loss_db at=8g
wrdata s21.txt s21

* pulse response
tran 0.1p 1n 0 0.25p
let tlast = time[length(time) - 1]
if tlast < 0.999n
  echo "error: transient stopped at $&tlast s"
  quit 1
end

* The incident wave is half the open-circuit source, so vout = ifft(S21 * vinc).
let vout = v(outp) - v(outn)
let vinc = (v(srcp) - v(srcn))/2
wrdata pulse.txt vout vinc
.endc

.end
