* ----------------------------------------------------------------------------
* cells.spice  --  small cells for the trim bench's netlist readers
* ----------------------------------------------------------------------------

.subckt pair_stack top bottom gate vss
N1   top    gate   s1     vss  nmos_slvt  l=20n nfin=4
N2   s1     gate   bottom vss  nmos_slvt  l=20n nfin=4
.ends pair_stack

.subckt flop d ck qn vdd vss
Na   x      d      vss    vss  nmos_slvt  l=20n nfin=1
Nb   qn     ck     x      vss  nmos_slvt  l=20n nfin=1
.ends flop

* copies of a reference, one of them through a resistor
.subckt bias iref out_a out_b dead vdd vss
Xref    iref   vss    iref   vss  pair_stack
Xa      out_a  vss    iref   vss  pair_stack
Xb      out_b  mid    iref   vss  pair_stack
Rb      mid    vss    {1k*rfactor}
Xd      dead   vss    iref   vss  pair_stack
Ndead2  dead2  dead   vdd    vdd  pmos_slvt  l=20n nfin=1  $ only on the dead output
Cw_dead dead   vss    {0.15f*wire}
Cw_mid  mid    vss    {0.15f*wire}
.ends bias

* a driver and a divider ring on the same clock
.subckt ring ck out q vdd vss
Ninv1   n1     ck     vdd    vdd  pmos_slvt  l=20n nfin=2
Ninv2   n1     ck     vss    vss  nmos_slvt  l=20n nfin=2
Nout1   out    n1     vdd    vdd  pmos_slvt  l=20n nfin=4
+ asej=3.68e-15 adej=3.68e-15
Nout2   out    n1     vss    vss  nmos_slvt  l=20n nfin=4
Xf1     q2     ck     q1     vdd  vss  flop
Xf2     q1     ck     q2     vdd  vss  flop
Nq      q      q1     vss    vss  nmos_slvt  l=20n nfin=1
Cw_n1   n1     vss    {0.15f*wire}
Cw_q1   q1     vss    {0.15f*wire}
.ends ring

* a resistor ladder with no transistor
.subckt ladder hi mid lo
Rhi  hi     mid    {1k*rfactor}
Rlo  mid    lo     {1k*rfactor}
.ends ladder
