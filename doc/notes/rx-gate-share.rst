RX switch gate share below one half
===================================

Without a balance capacitor, the gate of M2 followed 0.458 of the drain swing in TX mode, because the
off-state gate-to-well capacitance pulls the gate toward the quiet p-well. In the bench
``rx_dev_power`` at tt with VDD33 at 3.6 V and 21 dBm at ANT (3.55 V peak), the peak |Vgd| of M2
reached 5.52 V against the 5.5 V rating, while |Vgs| was 5.17 V.

A 4.5 um square cap_mim_m3_1 (about 45 fF) was placed from the gate to the drain (ANT side).
The share is now 0.502, and the same run gives 5.31 V for |Vgs| and 5.35 V for |Vgd|. At
18 dBm and 3.6 V they are 4.85 V and 4.87 V.
