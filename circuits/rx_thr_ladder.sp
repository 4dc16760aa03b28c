* ----------------------------------------------------------------------------
* rx_thr_ladder.sp  --  shared threshold reference hung from vdd
* ----------------------------------------------------------------------------

.subckt rx_thr_ladder thr_hi thr_mid thr_lo ibias vdd vss

* ============================================================================
* Sink
* ============================================================================

* rx_bias sinks the ladder's 100 uA/rfactor through ibias. Rroute is the
* route to it, which drops 0.1 mV below thr_lo.
Rroute  thr_lo  ibias   {1*rfactor}

* ============================================================================
* Ladder
* ============================================================================

* thr_mid is the common mode of a DAC at code 128. It sets the odd bank's
* dummy slicer, whose kickback then lands on no threshold DAC.

* Every DAC draws up to 0.5 uA from thr_hi into thr_lo, which narrows the
* span by 1.3 mV a DAC. The 100 uA ladder keeps that near 0.5 %.

* The four-input slicer weighs its threshold pair 6 % above its signal pair at
* tt, so the span is 6 % short of 2 mV a code at the DAC outputs, giving 2 mV a
* code at the slicer input. Rtop keeps thr_mid at the buffers' vdd - 0.18 V.
Rtop    vdd     thr_hi  {592*rfactor}
Rmidh   thr_hi  thr_mid {1231*rfactor}
Rmidl   thr_mid thr_lo  {1231*rfactor}

.ends rx_thr_ladder
