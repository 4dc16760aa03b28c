* ----------------------------------------------------------------------------
* rx_thr_dac.sp  --  8-bit offset-binary threshold DAC, twin R-2R
* ----------------------------------------------------------------------------

* ============================================================================
* Cells
* ============================================================================

* complement of a code bit
.subckt rx_thr_dac_inv a y vdd vss
Nn   y    a    vss  vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static, minimum size
Np   y    a    vdd  vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static, minimum size
.ends rx_thr_dac_inv

* leg driver supplied from the ladder taps
.subckt rx_thr_dac_leg a y hi lo vdd vss
Nn   y    a    lo   vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ 0.3 V of drive from thr_lo, small against 2R
Np   y    a    hi   vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ full gate drive, small against 2R
.ends rx_thr_dac_leg

* wider leg driver for the two upper bits
.subckt rx_thr_dac_legw a y hi lo vdd vss
Nn   y    a    lo   vss  nmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ upper bits carry most weight, 4x keeps DNL low
Np   y    a    hi   vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ upper bits carry most weight
.ends rx_thr_dac_legw

* ============================================================================
* DAC
* ============================================================================

.subckt rx_thr_dac code7 code6 code5 code4 code3 code2 code1 code0 thr_hi thr_lo refp refn vdd vss

* complement bits
Xcb7  code7  cb7  vdd vss  rx_thr_dac_inv
Xcb6  code6  cb6  vdd vss  rx_thr_dac_inv
Xcb5  code5  cb5  vdd vss  rx_thr_dac_inv
Xcb4  code4  cb4  vdd vss  rx_thr_dac_inv
Xcb3  code3  cb3  vdd vss  rx_thr_dac_inv
Xcb2  code2  cb2  vdd vss  rx_thr_dac_inv
Xcb1  code1  cb1  vdd vss  rx_thr_dac_inv
Xcb0  code0  cb0  vdd vss  rx_thr_dac_inv

* refp legs, high for a set bit
Xlp7  cb7    lp7  thr_hi thr_lo vdd vss  rx_thr_dac_legw
Xlp6  cb6    lp6  thr_hi thr_lo vdd vss  rx_thr_dac_legw
Xlp5  cb5    lp5  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xlp4  cb4    lp4  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xlp3  cb3    lp3  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xlp2  cb2    lp2  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xlp1  cb1    lp1  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xlp0  cb0    lp0  thr_hi thr_lo vdd vss  rx_thr_dac_leg

* refn legs, high for a clear bit
Xln7  code7  ln7  thr_hi thr_lo vdd vss  rx_thr_dac_legw
Xln6  code6  ln6  thr_hi thr_lo vdd vss  rx_thr_dac_legw
Xln5  code5  ln5  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xln4  code4  ln4  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xln3  code3  ln3  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xln2  code2  ln2  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xln1  code1  ln1  thr_hi thr_lo vdd vss  rx_thr_dac_leg
Xln0  code0  ln0  thr_hi thr_lo vdd vss  rx_thr_dac_leg

* ============================================================================
* Ladders
* ============================================================================

* The ladders hang from the shared taps, whose span moves with the current
* every DAC draws. 1 Mohm keeps that current under 0.6 uA a DAC.

* refp ladder
Rpl7  refp   lp7     {2meg*rfactor}
Rpl6  p6     lp6     {2meg*rfactor}
Rpl5  p5     lp5     {2meg*rfactor}
Rpl4  p4     lp4     {2meg*rfactor}
Rpl3  p3     lp3     {2meg*rfactor}
Rpl2  p2     lp2     {2meg*rfactor}
Rpl1  p1     lp1     {2meg*rfactor}
Rpl0  p0     lp0     {2meg*rfactor}
Rps6  refp   p6     {1meg*rfactor}
Rps5  p6     p5     {1meg*rfactor}
Rps4  p5     p4     {1meg*rfactor}
Rps3  p4     p3     {1meg*rfactor}
Rps2  p3     p2     {1meg*rfactor}
Rps1  p2     p1     {1meg*rfactor}
Rps0  p1     p0     {1meg*rfactor}
Rpt   p0     thr_lo {2meg*rfactor}

* refn ladder
* Its LSB end goes to thr_hi, which adds one LSB, so refp - refn is exactly
* (code - 128) / 128 of the tap span.
Rnl7  refn   ln7     {2meg*rfactor}
Rnl6  n6     ln6     {2meg*rfactor}
Rnl5  n5     ln5     {2meg*rfactor}
Rnl4  n4     ln4     {2meg*rfactor}
Rnl3  n3     ln3     {2meg*rfactor}
Rnl2  n2     ln2     {2meg*rfactor}
Rnl1  n1     ln1     {2meg*rfactor}
Rnl0  n0     ln0     {2meg*rfactor}
Rns6  refn   n6     {1meg*rfactor}
Rns5  n6     n5     {1meg*rfactor}
Rns4  n5     n4     {1meg*rfactor}
Rns3  n4     n3     {1meg*rfactor}
Rns2  n3     n2     {1meg*rfactor}
Rns1  n2     n1     {1meg*rfactor}
Rns0  n1     n0     {1meg*rfactor}
Rnt   n0     thr_hi {2meg*rfactor}

* hold capacitors
* The slicer kicks its reference inputs at every clock edge. 150 fF keeps
* the ripple near 8 mV common mode and 1 mV differential, and sets a settling
* time constant of 150 ns (200 ns at ss).
Cdp   refp   vss    {150f*cfactor}
Cdn   refn   vss    {150f*cfactor}

* local wire loads
Cw_cb0  cb0    vss    {0.15f*wire}
Cw_cb1  cb1    vss    {0.15f*wire}
Cw_cb2  cb2    vss    {0.15f*wire}
Cw_cb3  cb3    vss    {0.15f*wire}
Cw_cb4  cb4    vss    {0.15f*wire}
Cw_cb5  cb5    vss    {0.15f*wire}
Cw_cb6  cb6    vss    {0.15f*wire}
Cw_cb7  cb7    vss    {0.15f*wire}
Cw_lp0  lp0    vss    {0.15f*wire}
Cw_lp1  lp1    vss    {0.15f*wire}
Cw_lp2  lp2    vss    {0.15f*wire}
Cw_lp3  lp3    vss    {0.15f*wire}
Cw_lp4  lp4    vss    {0.15f*wire}
Cw_lp5  lp5    vss    {0.15f*wire}
Cw_lp6  lp6    vss    {0.15f*wire}
Cw_lp7  lp7    vss    {0.15f*wire}
Cw_ln0  ln0    vss    {0.15f*wire}
Cw_ln1  ln1    vss    {0.15f*wire}
Cw_ln2  ln2    vss    {0.15f*wire}
Cw_ln3  ln3    vss    {0.15f*wire}
Cw_ln4  ln4    vss    {0.15f*wire}
Cw_ln5  ln5    vss    {0.15f*wire}
Cw_ln6  ln6    vss    {0.15f*wire}
Cw_ln7  ln7    vss    {0.15f*wire}
Cw_p0   p0     vss    {0.15f*wire}
Cw_p1   p1     vss    {0.15f*wire}
Cw_p2   p2     vss    {0.15f*wire}
Cw_p3   p3     vss    {0.15f*wire}
Cw_p4   p4     vss    {0.15f*wire}
Cw_p5   p5     vss    {0.15f*wire}
Cw_p6   p6     vss    {0.15f*wire}
Cw_n0   n0     vss    {0.15f*wire}
Cw_n1   n1     vss    {0.15f*wire}
Cw_n2   n2     vss    {0.15f*wire}
Cw_n3   n3     vss    {0.15f*wire}
Cw_n4   n4     vss    {0.15f*wire}
Cw_n5   n5     vss    {0.15f*wire}
Cw_n6   n6     vss    {0.15f*wire}

.ends rx_thr_dac
