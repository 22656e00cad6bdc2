Model replica states oscillating after RX to TX
===============================================

The model's interlock replicas follow their drive fast on one edge and slowly on the other, so
their time constant depends on the state. It was first written as `ddt(tau * V(rep))`. In the
model's settling run from RX to TX (`signoff sim signoff/steerswitch.toml model --corner tt`,
model_time.sp) the TX gain dipped by up to 4 dB every 130 ns and never settled. The M3 replica
state jumped to 3.2 and 6.3 where it should stay between 0 and 1, and each jump switched the TX
drive off for a few ns.

As a charge tau(V) * V has a slope of tau + V * dtau/dV, which is negative where tau falls from
54 to 5 ns across the sigmoid, so the state node had a negative capacitance there. Writing
`tau * ddt(V(rep))` removed the jumps, but OpenVAF then turns the product into an implicit
equation, and the 100 ns compression run of the model took four minutes in place of a second.

The time constant now sits in the conductance of a state node with a fixed capacitance
(`(V(rep) - target) * tau_fast / tau` and `ddt(tau_fast * V(rep))`). The TX gain after RX to TX
settles in 0.117 us at tt and stays flat.
