# Slicer trim cases

The operating-point printouts of the trim tests are listed below. Each holds "node = value" lines as ngspice's `print all` writes them.

| File | Contents | Expected |
|---|---|---|
| operating_point.txt | six nodes, one of them device-internal and one a clock flop node | reads |
| operating_point_garbled.txt | the letter O in place of a zero in ben's value | throws |
| operating_point_short.txt | ben with no value | throws |
| operating_point_empty.txt | no line | throws |
