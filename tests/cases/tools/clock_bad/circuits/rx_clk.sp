* The 2 GHz output driven from ck rather than from a divider

.subckt rx_clk_dffp d ck qn vdd vss
Nn   qn   d    vss  vss  nmos_slvt  l=20n nfin=1  asej=9.2e-16 adej=9.2e-16 psej=68n pdej=68n  $ stand-in
.ends rx_clk_dffp

.subckt rx_clk ck8p ck8n ck ckb ck4 ck4b ck2 clk2g vdd vss
Nr1p    ck     ck8p   vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ even receiver
Nr1n    ck     ck8p   vss    vss  nmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ even receiver
Nr2p    ckb    ck8n   vdd    vdd  pmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ odd receiver
Nr2n    ckb    ck8n   vss    vss  nmos_slvt  l=20n nfin=4  asej=3.68e-15 adej=3.68e-15 psej=272n pdej=272n  $ odd receiver
X4      raw4   ck     raw4b  vdd  vss  rx_clk_dffp
Nb4p    ck4    raw4b  vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
Nb4n    ck4    raw4b  vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
Nb5p    ck4b   ck4    vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
Nb5n    ck4b   ck4    vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
X2      raw2   ck4    raw2b   vdd  vss  rx_clk_dffp
Nb6p    clk2g  ck     vdd    vdd  pmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
Nb6n    clk2g  ck     vss    vss  nmos_slvt  l=20n nfin=2  asej=1.84e-15 adej=1.84e-15 psej=136n pdej=136n  $ buffer
Rfb     raw4   ck4b   {1k*rfactor}
Rfb2    raw2   raw2b  {1k*rfactor}
Cw_ck   ck     vss    {0.15f*wire}
Cw_raw4 raw4   vss    {0.15f*wire}
.ends rx_clk
