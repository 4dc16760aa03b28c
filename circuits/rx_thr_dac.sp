* ----------------------------------------------------------------------------
* rx_thr_dac.sp  --  8-bit offset-binary threshold DAC, twin R-2R
* ----------------------------------------------------------------------------

* ============================================================================
* Cells
* ============================================================================

.subckt rx_thr_dac_inv a y vdd vss
Nn     y    a    vss  vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static, sets complement bit
Np     y    a    vdd  vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static, sets complement bit
.ends rx_thr_dac_inv

* leg driver between the ladder taps
.subckt rx_thr_dac_leg a y hi lo vdd vss
Nn     y    a    lo   vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ 30 kOhm at ss, under 1 % of the 2R leg
Np     y    a    hi   vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ full gate drive from the tap, well under 1 % of 2R
.ends rx_thr_dac_leg

* ============================================================================
* DAC
* ============================================================================

.subckt rx_thr_dac code7 code6 code5 code4 code3 code2 code1 code0 thr_hi thr_lo refp refn vdd vss

* complement bits
Xcb0  code0 cb0 vdd vss rx_thr_dac_inv
Xcb1  code1 cb1 vdd vss rx_thr_dac_inv
Xcb2  code2 cb2 vdd vss rx_thr_dac_inv
Xcb3  code3 cb3 vdd vss rx_thr_dac_inv
Xcb4  code4 cb4 vdd vss rx_thr_dac_inv
Xcb5  code5 cb5 vdd vss rx_thr_dac_inv
Xcb6  code6 cb6 vdd vss rx_thr_dac_inv
Xcb7  code7 cb7 vdd vss rx_thr_dac_inv

* refp legs follow the code
Xlp0  cb0   lp0 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp1  cb1   lp1 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp2  cb2   lp2 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp3  cb3   lp3 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp4  cb4   lp4 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp5  cb5   lp5 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp6  cb6   lp6 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xlp7  cb7   lp7 thr_hi thr_lo vdd vss rx_thr_dac_leg

* refn legs follow the complement
Xln0  code0 ln0 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln1  code1 ln1 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln2  code2 ln2 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln3  code3 ln3 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln4  code4 ln4 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln5  code5 ln5 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln6  code6 ln6 thr_hi thr_lo vdd vss rx_thr_dac_leg
Xln7  code7 ln7 thr_hi thr_lo vdd vss rx_thr_dac_leg

* ============================================================================
* Ladders
* ============================================================================

* refp ladder, LSB end to thr_lo
Rpt   p0     thr_lo {2meg*rfactor}
Rpl0  p0     lp0     {2meg*rfactor}
Rpl1  p1     lp1     {2meg*rfactor}
Rpl2  p2     lp2     {2meg*rfactor}
Rpl3  p3     lp3     {2meg*rfactor}
Rpl4  p4     lp4     {2meg*rfactor}
Rpl5  p5     lp5     {2meg*rfactor}
Rpl6  p6     lp6     {2meg*rfactor}
Rpl7  refp   lp7     {2meg*rfactor}
Rps0  p0     p1     {1meg*rfactor}
Rps1  p1     p2     {1meg*rfactor}
Rps2  p2     p3     {1meg*rfactor}
Rps3  p3     p4     {1meg*rfactor}
Rps4  p4     p5     {1meg*rfactor}
Rps5  p5     p6     {1meg*rfactor}
Rps6  p6     refp   {1meg*rfactor}

* refn ladder, LSB end to thr_hi so refp - refn is 2*(code-128) LSB
Rnt   n0     thr_hi {2meg*rfactor}
Rnl0  n0     ln0     {2meg*rfactor}
Rnl1  n1     ln1     {2meg*rfactor}
Rnl2  n2     ln2     {2meg*rfactor}
Rnl3  n3     ln3     {2meg*rfactor}
Rnl4  n4     ln4     {2meg*rfactor}
Rnl5  n5     ln5     {2meg*rfactor}
Rnl6  n6     ln6     {2meg*rfactor}
Rnl7  refn   ln7     {2meg*rfactor}
Rns0  n0     n1     {1meg*rfactor}
Rns1  n1     n2     {1meg*rfactor}
Rns2  n2     n3     {1meg*rfactor}
Rns3  n3     n4     {1meg*rfactor}
Rns4  n4     n5     {1meg*rfactor}
Rns5  n5     n6     {1meg*rfactor}
Rns6  n6     refn   {1meg*rfactor}

* output hold against slicer kickback
Cdp    refp   vss    {150f*cfactor}
Cdn    refn   vss    {150f*cfactor}

* local wire loads
Cw_cb0  cb0  vss {0.15f*wire}
Cw_cb1  cb1  vss {0.15f*wire}
Cw_cb2  cb2  vss {0.15f*wire}
Cw_cb3  cb3  vss {0.15f*wire}
Cw_cb4  cb4  vss {0.15f*wire}
Cw_cb5  cb5  vss {0.15f*wire}
Cw_cb6  cb6  vss {0.15f*wire}
Cw_cb7  cb7  vss {0.15f*wire}
Cw_lp0  lp0  vss {0.15f*wire}
Cw_lp1  lp1  vss {0.15f*wire}
Cw_lp2  lp2  vss {0.15f*wire}
Cw_lp3  lp3  vss {0.15f*wire}
Cw_lp4  lp4  vss {0.15f*wire}
Cw_lp5  lp5  vss {0.15f*wire}
Cw_lp6  lp6  vss {0.15f*wire}
Cw_lp7  lp7  vss {0.15f*wire}
Cw_ln0  ln0  vss {0.15f*wire}
Cw_ln1  ln1  vss {0.15f*wire}
Cw_ln2  ln2  vss {0.15f*wire}
Cw_ln3  ln3  vss {0.15f*wire}
Cw_ln4  ln4  vss {0.15f*wire}
Cw_ln5  ln5  vss {0.15f*wire}
Cw_ln6  ln6  vss {0.15f*wire}
Cw_ln7  ln7  vss {0.15f*wire}
Cw_p0   p0   vss {0.15f*wire}
Cw_p1   p1   vss {0.15f*wire}
Cw_p2   p2   vss {0.15f*wire}
Cw_p3   p3   vss {0.15f*wire}
Cw_p4   p4   vss {0.15f*wire}
Cw_p5   p5   vss {0.15f*wire}
Cw_p6   p6   vss {0.15f*wire}
Cw_n0   n0   vss {0.15f*wire}
Cw_n1   n1   vss {0.15f*wire}
Cw_n2   n2   vss {0.15f*wire}
Cw_n3   n3   vss {0.15f*wire}
Cw_n4   n4   vss {0.15f*wire}
Cw_n5   n5   vss {0.15f*wire}
Cw_n6   n6   vss {0.15f*wire}

.ends rx_thr_dac
