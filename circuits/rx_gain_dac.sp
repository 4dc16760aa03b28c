* ----------------------------------------------------------------------------
* rx_gain_dac.sp  --  6-bit R-2R gain DAC, replica bottom and top taps
* ----------------------------------------------------------------------------

.subckt rx_gain_dac code5 code4 code3 code2 code1 code0 vgain ibias vdd vss

* ============================================================================
* Bias
* ============================================================================

* Every copy that sets a replica's operating point is degenerated, by 200 mV
* on the nMOS reference, 100 mV on the pMOS mirror and 30 mV on the sinks,
* whose drains sit near the stage source voltage. The copies then hold within
* a few percent over mismatch although the reference is only 10 uA.
Nbias   ibias  ibias  sbias  vss  nmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 10 uA reference, 64 fins for matching
Rbias   sbias  vss    {20k*rfactor}
Nprefn  pgate  ibias  sprefn vss  nmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 1 x reference into the pMOS mirror
Rprefn  sprefn vss    {20k*rfactor}
Npref   pgate  pgate  spref  vdd  pmos_lvt   l=20n nfin=32   asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ pMOS mirror reference
Rpref   vdd    spref  {10k*rfactor}
Npsink  ngate  pgate  spsink vdd  pmos_lvt   l=20n nfin=32   asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ 10 uA into the sink reference
Rpsink  vdd    spsink {10k*rfactor}
Nsink   ngate  ngate  ssink  vss  nmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ sink reference
Rsink   ssink  vss    {3k*rfactor}

* ============================================================================
* Stage input common mode
* ============================================================================

* Ncm sinks about 2 % more than Nbias at its higher drain voltage, so 17.7k
* rather than 18k gives the stage loads' 0.18 V. cmtap, 34 mV lower, feeds
* the top replica's follower.
Rcmtop  vdd    cmrep  {17.7k*rfactor}
Rcmbot  cmrep  cmtap  {3.4k*rfactor}
Ncm     cmtap  ibias  scm    vss  nmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 1 x reference
Rscm    scm    vss    {20k*rfactor}

* ============================================================================
* Bottom reference
* ============================================================================

* Nrep is the degeneration device on the stage source replica. Its gate, the
* bottom of the ladder, moves with the threshold over corners.
Nfol    vdd    cmrep  srcrep vss  nmos_lvt   l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ input pair density, 25 uA at 3.1 uA a fin
Ntrep   srcrep ngate  strep  vss  nmos_slvt  l=20n nfin=224  asej=2.061e-13 adej=2.061e-13 psej=15232n pdej=15232n  $ 35 uA for Nfol and Nrep
Rtrep   strep  vss    {857*rfactor}
Npsrc   vbot   pgate  spsrc  vdd  pmos_lvt   l=20n nfin=32   asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ 10 uA into the replica
Rpsrc   vdd    spsrc  {10k*rfactor}
Nrep    vbot   vbot   srcrep vss  nmos_slvt  l=20n nfin=50   asej=4.6e-14 adej=4.6e-14 psej=3400n pdej=3400n  $ 0.2 uA a fin, just below threshold at code 0

* ============================================================================
* Top reference
* ============================================================================

* A replica of the stage degeneration at 12 of its 55 fins, with Rdeg scaled
* alike, carries 100 uA. The loop holds it at half of Rref, a resistor of the
* loads' kind, so the stages' top on-resistance is a fixed fraction of the
* load resistance and follows its spread. About 0.1 V falls across it.
*
* Nfolt centres the replica on the stage source voltage. It runs at an eighth
* of the input pair's density, so its gate-source drop is smaller than the
* pair's by a voltage that rises with temperature. The replica then sits
* higher at 100 C and lower at 0 C, which raises the top gain where the
* stages' gm is low and lowers it where gm is high. cmtap centres it at tt.
Rref    vdd    fold   {1970*rfactor}
Nfolt   fold   cmtap  reptop vss  nmos_lvt   l=20n nfin=258  asej=2.374e-13 adej=2.374e-13 psej=17544n pdej=17544n  $ 100 uA at an eighth of the pair density
Nrept   reptop vtop   repbot vss  nmos_slvt  l=20n nfin=12   asej=1.104e-14 adej=1.104e-14 psej=816n pdej=816n  $ 7.2 mV sigma, the largest part of the loop offset
Rrept   reptop repbot {3667*rfactor}
Ntsink  repbot ngate  stsink vss  nmos_slvt  l=20n nfin=640  asej=5.888e-13 adej=5.888e-13 psej=43520n pdej=43520n  $ 100 uA, 10 x the sink reference
Rtsink  stsink vss    {300*rfactor}

* Taps a third of the way up from repbot to vdd and from reptop to fold. They
* are equal when the drop across Rref is twice the replica's.
Rsenvt  vdd    senref {200k*rfactor}
Rsenvb  senref repbot {100k*rfactor}
Rsenrt  fold   senrep {200k*rfactor}
Rsenrb  senrep reptop {100k*rfactor}

* ============================================================================
* Loop amplifier
* ============================================================================

* pMOS pair for the low input common mode, then an nMOS common source whose
* output reaches to about 0.1 V below vdd. The mirror and Nout carry 100 mV of
* degeneration at one current density, so ampx sits at ampy when balanced.
Nampt   atail  pgate  samp   vdd  pmos_lvt   l=20n nfin=32   asej=2.944e-14 adej=2.944e-14 psej=2176n pdej=2176n  $ 10 uA tail
Ramp    vdd    samp   {10k*rfactor}
Nampa   ampx   senrep atail  vdd  pmos_slvt  l=20n nfin=512  asej=4.71e-13 adej=4.71e-13 psej=34816n pdej=34816n  $ 1.6 mV sigma across the pair
Nampb   ampy   senref atail  vdd  pmos_slvt  l=20n nfin=512  asej=4.71e-13 adej=4.71e-13 psej=34816n pdej=34816n  $ 1.6 mV sigma across the pair
Nmirx   ampx   ampy   smirx  vss  nmos_lvt   l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 5 uA, 100 mV of degeneration
Rmirx   smirx  vss    {20k*rfactor}
Nmiry   ampy   ampy   smiry  vss  nmos_lvt   l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 5 uA, 100 mV of degeneration
Rmiry   smiry  vss    {20k*rfactor}
Nout    vtop   ampx   sout   vss  nmos_lvt   l=20n nfin=128  asej=1.178e-13 adej=1.178e-13 psej=8704n pdej=8704n  $ mirror density at twice its current
Rout    sout   vss    {10k*rfactor}
Nloadn  pload  ibias  sloadn vss  nmos_slvt  l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 1 x reference into the load diode
Rloadn  sloadn vss    {20k*rfactor}
Nload   pload  pload  vdd    vdd  pmos_lvt   l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ undegenerated, so that vtop reaches near vdd
Npout   vtop   pload  vdd    vdd  pmos_lvt   l=20n nfin=64   asej=5.888e-14 adej=5.888e-14 psej=4352n pdej=4352n  $ 10 uA load

* compensation
Rcomp   vtop   comp   {20k*rfactor}
Ccomp   comp   ampx   {1p*cfactor}

* ============================================================================
* R-2R ladder
* ============================================================================

* Each leg switches between vtop and vbot. The ladder is 1 Mohm so that its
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
Nlegp5  leg5   codeb5 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn5  leg5   codeb5 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp4  leg4   codeb4 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn4  leg4   codeb4 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp3  leg3   codeb3 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn3  leg3   codeb3 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp2  leg2   codeb2 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn2  leg2   codeb2 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp1  leg1   codeb1 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
Nlegn1  leg1   codeb1 vbot   vss  nmos_slvt  l=20n nfin=8    asej=7.36e-15 adej=7.36e-15 psej=544n pdej=544n  $ about 0.2 V of drive above vbot
Nlegp0  leg0   codeb0 vtop   vdd  pmos_rvt   l=20n nfin=2    asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ rvt leaks little when off at 100 C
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
Cw_sbias   sbias   vss  {0.15f*wire}
Cw_sprefn  sprefn  vss  {0.15f*wire}
Cw_spref   spref   vss  {0.15f*wire}
Cw_spsink  spsink  vss  {0.15f*wire}
Cw_ssink   ssink   vss  {0.15f*wire}
Cw_strep   strep   vss  {0.15f*wire}
Cw_spsrc   spsrc   vss  {0.15f*wire}
Cw_stsink  stsink  vss  {0.15f*wire}
Cw_samp    samp    vss  {0.15f*wire}
Cw_sloadn  sloadn  vss  {0.15f*wire}
Cw_pload   pload   vss  {0.15f*wire}
Cw_pgate   pgate   vss  {0.15f*wire}
Cw_ngate   ngate   vss  {0.15f*wire}
Cw_cmtap   cmtap   vss  {0.15f*wire}
Cw_cmrep   cmrep   vss  {0.15f*wire}
Cw_scm     scm     vss  {0.15f*wire}
Cw_srcrep  srcrep  vss  {0.15f*wire}
Cw_vbot    vbot    vss  {0.15f*wire}
Cw_fold    fold    vss  {0.15f*wire}
Cw_reptop  reptop  vss  {0.15f*wire}
Cw_repbot  repbot  vss  {0.15f*wire}
Cw_senref  senref  vss  {0.15f*wire}
Cw_senrep  senrep  vss  {0.15f*wire}
Cw_atail   atail   vss  {0.15f*wire}
Cw_ampx    ampx    vss  {0.15f*wire}
Cw_ampy    ampy    vss  {0.15f*wire}
Cw_smirx   smirx   vss  {0.15f*wire}
Cw_smiry   smiry   vss  {0.15f*wire}
Cw_sout    sout    vss  {0.15f*wire}
Cw_comp    comp    vss  {0.15f*wire}
Cw_vtop    vtop    vss  {0.15f*wire}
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
