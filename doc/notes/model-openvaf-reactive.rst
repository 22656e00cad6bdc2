Model compiled asymmetric by OpenVAF
====================================

With Le first written into model/steerswitch.va as a series R and L, a shunt capacitance and a
shunt loss behind its own blocking capacitor (a working tree on revision ef3df7b), the model bench
(`signoff sim signoff/steerswitch.toml model --corner tt -j 1`, extracted core) read 0.698 dB of
TX-mode isolation error, against 0.008 dB at tt before Le. Network arithmetic on the model's own
S-parameters showed that the Le branch added exactly its own admittance at ANT. The rest of the
model had moved: with Le's parameters set to an open branch, the rebuilt model read 34.27 dB of
TX-mode isolation where the model as committed read 33.58 dB with the same parameters.

The compiled model did not solve the circuit that its source describes. Every element of the
model is reciprocal, yet its S-matrix was not symmetric (S_ij and S_ji apart by up to 3.4e-3),
and the model as committed before Le was not symmetric either (up to 3.1e-3). In both builds the
wiring capacitance cw_s2_dnw2 had no effect at all. OpenVAF's MIR (`openvaf --dump-unopt-mir`)
computes its charge and never uses it. The operating point of a faulty build was right, and its
AC and transient results agreed with each other, so only the symmetry showed the fault.

Small edits anywhere in the module moved the fault. A spare node carrying only an unused
reactive contribution repaired the committed model. Several forms of the Le shunt gave a
symmetric S-matrix but stalled the TX-mode transient at its first time point on node l3ab,
whatever the values of Le's parameters. The table below gives some of the forms of the shunt that
were tried, each on the full model at tt.

============================================================  =========  ==============
Shunt of Le, from ANT to VSS                                  symmetric  transient runs
============================================================  =========  ==============
loss behind a blocking capacitor, capacitance on its own      no         yes
``gle * V(ANT, VSS) + ddt(cle * V(ANT, VSS))``                yes        no
the same as two contributions, or placed before the series    yes        no
the same on ``I(ANT)`` and ``I(VSS)`` separately              no         yes
capacitance alone, no loss                                    yes        yes
``gle * (V(ANT) - V(VSS)) + ddt(cle * (V(ANT) - V(VSS)))``    yes        yes
============================================================  =========  ==============

The model keeps the last form. In that build every one of the 66 capacitance parameters changes
the S-parameters as much as in the repaired committed model (within 2 %), and the S-parameters
equal, within 1e-6, those of the build without the shunt loss with the loss added by network
arithmetic. The model bench now fails when the model's S-matrix in either mode is asymmetric by
more than 1e-6, so a rebuild that OpenVAF gets wrong stops the bench.

With the fix the model reads at tt 0.0022 dB of TX-mode loss error, 0.0016 dB of RX-mode loss
error and 0.063 and 0.087 dB of TX-mode and RX-mode isolation error (same command, revision
40a8443). The agreement figures that
the datasheet gave before Le came from an asymmetric build.
