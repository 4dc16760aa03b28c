* ----------------------------------------------------------------------------
* rx_lane.sp  --  analog top of the PAM4 receive lane
* ----------------------------------------------------------------------------

.subckt rx_lane padp padn ck8p ck8n iref
+ gain5 gain4 gain3 gain2 gain1 gain0
+ thr0_7 thr0_6 thr0_5 thr0_4 thr0_3 thr0_2 thr0_1 thr0_0
+ thr1_7 thr1_6 thr1_5 thr1_4 thr1_3 thr1_2 thr1_1 thr1_0
+ thr2_7 thr2_6 thr2_5 thr2_4 thr2_3 thr2_2 thr2_1 thr2_0
+ thr3_7 thr3_6 thr3_5 thr3_4 thr3_3 thr3_2 thr3_1 thr3_0
+ thr4_7 thr4_6 thr4_5 thr4_4 thr4_3 thr4_2 thr4_1 thr4_0
+ thr5_7 thr5_6 thr5_5 thr5_4 thr5_3 thr5_2 thr5_1 thr5_0
+ thr6_7 thr6_6 thr6_5 thr6_4 thr6_3 thr6_2 thr6_1 thr6_0
+ short fast preset
+ rx0 rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 rx10 rx11 rx12 rx13 rx14
+  rx15 rx16 rx17 rx18 rx19 rx20 rx21 rx22 rx23 rx24 rx25 rx26 rx27
+ clk2g vdd vss

* ============================================================================
* Bias and termination
* ============================================================================

Xbias   iref vcm ib_ctle ib_vga1 ib_vga2 ib_vga3 ib_gain ib_bal ib_thr ib_bufe ib_bufo vdd vss  rx_bias
Xterm   padp padn vcm acp acn vdd vss                                            rx_term

* ============================================================================
* Gain chain
* ============================================================================

Xctle   acp acn short c1p c1n vcm ib_ctle vdd vss   rx_ctle
Xvga1   c1p c1n vgain v1p v1n ib_vga1 vdd vss       rx_vga
Xvga2   v1p v1n vgain v2p v2n ib_vga2 vdd vss       rx_vga
Xvga3   v2p v2n vgain busp busn ib_vga3 vdd vss     rx_vga
Xgain   gain5 gain4 gain3 gain2 gain1 gain0 vgain ib_gain vdd vss  rx_gain_dac
Xbal    busp busn fast preset c1p c1n ib_bal vdd vss  rx_balance

* ============================================================================
* Thresholds and slicers
* ============================================================================

Xladder thr_hi thr_mid thr_lo ib_thr vdd vss  rx_thr_ladder
Xdac_e0  thr0_7 thr0_6 thr0_5 thr0_4 thr0_3 thr0_2 thr0_1 thr0_0 thr_hi thr_lo refp_e0 refn_e0 vdd vss  rx_thr_dac
Xdac_e1  thr1_7 thr1_6 thr1_5 thr1_4 thr1_3 thr1_2 thr1_1 thr1_0 thr_hi thr_lo refp_e1 refn_e1 vdd vss  rx_thr_dac
Xdac_e2  thr2_7 thr2_6 thr2_5 thr2_4 thr2_3 thr2_2 thr2_1 thr2_0 thr_hi thr_lo refp_e2 refn_e2 vdd vss  rx_thr_dac
Xdac_o0  thr3_7 thr3_6 thr3_5 thr3_4 thr3_3 thr3_2 thr3_1 thr3_0 thr_hi thr_lo refp_o0 refn_o0 vdd vss  rx_thr_dac
Xdac_o1  thr4_7 thr4_6 thr4_5 thr4_4 thr4_3 thr4_2 thr4_1 thr4_0 thr_hi thr_lo refp_o1 refn_o1 vdd vss  rx_thr_dac
Xdac_o2  thr5_7 thr5_6 thr5_5 thr5_4 thr5_3 thr5_2 thr5_1 thr5_0 thr_hi thr_lo refp_o2 refn_o2 vdd vss  rx_thr_dac
Xdac_err thr6_7 thr6_6 thr6_5 thr6_4 thr6_3 thr6_2 thr6_1 thr6_0 thr_hi thr_lo refp_err refn_err vdd vss  rx_thr_dac

* ============================================================================
* Bank buffers
* ============================================================================

* Each bank has its own buffer, so one bank's clock edges never land on the
* other bank's input. The odd bank carries a clocked dummy slicer in place of
* the error slicer, so both buffers see the same load and kickback.
Xbuf_e   busp busn thr_mid bep ben ib_bufe vdd vss  rx_slicer_buf
Xbuf_o   busp busn thr_mid bop bon ib_bufo vdd vss  rx_slicer_buf

Xsl_e0   bep ben refp_e0 refn_e0 ck  d_e0 db_e0 vdd vss  rx_slicer
Xsl_e1   bep ben refp_e1 refn_e1 ck  d_e1 db_e1 vdd vss  rx_slicer
Xsl_e2   bep ben refp_e2 refn_e2 ck  d_e2 db_e2 vdd vss  rx_slicer
Xsl_err  bep ben refp_err refn_err ck  d_err db_err vdd vss  rx_slicer
Xsl_o0   bop bon refp_o0 refn_o0 ckb d_o0 db_o0 vdd vss  rx_slicer
Xsl_o1   bop bon refp_o1 refn_o1 ckb d_o1 db_o1 vdd vss  rx_slicer
Xsl_o2   bop bon refp_o2 refn_o2 ckb d_o2 db_o2 vdd vss  rx_slicer
Xsl_dum  bop bon thr_mid thr_mid ckb d_dum db_dum vdd vss  rx_slicer

* ============================================================================
* Clocks and demultiplexers
* ============================================================================

* ck4b and clk2g trail ck4 and ck2 by one symbol, so the odd bank's demuxes
* run on them and every demux output changes in the same clk2g cycle.

Xclk    ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss  rx_clk

Xdm_e0   d_e0 ck4 ck2 rx0 rx3 rx6 rx9 vdd vss  rx_demux
Xdm_e1   d_e1 ck4 ck2 rx1 rx4 rx7 rx10 vdd vss  rx_demux
Xdm_e2   d_e2 ck4 ck2 rx2 rx5 rx8 rx11 vdd vss  rx_demux
Xdm_o0   d_o0 ck4b clk2g rx12 rx15 rx18 rx21 vdd vss  rx_demux
Xdm_o1   d_o1 ck4b clk2g rx13 rx16 rx19 rx22 vdd vss  rx_demux
Xdm_o2   d_o2 ck4b clk2g rx14 rx17 rx20 rx23 vdd vss  rx_demux
Xdm_err  d_err ck4 ck2 rx24 rx25 rx26 rx27 vdd vss  rx_demux

* ============================================================================
* Wire loads between blocks
* ============================================================================

Cw_padp     padp     vss  {1f*wire}
Cw_padn     padn     vss  {1f*wire}
Cw_vcm      vcm      vss  {1f*wire}
Cw_acp      acp      vss  {1f*wire}
Cw_acn      acn      vss  {1f*wire}
Cw_c1p      c1p      vss  {1f*wire}
Cw_c1n      c1n      vss  {1f*wire}
Cw_v1p      v1p      vss  {1f*wire}
Cw_v1n      v1n      vss  {1f*wire}
Cw_v2p      v2p      vss  {1f*wire}
Cw_v2n      v2n      vss  {1f*wire}
Cw_busp     busp     vss  {1f*wire}
Cw_busn     busn     vss  {1f*wire}
Cw_bep      bep      vss  {1f*wire}
Cw_ben      ben      vss  {1f*wire}
Cw_bop      bop      vss  {1f*wire}
Cw_bon      bon      vss  {1f*wire}
Cw_ib_bufe  ib_bufe  vss  {1f*wire}
Cw_ib_bufo  ib_bufo  vss  {1f*wire}
Cw_d_dum    d_dum    vss  {1f*wire}
Cw_vgain    vgain    vss  {1f*wire}
Cw_ib_ctle  ib_ctle  vss  {1f*wire}
Cw_ib_vga1  ib_vga1  vss  {1f*wire}
Cw_ib_vga2  ib_vga2  vss  {1f*wire}
Cw_ib_vga3  ib_vga3  vss  {1f*wire}
Cw_ib_gain  ib_gain  vss  {1f*wire}
Cw_ib_bal   ib_bal   vss  {1f*wire}
Cw_ib_thr   ib_thr   vss  {1f*wire}
Cw_thr_hi   thr_hi   vss  {1f*wire}
Cw_thr_lo   thr_lo   vss  {1f*wire}
Cw_thr_mid  thr_mid  vss  {1f*wire}
Cw_ck       ck       vss  {1f*wire}
Cw_ckb      ckb      vss  {1f*wire}
Cw_ck4      ck4      vss  {1f*wire}
Cw_ck4b     ck4b     vss  {1f*wire}
Cw_ck2      ck2      vss  {1f*wire}
Cw_clk2g    clk2g    vss  {1f*wire}
Cw_refp_e0  refp_e0  vss  {1f*wire}
Cw_refp_e1  refp_e1  vss  {1f*wire}
Cw_refp_e2  refp_e2  vss  {1f*wire}
Cw_refp_o0  refp_o0  vss  {1f*wire}
Cw_refp_o1  refp_o1  vss  {1f*wire}
Cw_refp_o2  refp_o2  vss  {1f*wire}
Cw_refp_err refp_err vss  {1f*wire}
Cw_refn_e0  refn_e0  vss  {1f*wire}
Cw_refn_e1  refn_e1  vss  {1f*wire}
Cw_refn_e2  refn_e2  vss  {1f*wire}
Cw_refn_o0  refn_o0  vss  {1f*wire}
Cw_refn_o1  refn_o1  vss  {1f*wire}
Cw_refn_o2  refn_o2  vss  {1f*wire}
Cw_refn_err refn_err vss  {1f*wire}
Cw_d_e0     d_e0     vss  {1f*wire}
Cw_d_e1     d_e1     vss  {1f*wire}
Cw_d_e2     d_e2     vss  {1f*wire}
Cw_d_o0     d_o0     vss  {1f*wire}
Cw_d_o1     d_o1     vss  {1f*wire}
Cw_d_o2     d_o2     vss  {1f*wire}
Cw_d_err    d_err    vss  {1f*wire}
Cw_rx0      rx0      vss  {1f*wire}
Cw_rx1      rx1      vss  {1f*wire}
Cw_rx2      rx2      vss  {1f*wire}
Cw_rx3      rx3      vss  {1f*wire}
Cw_rx4      rx4      vss  {1f*wire}
Cw_rx5      rx5      vss  {1f*wire}
Cw_rx6      rx6      vss  {1f*wire}
Cw_rx7      rx7      vss  {1f*wire}
Cw_rx8      rx8      vss  {1f*wire}
Cw_rx9      rx9      vss  {1f*wire}
Cw_rx10     rx10     vss  {1f*wire}
Cw_rx11     rx11     vss  {1f*wire}
Cw_rx12     rx12     vss  {1f*wire}
Cw_rx13     rx13     vss  {1f*wire}
Cw_rx14     rx14     vss  {1f*wire}
Cw_rx15     rx15     vss  {1f*wire}
Cw_rx16     rx16     vss  {1f*wire}
Cw_rx17     rx17     vss  {1f*wire}
Cw_rx18     rx18     vss  {1f*wire}
Cw_rx19     rx19     vss  {1f*wire}
Cw_rx20     rx20     vss  {1f*wire}
Cw_rx21     rx21     vss  {1f*wire}
Cw_rx22     rx22     vss  {1f*wire}
Cw_rx23     rx23     vss  {1f*wire}
Cw_rx24     rx24     vss  {1f*wire}
Cw_rx25     rx25     vss  {1f*wire}
Cw_rx26     rx26     vss  {1f*wire}
Cw_rx27     rx27     vss  {1f*wire}

.ends rx_lane
