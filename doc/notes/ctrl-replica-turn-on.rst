Interlock replicas behind the switch gates on short pulses
==========================================================

Each replica was a res_high_po into a gate capacitor, so it followed its control with the same
slow time constant on both edges. From RX, a TXEN pulse that ended while VGTX was up but the M1
replica was still below its trip point let the RX enable fire at once, while M1's gate was
above threshold. The turnaround bench at tt on the schematic measured 16.4 ns of M1 and M2
conducting together for a 95 ns pulse and 22.8 ns for 105 ns, with a device counted as
conducting while its gate is more than 0.5 V above the lower of its drain and source.

A diode-connected nfet_g5v0d10v5 (2 by 0.5 um) now sits across each replica resistor. It
charges the M1 and M2 replicas within a few ns when their controls rise and discharges the M3
replica when VBRX falls, because the M3 replica reports M3 on. The resistor alone sets the slow
edge. The same bench then gives 0 ns at every pulse width.

The M1 replica resistor was also cut from 180 to 140 um. On whole TX to RX edges the
interlock_wait bench gives 2.0 to 2.3 times the time M1 takes to leave conduction, against 2.7
before, and the worst settling at ss_hot falls from 0.46 to 0.43 us.
