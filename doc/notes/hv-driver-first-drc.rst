First DRC of the drawn driver
=============================

The first cut of hv_driver (``signoff run`` with ``--only drc,lvs``) matched in LVS but failed
KLayout's deck twice: one "psdm.1 : min. psdm spacing in periphery : 0.38um" at (2.62, 10.75)
and one "hvi.2a : min. hvi spacing : 0.7um" at (2.84, 6.58). The output stage had been placed
from the width of the first-stage nfet, so the wider first-stage pfet left 0.27 um between the
two pfets' p+ implants. Each device ring also carried its own hvi marker, and the nfet ring's
and the n-well's markers stood under 0.7 um apart across the gap between the rows.

The output column now starts from the wider of the two first-stage devices, and the tap-ring
primitive of scripts/layout_kit.py no longer draws a marker: one hvi covers the whole block.
