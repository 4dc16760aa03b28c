* ----------------------------------------------------------------------------
* rx_thr_ladder.sp  --  shared threshold reference with a regulated low tap
* ----------------------------------------------------------------------------

* ============================================================================
* Stacks
* ============================================================================

* Eight devices in series act as one long device, for the error amplifier's
* gain and for its offset, which lands on the tap span.

.subckt rx_thr_ladder_nin top bottom gate vss
N1     top    gate   s1     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ 256 fins in all, about 1.6 mV sigma a side
N2     s1     gate   s2     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N3     s2     gate   s3     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N4     s3     gate   s4     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N5     s4     gate   s5     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N6     s5     gate   s6     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N7     s6     gate   s7     vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n
N8     s7     gate   bottom vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n

Cw_s1  s1  vss  {0.15f*wire}
Cw_s2  s2  vss  {0.15f*wire}
Cw_s3  s3  vss  {0.15f*wire}
Cw_s4  s4  vss  {0.15f*wire}
Cw_s5  s5  vss  {0.15f*wire}
Cw_s6  s6  vss  {0.15f*wire}
Cw_s7  s7  vss  {0.15f*wire}
.ends rx_thr_ladder_nin

.subckt rx_thr_ladder_pload top bottom gate vdd
N1     top    gate   s1     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ mirror load, its share of the offset near the pair's
N2     s1     gate   s2     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N3     s2     gate   s3     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N4     s3     gate   s4     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N5     s4     gate   s5     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N6     s5     gate   s6     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N7     s6     gate   s7     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
N8     s7     gate   bottom vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n

Cw_s1  s1  vdd  {0.15f*wire}
Cw_s2  s2  vdd  {0.15f*wire}
Cw_s3  s3  vdd  {0.15f*wire}
Cw_s4  s4  vdd  {0.15f*wire}
Cw_s5  s5  vdd  {0.15f*wire}
Cw_s6  s6  vdd  {0.15f*wire}
Cw_s7  s7  vdd  {0.15f*wire}
.ends rx_thr_ladder_pload

.subckt rx_thr_ladder thr_hi thr_mid thr_lo ibias vdd vss

* ============================================================================
* Ladder
* ============================================================================

* rx_bias sinks the ladder's 100 uA/rfactor through ibias, so the span
* thr_hi - lo_ref is that current in Rmidh and Rmidl, free of the resistor
* spread. The four-input slicer weighs its threshold pair 6 % above its
* signal pair at tt, so the span is 6 % short of 2 mV a code at the DAC
* outputs. thr_mid is the common mode of a DAC at code 128 and the bank
* buffers' common-mode reference. It sets the odd bank's dummy slicer too,
* whose kickback then lands on no threshold DAC.
Rtop    vdd     thr_hi  {100*rfactor}   $ carries the ladder and the tap current, thr_mid at vdd - 0.18 V
Rmidh   thr_hi  thr_mid {1231*rfactor}
Rmidl   thr_mid lo_ref  {1231*rfactor}
Rroute  lo_ref  ibias   {1*rfactor}

* ============================================================================
* Regulated low tap
* ============================================================================

* Every DAC draws 0 to 12 uA from thr_hi into thr_lo with its code. thr_lo
* is a node of its own, sunk by R0, and the shunt from thr_hi tops up what
* the DACs leave, so that R0's current passes Rtop whatever the codes and
* thr_hi holds. The amplifier holds thr_lo at lo_ref, so the ladder's own
* current never carries a DAC's.
R0      thr_lo  vss     {800*rfactor}   $ about 0.5 mA, four times what seven DACs can draw
Nsh    thr_lo g      thr_hi vdd  pmos_slvt  l=20n nfin=192 asej=1.766e-13 adej=1.766e-13 psej=13056n pdej=13056n  $ gate near the amplifier's diode, low systematic offset

* error amplifier
Xinp    dio     tail    thr_lo  vss  rx_thr_ladder_nin
Xinn    g       tail    lo_ref  vss  rx_thr_ladder_nin
Xldd    dio     vdd     dio     vdd  rx_thr_ladder_pload
Xldo    g       vdd     dio     vdd  rx_thr_ladder_pload
Rtail   tail    vss     {7.5k*rfactor}   $ about 20 uA

* The tap capacitors are the dominant pole. A DAC's 12 uA step then moves
* the span by under 2 mV for a few nanoseconds.
Cc      g       thr_hi  {0.1p*cfactor}
Clo     thr_lo  vss     {10p*cfactor}
Chi     thr_hi  vss     {10p*cfactor}

* local wire loads
Cw_g       g       vss  {0.15f*wire}
Cw_dio     dio     vss  {0.15f*wire}
Cw_tail    tail    vss  {0.15f*wire}
Cw_lo_ref  lo_ref  vss  {0.15f*wire}

.ends rx_thr_ladder
