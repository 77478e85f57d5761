# Seeded comparator runs switched taps in the middle of their ramp

The first model runs over 12 mismatch seeds gave a comparator offset sigma of about 4 mV and a 3σ threshold spread of 31 mV, three times what the 30 transistor seeds of the trip bench show. The seed offsets fell in two groups, near −1.6 mV and near +8 mV, and the second group matched the seeds with a positive op-amp offset at code 16.

A seed's reference at code 16 can lie 40 mV from its calibrated value, so the seed runs ramp the divider supply from 1.60 V down to 1.40 V. The tap select, written for the nominal run, still moved to the rising tap at 45.5 µs, when that ramp was at 1.52 V. Every seed whose reference sat low had not flipped by then, and the step down to the rising tap flipped it. Those readings were the tap step, not the comparator.

The seed runs now keep the falling tap until the end of their ramp. The comparator sigma fell to 0.9 mV and the model's 3σ spread to about 10 mV at each corner (schematic netlists).
