* ----------------------------------------------------------------------------
* rx_clk.sp  --  clock receiver, slicer clock drivers and dividers
* ----------------------------------------------------------------------------

* ============================================================================
* TSPC flops, qn is the inverted sample
* ============================================================================

.subckt rx_clk_dffp d ck qn vdd vss
Npd     x1     d      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is low
Npc     a      ck     x1     vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is low
Nnd     a      d      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage pull-down
Npp     b      ck     vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage precharge
Nna     b      a      x2     vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Nnc     x2     ck     vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Npq     qn     b      vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss
Nnq     qn     ck     x3     vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss
Nnb     x3     b      vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss

Cw_x1      x1     vss  {0.15f*wire}
Cw_a       a      vss  {0.15f*wire}
Cw_b       b      vss  {0.15f*wire}
Cw_x2      x2     vss  {0.15f*wire}
Cw_x3      x3     vss  {0.15f*wire}
.ends rx_clk_dffp

.subckt rx_clk_dffn d ck qn vdd vss
Nnd     x1     d      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is high
Nnc     a      ck     x1     vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is high
Npd     a      d      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage pull-up
Nnp     b      ck     vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage predischarge
Npa     b      a      x2     vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Npc     x2     ck     vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Nnq     qn     b      vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss
Npq     qn     ck     x3     vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss
Npb     x3     b      vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ two fins for sharp edges into the next ring flop's clock at ss

Cw_x1      x1     vss  {0.15f*wire}
Cw_a       a      vss  {0.15f*wire}
Cw_b       b      vss  {0.15f*wire}
Cw_x2      x2     vss  {0.15f*wire}
Cw_x3      x3     vss  {0.15f*wire}
.ends rx_clk_dffn

.subckt rx_clk ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss

* ============================================================================
* Receivers and slicer clock drivers
* ============================================================================

* even bank
Nr1pp   r1p    ck8p   vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ full-swing input, light load on the 50 ohm source
Nr1pn   r1p    ck8p   vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ full-swing input, light load on the 50 ohm source
Nr2pp   r2p    r1p    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ fan-out of about three
Nr2pn   r2p    r1p    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ fan-out of about three
Nr3pp   r3p    r2p    vdd    vdd  pmos_slvt  l=20n nfin=7  asej=6.44e-15  adej=6.44e-15  psej=476n   pdej=476n   $ fan-out of about three
Nr3pn   r3p    r2p    vss    vss  nmos_slvt  l=20n nfin=6  asej=5.52e-15  adej=5.52e-15  psej=408n   pdej=408n   $ fan-out of about three
Nr4pp   ck     r3p    vdd    vdd  pmos_slvt  l=20n nfin=28 asej=2.58e-14  adej=2.58e-14  psej=1904n  pdej=1904n  $ about ten into four slicers, mostly their compensation devices
Nr4pn   ck     r3p    vss    vss  nmos_slvt  l=20n nfin=24 asej=2.21e-14  adej=2.21e-14  psej=1632n  pdej=1632n  $ about ten into four slicers, mostly their compensation devices

* odd bank
Nr1np   r1n    ck8n   vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ full-swing input, light load on the 50 ohm source
Nr1nn   r1n    ck8n   vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ full-swing input, light load on the 50 ohm source
Nr2np   r2n    r1n    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ fan-out of about three
Nr2nn   r2n    r1n    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ fan-out of about three
Nr3np   r3n    r2n    vdd    vdd  pmos_slvt  l=20n nfin=7  asej=6.44e-15  adej=6.44e-15  psej=476n   pdej=476n   $ fan-out of about three
Nr3nn   r3n    r2n    vss    vss  nmos_slvt  l=20n nfin=6  asej=5.52e-15  adej=5.52e-15  psej=408n   pdej=408n   $ fan-out of about three
Nr4np   ckb    r3n    vdd    vdd  pmos_slvt  l=20n nfin=28 asej=2.58e-14  adej=2.58e-14  psej=1904n  pdej=1904n  $ about ten into three slicers and the dummy slicer
Nr4nn   ckb    r3n    vss    vss  nmos_slvt  l=20n nfin=24 asej=2.21e-14  adej=2.21e-14  psej=1632n  pdej=1632n  $ about ten into three slicers and the dummy slicer

* Weak cross-coupled pairs tie each ck edge to the opposite ckb edge, so the
* duty cycle follows the input and not the P/N ratio of the chain.
Nx2pp   r2n    r2p    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings
Nx2pn   r2n    r2p    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings
Nx2np   r2p    r2n    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings
Nx2nn   r2p    r2n    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings
Nx3pp   r3n    r3p    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ weak against the chain, aligns crossings
Nx3pn   r3n    r3p    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings
Nx3np   r3p    r3n    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ weak against the chain, aligns crossings
Nx3nn   r3p    r3n    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ weak against the chain, aligns crossings

* ============================================================================
* Dividers
* ============================================================================

* Each divider is a two-flop twisted ring. Its four states all lie on the count
* sequence, so it divides correctly from any power-up state without a reset.

* 4 GHz pair, ck4 from ckb and ck4b from ck
X4e     o4raw  ckb    e4raw  vdd  vss  rx_clk_dffp
X4o     e4mid  ck     o4raw  vdd  vss  rx_clk_dffp
Nb4e1p  e4mid  e4raw  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb4e1n  e4mid  e4raw  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb4e2p  ck4    e4mid  vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15  adej=3.68e-15  psej=272n   pdej=272n   $ drives four demultiplexers
Nb4e2n  ck4    e4mid  vss    vss  nmos_slvt  l=20n nfin=3  asej=2.76e-15  adej=2.76e-15  psej=204n   pdej=204n   $ drives four demultiplexers
Nb4o1p  o4mid  o4raw  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb4o1n  o4mid  o4raw  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb4o2p  ck4b   o4mid  vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15  adej=3.68e-15  psej=272n   pdej=272n   $ drives three demultiplexers
Nb4o2n  ck4b   o4mid  vss    vss  nmos_slvt  l=20n nfin=3  asej=2.76e-15  adej=2.76e-15  psej=204n   pdej=204n   $ drives three demultiplexers

* 2 GHz pair, ck2 at ck4b falling and clk2g at ck4 rising
* Both flops are clocked from the inner buffer nodes, one or two stages ahead
* of ck4b and ck4, so each 2 GHz edge lands mid-way in the first-rank window.
X2e     o2raw  o4raw  e2raw  vdd  vss  rx_clk_dffn
X2o     e2mid  e4mid  o2raw  vdd  vss  rx_clk_dffn
Nb2e1p  e2mid  e2raw  vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ light load on the flop output
Nb2e1n  e2mid  e2raw  vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ light load on the flop output
Nb2e2p  ck2    e2mid  vdd    vdd  pmos_slvt  l=20n nfin=5  asej=4.6e-15   adej=4.6e-15   psej=340n   pdej=340n   $ drives four demultiplexers
Nb2e2n  ck2    e2mid  vss    vss  nmos_slvt  l=20n nfin=4  asej=3.68e-15  adej=3.68e-15  psej=272n   pdej=272n   $ drives four demultiplexers
Nb2o1p  o2mid  o2raw  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb2o1n  o2mid  o2raw  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15  adej=1.84e-15  psej=136n   pdej=136n   $ light load on the flop output
Nb2o2p  clk2g  o2mid  vdd    vdd  pmos_slvt  l=20n nfin=6  asej=5.52e-15  adej=5.52e-15  psej=408n   pdej=408n   $ drives three demultiplexers and the logic
Nb2o2n  clk2g  o2mid  vss    vss  nmos_slvt  l=20n nfin=5  asej=4.6e-15   adej=4.6e-15   psej=340n   pdej=340n   $ drives three demultiplexers and the logic

* local wire loads
Cw_r1p     r1p    vss  {0.15f*wire}
Cw_r2p     r2p    vss  {0.15f*wire}
Cw_r3p     r3p    vss  {0.15f*wire}
Cw_r1n     r1n    vss  {0.15f*wire}
Cw_r2n     r2n    vss  {0.15f*wire}
Cw_r3n     r3n    vss  {0.15f*wire}
Cw_e4raw   e4raw  vss  {0.15f*wire}
Cw_e4mid   e4mid  vss  {0.15f*wire}
Cw_o4raw   o4raw  vss  {0.15f*wire}
Cw_o4mid   o4mid  vss  {0.15f*wire}
Cw_e2raw   e2raw  vss  {0.15f*wire}
Cw_e2mid   e2mid  vss  {0.15f*wire}
Cw_o2raw   o2raw  vss  {0.15f*wire}
Cw_o2mid   o2mid  vss  {0.15f*wire}

.ends rx_clk
