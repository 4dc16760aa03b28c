# Slicer trim cases

The input files of the trim tests are listed below.

The wave files are single-scale wrdata tables with the columns time, src_p, src_n, ck and q, given only at the waveforms' corners. The clock rises through half the supply at 50, 175 and 300 ps, the differential input is 4, -2 and 1 mV at those edges, and q reads 1, 0 and 1 at 75 ps after them.

| File | Contents | Expected |
|---|---|---|
| bank_wave.txt | three clock periods as above | reads |
| bank_wave_garbled.txt | the letter l in place of a 1 in one exponent | throws |
| bank_wave_short.txt | the first two edges only | throws for three readings |

The operating-point files hold "node = value" lines as ngspice's `print all` writes them after `op`.

| File | Contents | Expected |
|---|---|---|
| operating_point.txt | six nodes, one of them device-internal and one a clock flop node | reads |
| operating_point_garbled.txt | the letter O in place of a zero in ben's value | throws |
| operating_point_short.txt | ben with no value | throws |
| operating_point_empty.txt | no line | throws |

The state files are wrdata tables of every vector with the vector names as a header, as `wrdata FILE all` writes them with `wr_vecnames` set. The first point gives ben 0.51204647 V and xclk.e2mid 0.421590892 V, beside a branch current, a device-internal node and a code source's node.

| File | Contents | Expected |
|---|---|---|
| state.txt | eight columns, two of them time | reads six vectors |
| state_garbled.txt | the letter O in place of a zero in ben's first value | throws |
| state_short.txt | the first point one value short | throws |

The missing files bank_wave_missing.txt, operating_point_missing.txt and state_missing.txt are read too and must throw.

The netlist files hold small cells for the bench's netlist readers, which prune a cell to what its loaded ports need and find the first transistor of an instance. In `bias`, four copies hang on one reference and one copy's output drives a resistor; in `ring`, a clock driver and a two-flop ring share the clock.

| File | Contents | Expected |
|---|---|---|
| cells.spice | the cells pair_stack, flop, bias, ring and ladder, one line continued | bias pruned to Xref and Xa for out_a, to Xref, Xb, Rb and Cw_mid for out_b; ring pruned to its driver for out, to its ring for q; first transistors xbias.xref.n1 and xclk.ninv1; none in ladder |
| cells_garbled.spice | a transistor line with three nets | throws |
| cells_twice.spice | the cell ring defined twice | throws |

The missing file cells_missing.spice is read too and must throw.
