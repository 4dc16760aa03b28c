* ----------------------------------------------------------------------------
* rx_balance.sp  --  balancing error amplifier and offset current
* ----------------------------------------------------------------------------

* inverter for the mode controls
.subckt rx_balance_inverter in out vdd vss
Np     out    in     vdd    vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ logic only
Nn     out    in     vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ logic only
.ends rx_balance_inverter

.subckt rx_balance senp senn fast preset injp injn ibias vdd vss

* ============================================================================
* Sense filter
* ============================================================================

Rsensep senp   fp     {40k*rfactor}
Rsensen senn   fn     {40k*rfactor}
Csensep fp     vss    {200f*cfactor}
Csensen fn     vss    {200f*cfactor}

* ============================================================================
* Bias
* ============================================================================

N1     ibias  ibias  b1     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2.176u pdej=2.176u  $ 80 uA diode stack, 2.5 uA a fin
N2     b1     ibias  vss    vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2.176u pdej=2.176u  $ 80 uA diode stack

* ============================================================================
* Transconductor
* ============================================================================

* No gain precedes this pair, so the loop stays linear for offsets of tens of
* millivolts. Four-device stacks keep the slow setting's 25 nA a side well
* above the leakage of the large devices at 100 C.
N3     x1     fn     a1p    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ offset, 1.3 mV sigma for the pair
N4     a1p    fn     a2p    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N5     a2p    fn     a3p    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N6     a3p    fn     s1     vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N7     y      fp     a1n    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ offset, 1.3 mV sigma for the pair
N8     a1n    fp     a2n    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N9     a2n    fp     a3n    vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N10    a3n    fp     s1     vss  nmos_rvt   l=20n nfin=192 asej=176.64e-15 adej=176.64e-15 psej=13.056u pdej=13.056u  $ stack for offset and leakage
N11    x1     x1     m1p    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ mirror, 2.4 mV sigma at the input
N12    m1p    x1     m2p    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage
N13    m2p    x1     m3p    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage
N14    m3p    x1     vdd    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage
N15    y      x1     m1n    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ mirror, 2.4 mV sigma at the input
N16    m1n    x1     m2n    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage
N17    m2n    x1     m3n    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage
N18    m3n    x1     vdd    vdd  pmos_rvt   l=20n nfin=56  asej=51.52e-15 adej=51.52e-15 psej=3.808u pdej=3.808u  $ stack for offset and leakage

* tail, 5 uA fast and 50 nA slow
* Every current of the transconductor, the output stage and the reference
* steps by the same 100:1 between the settings, so y follows the mirror
* diode and vref follows vint. The integrator state, vint less vref, is
* kept through the change.
Xfast  fast   fastb  vdd vss  rx_balance_inverter
N19    ibias  fast   vbf    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ transmission gate
N20    ibias  fastb  vbf    vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ transmission gate
N21    vbf    fastb  vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ holds the fast currents off
N22    s1     vbf    f1     vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 5 uA fast tail
N23    f1     vbf    vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 5 uA fast tail
N24    s1     r3     u1     vss  nmos_rvt   l=20n nfin=16  asej=14.72e-15 adej=14.72e-15 psej=1.088u pdej=1.088u  $ 50 nA slow tail, fins for matching to the load
N25    u1     r3     vss    vss  nmos_rvt   l=20n nfin=16  asej=14.72e-15 adej=14.72e-15 psej=1.088u pdej=1.088u  $ 50 nA slow tail, fins for matching to the load

* The slow load and tail set the output stage's current against the mirror's.
* The first stage has little gain at 100 C, so their mismatch reaches the
* input, and both are large rvt devices at a low density. The diode has 168
* fins rather than 192 because the copies' bottom devices hold only about
* 27 mV, and this keeps the copies at their design currents.
* slow bias, 3 nA a fin
N27    pb     ibias  pbm    vss  nmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 2.5 uA into the pMOS diode
N28    pbm    ibias  vss    vss  nmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 2.5 uA into the pMOS diode
N29    pb     pb     pbk    vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ pMOS diode
N30    pbk    pb     vdd    vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ pMOS diode
N45    r3     pb     r3m    vdd  pmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 0.6 uA copy
N46    r3m    pb     vdd    vdd  pmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 0.6 uA copy
N47    r3     r3     r3b    vss  nmos_rvt   l=20n nfin=168 asej=154.56e-15 adej=154.56e-15 psej=11.424u pdej=11.424u  $ diode, 3.6 nA a fin
N48    r3b    r3     vss    vss  nmos_rvt   l=20n nfin=168 asej=154.56e-15 adej=154.56e-15 psej=11.424u pdej=11.424u  $ diode, 3.6 nA a fin

* ============================================================================
* Miller integrator
* ============================================================================

* output stage, a copy of the mirror at four times its current
N31    vint   y      q1     vdd  pmos_rvt   l=20n nfin=224 asej=206.1e-15 adej=206.1e-15 psej=15.232u pdej=15.232u  $ four times the mirror, so y rests at x1
N32    q1     y      q2     vdd  pmos_rvt   l=20n nfin=224 asej=206.1e-15 adej=206.1e-15 psej=15.232u pdej=15.232u  $ stack as in the mirror
N49    q2     y      q3     vdd  pmos_rvt   l=20n nfin=224 asej=206.1e-15 adej=206.1e-15 psej=15.232u pdej=15.232u  $ stack as in the mirror
N50    q3     y      vdd    vdd  pmos_rvt   l=20n nfin=224 asej=206.1e-15 adej=206.1e-15 psej=15.232u pdej=15.232u  $ stack as in the mirror
N33    vint   vbf    k4     vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ 10 uA fast load
N34    k4     vbf    vss    vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ 10 uA fast load
N51    vint   r3     k5     vss  nmos_rvt   l=20n nfin=32  asej=29.44e-15 adej=29.44e-15 psej=2.176u pdej=2.176u  $ 0.1 uA slow load, fins for matching to the tail
N52    k5     r3     vss    vss  nmos_rvt   l=20n nfin=32  asej=29.44e-15 adej=29.44e-15 psej=2.176u pdej=2.176u  $ 0.1 uA slow load, fins for matching to the tail
Cint   y      z      {8p*cfactor}

* The series resistor, about 1/gm of the output stage in each setting,
* cancels the Miller zero, which would otherwise sit near the crossover.
Rfast  z      zs     {2k*rfactor}
Rslow  zs     vint   {190k*rfactor}

* Preset ties y to the mirror diode, where the output stage carries exactly
* its load current, and vint to vref, where the injection pair is balanced.
Xpre   preset presetb vdd vss  rx_balance_inverter
N35    y      preset x1     vss  nmos_rvt   l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ preset switch, high threshold for low leakage
N36    y      presetb x1     vdd  pmos_rvt   l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ preset switch, high threshold for low leakage
N59    vint   preset vref   vss  nmos_rvt   l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ preset switch, high threshold for low leakage
N60    vint   presetb vref   vdd  pmos_rvt   l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ preset switch, high threshold for low leakage
N57    zs     fast   vint   vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ shorts Rslow in the fast setting
N58    zs     fastb  vint   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ shorts Rslow in the fast setting

* ============================================================================
* Balanced reference
* ============================================================================

* The replica runs at 14 times the density of the output stage, so vref
* sits a fixed nVt*ln(14) below y in either setting. That leaves the output
* stage its drain voltage in the slow setting.
N37    vref   vref   w1     vdd  pmos_rvt   l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ quarter of the output stage current in 1/56 of its fins
N38    w1     vref   w3     vdd  pmos_rvt   l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ stack as in the mirror
N53    w3     vref   w4     vdd  pmos_rvt   l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ stack as in the mirror
N54    w4     vref   vdd    vdd  pmos_rvt   l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ stack as in the mirror
N39    vref   vbf    w2     vss  nmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 2.5 uA fast, quarter of the output stage
N40    w2     vbf    vss    vss  nmos_slvt  l=20n nfin=1   asej=0.92e-15 adej=0.92e-15 psej=68n pdej=68n  $ 2.5 uA fast, quarter of the output stage
N55    vref   r3     w5     vss  nmos_rvt   l=20n nfin=8   asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ 0.025 uA slow
N56    w5     r3     vss    vss  nmos_rvt   l=20n nfin=8   asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ 0.025 uA slow
Cref   vref   vss    {1p*cfactor}

* ============================================================================
* Offset current into the CTLE load
* ============================================================================

N41    injp   vint   si     vss  nmos_slvt  l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2720n pdej=2720n  $ 5 uA a fin at balance, gm/Id near 14
N42    injn   vref   si     vss  nmos_slvt  l=20n nfin=40 asej=3.68e-14 adej=3.68e-14 psej=2720n pdej=2720n  $ 5 uA a fin at balance, gm/Id near 14
N43    si     ibias  ti     vss  nmos_slvt  l=20n nfin=160  asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ 400 uA, 200 uA a side at balance
N44    ti     ibias  vss    vss  nmos_slvt  l=20n nfin=160  asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ 400 uA, 200 uA a side at balance

* local wire loads
Cw_fp       fp       vss  {0.15f*wire}
Cw_fn       fn       vss  {0.15f*wire}
Cw_b1       b1       vss  {0.15f*wire}
Cw_x1       x1       vss  {0.15f*wire}
Cw_y        y        vss  {0.15f*wire}
Cw_a1p      a1p      vss  {0.15f*wire}
Cw_a2p      a2p      vss  {0.15f*wire}
Cw_a3p      a3p      vss  {0.15f*wire}
Cw_a1n      a1n      vss  {0.15f*wire}
Cw_a2n      a2n      vss  {0.15f*wire}
Cw_a3n      a3n      vss  {0.15f*wire}
Cw_s1       s1       vss  {0.15f*wire}
Cw_m1p      m1p      vss  {0.15f*wire}
Cw_m2p      m2p      vss  {0.15f*wire}
Cw_m3p      m3p      vss  {0.15f*wire}
Cw_m1n      m1n      vss  {0.15f*wire}
Cw_m2n      m2n      vss  {0.15f*wire}
Cw_m3n      m3n      vss  {0.15f*wire}
Cw_fastb    fastb    vss  {0.15f*wire}
Cw_vbf      vbf      vss  {0.15f*wire}
Cw_f1       f1       vss  {0.15f*wire}
Cw_u1       u1       vss  {0.15f*wire}
Cw_presetb  presetb  vss  {0.15f*wire}
Cw_pb       pb       vss  {0.15f*wire}
Cw_pbm      pbm      vss  {0.15f*wire}
Cw_pbk      pbk      vss  {0.15f*wire}
Cw_r3       r3       vss  {0.15f*wire}
Cw_r3m      r3m      vss  {0.15f*wire}
Cw_r3b      r3b      vss  {0.15f*wire}
Cw_vint     vint     vss  {0.15f*wire}
Cw_q1       q1       vss  {0.15f*wire}
Cw_q2       q2       vss  {0.15f*wire}
Cw_q3       q3       vss  {0.15f*wire}
Cw_k4       k4       vss  {0.15f*wire}
Cw_k5       k5       vss  {0.15f*wire}
Cw_z        z        vss  {0.15f*wire}
Cw_zs       zs       vss  {0.15f*wire}
Cw_vref     vref     vss  {0.15f*wire}
Cw_w1       w1       vss  {0.15f*wire}
Cw_w2       w2       vss  {0.15f*wire}
Cw_w3       w3       vss  {0.15f*wire}
Cw_w4       w4       vss  {0.15f*wire}
Cw_w5       w5       vss  {0.15f*wire}
Cw_si       si       vss  {0.15f*wire}
Cw_ti       ti       vss  {0.15f*wire}

.ends rx_balance
