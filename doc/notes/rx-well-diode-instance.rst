Well diodes written as plain diode elements
===========================================

The pw2dn and ps2dn diodes of the RX switch were first written as ``D`` elements with ``area``
and ``pj``. The bench ``rx_dev_passive`` stopped at every corner (tt, ff_hot, ss_hot, ss_cold)
with "could not find a valid modelname", because the PDK library that the sign-off runs load
defines these parasitic diodes as subcircuits, not as diode models.

They are now ``X`` instances of ``sky130_fd_pr__model__parasitic__diode_pw2dn`` and
``sky130_fd_pr__model__parasitic__diode_ps2dn`` with ``area`` in um^2 and ``perim`` in um.

The switches now instantiate the project's pw2dn_junction and ps2dn_junction cards instead
(kit-dnw-diode-rs.rst).
