* ----------------------------------------------------------------------------
* driver.sp  --  bench CML driver, PWL sources behind 50 ohm
* ----------------------------------------------------------------------------
*
* The two open-circuit sources are read from driver_pattern.inc, which the
* pattern generator writes into the folder that ngspice runs in. ngspice looks
* for a relative .include in its working folder before this file's folder, so
* no copy of driver_pattern.inc may be left beside this file. The file holds
* exactly two sources, one a side, referred to ground:
*
*   Vdrvp drvp 0 PWL(0 vcm  t1 vcm+v1  t2 vcm+v2 ...)
*   Vdrvn drvn 0 PWL(0 vcm  t1 vcm-v1  t2 vcm-v2 ...)
*
* Each side swings +-150 mV open circuit about the common mode (300 mVppd into
* a 100 ohm load) with 20 ps edges. Both start at the common mode and hold it
* until the pattern starts, after t = 0.

.subckt driver padp padn

* open-circuit sources
.include driver_pattern.inc

* source impedance
Rdrvp  drvp  padp  50
Rdrvn  drvn  padn  50

.ends driver
