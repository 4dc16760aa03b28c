* ----------------------------------------------------------------------------
* rx_slicer_buf.sp  --  bank buffer between VGA3 and one slicer bank
* ----------------------------------------------------------------------------

.subckt rx_slicer_buf inp inn cmref outp outn ibias vdd vss

* ============================================================================
* Loads
* ============================================================================

* 0.6 mA a side drops 0.18 V, so the output common mode sits where the
* threshold DACs' outputs sit and the four-input slicers weigh both pairs
* equally. 300 ohm keeps the bank's kickback and bandwidth in budget.
Rloadp  vdd    outp   {300*rfactor}  $ 0.18 V at 0.6 mA
Rloadn  vdd    outn   {300*rfactor}  $ 0.18 V at 0.6 mA

* ============================================================================
* Degenerated pair
* ============================================================================

Ninp    outn   inp    srcp   vss  nmos_lvt   l=20n nfin=96   asej=8.832e-14 adej=8.832e-14 psej=6528n pdej=6528n  $ 6.25 uA a fin, a light load on VGA3
Ninn    outp   inn    srcn   vss  nmos_lvt   l=20n nfin=96   asej=8.832e-14 adej=8.832e-14 psej=6528n pdej=6528n  $ 6.25 uA a fin, a light load on VGA3
Rdeg    srcp   srcn   {270*rfactor}  $ unity gain with margin for the outer levels

* ============================================================================
* Tail currents
* ============================================================================

* The reference runs through a replica of the pair, so its mirror device
* sits at the tails' drain voltage. The copy then holds within a percent and
* the output common mode stays on the DACs' at every corner. The two replica
* halves see the two inputs, so only the common mode reaches the bias.
Nrepp   ibias  inp    rep    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ pair density, half the reference
Nrepn   ibias  inn    rep    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ pair density, half the reference
Nbias   rep    ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 10 uA reference, 5 uA a fin
Ntailp  srcp   ibias  vss    vss  nmos_slvt  l=20n nfin=120  asej=1.104e-13 adej=1.104e-13 psej=8160n pdej=8160n  $ 60 x reference, 0.6 mA a side
Ntailn  srcn   ibias  vss    vss  nmos_slvt  l=20n nfin=120  asej=1.104e-13 adej=1.104e-13 psej=8160n pdej=8160n  $ 60 x reference, 0.6 mA a side

* local wire loads
Cw_srcp srcp   vss    {0.15f*wire}
Cw_srcn srcn   vss    {0.15f*wire}
Cw_rep  rep    vss    {0.15f*wire}

.ends rx_slicer_buf
