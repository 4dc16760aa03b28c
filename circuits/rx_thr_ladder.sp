* ----------------------------------------------------------------------------
* rx_thr_ladder.sp  --  shared threshold reference hung from vdd
* ----------------------------------------------------------------------------

.subckt rx_thr_ladder thr_hi thr_mid thr_lo ibias vdd vss

* ============================================================================
* Bias mirror
* ============================================================================

* diode and 10x sink
* Stacked pairs raise the output resistance, so the mirror holds its ratio
* with thr_lo 0.3 V above the diode.
Ndia    ibias  ibias  dmid   vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ takes 10 uA/rfactor from rx_bias
Ndib    dmid   ibias  vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ takes 10 uA/rfactor from rx_bias
Nsnka   thr_lo ibias  smid   vss  nmos_slvt  l=20n nfin=20  asej=1.84e-14 adej=1.84e-14 psej=1360n pdej=1360n  $ 10x mirror, 100 uA/rfactor in the ladder
Nsnkb   smid   ibias  vss    vss  nmos_slvt  l=20n nfin=20  asej=1.84e-14 adej=1.84e-14 psej=1360n pdej=1360n  $ 10x mirror, 100 uA/rfactor in the ladder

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
Rtop    vdd     thr_hi  {586*rfactor}
Rmidh   thr_hi  thr_mid {1219*rfactor}
Rmidl   thr_mid thr_lo  {1219*rfactor}

* local wire loads
Cw_dmid dmid    vss     {0.15f*wire}
Cw_smid smid    vss     {0.15f*wire}

.ends rx_thr_ladder
