* ----------------------------------------------------------------------------
* rx_thr_dac.sp  --  8-bit offset-binary threshold DAC, twin R-2R
* ----------------------------------------------------------------------------

* ============================================================================
* Cells
* ============================================================================

* complement of a code bit
.subckt rx_thr_dac_inv a y vdd vss
Nn     y      a      vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ drives up to 42 fins of leg gates
Np     y      a      vdd    vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ drives up to 42 fins of leg gates
.ends rx_thr_dac_inv

* Leg switches. The high side is a pMOS from thr_hi. The low side is a
* transmission gate to thr_lo, because an nMOS alone has only 0.3 V of drive
* there. Its fins are 0.84 of the pMOS's, which matches the two sides'
* resistance within 20 % at every corner. Each bit's switch is sized to its
* weight, so that the MSB leg's switch stays near 0.5 % of 2R.

* lower four bits
.subckt rx_thr_dac_leg1 a ab y hi lo vdd vss
Np     y      a      hi     vdd  pmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n
Nn     y      a      lo     vss  nmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n
Nq     y      ab     lo     vdd  pmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n
.ends rx_thr_dac_leg1

* bit 4
.subckt rx_thr_dac_leg2 a ab y hi lo vdd vss
Np     y      a      hi     vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n
Nn     y      a      lo     vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n
Nq     y      ab     lo     vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n
.ends rx_thr_dac_leg2

* bit 5
.subckt rx_thr_dac_leg4 a ab y hi lo vdd vss
Np     y      a      hi     vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n
Nn     y      a      lo     vss  nmos_slvt  l=20n nfin=3   asej=2.76e-15 adej=2.76e-15 psej=204n pdej=204n
Nq     y      ab     lo     vdd  pmos_slvt  l=20n nfin=3   asej=2.76e-15 adej=2.76e-15 psej=204n pdej=204n
.ends rx_thr_dac_leg4

* bit 6
.subckt rx_thr_dac_leg8 a ab y hi lo vdd vss
Np     y      a      hi     vdd  pmos_slvt  l=20n nfin=8   asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n
Nn     y      a      lo     vss  nmos_slvt  l=20n nfin=7   asej=6.44e-15 adej=6.44e-15 psej=476n pdej=476n
Nq     y      ab     lo     vdd  pmos_slvt  l=20n nfin=7   asej=6.44e-15 adej=6.44e-15 psej=476n pdej=476n
.ends rx_thr_dac_leg8

* MSB
.subckt rx_thr_dac_leg16 a ab y hi lo vdd vss
Np     y      a      hi     vdd  pmos_slvt  l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n
Nn     y      a      lo     vss  nmos_slvt  l=20n nfin=13  asej=1.196e-14 adej=1.196e-14 psej=884n pdej=884n
Nq     y      ab     lo     vdd  pmos_slvt  l=20n nfin=13  asej=1.196e-14 adej=1.196e-14 psej=884n pdej=884n
.ends rx_thr_dac_leg16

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
Xlp7  cb7    code7  lp7  thr_hi thr_lo vdd vss  rx_thr_dac_leg16
Xlp6  cb6    code6  lp6  thr_hi thr_lo vdd vss  rx_thr_dac_leg8
Xlp5  cb5    code5  lp5  thr_hi thr_lo vdd vss  rx_thr_dac_leg4
Xlp4  cb4    code4  lp4  thr_hi thr_lo vdd vss  rx_thr_dac_leg2
Xlp3  cb3    code3  lp3  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xlp2  cb2    code2  lp2  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xlp1  cb1    code1  lp1  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xlp0  cb0    code0  lp0  thr_hi thr_lo vdd vss  rx_thr_dac_leg1

* refn legs, high for a clear bit
Xln7  code7  cb7    ln7  thr_hi thr_lo vdd vss  rx_thr_dac_leg16
Xln6  code6  cb6    ln6  thr_hi thr_lo vdd vss  rx_thr_dac_leg8
Xln5  code5  cb5    ln5  thr_hi thr_lo vdd vss  rx_thr_dac_leg4
Xln4  code4  cb4    ln4  thr_hi thr_lo vdd vss  rx_thr_dac_leg2
Xln3  code3  cb3    ln3  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xln2  code2  cb2    ln2  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xln1  code1  cb1    ln1  thr_hi thr_lo vdd vss  rx_thr_dac_leg1
Xln0  code0  cb0    ln0  thr_hi thr_lo vdd vss  rx_thr_dac_leg1

* ============================================================================
* Ladders
* ============================================================================

* R is 40 kohm, so the output time constant on the hold capacitor and the
* slicer's threshold pair stays under 10 ns at ss. The ladders then draw up
* to 12 uA from the taps, which rx_thr_ladder regulates.

* refp ladder
Rpl7  refp   lp7     {80k*rfactor}
Rpl6  p6     lp6     {80k*rfactor}
Rpl5  p5     lp5     {80k*rfactor}
Rpl4  p4     lp4     {80k*rfactor}
Rpl3  p3     lp3     {80k*rfactor}
Rpl2  p2     lp2     {80k*rfactor}
Rpl1  p1     lp1     {80k*rfactor}
Rpl0  p0     lp0     {80k*rfactor}
Rps6  refp   p6      {40k*rfactor}
Rps5  p6     p5      {40k*rfactor}
Rps4  p5     p4      {40k*rfactor}
Rps3  p4     p3      {40k*rfactor}
Rps2  p3     p2      {40k*rfactor}
Rps1  p2     p1      {40k*rfactor}
Rps0  p1     p0      {40k*rfactor}
Rpt   p0     thr_lo  {80k*rfactor}

* refn ladder
* Its LSB end goes to thr_hi, which adds one LSB, so refp - refn is exactly
* (code - 128) / 128 of the tap span.
Rnl7  refn   ln7     {80k*rfactor}
Rnl6  n6     ln6     {80k*rfactor}
Rnl5  n5     ln5     {80k*rfactor}
Rnl4  n4     ln4     {80k*rfactor}
Rnl3  n3     ln3     {80k*rfactor}
Rnl2  n2     ln2     {80k*rfactor}
Rnl1  n1     ln1     {80k*rfactor}
Rnl0  n0     ln0     {80k*rfactor}
Rns6  refn   n6      {40k*rfactor}
Rns5  n6     n5      {40k*rfactor}
Rns4  n5     n4      {40k*rfactor}
Rns3  n4     n3      {40k*rfactor}
Rns2  n3     n2      {40k*rfactor}
Rns1  n2     n1      {40k*rfactor}
Rns0  n1     n0      {40k*rfactor}
Rnt   n0     thr_hi  {80k*rfactor}

* hold capacitors
* The slicer kicks its reference inputs at every clock edge, and 150 fF holds
* the differential ripple at the sampling instant under 1 mV.
Cdp   refp   vss    {150f*cfactor}
Cdn   refn   vss    {150f*cfactor}

* local wire loads
Cw_cb0  cb0  vss    {0.15f*wire}
Cw_cb1  cb1  vss    {0.15f*wire}
Cw_cb2  cb2  vss    {0.15f*wire}
Cw_cb3  cb3  vss    {0.15f*wire}
Cw_cb4  cb4  vss    {0.15f*wire}
Cw_cb5  cb5  vss    {0.15f*wire}
Cw_cb6  cb6  vss    {0.15f*wire}
Cw_cb7  cb7  vss    {0.15f*wire}
Cw_lp0  lp0  vss    {0.15f*wire}
Cw_lp1  lp1  vss    {0.15f*wire}
Cw_lp2  lp2  vss    {0.15f*wire}
Cw_lp3  lp3  vss    {0.15f*wire}
Cw_lp4  lp4  vss    {0.15f*wire}
Cw_lp5  lp5  vss    {0.15f*wire}
Cw_lp6  lp6  vss    {0.15f*wire}
Cw_lp7  lp7  vss    {0.15f*wire}
Cw_ln0  ln0  vss    {0.15f*wire}
Cw_ln1  ln1  vss    {0.15f*wire}
Cw_ln2  ln2  vss    {0.15f*wire}
Cw_ln3  ln3  vss    {0.15f*wire}
Cw_ln4  ln4  vss    {0.15f*wire}
Cw_ln5  ln5  vss    {0.15f*wire}
Cw_ln6  ln6  vss    {0.15f*wire}
Cw_ln7  ln7  vss    {0.15f*wire}
Cw_p0   p0   vss    {0.15f*wire}
Cw_p1   p1   vss    {0.15f*wire}
Cw_p2   p2   vss    {0.15f*wire}
Cw_p3   p3   vss    {0.15f*wire}
Cw_p4   p4   vss    {0.15f*wire}
Cw_p5   p5   vss    {0.15f*wire}
Cw_p6   p6   vss    {0.15f*wire}
Cw_n0   n0   vss    {0.15f*wire}
Cw_n1   n1   vss    {0.15f*wire}
Cw_n2   n2   vss    {0.15f*wire}
Cw_n3   n3   vss    {0.15f*wire}
Cw_n4   n4   vss    {0.15f*wire}
Cw_n5   n5   vss    {0.15f*wire}
Cw_n6   n6   vss    {0.15f*wire}

.ends rx_thr_dac
