# Battery comparator offset over the budget

The battery comparator was first built with an nfet_01v8_lvt pair of 180 µm² a side and pfet loads of w=3 l=12. Forty mismatch seeds of the comparator alone (ideal vb ramp, vr through 500 kΩ, tt, 27 °C) gave a falling-crossing sigma of 0.87 mV, against the 0.6 mV that the threshold budget allows.

The kit's Vt mismatch coefficients explain it. The pair contributes 5.456 mV·µm × √2 / √(WL), which is 0.58 mV at 180 µm², and the load mirror adds its own Vt difference scaled by its gm against the pair's, about 0.55 mV for 36 µm² pfets near 0.4 of the pair's gm. Larger keep-alive copies made no difference.

The pair is now w=36 l=10 (360 µm², 0.41 mV), and the loads are w=4 l=20 in strong inversion with about a third of the pair's gm. The second-stage pfet follows the load's w/l. Over 30 seeds of the battery block bench at tt, 27 °C, with the divider's resistor mismatch included, the falling threshold has a standard deviation of 2.3 mV at code 0 and 3.2 mV at code 7, which is 0.53 and 0.58 mV at vb. The larger pair raises the comparator's load on vr to 0.63 to 0.90 pF, and its delay on the slow ramp by about 1 µs, both of which the divider's tap placement and the bench record.
