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

Nbias   ibias  ibias  vss    vss  nmos_slvt  l=20n nfin=40   asej=3.68e-14 adej=3.68e-14 psej=2.72u pdej=2.72u  $ 200 uA reference at the tail density, 5 % sigma in 40 fins
Ntailp  srcp   ibias  vss    vss  nmos_slvt  l=20n nfin=124  asej=1.141e-13 adej=1.141e-13 psej=8432n pdej=8432n  $ 3.1 x reference, 0.6 mA for 0.18 V on the load
Ntailn  srcn   ibias  vss    vss  nmos_slvt  l=20n nfin=124  asej=1.141e-13 adej=1.141e-13 psej=8432n pdej=8432n  $ 3.1 x reference, 0.6 mA for 0.18 V on the load

* local wire loads
Cw_srcp srcp   vss    {0.15f*wire}
Cw_srcn srcn   vss    {0.15f*wire}

.ends rx_vga
