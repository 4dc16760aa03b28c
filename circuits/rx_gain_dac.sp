* ----------------------------------------------------------------------------
* rx_gain_dac.sp  --  6-bit R-2R gain DAC, replica triode bottom
* ----------------------------------------------------------------------------

.subckt rx_gain_dac code5 code4 code3 code2 code1 code0 vgain ibias vdd vss

* ============================================================================
* Bottom reference
* ============================================================================

* bias mirror
Nbias   ibias  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 10 uA reference at the tail density

* stage input common mode
* Ncm sits at a higher drain voltage than Nbias and sinks about 9 % more, so
* 16.5k rather than 18k gives the 0.18 V drop of the stage loads.
Rcm     vdd    cmrep  {16.5k*rfactor}
Ncm     cmrep  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 1 x reference

* stage source replica
Nfol    vdd    cmrep  srcrep vss  nmos_lvt   l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ input pair density, 25 uA at 3.1 uA a fin
Ntrep   srcrep ibias  vss    vss  nmos_slvt  l=20n nfin=7    asej=6.44e-15 adej=6.44e-15 psej=476n pdej=476n  $ tail density, 35 uA for Nfol and Nrep

* triode replica
* Nrep is the degeneration device on the replica source. Its gate, the bottom
* of the ladder, moves with the threshold over corners.
Nprefn  pgate  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 1 x reference into the pMOS mirror
Npref   pgate  pgate  vdd    vdd  pmos_lvt   l=20n nfin=4    asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ pMOS mirror reference
Npsrc   vbot   pgate  vdd    vdd  pmos_lvt   l=20n nfin=4    asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ 10 uA into the replica
Nrep    vbot   vbot   srcrep vss  nmos_slvt  l=20n nfin=20   asej=1.84e-14 adej=1.84e-14 psej=1360n pdej=1360n  $ 0.5 uA a fin, just below threshold at code 0

* ============================================================================
* R-2R ladder
* ============================================================================

* Each leg switches between vdd and vbot. The ladder is 1 Mohm so that its
* code-dependent current into vbot moves the bottom by well under one step.

* code inverters
Ninvp5  codeb5 code5  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn5  codeb5 code5  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvp4  codeb4 code4  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn4  codeb4 code4  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvp3  codeb3 code3  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn3  codeb3 code3  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvp2  codeb2 code2  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn2  codeb2 code2  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvp1  codeb1 code1  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn1  codeb1 code1  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvp0  codeb0 code0  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed
Ninvn0  codeb0 code0  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static input, speed not needed

* leg drivers
Nlegp5  leg5   codeb5 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn5  leg5   codeb5 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp4  leg4   codeb4 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn4  leg4   codeb4 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp3  leg3   codeb3 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn3  leg3   codeb3 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp2  leg2   codeb2 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn2  leg2   codeb2 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp1  leg1   codeb1 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn1  leg1   codeb1 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp0  leg0   codeb0 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn0  leg0   codeb0 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot

* ladder
Rleg5   vgain  leg5   {2meg*rfactor}
Rleg4   node4  leg4   {2meg*rfactor}
Rleg3   node3  leg3   {2meg*rfactor}
Rleg2   node2  leg2   {2meg*rfactor}
Rleg1   node1  leg1   {2meg*rfactor}
Rleg0   node0  leg0   {2meg*rfactor}
Rser5   vgain  node4  {1meg*rfactor}
Rser4   node4  node3  {1meg*rfactor}
Rser3   node3  node2  {1meg*rfactor}
Rser2   node2  node1  {1meg*rfactor}
Rser1   node1  node0  {1meg*rfactor}
Rterm   node0  term   {2meg*rfactor}
Nterm   term   vdd    vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ matches an on leg pull-down

* local wire loads
Cw_cmrep   cmrep   vss  {0.15f*wire}
Cw_srcrep  srcrep  vss  {0.15f*wire}
Cw_pgate   pgate   vss  {0.15f*wire}
Cw_vbot    vbot    vss  {0.15f*wire}
Cw_codeb5  codeb5  vss  {0.15f*wire}
Cw_codeb4  codeb4  vss  {0.15f*wire}
Cw_codeb3  codeb3  vss  {0.15f*wire}
Cw_codeb2  codeb2  vss  {0.15f*wire}
Cw_codeb1  codeb1  vss  {0.15f*wire}
Cw_codeb0  codeb0  vss  {0.15f*wire}
Cw_leg5    leg5    vss  {0.15f*wire}
Cw_leg4    leg4    vss  {0.15f*wire}
Cw_leg3    leg3    vss  {0.15f*wire}
Cw_leg2    leg2    vss  {0.15f*wire}
Cw_leg1    leg1    vss  {0.15f*wire}
Cw_leg0    leg0    vss  {0.15f*wire}
Cw_node4   node4   vss  {0.15f*wire}
Cw_node3   node3   vss  {0.15f*wire}
Cw_node2   node2   vss  {0.15f*wire}
Cw_node1   node1   vss  {0.15f*wire}
Cw_node0   node0   vss  {0.15f*wire}
Cw_term    term    vss  {0.15f*wire}

.ends rx_gain_dac
