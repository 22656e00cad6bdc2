Supply sense marker against its neighbours
==========================================

The first drawn supply sense carried its hvi over the whole boundary, so that a
neighbour's marker drawn to the same edge would merge with it. A test cell with the
block beside hv_driver on either side failed KLayout DRC with two "hvi.2a: min. hvi
spacing: 0.7um" (edge pairs 0.4 um apart at x = 86.6 and x = -46.68). hv_driver keeps
its marker 0.6 um outside its wells and 0.4 um inside its boundary, so the two markers
stood 0.4 um apart. Copies of the supply sense side by side, mirrored and stacked were
clean.

The marker now covers the wells and rings with the kit's 0.6 um and stops 0.4 um inside
the boundary on the sides and the top, and 0.6 um inside it at the bottom. Neighbours
drawn the same way leave at least 0.8 um between markers. The same test cell is then
clean in KLayout and Magic.
