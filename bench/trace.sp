* ----------------------------------------------------------------------------
* trace.sp  --  20 mm differential package-and-flex trace, RLGC ladder
* ----------------------------------------------------------------------------

* The sides are uncoupled, so the differential loss equals the loss of one
* side between 50 ohm ports. Values are the trace's own and must not follow
* rfactor or cfactor, because the channel is not on the chip.

* Fit targets for one 20 mm side
*   resistance    sqrt(Rdc^2 + Rs^2 f), Rdc = 3.5 ohm, Rs = 0.698 mohm/sqrt(Hz)
*   inductance    5.9 nH external
*   capacitance   2.6 pF, loss tangent 0.02

* ============================================================================
* One 0.2 mm segment, 1.4 ps
* ============================================================================

.subckt trace_segment a b

* series conductor
Rdc   a   s1  0.03659
Lext  s1  s2  59.0p

* skin effect, fitted from 50 MHz to 50 GHz
Rsk1  s2  s3  0.01833
Lsk1  s2  s3  145.9p
Rsk2  s3  s4  0.06273
Lsk2  s3  s4  72.95p
Rsk3  s4  s5  0.1835
Lsk3  s4  s5  31.19p
Rsk4  s5  s6  0.4853
Lsk4  s5  s6  12.05p
Rsk5  s6  s7  1.231
Lsk5  s6  s7  4.469p
Rsk6  s7  b   3.853
Lsk6  s7  b   2.044p

* shunt capacitance
Cline b   0   26.0f

* dielectric loss
Rdl1  b   d1  13.74meg
Cdl1  d1  0   1.158f
Rdl2  b   d2  4.078meg
Cdl2  d2  0   0.4966f
Rdl3  b   d3  344.9k
Cdl3  d3  0   0.7469f
Rdl4  b   d4  49.36k
Cdl4  d4  0   0.6639f
Rdl5  b   d5  6208
Cdl5  d5  0   0.6717f
Rdl6  b   d6  636.2
Cdl6  d6  0   0.8339f

.ends trace_segment

* ============================================================================
* 2 mm section and one 20 mm side
* ============================================================================

.subckt trace_section a b
X1  a   n1  trace_segment
X2  n1  n2  trace_segment
X3  n2  n3  trace_segment
X4  n3  n4  trace_segment
X5  n4  n5  trace_segment
X6  n5  n6  trace_segment
X7  n6  n7  trace_segment
X8  n7  n8  trace_segment
X9  n8  n9  trace_segment
X10 n9  b   trace_segment
.ends trace_section

.subckt trace_side a b
X1  a   n1  trace_section
X2  n1  n2  trace_section
X3  n2  n3  trace_section
X4  n3  n4  trace_section
X5  n4  n5  trace_section
X6  n5  n6  trace_section
X7  n6  n7  trace_section
X8  n7  n8  trace_section
X9  n8  n9  trace_section
X10 n9  b   trace_section
.ends trace_side

* ============================================================================
* Differential trace
* ============================================================================

.subckt trace inp inn outp outn
Xp  inp  outp  trace_side
Xn  inn  outn  trace_side
.ends trace
