* ----------------------------------------------------------------------------
* rx_demux.sp  --  1:4 demultiplexer of one slicer output
* ----------------------------------------------------------------------------

* ============================================================================
* TSPC flops, qn is the inverted sample
* ============================================================================

.subckt rx_demux_dffp d ck qn vdd vss
Npd     x1     d      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is low
Npc     a      ck     x1     vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is low
Nnd     a      d      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage pull-down
Npp     b      ck     vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage precharge
Nna     b      a      x2     vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Nnc     x2     ck     vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Npq     qn     b      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-up
Nnq     qn     ck     x3     vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-down, open while ck is low
Nnb     x3     b      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-down

Cw_x1      x1     vss  {0.15f*wire}
Cw_a       a      vss  {0.15f*wire}
Cw_b       b      vss  {0.15f*wire}
Cw_x2      x2     vss  {0.15f*wire}
Cw_x3      x3     vss  {0.15f*wire}
.ends rx_demux_dffp

.subckt rx_demux_dffn d ck qn vdd vss
Nnd     x1     d      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is high
Nnc     a      ck     x1     vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage, follows d while ck is high
Npd     a      d      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ input stage pull-up
Nnp     b      ck     vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage predischarge
Npa     b      a      x2     vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Npc     x2     ck     vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ middle stage evaluate
Nnq     qn     b      vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-down
Npq     qn     ck     x3     vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-up, open while ck is high
Npb     x3     b      vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ output pull-up

Cw_x1      x1     vss  {0.15f*wire}
Cw_a       a      vss  {0.15f*wire}
Cw_b       b      vss  {0.15f*wire}
Cw_x2      x2     vss  {0.15f*wire}
Cw_x3      x3     vss  {0.15f*wire}
.ends rx_demux_dffn

* ============================================================================
* Demultiplexer
* ============================================================================

.subckt rx_demux d ck4 ck2 q0 q1 q2 q3 vdd vss

* first rank on both ck4 edges
Xs0     d      ck4    s0n    vdd  vss  rx_demux_dffp
Xs1     d      ck4    s1n    vdd  vss  rx_demux_dffn

* phases 0 and 1 held for half a cycle
Ni0p    s0p    s0n    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ restores polarity for the extra rank
Ni0n    s0p    s0n    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ restores polarity for the extra rank
Ni1p    s1p    s1n    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ restores polarity for the extra rank
Ni1n    s1p    s1n    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ restores polarity for the extra rank
Xh0     s0p    ck2    h0n    vdd  vss  rx_demux_dffp
Xh1     s1p    ck2    h1n    vdd  vss  rx_demux_dffp

* The output rank takes phases 2 and 3 through two inverters. Its ck2 edge is
* the slow edge of the divider flop, and the delay keeps its hold margin.
Ni2p    s0d    s0p    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ delay for output rank hold
Ni2n    s0d    s0p    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ delay for output rank hold
Ni3p    s1d    s1p    vdd    vdd  pmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ delay for output rank hold
Ni3n    s1d    s1p    vss    vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16   adej=9.2e-16   psej=68n    pdej=68n    $ delay for output rank hold

* output rank on ck2 falling
Xq0     h0n    ck2    q0     vdd  vss  rx_demux_dffn
Xq1     h1n    ck2    q1     vdd  vss  rx_demux_dffn
Xq2     s0d    ck2    q2     vdd  vss  rx_demux_dffn
Xq3     s1d    ck2    q3     vdd  vss  rx_demux_dffn

* local wire loads
Cw_s0n     s0n    vss  {0.15f*wire}
Cw_s1n     s1n    vss  {0.15f*wire}
Cw_s0p     s0p    vss  {0.15f*wire}
Cw_s1p     s1p    vss  {0.15f*wire}
Cw_s0d     s0d    vss  {0.15f*wire}
Cw_s1d     s1d    vss  {0.15f*wire}
Cw_h0n     h0n    vss  {0.15f*wire}
Cw_h1n     h1n    vss  {0.15f*wire}

.ends rx_demux
