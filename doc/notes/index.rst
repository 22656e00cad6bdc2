=======================
Design failure notes
=======================

Each note gives a failure met during design, its cause and its fix. Benches named with _dev_
(for example tx_dev_ac) are block benches that were run while a block was sized, with ideal
control sources and 50 ohm ports. They are not kept in the repository, so their figures are
schematic figures of the block alone and are not reproduced by CI. The figures of the whole IP
come from the benches in benches/ under `signoff run`.

The notes are listed in the following table.

.. list-table:: Notes
   :header-rows: 1

   * - File
     - Subject
   * - antenna-match-retune.rst
     - Core retuned around Le
   * - bench-time-step.rst
     - Bench figures that move with the time step
   * - cbal-absmax-stress.rst
     - Cbal over its rating at the absolute maximum input
   * - chain-layout.rst
     - Drawn control blocks
   * - core-cbal-first-drc.rst
     - Split Cbal in its first DRC
   * - core-layout.rst
     - Drawn switch core
   * - core-ring-contacts.rst
     - Ring contacts at the corners of the p+ rings
   * - core-strip-coupling.rst
     - Finger strips coupling TX to ANT
   * - core-tie-enclosure.rst
     - Well tie wires short of their contact
   * - ctrl-interlock-margin.rst
     - Interlock replica too short for M1 gate
   * - ctrl-replica-turn-on.rst
     - Interlock replicas behind the switch gates on short pulses
   * - ctrl-sense-body-effect.rst
     - Supply sense pfets lost to body effect
   * - ctrl-sense-diode-stack.rst
     - Two diodes starve the supply sense at ss_cold
   * - decode-logic-rows.rst
     - Decode logic rows that could not fail
   * - esd-cdm-overstress.rst
     - CDM discharge at ANT out of rating
   * - esd-cdm-path.rst
     - CDM path left to the chip's ANT pad
   * - esd-clamp-diode-cards.rst
     - Kit clamp diodes stall the transient
   * - esd-saved-device-current.rst
     - Le current frozen in the discharge benches
   * - harmonic-reltol.rst
     - Third harmonic that moves with reltol
   * - hv-driver-first-drc.rst
     - First DRC of the drawn driver
   * - interlock-port-edge.rst
     - Interlock port stubs against a neighbour's rails
   * - interlock-resistor-implant.rst
     - Replica resistor implant too narrow
   * - interlock-ring-contacts.rst
     - Contacts crowded at the replica ring corners
   * - interlock-via-grid.rst
     - Via off the grid at a resistor head
   * - kit-dnw-diode-rs.rst
     - Deep n-well diodes stall every transient
   * - le-second-harmonic.rst
     - Second harmonic raised by Le
   * - model-balance-wiring.rst
     - Model bench and the wiring of cb2
   * - model-capacitance-blend.rst
     - Model capacitance blend rectifying the gate ripple
   * - model-channel-form.rst
     - Model channel without compression
   * - model-openvaf-function.rst
     - Model channel linearised wrongly by a shared function
   * - model-openvaf-reactive.rst
     - Model compiled asymmetric by OpenVAF
   * - model-replica-capacitance.rst
     - Model replica states oscillating after RX to TX
   * - powerup-current-window.rst
     - Static current read from charging and integration ringing
   * - rx-bias-time-constant.rst
     - RX bias time constant above its target at ss_hot
   * - rx-gate-share.rst
     - RX switch gate share below one half
   * - rx-match-trade.rst
     - RX match on the extracted core
   * - rx-pwell-rise.rst
     - RX switch p-well rise with a coarse time step
   * - rx-shunt-match.rst
     - RX-mode match loaded by the RX shunt
   * - rx-well-diode-instance.rst
     - Well diodes written as plain diode elements
   * - supply-sense-implant-spacing.rst
     - Implant gap between the supply sense latch nfets
   * - supply-sense-marker-abutment.rst
     - Supply sense marker against its neighbours
   * - tank-retune.rst
     - Tank detuned by the drawn core
   * - tx-devtable-poly-scaling.rst
     - Device table bias resistors load the finger group
   * - tx-hot-pwell-offset.rst
     - P-well offset of the finger group at 85 C
   * - tx-rf-supply-current.rst
     - Supply current under RF is Newton residue
   * - well-junction-charge.rst
     - Deep n-well junction cards pump DC under RF
