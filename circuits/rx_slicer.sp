* ----------------------------------------------------------------------------
* rx_slicer.sp  --  StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn refp refn clk q qb vdd vss

* ============================================================================
* StrongARM
* ============================================================================

* clocked tail
Ntail   tail  clk   vss   vss  nmos_slvt  l=20n nfin=24  asej=2.208e-14 adej=2.208e-14 psej=1632n pdej=1632n  $ sets integration current

* signal pair
Ninp    midn  inp   tail  vss  nmos_slvt  l=20n nfin=48  asej=4.416e-14 adej=4.416e-14 psej=3264n pdej=3264n  $ offset, 25 mV/sqrt(fin) on each of four devices
Ninn    midp  inn   tail  vss  nmos_slvt  l=20n nfin=48  asej=4.416e-14 adej=4.416e-14 psej=3264n pdej=3264n  $ offset, 25 mV/sqrt(fin) on each of four devices

* threshold pair, drains crossed
Nrefp   midp  refp  tail  vss  nmos_slvt  l=20n nfin=48  asej=4.416e-14 adej=4.416e-14 psej=3264n pdej=3264n  $ equal to signal pair for unity threshold gain
Nrefn   midn  refn  tail  vss  nmos_slvt  l=20n nfin=48  asej=4.416e-14 adej=4.416e-14 psej=3264n pdej=3264n  $ equal to signal pair for unity threshold gain

* cross-coupled latch
Nlatp   outp  outn  midp  vss  nmos_slvt  l=20n nfin=8   asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ regeneration, small load on outputs
Nlatn   outn  outp  midn  vss  nmos_slvt  l=20n nfin=8   asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ regeneration, small load on outputs
Nldp    outp  outn  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ regeneration, holds winning side high
Nldn    outn  outp  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ regeneration, holds winning side high

* precharge
Nprp    outp  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets output within 62.5 ps at ss
Nprn    outn  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets output within 62.5 ps at ss
Npmp    midp  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets inner node, removes memory
Npmn    midn  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets inner node, removes memory

* ============================================================================
* SR latch
* ============================================================================

* set and reset drives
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
