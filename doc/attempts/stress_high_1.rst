stress_high, attempt 1: two L = 1 um inverters as the delay
============================================================

LP's VSS nfet was driven from SAMPB through two inverters of 0.42/1 um each, so that
it let go of LP only after SAMPX had risen. The boot bench on the schematic at tt 27 C
and VDD = 1.95 V (``signoff sim signoff/cdac.toml boot --schematic``, 2026-12-25) read
2.46 V, on XI2P from drain to source. SAMPB's 0.1 ns edge coupled through the large
gates of the second inverter and took SAMPD 0.5 V below VSS. At 1.8 V the stress row
read 2.28 V on the same device.
