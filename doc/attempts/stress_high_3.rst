stress_high, attempt 3: an L = 1 um inverter into a MIM, and a slower SAMPX
===========================================================================

The delay became one 0.42/1 um inverter loaded by a 4 x 4 um MIM, then a 0.42/0.15 um
inverter. XMG grew to 4 um and XMX became 1/0.5, so SAMPX rises in about 1 ns. In
``signoff run signoff/cdac.toml`` on the extracted driver (2026-12-25) stress_high read
2.079 V at ff -40 C, on XMX from drain to source: as SAMP falls at VIN = 1.2 V, the
cascode takes SAMPX down faster than the 1 um XMV brings UP back to VDD. With XMV at
2/0.5 the same run read 2.056 V (u6) and 2.056 V (u8), on XI3P from gate to source:
the delay inverters' outputs still go 0.1 V past the rails on SAMPB's edges.

At VDD = 1.95 V every switch that conducts has exactly 1.95 V from gate to source, and
every device that is off between the rails has 1.95 V across it. The figure can meet
1.95 V only if no node of a 1.8 V device ever goes past a rail, by even the 1 uV that
the figure prints. A logic edge of 0.1 ns couples 0.05 to 0.1 V past the rails through
the gate-drain capacitance of the device it switches, in our inverters as in the
kit's standard cells, so the row is out of reach for any CMOS driver. The stress row
at the corners of 1.60 and 1.80 V is met, at 1.914 V (u6) and 1.936 V (u8) at worst.
