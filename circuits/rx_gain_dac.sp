* ----------------------------------------------------------------------------
* rx_gain_dac.sp  --  6-bit R-2R gain DAC with replica triode bottom
* ----------------------------------------------------------------------------

.subckt rx_gain_dac code5 code4 code3 code2 code1 code0 vgain ibias vdd vss

* ============================================================================
* Bottom reference
* ============================================================================

* bias mirror
Nbias   ibias  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ mirror reference for the bias current

* input common mode replica
Rcm     vdd    cmrep  {16.5k*rfactor}
Ncm     cmrep  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ 10 uA gives vdd - 0.18 V

* stage source replica
Nfol    vdd    cmrep  srcrep vss  nmos_lvt   l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ same current density as the input pair
Ntrep   srcrep ibias  vss    vss  nmos_slvt  l=20n nfin=7    asej=6.44e-15 adej=6.44e-15 psej=476n pdej=476n  $ same current density as the tail

* triode replica
Nprefn  pgate  ibias  vss    vss  nmos_slvt  l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ feeds the pMOS mirror
Npref   pgate  pgate  vdd    vdd  pmos_lvt   l=20n nfin=4    asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ pMOS mirror reference
Npsrc   vbot   pgate  vdd    vdd  pmos_lvt   l=20n nfin=4    asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ replica current
Nrep    vbot   vbot   srcrep vss  nmos_slvt  l=20n nfin=3    asej=2.76e-15 adej=2.76e-15 psej=204n pdej=204n  $ density sets the lowest gain

* ============================================================================
* R-2R ladder
* ============================================================================

* code inverters
Ninvp5  codeb5 code5  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn5  codeb5 code5  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvp4  codeb4 code4  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn4  codeb4 code4  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvp3  codeb3 code3  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn3  codeb3 code3  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvp2  codeb2 code2  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn2  codeb2 code2  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvp1  codeb1 code1  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn1  codeb1 code1  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvp0  codeb0 code0  vdd    vdd  pmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input
Ninvn0  codeb0 code0  vss    vss  nmos_lvt   l=20n nfin=1    asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ static code input

* leg drivers
Nlegp5  leg5   codeb5 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn5  leg5   codeb5 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp
Nlegp4  leg4   codeb4 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn4  leg4   codeb4 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp
Nlegp3  leg3   codeb3 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn3  leg3   codeb3 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp
Nlegp2  leg2   codeb2 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn2  leg2   codeb2 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp
Nlegp1  leg1   codeb1 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn1  leg1   codeb1 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp
Nlegp0  leg0   codeb0 vdd    vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ low leakage when off, small against 2R
Nlegn0  leg0   codeb0 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ low gate drive, sized to match Nlegp

* ladder
Rleg5   vgain  leg5   {2*1meg*rfactor}
Rleg4   node4  leg4   {2*1meg*rfactor}
Rleg3   node3  leg3   {2*1meg*rfactor}
Rleg2   node2  leg2   {2*1meg*rfactor}
Rleg1   node1  leg1   {2*1meg*rfactor}
Rleg0   node0  leg0   {2*1meg*rfactor}
Rser5   vgain  node4  {1meg*rfactor}
Rser4   node4  node3  {1meg*rfactor}
Rser3   node3  node2  {1meg*rfactor}
Rser2   node2  node1  {1meg*rfactor}
Rser1   node1  node0  {1meg*rfactor}
Rterm   node0  term   {2*1meg*rfactor}
Nterm   term   vdd    vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ matches the on leg pull-down

* local wire loads
Cw_cmrep   cmrep   vss {0.15f*wire}
Cw_srcrep  srcrep  vss {0.15f*wire}
Cw_vbot    vbot    vss {0.15f*wire}
Cw_pgate   pgate   vss {0.15f*wire}
Cw_codeb5  codeb5  vss {0.15f*wire}
Cw_codeb4  codeb4  vss {0.15f*wire}
Cw_codeb3  codeb3  vss {0.15f*wire}
Cw_codeb2  codeb2  vss {0.15f*wire}
Cw_codeb1  codeb1  vss {0.15f*wire}
Cw_codeb0  codeb0  vss {0.15f*wire}
Cw_leg5    leg5    vss {0.15f*wire}
Cw_leg4    leg4    vss {0.15f*wire}
Cw_leg3    leg3    vss {0.15f*wire}
Cw_leg2    leg2    vss {0.15f*wire}
Cw_leg1    leg1    vss {0.15f*wire}
Cw_leg0    leg0    vss {0.15f*wire}
Cw_node4   node4   vss {0.15f*wire}
Cw_node3   node3   vss {0.15f*wire}
Cw_node2   node2   vss {0.15f*wire}
Cw_node1   node1   vss {0.15f*wire}
Cw_node0   node0   vss {0.15f*wire}
Cw_term    term    vss {0.15f*wire}

.ends rx_gain_dac
