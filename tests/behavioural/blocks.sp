* ----------------------------------------------------------------------------
* blocks.sp  --  behavioural stand-ins for the lane's leaf blocks
* ----------------------------------------------------------------------------
* Same names and ports as circuits/. Used only to close the lane flow before
* the transistor blocks existed and to rerun it block by block. Never in
* circuits/, never in a sign-off deck.

* The op of the whole behavioural lane fails on pivoting without a shunt
.option rshunt=1e12

* ============================================================================
* Digital bridges
* ============================================================================

.model bh_adc  adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=1e-13 fall_delay=1e-13)
.model bh_dac  dac_bridge(out_low=0 out_high='vdd' t_rise=8e-12 t_fall=8e-12)
.model bh_dff  d_dff(clk_delay=3e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_tff  d_tff(clk_delay=3e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model bh_inv  d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* ============================================================================
* Termination and bias
* ============================================================================

.subckt rx_term padp padn vcm outp outn vdd vss
Cpadp   padp  vss  {150f*cfactor}
Cpadn   padn  vss  {150f*cfactor}
Rtp     padp  ctap {50*rfactor}
Rtn     padn  ctap {50*rfactor}
Cctap   ctap  vss  {10p*cfactor}
Cacp    padp  outp {1p*cfactor}
Cacn    padn  outn {1p*cfactor}
Rbp     outp  vcm  {1meg*rfactor}
Rbn     outn  vcm  {1meg*rfactor}
.ends rx_term

.subckt rx_bias iref vcm ibias_ctle ibias_vga1 ibias_vga2 ibias_vga3 ibias_gain ibias_bal ibias_thr
+ ibias_bufe ibias_bufo vdd vss
Rref    iref  vss  {30k*rfactor}
Bvcm    vcm   vss  V = 0.45
Ictle   vdd ibias_ctle {100u/rfactor}
Ivga1   vdd ibias_vga1 {200u/rfactor}
Ivga2   vdd ibias_vga2 {200u/rfactor}
Ivga3   vdd ibias_vga3 {200u/rfactor}
Igain   vdd ibias_gain {10u/rfactor}
Ibal    vdd ibias_bal  {80u/rfactor}
Ithr    ibias_thr vss  {100u/rfactor}
Ibufe   vdd ibias_bufe {10u/rfactor}
Ibufo   vdd ibias_bufo {10u/rfactor}
.ends rx_bias

* ============================================================================
* Gain chain
* ============================================================================

* CTLE: shelving lead network, then a transconductor into the loads
.subckt rx_ctle inp inn short outp outn vcm ibias vdd vss
Rib     ibias vss  3k
Ein     din   vss  inp inn 1
R1      din   dz   300
C1      din   dz   {0.22p}
R2      dz    vss  165
Bgp     outp  vss  I = 0.5m - 0.5m*tanh(4.93*v(dz))*(v(short) < vdd/2 ? 1 : 0)
Bgn     outn  vss  I = 0.5m + 0.5m*tanh(4.93*v(dz))*(v(short) < vdd/2 ? 1 : 0)
Rlp     vdd   outp {0.18/0.5m}
Rln     vdd   outn {0.18/0.5m}
Clp     outp  vss  10f
Cln     outn  vss  10f
.ends rx_ctle

* VGA: gain from 0.6 to 1.6 over the gate voltage, soft limiting
.subckt rx_vga inp inn vgain outp outn ibias vdd vss
Rib     ibias vss  1.5k
Bgp     outp  vss  I = 0.4m - 0.4m*tanh((0.6 + 1.0*max(0, min(1, (v(vgain)-0.3)/0.4)))*(v(inp)-v(inn))/(2*0.4m*450))
Bgn     outn  vss  I = 0.4m + 0.4m*tanh((0.6 + 1.0*max(0, min(1, (v(vgain)-0.3)/0.4)))*(v(inp)-v(inn))/(2*0.4m*450))
Rlp     vdd   outp 300
Rln     vdd   outn 300
Clp     outp  vss  8f
Cln     outn  vss  8f
.ends rx_vga

.subckt rx_gain_dac code5 code4 code3 code2 code1 code0 vgain ibias vdd vss
Rib     ibias vss  30k
Bv      vgain vss  V = 0.3 + 0.4*((v(code5) > vdd/2 ? 32 : 0) + (v(code4) > vdd/2 ? 16 : 0) + (v(code3) > vdd/2 ? 8 : 0)
+                  + (v(code2) > vdd/2 ? 4 : 0) + (v(code1) > vdd/2 ? 2 : 0) + (v(code0) > vdd/2 ? 1 : 0))/63
.ends rx_gain_dac

* Balancing loop: low-pass sense, integrator, correction current
.subckt rx_balance senp senn fast preset injp injn ibias vdd vss
Rib     ibias vss  3.75k
Esen    sd    vss  senp senn 1
Rs      sd    sl   100k
Cs      sl    vss  1p
Bint    vss   vi   I = (v(preset) > vdd/2 ? 0 : 1)*(v(fast) > vdd/2 ? 20u : 1u)*v(sl)
Ci      vi    vss  10p
Rleak   vi    vss  1g
Bpre    vi    vss  I = v(preset) > vdd/2 ? v(vi) : 0
Binp    injp  vss  I = 50u + 1m*v(vi)
Binn    injn  vss  I = 50u - 1m*v(vi)
.ends rx_balance

* Bank buffer: unity gain into 450 ohm loads, soft limiting
.subckt rx_slicer_buf inp inn cmref outp outn ibias vdd vss
Rib     ibias vss  30k
Bgp     outp  vss  I = 0.6m - 0.6m*tanh((v(inp)-v(inn))/(2*0.6m*300))
Bgn     outn  vss  I = 0.6m + 0.6m*tanh((v(inp)-v(inn))/(2*0.6m*300))
Rlp     vdd   outp 300
Rln     vdd   outn 300
Clp     outp  vss  6f
Cln     outn  vss  6f
.ends rx_slicer_buf

* ============================================================================
* Thresholds
* ============================================================================

.subckt rx_thr_ladder thr_hi thr_mid thr_lo ibias vdd vss
Rib     vdd   ibias  3k
Bhi     thr_hi vss V = v(vdd) - 0.052
Bmid    thr_mid vss V = v(vdd) - 0.180
Blo     thr_lo vss V = v(vdd) - 0.308
.ends rx_thr_ladder

.subckt rx_thr_dac code7 code6 code5 code4 code3 code2 code1 code0 thr_hi thr_lo refp refn vdd vss
Bcode   code  vss  V = (v(code7) > vdd/2 ? 128 : 0) + (v(code6) > vdd/2 ? 64 : 0) + (v(code5) > vdd/2 ? 32 : 0)
+                  + (v(code4) > vdd/2 ? 16 : 0) + (v(code3) > vdd/2 ? 8 : 0) + (v(code2) > vdd/2 ? 4 : 0)
+                  + (v(code1) > vdd/2 ? 2 : 0) + (v(code0) > vdd/2 ? 1 : 0)
Bp      refp  vss  V = (v(thr_hi) + v(thr_lo))/2 + 1m*(v(code) - 128)
Bn      refn  vss  V = (v(thr_hi) + v(thr_lo))/2 - 1m*(v(code) - 128)
.ends rx_thr_dac

* ============================================================================
* Slicer, clocks and demux
* ============================================================================

.subckt rx_slicer inp inn refp refn clk q qb vdd vss
Bcmp    cmp   vss  V = (v(inp) - v(inn) - v(refp) + v(refn)) > 0 ? v(vdd) : 0
Ain     [cmp clk] [dcmp dclk] bh_adc
Aff     dcmp dclk null null dq dqb bh_dff
Aout    [dq dqb] [q qb] bh_dac
Cinp    inp   vss  1.5f
Cinn    inn   vss  1.5f
.ends rx_slicer

* Twisted-ring dividers as in rx_clk: ck4b and clk2g trail ck4 and ck2 by one symbol
.subckt rx_clk ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss
Bd      d8    vss  V = v(ck8p) > v(ck8n) ? v(vdd) : 0
Ain     [d8] [dck] bh_adc
Ainv    dck dckb bh_inv
Ar4     dck4bn dckb  null null dck4  dck4n  bh_dff
Ar4b    dck4   dck   null null dck4b dck4bn bh_dff
Ai4b    dck4b  dck4bf bh_inv
Ar2     dclkn  dck4bf null null dck2 dck2n bh_dff
Ar2b    dck2   dck4  null null dclk dclkn bh_dff
Aout    [dck dckb dck4 dck4b dck2 dclk] [ck ckb ck4 ck4b ck2 clk2g] bh_dac
.ends rx_clk

* First rank on both ck4 edges, held on ck2 rising, output rank on ck2 falling
.subckt rx_demux d ck4 ck2 q0 q1 q2 q3 vdd vss
Ain     [d ck4 ck2] [dd dck4 dck2] bh_adc
Ai4     dck4 dck4n bh_inv
Ai2     dck2 dck2n bh_inv
As0     dd  dck4  null null s0 s0b bh_dff
As1     dd  dck4n null null s1 s1b bh_dff
Ah0     s0  dck2  null null h0 h0b bh_dff
Ah1     s1  dck2  null null h1 h1b bh_dff
Aq0     h0  dck2n null null o0 o0b bh_dff
Aq1     h1  dck2n null null o1 o1b bh_dff
Aq2     s0  dck2n null null o2 o2b bh_dff
Aq3     s1  dck2n null null o3 o3b bh_dff
Aout    [o0 o1 o2 o3] [q0 q1 q2 q3] bh_dac
.ends rx_demux
