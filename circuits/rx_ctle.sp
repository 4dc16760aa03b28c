* ----------------------------------------------------------------------------
* rx_ctle.sp  --  RC-degenerated CTLE with dummy pair for the short
* ----------------------------------------------------------------------------

* inverter for the short control
.subckt rx_ctle_inverter in out vdd vss
Np     out    in     vdd    vdd  pmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ logic only
Nn     out    in     vss    vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ logic only
.ends rx_ctle_inverter

.subckt rx_ctle inp inn short outp outn vcm ibias vdd vss

* ============================================================================
* Loads
* ============================================================================

* The balancing loop sinks 200 uA a side into these nets at balance, so the
* pair's 800 uA and that current together drop 0.18 V.
Rloadp vdd    outp   {180*rfactor}  $ 1 mA for 0.18 V
Rloadn vdd    outn   {180*rfactor}  $ 1 mA for 0.18 V

* ============================================================================
* Signal pair with RC degeneration
* ============================================================================

N1     outp   inn    srcp   vss  nmos_slvt  l=20n nfin=160 asej=147.2e-15 adej=147.2e-15 psej=10.88u pdej=10.88u  $ gm/Id near 12 at 5.6 uA a fin
N2     outn   inp    srcn   vss  nmos_slvt  l=20n nfin=160 asej=147.2e-15 adej=147.2e-15 psej=10.88u pdej=10.88u  $ gm/Id near 12 at 5.6 uA a fin

* Cdeg puts the zero near 3.3 GHz, about 5.7 dB at 8 GHz into VGA1. A larger
* Cdeg over-equalises the 20 mm trace: at 300 fF (zero at 1.2 GHz, 8.7 dB) the
* second post-cursor at the slicer bus is -18 % of the main cursor.
Rdeg   srcp   srcn   {440*rfactor}   $ -4 dB at low frequency
Cdeg   srcp   srcn   {110f*cfactor}  $ zero near 3.3 GHz

* Gate-drain neutralisation
* Each input also drives the opposite output through an off device of half
* the fins with drain and source tied, which cancels the pair's gate-drain
* feedthrough while the short is on.
N3     outn   inn    outn   vss  nmos_slvt  l=20n nfin=80  asej=73.6e-15 adej=73.6e-15 psej=5.44u pdej=5.44u  $ half the pair, Cgs plus Cgd of the pair
N4     outp   inp    outp   vss  nmos_slvt  l=20n nfin=80  asej=73.6e-15 adej=73.6e-15 psej=5.44u pdej=5.44u  $ half the pair, Cgs plus Cgd of the pair

* split tails, 800 uA a side
N5     srcp   vbs    tp     vss  nmos_slvt  l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ 8 times the bias stack
N6     tp     vbs    vss    vss  nmos_slvt  l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ stack against DIBL
N7     srcn   vbs    tn     vss  nmos_slvt  l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ 8 times the bias stack
N8     tn     vbs    vss    vss  nmos_slvt  l=20n nfin=160 asej=1.472e-13 adej=1.472e-13 psej=10880n pdej=10880n  $ stack against DIBL

* ============================================================================
* Dummy pair
* ============================================================================

N9     outp   vcm    srcd   vss  nmos_slvt  l=20n nfin=160 asej=147.2e-15 adej=147.2e-15 psej=10.88u pdej=10.88u  $ same density as the signal pair
N10    outn   vcm    srcd   vss  nmos_slvt  l=20n nfin=160 asej=147.2e-15 adej=147.2e-15 psej=10.88u pdej=10.88u  $ same density as the signal pair
N11    srcd   vbd    td     vss  nmos_slvt  l=20n nfin=320 asej=2.944e-13 adej=2.944e-13 psej=21760n pdej=21760n  $ both signal tails
N12    td     vbd    vss    vss  nmos_slvt  l=20n nfin=320 asej=2.944e-13 adej=2.944e-13 psej=21760n pdej=21760n  $ stack against DIBL

* ============================================================================
* Bias and tail steering
* ============================================================================

* The bias stack carries its own replica pair, so its top device sees the
* same drain voltage as the tails and the 9:1 copy holds at every corner.
N13    ibias  vcm    rs     vss  nmos_slvt  l=20n nfin=18  asej=1.656e-14 adej=1.656e-14 psej=1.224u pdej=1.224u  $ replica of the pair density
N14    rs     ibias  bm     vss  nmos_slvt  l=20n nfin=20  asej=1.84e-14 adej=1.84e-14 psej=1.36u pdej=1.36u  $ 100 uA tail replica, 5 uA a fin
N21    bm     ibias  vss    vss  nmos_slvt  l=20n nfin=20  asej=1.84e-14 adej=1.84e-14 psej=1.36u pdej=1.36u  $ 100 uA tail replica, 5 uA a fin
Cbias  ibias  vss    {1p*cfactor}  $ quiet tail bias

Xinv   short  shortb vdd vss  rx_ctle_inverter

* signal tails follow the bias while short is low
N15    ibias  shortb vbs    vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ transmission gate
N16    ibias  short  vbs    vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ transmission gate
N17    vbs    short  vss    vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ holds the signal tails off

* dummy tail follows the bias while short is high
N18    ibias  short  vbd    vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ transmission gate
N19    ibias  shortb vbd    vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ transmission gate
N20    vbd    shortb vss    vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ holds the dummy tail off

* local wire loads
Cw_srcp   srcp   vss  {0.15f*wire}
Cw_srcn   srcn   vss  {0.15f*wire}
Cw_tp     tp     vss  {0.15f*wire}
Cw_tn     tn     vss  {0.15f*wire}
Cw_srcd   srcd   vss  {0.15f*wire}
Cw_td     td     vss  {0.15f*wire}
Cw_bm     bm     vss  {0.15f*wire}
Cw_rs     rs     vss  {0.15f*wire}
Cw_vbs    vbs    vss  {0.15f*wire}
Cw_vbd    vbd    vss  {0.15f*wire}
Cw_shortb shortb vss  {0.15f*wire}

.ends rx_ctle
