Static current read from charging and integration ringing
=========================================================

The first powerup run at tt reported 2.17 uA against the 1 uA limit. The worst window was 0.8 us
after VDD33 reached its rail with VDD18 still absent, where the wells and the supply sense were
still charging. The other windows read from -0.13 to +0.15 uA, because the supply current rings
by up to 40 uA from one time point to the next under trapezoidal integration, and resampling it
on a uniform grid aliased the ringing into the mean.

Each state is now held 6 us and the current is averaged over its last 1 us by the trapezoid rule
on the simulator's own time points, where the ringing cancels. The same run then reads 2.5 nA at
tt. The test test_window_mean_cancels_alternating_ringing holds the averaging.
