* ----------------------------------------------------------------------------
* cells_garbled.spice  --  a transistor line with three nets
* ----------------------------------------------------------------------------

.subckt ring ck out q vdd vss
Ninv1   n1     ck     vdd
Nout1   out    n1     vdd    vdd  pmos_slvt  l=20n nfin=4
.ends ring
