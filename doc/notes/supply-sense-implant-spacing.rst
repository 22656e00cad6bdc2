Implant gap between the supply sense latch nfets
================================================

The first DRC of the drawn supply sense (``signoff run signoff/supply_sense.toml
--only drc,lvs``) failed in KLayout with one "nsdm.1: min. nsdm spacing in periphery:
0.38um" and one "hvntm.2: min. hvntm spacing: 0.7um", both at (17.687, 2). Magic found
no error and LVS matched. xn_present and xn_absent stand 0.615 um apart, so their drains
fall under the CLR and CLR_N trunks. Each transistor carried its own nsdm (0.125 um past
the diffusion) and hvntm (0.185 um past it), which left gaps of 0.365 um and 0.245 um.

One nsdm and one hvntm now cover both transistors and the gap between them.
