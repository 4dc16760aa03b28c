* ----------------------------------------------------------------------------
* rx_term.sp  --  pad load, 100 ohm termination, AC coupling
* ----------------------------------------------------------------------------

.subckt rx_term padp padn vcm outp outn vdd vss

* pad and ESD
Cpadp  padp  vss  {150f*cfactor}
Cpadn  padn  vss  {150f*cfactor}

* termination
* The centre tap is bypassed to vss rather than tied to it, so the common mode
* sees 25 ohm at high frequency while no DC current is drawn from the driver.
Rtermp padp  tap  {50*rfactor}
Rtermn padn  tap  {50*rfactor}
Ctap   tap   vss  {2p*cfactor}
Cw_tap tap   vss  {0.15f*wire}

* AC coupling and bias
Cacp   padp  outp {1p*cfactor}
Cacn   padn  outn {1p*cfactor}
Rbiasp outp  vcm  {1meg*rfactor}
Rbiasn outn  vcm  {1meg*rfactor}

.ends rx_term
