RX switch p-well rise with a coarse time step
=============================================

The bench ``rx_dev_taus`` steps VBRX from VDD33 to 0 and VGRX from 0 to VDD33 with ideal
sources, with a 0.2 ns maximum time step. At ss_cold the p-well of M2 rose to 2.2 V within
50 ns and stayed there, although Rb2 (20 kohm) ties it to VSS. The drain and source of M2 then
stalled near 1.48 V at 300 ns, so the RX-mode bias never settled. At tt the p-well peaked at
0.85 V and at ss_hot at 1.13 V before it returned.

The rise comes from the pw2dn diode as the simulator integrates it. With that diode removed
from a copy of the netlist, the p-well stayed below 0.4 V at ss_cold. The same deck with a 25 ps
maximum step (``rx_dev_taus_fine``) keeps the p-well peak at 0.15 V at ss_cold and gives a drain
time constant of 145 ns, and the 25 ps settling run at tt peaks at 0.10 V. Benches that move the
RX bias must therefore limit the time step to about 25 ps. A pw2dn diode alone, reverse-biased
by VDD33 through 20 kohm (``rx_dev_diode``), also fails its operating point at tt and ss_cold,
which was not pursued further.

The cause was later found in the kit's diode card (kit-dnw-diode-rs.rst), and the switches now use
the project's junction cards. Whether the powerup bench, at a 10 ns maximum step, still needs the
finer step was not run separately. Its level margins at every corner are within 0.0003 V of the
full 0.1 VDD33.

With the project's cards the settling bench steps 40 ps in its RX cases and reads the same
settle times as at 25 ps (bench-time-step.rst).
