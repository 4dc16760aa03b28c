* ----------------------------------------------------------------------------
* rx_bias.sp  --  reference mirrors, ladder sink and CTLE input common mode
* ----------------------------------------------------------------------------

* ============================================================================
* Stacks
* ============================================================================

* A mirror's current mismatch falls with the length of its devices as well as
* their fins. The reference, its copies and the ladder sink are each three
* eight-device sections that act as one long device, and all use the same
* section length, so their ratios hold over corners.

* nMOS sections
.subckt rx_bias_nref top bottom gate vss
N1     top    gate   s1     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u  $ 10 uA at 0.42 uA a fin, 1.2 % sigma in three sections
N2     s1     gate   s2     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N3     s2     gate   s3     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N4     s3     gate   s4     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N5     s4     gate   s5     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N6     s5     gate   s6     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N7     s6     gate   s7     vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u
N8     s7     gate   bottom vss  nmos_slvt  l=20n nfin=24   asej=2.208e-14 adej=2.208e-14 psej=1.632u pdej=1.632u

Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
Cw_s3  s3  vss  {0.15f*wire}
Cw_s4  s4  vss  {0.15f*wire}
Cw_s5  s5  vss  {0.15f*wire}
Cw_s6  s6  vss  {0.15f*wire}
Cw_s7  s7  vss  {0.15f*wire}
.ends rx_bias_nref

.subckt rx_bias_n240 top bottom gate vss
N1     top    gate   s1     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u  $ 100 uA ladder sink
N2     s1     gate   s2     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N3     s2     gate   s3     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N4     s3     gate   s4     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N5     s4     gate   s5     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N6     s5     gate   s6     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N7     s6     gate   s7     vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u
N8     s7     gate   bottom vss  nmos_slvt  l=20n nfin=240  asej=2.208e-13 adej=2.208e-13 psej=16.32u pdej=16.32u

Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
Cw_s3  s3  vss  {0.15f*wire}
Cw_s4  s4  vss  {0.15f*wire}
Cw_s5  s5  vss  {0.15f*wire}
Cw_s6  s6  vss  {0.15f*wire}
Cw_s7  s7  vss  {0.15f*wire}
.ends rx_bias_n240

.subckt rx_bias_n480 top bottom gate vss
N1     top    gate   s1     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u  $ 200 uA into the pMOS diode
N2     s1     gate   s2     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N3     s2     gate   s3     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N4     s3     gate   s4     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N5     s4     gate   s5     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N6     s5     gate   s6     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N7     s6     gate   s7     vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u
N8     s7     gate   bottom vss  nmos_slvt  l=20n nfin=480  asej=4.416e-13 adej=4.416e-13 psej=32.64u pdej=32.64u

Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
Cw_s3  s3  vss  {0.15f*wire}
Cw_s4  s4  vss  {0.15f*wire}
Cw_s5  s5  vss  {0.15f*wire}
Cw_s6  s6  vss  {0.15f*wire}
Cw_s7  s7  vss  {0.15f*wire}
.ends rx_bias_n480

* pMOS stacks at 1.25 uA a fin

.subckt rx_bias_p8 out gate vdd vss
N1     out    gate   s1     vdd  pmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ 10 uA copy
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ stack for low DIBL
N3     s2     gate   vdd    vdd  pmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ stack for low DIBL
Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
.ends rx_bias_p8

.subckt rx_bias_p64 out gate vdd vss
N1     out    gate   s1     vdd  pmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4.352u pdej=4.352u  $ 80 uA copy
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4.352u pdej=4.352u  $ stack for low DIBL
N3     s2     gate   vdd    vdd  pmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4.352u pdej=4.352u  $ stack for low DIBL
Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
.ends rx_bias_p64

.subckt rx_bias_p81 out gate vdd vss
N1     out    gate   s1     vdd  pmos_slvt  l=20n nfin=81   asej=7.452e-14 adej=7.452e-14 psej=5.508u pdej=5.508u  $ 100 uA copy, one fin more for its higher drain
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=81   asej=7.452e-14 adej=7.452e-14 psej=5.508u pdej=5.508u  $ stack for low DIBL
N3     s2     gate   vdd    vdd  pmos_slvt  l=20n nfin=81   asej=7.452e-14 adej=7.452e-14 psej=5.508u pdej=5.508u  $ stack for low DIBL
Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
.ends rx_bias_p81

.subckt rx_bias_p160 out gate vdd vss
N1     out    gate   s1     vdd  pmos_slvt  l=20n nfin=160  asej=1.472e-13 adej=1.472e-13 psej=10.88u pdej=10.88u  $ 200 uA copy
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=160  asej=1.472e-13 adej=1.472e-13 psej=10.88u pdej=10.88u  $ stack for low DIBL
N3     s2     gate   vdd    vdd  pmos_slvt  l=20n nfin=160  asej=1.472e-13 adej=1.472e-13 psej=10.88u pdej=10.88u  $ stack for low DIBL
Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
.ends rx_bias_p160

.subckt rx_bias_p165 out gate vdd vss
N1     out    gate   s1     vdd  pmos_slvt  l=20n nfin=165  asej=1.518e-13 adej=1.518e-13 psej=11.22u pdej=11.22u  $ 200 uA diode, 3 % wide for the copies' lower drains
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=165  asej=1.518e-13 adej=1.518e-13 psej=11.22u pdej=11.22u  $ stack for low DIBL
N3     s2     gate   vdd    vdd  pmos_slvt  l=20n nfin=165  asej=1.518e-13 adej=1.518e-13 psej=11.22u pdej=11.22u  $ stack for low DIBL
Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
.ends rx_bias_p165

.subckt rx_bias iref vcm ibias_ctle ibias_vga1 ibias_vga2 ibias_vga3 ibias_gain ibias_bal ibias_thr
+ ibias_bufe ibias_bufo vdd vss

* ============================================================================
* Reference input and nMOS copies
* ============================================================================

* reference diode
Xref1  iref   nr1    iref   vss  rx_bias_nref
Xref2  nr1    nr2    iref   vss  rx_bias_nref
Xref3  nr2    vss    iref   vss  rx_bias_nref

* ladder sink
* The ladder current sets every DAC step, thr_mid and the AGC target, so it is
* sunk here straight from the reference rather than through a pMOS copy.
* Its drain, the ladder's low end, sits at or above the reference diode's at
* every corner.
Xthr1  ibias_thr  nt1  iref   vss  rx_bias_n240
Xthr2  nt1        nt2  iref   vss  rx_bias_n240
Xthr3  nt2        vss  iref   vss  rx_bias_n240

* copy into the pMOS diode
Xmir1  pg     nm1    iref   vss  rx_bias_n480
Xmir2  nm1    nm2    iref   vss  rx_bias_n480
Xmir3  nm2    vss    iref   vss  rx_bias_n480

* ============================================================================
* pMOS diode and mirror outputs
* ============================================================================

* Each block's own diode is sized for the current it receives here.
Xpdio  pg          pg  vdd vss  rx_bias_p165
Xctle  ibias_ctle  pg  vdd vss  rx_bias_p81
Xvga1  ibias_vga1  pg  vdd vss  rx_bias_p160
Xvga2  ibias_vga2  pg  vdd vss  rx_bias_p160
Xvga3  ibias_vga3  pg  vdd vss  rx_bias_p160
Xgain  ibias_gain  pg  vdd vss  rx_bias_p8
Xbal   ibias_bal   pg  vdd vss  rx_bias_p64
Xbufe  ibias_bufe  pg  vdd vss  rx_bias_p8
Xbufo  ibias_bufo  pg  vdd vss  rx_bias_p8

* ============================================================================
* CTLE input common mode
* ============================================================================

* vcm sits one CTLE pair gate-source drop above 0.25 V, so the CTLE tails keep
* 0.25 V across them at every corner. The diode runs at the pair's 5 uA a fin.
Xvcm   vcm         pg  vdd vss  rx_bias_p8
Ncm    vcm    vcm    cms    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ replica of the CTLE pair density
Rcm    cms    vss    {25k*rfactor}
Ccm    vcm    vss    {2p*cfactor}

* local wire loads
Cw_pg   pg   vss    {0.15f*wire}
Cw_nr1  nr1  vss    {0.15f*wire}
Cw_nr2  nr2  vss    {0.15f*wire}
Cw_nt1  nt1  vss    {0.15f*wire}
Cw_nt2  nt2  vss    {0.15f*wire}
Cw_nm1  nm1  vss    {0.15f*wire}
Cw_nm2  nm2  vss    {0.15f*wire}
Cw_cms  cms  vss    {0.15f*wire}

.ends rx_bias
