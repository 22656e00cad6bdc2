Cbal over its rating at the absolute maximum input
==================================================

With 21 dBm at TX in TX mode, the row absmax_device_stress read -0.289 V at fs_cold on its first
run (compression bench, extracted core, `signoff sim signoff/steerswitch.toml compression
--corner fs_cold` on revision 224665c with the row added). Cbal, a single 4.5 um MIM from g2 to
d2, carried 5.29 V against its 5.0 V rating. The same run read M2's gate-to-drain voltage at
5.29 V, within the 5.5 V gate rating, and every other MIM and junction well inside its own.

Cbal stands across M2's gate and drain, so in TX mode it holds VBRX (3.6 V at fs_cold) plus the
part of the swing that the gate does not follow. Splitting it into two equal MIMs would still
leave one of them holding VBRX, and a middle node without a DC path would drift.

Cbal is now two MIMs in series about cb2, with cb2 tied to d2 through a res_high_po. The tie
puts VBRX across the gate half, so the gate half is made twice the drain half (130 and 65 fF,
the old 43.5 fF in series) and takes a third of the swing. In the CI run of revision 17af3d7 the
gate half reads 4.11 V and the drain half 1.19 V at fs_cold, and the row reads 0.199 V there
(0.199 to 0.839 V over the corners), now set by M2's gate-to-drain voltage of 5.30 V. The gate
half sits on its own met3 plate to the right of the D bus, the drain half where Cbal was, and cb2
is labelled on met4 in the drawn core.

The first tie was 10 kohm (0.69 um by 21 um). At ss_hot it took the band-worst TX loss from
0.5976 to 0.5996 dB against the 0.6 dB aim, and the RX loss from 0.9874 to 0.9922 dB (sparams
bench at ss_hot on the uncommitted tree with that tie, against the CI run of a45dab4). The tie is
now 50 kohm (0.35 um by 50 um, 10 ns on cb2), which gives 0.5979 and 0.9933 dB (CI run of
17af3d7). The RX loss did not come back with the larger tie, because the rest of its rise is the
new wiring: the extracted core puts 5.7 fF from cb2 to VSS and 6.6 fF from cb2 to g2 (the gate
plate, the long met4 run to the tie and the tie itself). The RX loss aim still holds at every
corner (0.9933 dB at ss_hot in the CI run of 17af3d7), but the room for capacitance added at ANT
under it falls from about 25 fF to about 13 fF (doc/notes/esd-cdm-path.rst).
