* ----------------------------------------------------------------------------
* rx_slicer.sp  --  StrongARM slicer with threshold pair and SR latch
* ----------------------------------------------------------------------------

.subckt rx_slicer inp inn refp refn clk q qb vdd vss

* ============================================================================
* StrongARM
* ============================================================================

* clocked tail
* Each pair reaches the shared tail through its own resistor. A pair whose
* common mode sits higher then takes less of the other pair's current than
* on a common source node, and the resistors add no mismatch of their own.
Ntail   tail  clk   vss   vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ pulls the tail near ground, so most of the drop is across the resistors
Rtails  tails tail  {1k*rfactor}  $ threshold gain 0.46 % a millivolt of common mode against 1.05 on a shared node
Rtailr  tailr tail  {1k*rfactor}  $ threshold gain 0.46 % a millivolt of common mode against 1.05 on a shared node

* signal pair
Ninp    midn  inp   tails vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ kickback before offset, 4.4 mV sigma a device that the DAC trims
Ninn    midp  inn   tails vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ kickback before offset, 4.4 mV sigma a device that the DAC trims

* kickback neutralisers
* Each input also faces the opposite inner node through a device of the
* pair's size, so the inner nodes' split during regeneration kicks both
* inputs alike and the bus sees no differential kick from a decision.
Nnup    midp  inp   midp  vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ equal to the pair's gate-drain coupling
Nnun    midn  inn   midn  vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ equal to the pair's gate-drain coupling

* common-mode kick compensation
* The falling tail and inner nodes pull every input down at the clock edge.
* On the bus, shared by four slicers behind 450 ohm, that kick is tens of
* millivolts, while the DAC outputs sit on 150 fF. The pair's weight against
* the threshold pair then follows the kick, so the clock lifts each input
* back through a device whose overlap charge tracks the pairs'.
Nkip    inp   clk   inp   vss  nmos_slvt  l=20n nfin=24  asej=2.208e-14 adej=2.208e-14 psej=1632n pdej=1632n  $ threshold gain 1.0 at tt on the bank buffer
Nkin    inn   clk   inn   vss  nmos_slvt  l=20n nfin=24  asej=2.208e-14 adej=2.208e-14 psej=1632n pdej=1632n  $ threshold gain 1.0 at tt on the bank buffer
Nkrp    refp  clk   refp  vss  nmos_slvt  l=20n nfin=24  asej=2.208e-14 adej=2.208e-14 psej=1632n pdej=1632n  $ same charge on the threshold side
Nkrn    refn  clk   refn  vss  nmos_slvt  l=20n nfin=24  asej=2.208e-14 adej=2.208e-14 psej=1632n pdej=1632n  $ same charge on the threshold side

* threshold pair
* Its drains are crossed against the signal pair, so q is high when
* inp - inn exceeds refp - refn.
Nrefp   midp  refp  tailr vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ equal to the signal pair for unity threshold gain
Nrefn   midn  refn  tailr vss  nmos_slvt  l=20n nfin=32  asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ equal to the signal pair for unity threshold gain

* cross-coupled latch
Nlatp   outp  outn  midp  vss  nmos_lvt   l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ scaled with the pairs, keeps its offset share near 6 mV
Nlatn   outn  outp  midn  vss  nmos_lvt   l=20n nfin=16  asej=1.472e-14 adej=1.472e-14 psej=1088n pdej=1088n  $ scaled with the pairs, keeps its offset share near 6 mV
Nldp    outp  outn  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ restores the high side, small offset share
Nldn    outn  outp  vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ restores the high side, small offset share

* precharge
Nprp    outp  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets the output in the low phase, scaled with the pairs
Nprn    outn  clk   vdd   vdd  pmos_slvt  l=20n nfin=4   asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ resets the output in the low phase, scaled with the pairs
Npmp    midp  clk   vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ inner node to within 20 mV of vdd at ss, about 2 mV of memory
Npmn    midn  clk   vdd   vdd  pmos_slvt  l=20n nfin=6   asej=5.52e-15 adej=5.52e-15 psej=408n pdej=408n  $ inner node to within 20 mV of vdd at ss, about 2 mV of memory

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
Cw_tails tails vss {0.15f*wire}
Cw_tailr tailr vss {0.15f*wire}
Cw_midp midp vss {0.15f*wire}
Cw_midn midn vss {0.15f*wire}
Cw_outp outp vss {0.15f*wire}
Cw_outn outn vss {0.15f*wire}
Cw_setn setn vss {0.15f*wire}
Cw_rstn rstn vss {0.15f*wire}

.ends rx_slicer
