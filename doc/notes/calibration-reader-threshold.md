# Calibration on a low supply ended two codes off at ff_hot

The clean-clone CI run after the bias loop was mended missed lowcal_residual at ff_hot: 803.9 µV left after a calibration that started at VDD 1.455 V (limit 800 µV), with code 14 where the trip bench, calibrating at 1.98 V, found code 16. The row had read 392 and 800 µV in earlier runs, so it sat at the edge. Holding VDD flat at 1.52 V through the search gave the same code 14 (805 µV), so the rising supply was not the cause.

The DC calibration block bench at ff, 85 °C put the calibration-state flip between codes 16 and 17 at both 1.52 and 1.98 V, so the static imbalance did not move either. A whole-circuit run with n1, the op-amp output and the core top saved showed the cause. Preset ties n1 to the op-amp output at the start of each bit, and the output then starts at the level where the output stage carries the calibration sink, VDD minus its Vsg. The decision reader compared the output with the core top. At 1.98 V the output started 136 mV above the top, and at 1.52 V 265 mV below it, so near the null, where the output moves only a few hundred millivolts in a bit, the start point decided. At 1.52 V the output ended the fifth bit 13 mV above the top.

The reader now compares the op-amp output with n1. Both start at the same voltage when preset opens, and their difference is the first-stage imbalance times the output stage's gain plus one, with its sign, at any supply. The reader's input pair sees n1 instead of the top (0.97 V at ff, 85 °C, 1.52 V; 1.42 V at 1.98 V), and in the run state its gate adds about 25 fF to n1.

Whole-circuit runs with the extracted core (benches/recorded.py, the rest from the schematic), after the change:

| Run | Code | Left after calibration |
|---|---|---|
| lowcal profile with VDD held at 1.52 V, ff, 85 °C, low R and C | 16 | 8 µV |
| lowcal profile with VDD at 1.98 V from 10 µs, same corner | 16 | 12 µV |
| lowcal bench, tt, 27 °C | 16 | 3 µV |
| lowcal bench, ss, −20 °C, 1.62 V, high R and C | 15 | 306 µV |

Before the change the first two gave code 14 (805 µV) and code 16 (12 µV), and the tt run code 15 (387 µV).
