* ----------------------------------------------------------------------------
* rx_slicer_buf.sp  --  bank buffer with common-mode servo to cmref
* ----------------------------------------------------------------------------

.subckt rx_slicer_buf inp inn cmref outp outn ibias vdd vss

* ============================================================================
* Loads
* ============================================================================

* 0.6 mA a side drops 0.18 V, so the output common mode sits where the
* threshold DACs' outputs sit. 300 ohm keeps the bank's kickback and
* bandwidth in budget.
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

* The tails carry whatever current puts the output common mode on cmref, so
* their gate comes from the servo below and no copy ratio sets the level.
Ntailp  srcp   vtail  vss    vss  nmos_slvt  l=20n nfin=120  asej=1.104e-13 adej=1.104e-13 psej=8160n pdej=8160n  $ 5 uA a fin, 0.6 mA a side
Ntailn  srcn   vtail  vss    vss  nmos_slvt  l=20n nfin=120  asej=1.104e-13 adej=1.104e-13 psej=8160n pdej=8160n  $ 5 uA a fin, 0.6 mA a side

* ============================================================================
* Common-mode servo
* ============================================================================

* output common mode
* 20 kohm a side costs 1.5 % of the differential gain, the same in both banks.
Rcmp    outp   cms    {20k*rfactor}
Rcmn    outn   cms    {20k*rfactor}

* bias stacks
* Three-device stacks act as one longer device, so the amplifier's tail copies
* the 10 uA within a few percent.
Nb1     ibias  ibias  nb1    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ diode stack for the 10 uA reference
Nb2     nb1    ibias  nb2    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ diode stack for the 10 uA reference
Nb3     nb2    ibias  vss    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ diode stack for the 10 uA reference
Na1     atail  ibias  na1    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ 1:1 copy, amplifier tail
Na2     na1    ibias  na2    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ 1:1 copy, amplifier tail
Na3     na2    ibias  vss    vss  nmos_slvt  l=20n nfin=16   asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ 1:1 copy, amplifier tail

* error amplifier
* The input pair and its mirror set the servo's offset, so they run deep in
* weak inversion on 2048 fins a side, about 0.8 mV sigma each. The stacks
* raise the gain, which the output stage's copy errors are divided by.
Nsen    o1     cms    nsen   vss  nmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ 5 nA a fin, offset by area
Nsenb   nsen   cms    atail  vss  nmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ stacked for gain
Nref    mir    cmref  nref   vss  nmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ 5 nA a fin, offset by area
Nrefb   nref   cmref  atail  vss  nmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ stacked for gain
Nmir    mir    mir    nmir   vdd  pmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ diode, 5 nA a fin
Nmirb   nmir   mir    vdd    vdd  pmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ stacked for gain
Nout    o1     mir    nout   vdd  pmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ mirror output, 5 nA a fin
Noutb   nout   mir    vdd    vdd  pmos_rvt   l=20n nfin=1024 asej=9.421e-13 adej=9.421e-13 psej=69632n pdej=69632n  $ stacked for gain

* output stage
* The pMOS runs near the mirror's density, so o1 sits within a few
* millivolts of the mirror's gate when the servo settles. Its 20 uA sets the
* tail gate through a 4-fin diode, 30:1 to each tail.
Npc     vtail  o1     vdd    vdd  pmos_rvt   l=20n nfin=1536 asej=1.413e-12 adej=1.413e-12 psej=104448n pdej=104448n  $ 20 uA, centres o1 on the mirror at every corner
Ndio    vtail  vtail  vss    vss  nmos_slvt  l=20n nfin=4    asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ tail density, 1:30 to each tail

* dominant pole
* The mirror node, the sense node and the tail gate sit between 150 and 900
* MHz, so the servo crosses over near 40 MHz at tt with 4 pF on o1.
Cc      o1     vdd    {4p*cfactor}

* local wire loads
Cw_srcp srcp   vss    {0.15f*wire}
Cw_srcn srcn   vss    {0.15f*wire}
Cw_vtail vtail vss    {0.15f*wire}
Cw_cms  cms    vss    {0.15f*wire}
Cw_atail atail vss    {0.15f*wire}
Cw_o1   o1     vss    {0.15f*wire}
Cw_mir  mir    vss    {0.15f*wire}
Cw_nb1  nb1    vss    {0.15f*wire}
Cw_nb2  nb2    vss    {0.15f*wire}
Cw_na1  na1    vss    {0.15f*wire}
Cw_na2  na2    vss    {0.15f*wire}
Cw_nsen nsen   vss    {0.15f*wire}
Cw_nref nref   vss    {0.15f*wire}
Cw_nmir nmir   vss    {0.15f*wire}
Cw_nout nout   vss    {0.15f*wire}

.ends rx_slicer_buf
