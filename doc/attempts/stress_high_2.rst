stress_high, attempt 2: delay inverters at L = 0.15 um
======================================================

The same two inverters at 0.42/0.15 um kept their outputs within 0.1 V of the rails,
but released LP about 0.1 ns after SAMP rose, before SAMPX had. The charge that SAMPX
drew from UP then pulled LP, and P with it, to -0.39 V. The boot bench on the
schematic at ff -40 C and VDD = 1.95 V (``signoff sim``, 2026-12-25) read 2.15 V, on
XMN from gate to source and on XMP from gate to drain.
