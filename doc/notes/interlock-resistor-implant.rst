Replica resistor implant too narrow
===================================

The first DRC of the drawn interlock (``signoff run signoff/interlock.toml --only drc,lvs``)
failed in KLayout with three "rpm.1a : min. rpm width : 1.27um", one on each replica resistor
(at x = -74.9 um on the M1 replica and -54.9 um on the M2 and M3 replicas). LVS matched. The
kit's resistor primitive grows the rpm 0.29 um past the poly on each side, which gives 1.27 um
at the core's 0.69 um width but only 0.93 um at the replicas' 0.35 um.

The resistor primitive of scripts/layout_kit.py now draws the rpm 1.27 um wide at least,
centred on the poly, so the replicas take it as it is. The core's 0.69 um resistors keep the
same implant, and their GDS is unchanged.
