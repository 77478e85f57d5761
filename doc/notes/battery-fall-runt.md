# Runt pulse on bat_ok at the falling crossing

On the whole circuit at tt, bat_ok fell, rose for under a nanosecond and fell again as VBAT passed the falling threshold on the 2 mV/µs ramp. It happened at code 3 on the battery bench (3 transitions at the fall, 4 in all) and at code 7 on the trip bench, but not at code 0.

A rerun of the battery bench to 84 µs with inner nodes saved fell cleanly, 0.5 µs later. It showed bat_good crossing mid-rail slowly (about 0.7 V for tens of nanoseconds), because the comparator's second stage at 0.12 µA drives the output inverters directly, and the output of the hold latch ringing on alternate time steps, the trapezoidal pattern of the select block's hold chatter. Whether the runt is the solver or the slow edge, the toggle rows miss with it.

This is open. A fast edge on bat_good (a Schmitt trigger after the second stage) would remove the slow crossing, and a rerun with method gear would tell the two causes apart.

The runt is not seen in every run: the CI run of the commit that split the top level read 2 transitions at tt, and the row passes there, so it is not on the pending list. The cause named above is not mended, and the row can read 4 again.
