* ----------------------------------------------------------------------------
* rx_bias.sp  --  reference mirrors and CTLE input common mode
* ----------------------------------------------------------------------------

* stacked pMOS copy
.subckt rx_bias_source out pg vdd vss
Nptop m1     pg     vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ copy of the diode stack
Npmid m2     pg     m1     vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ copy of the diode stack
Npbot out    pg     m2     vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ copy of the diode stack
Cw_m1  m1     vss    {0.15f*wire}
Cw_m2  m2     vss    {0.15f*wire}
.ends rx_bias_source

.subckt rx_bias iref vcm ibias_ctle ibias_vga1 ibias_vga2 ibias_vga3 ibias_gain ibias_bal ibias_thr
+ ibias_bufe ibias_bufo vdd vss

* ============================================================================
* Reference input and nMOS mirror
* ============================================================================

* Three-device stacks act as one longer device, so the copies hold within
* about a percent although their drains sit well away from the diode's.
Nref1  iref   iref   nr1    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ diode of the reference
Nref2  nr1    iref   nr2    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ stack for low DIBL
Nref3  nr2    iref   vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ stack for low DIBL
Nmir1  pg     iref   nm1    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 1:1 copy into the pMOS diode
Nmir2  nm1    iref   nm2    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ stack for low DIBL
Nmir3  nm2    iref   vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ stack for low DIBL

* ============================================================================
* pMOS diode and mirror outputs
* ============================================================================

Npdio1  pm1    pg     vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ diode, 5 uA a fin
Npdio2  pm2    pg     pm1    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ stack for low DIBL
Npdio3  pg     pg     pm2    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ stack for low DIBL


Xctle  ibias_ctle pg vdd vss  rx_bias_source
Xvga1  ibias_vga1 pg vdd vss  rx_bias_source
Xvga2  ibias_vga2 pg vdd vss  rx_bias_source
Xvga3  ibias_vga3 pg vdd vss  rx_bias_source
Xgain  ibias_gain pg vdd vss  rx_bias_source
Xbal   ibias_bal  pg vdd vss  rx_bias_source
Xthr   ibias_thr  pg vdd vss  rx_bias_source
Xbufe  ibias_bufe pg vdd vss  rx_bias_source
Xbufo  ibias_bufo pg vdd vss  rx_bias_source
Xcm    vcm        pg vdd vss  rx_bias_source

* ============================================================================
* CTLE input common mode
* ============================================================================

* vcm sits one CTLE pair gate-source drop above 0.25 V, so the CTLE tails keep
* 0.25 V across them at every corner. The diode runs at the pair's 5 uA a fin.
Ncm    vcm    vcm    cms    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ replica of the CTLE pair density
Rcm    cms    vss    {25k*rfactor}
Ccm    vcm    vss    {2p*cfactor}

* local wire loads
Cw_pg   pg    vss    {0.15f*wire}
Cw_nr1  nr1   vss    {0.15f*wire}
Cw_nr2  nr2   vss    {0.15f*wire}
Cw_nm1  nm1   vss    {0.15f*wire}
Cw_nm2  nm2   vss    {0.15f*wire}
Cw_pm1  pm1   vss    {0.15f*wire}
Cw_pm2  pm2   vss    {0.15f*wire}
Cw_cms  cms   vss    {0.15f*wire}

.ends rx_bias
