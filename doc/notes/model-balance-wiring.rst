Model bench and the wiring of cb2
=================================

With Cbal split, the first model bench at tt (`signoff sim signoff/steerswitch.toml model --corner
tt` on the uncommitted tree that became revision 49a7163) stopped with "capacitance between ANT and DNW2 has
no parameter in the model". The bench reduces cb2 out of Cbal's network together with cb2's
extracted wiring (0.38 fF to ANT, 0.02 fF to DNW2, 5.7 fF to VSS and more to g2 and d2). Two
couplings in series through cb2 then leave a branch between nets that the model never joins,
here about 4e-5 fF from ANT to DNW2.

Branches under 1 aF between nets that are not Cbal's own are now dropped and their sum recorded
(cbal_dropped_af, 0.036 aF at tt). The bench then ran, with the model rows at 0.0012, 0.0014 and
0.085 dB at tt. A branch above the floor still fails the bench.
