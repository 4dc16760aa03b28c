* ----------------------------------------------------------------------------
* rx_slicer.sp  --  StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn refp refn clk q qb vdd vss

* ============================================================================
* StrongARM
* ============================================================================

* clocked tail
Ntail   tail  clk   vss   vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ integration current, scaled with the pairs

* signal pair
Ninp    midn  inp   tail  vss  nmos_slvt  l=20n nfin=64  asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 3.1 mV sigma a device, four set most of the offset
Ninn    midp  inn   tail  vss  nmos_slvt  l=20n nfin=64  asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 3.1 mV sigma a device, four set most of the offset

* threshold pair
* Its drains are crossed against the signal pair, so q is high when
* inp - inn exceeds refp - refn.
Nrefp   midp  refp  tail  vss  nmos_slvt  l=20n nfin=64  asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ equal to the signal pair for unity threshold gain
Nrefn   midn  refn  tail  vss  nmos_slvt  l=20n nfin=64  asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ equal to the signal pair for unity threshold gain

* cross-coupled latch
Nlatp   outp  outn  midp  vss  nmos_lvt   l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ lvt and 32 fins hold its offset share near 4 mV
Nlatn   outn  outp  midn  vss  nmos_lvt   l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ lvt and 32 fins hold its offset share near 4 mV
Nldp    outp  outn  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ restores the high side, small offset share
Nldn    outn  outp  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ restores the high side, small offset share

* precharge
Nprp    outp  clk   vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ resets output within the low phase at ss
Nprn    outn  clk   vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ resets output within the low phase at ss
Npmp    midp  clk   vdd   vdd  pmos_slvt  l=20n nfin=12  asej=1.104e-14 adej=1.104e-14 psej=816n pdej=816n  $ resets inner node within the low phase at ss
Npmn    midn  clk   vdd   vdd  pmos_slvt  l=20n nfin=12  asej=1.104e-14 adej=1.104e-14 psej=816n pdej=816n  $ resets inner node within the low phase at ss

* ============================================================================
* SR latch
* ============================================================================

* set and reset drivers
Nsetn   setn  outn  vss   vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ inverts outn for the qb pull-down
Nsetp   setn  outn  vdd   vdd  pmos_slvt  l=20n nfin=3   asej=2.76e-15 adej=2.76e-15 psej=204n pdej=204n  $ inverts outn for the qb pull-down
Nrstn   rstn  outp  vss   vss  nmos_slvt  l=20n nfin=2   asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ inverts outp for the q pull-down
Nrstp   rstn  outp  vdd   vdd  pmos_slvt  l=20n nfin=3   asej=2.76e-15 adej=2.76e-15 psej=204n pdej=204n  $ inverts outp for the q pull-down
Nqup    q     outn  vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ one stage from outn to q rising
Nqdn    q     rstn  vss   vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ two stages from outp to q falling
Nqbup   qb    outp  vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ mirror of q side
Nqbdn   qb    setn  vss   vss  nmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ mirror of q side

* keeper, holds through precharge
Nkqp    q     qb    vdd   vdd  pmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ weak, drivers overpower it
Nkqn    q     qb    vss   vss  nmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ weak, drivers overpower it
Nkqbp   qb    q     vdd   vdd  pmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ weak, drivers overpower it
Nkqbn   qb    q     vss   vss  nmos_slvt  l=20n nfin=1   asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ weak, drivers overpower it

* local wire loads
Cw_tail tail vss {0.15f*wire}
Cw_midp midp vss {0.15f*wire}
Cw_midn midn vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_setn setn vss {0.15f*wire}
Cw_rstn rstn vss {0.15f*wire}

.ends rx_slicer
