* ----------------------------------------------------------------------------
* rx_vga.sp  --  VGA stage with triode-nMOS degeneration
* ----------------------------------------------------------------------------

.subckt rx_vga inp inn vgain outp outn ibias vdd vss

* ============================================================================
* Gain stage
* ============================================================================

* loads
Rloadp  vdd    outp   {300*rfactor}
Rloadn  vdd    outn   {300*rfactor}

* input pair
* The pair is lvt so that the sources sit lower. An slvt pair leaves the drain
* near the knee at the low output level and compresses the outer PAM4 levels.
Ninp    outn   inp    srcp   vss  nmos_lvt   l=20n nfin=192  asej=1.766e-13 adej=1.766e-13 psej=13056n pdej=13056n  $ 3.1 uA a fin, moderate inversion for gm/I
Ninn    outp   inn    srcn   vss  nmos_lvt   l=20n nfin=192  asej=1.766e-13 adej=1.766e-13 psej=13056n pdej=13056n  $ 3.1 uA a fin, moderate inversion for gm/I

* degeneration
* Rdeg sets the lowest gain, where the triode device is just below threshold.
* It keeps the low codes linear and their dB steps small.
Ndeg    srcp   vgain  srcn   vss  nmos_slvt  l=20n nfin=55   asej=5.06e-14 adej=5.06e-14 psej=3740n pdej=3740n  $ top gain at vgain 0.1 V or more below vdd at every corner
Rdeg    srcp   srcn   {800*rfactor}

* ============================================================================
* Tail currents
* ============================================================================

* The tails are split, so their current difference flows through the
* degeneration and reaches the output almost whole at the low codes, where
* the balancing loop has the least gain ahead of this stage. Twice the fins
* and about 65 mV of degeneration take that difference to under half of a
* plain 124-fin copy's.
Nbias   ibias  ibias  sbias  vss  nmos_slvt  l=20n nfin=80   asej=7.36e-14 adej=7.36e-14 psej=5440n pdej=5440n  $ 200 uA reference at the tail density
Rbias   sbias  vss    {341*rfactor}   $ 3.1 x the tail resistor
Ntailp  srcp   ibias  stp    vss  nmos_slvt  l=20n nfin=248  asej=2.282e-13 adej=2.282e-13 psej=16864n pdej=16864n  $ 3.1 x reference, 0.6 mA for 0.18 V on the load
Ntailn  srcn   ibias  stn    vss  nmos_slvt  l=20n nfin=248  asej=2.282e-13 adej=2.282e-13 psej=16864n pdej=16864n  $ 3.1 x reference, 0.6 mA for 0.18 V on the load
Rtailp  stp    vss    {110*rfactor}   $ leaves the tail 0.12 V at ss
Rtailn  stn    vss    {110*rfactor}   $ leaves the tail 0.12 V at ss

* local wire loads
Cw_srcp srcp   vss    {0.15f*wire}
Cw_srcn srcn   vss    {0.15f*wire}
Cw_stp  stp    vss    {0.15f*wire}
Cw_stn  stn    vss    {0.15f*wire}
Cw_sbias sbias vss    {0.15f*wire}

.ends rx_vga
