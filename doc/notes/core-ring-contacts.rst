Ring contacts at the corners of the p+ rings
============================================

The first Magic DRC of the drawn core gave 16 errors "P-tap overlap of P-tap contact < 0.12um in
one direction (licon.7)" at the corners of the p+ rings around M1, M2 and M3. The contacts of the
rings' top and bottom sides started 0.06 um from the ring's outer corner, so at a corner neither
direction gave 0.12 um of tap on both sides.

The contacts of the top and bottom sides now start 0.2 um in from the ring's corners. The side
contacts keep their place, because the tap continues past them into the corner.
