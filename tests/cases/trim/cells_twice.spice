* ----------------------------------------------------------------------------
* cells_twice.spice  --  one cell defined twice
* ----------------------------------------------------------------------------

.subckt ring ck out vdd vss
Nout1   out    ck     vdd    vdd  pmos_slvt  l=20n nfin=4
.ends ring

.subckt ring ck out vdd vss
Nout2   out    ck     vss    vss  nmos_slvt  l=20n nfin=4
.ends ring
