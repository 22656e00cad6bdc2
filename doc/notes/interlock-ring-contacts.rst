Contacts crowded at the replica ring corners
============================================

The same first DRC failed "ct.2 : min. mcon spacing : 0.19um" three times in KLayout and
"mcon.spacing < 0.19um (mcon.2)" twelve times in Magic, all at the lower right corner of the
three replica rings (x = 25.13 um). The mcon row of each ring's lower side, which carries VSS
to the capacitor strips, and the row of its right side, which joins the VSS strap, both ran
into the corner square.

The row on the right side now stops 0.5 um short of both corners, which belong to the lower
and upper sides.
