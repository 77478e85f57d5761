# Power-up release with part of the hysteresis

At power-up the comparator first reports a good supply on the falling tap, and its output stays high through the search. Its own hysteresis current was switched only by its output, so during the eight clocks after cal_done, when the controller forces the rising tap, the comparator saw the rising tap alone, about 23 mV above the falling threshold instead of the 33 to 36 mV after a trip. A supply that stayed in that band while the controller armed got a release with less than 30 mV of hysteresis.

The stall bench at 1.52 V did not show it, because 1.52 V lies just below the rising tap's own level, so the comparator flipped during the forced clocks and its hysteresis engaged. The new stallband bench (benches/stallband.sp) parks VDD at the corner's falling threshold plus 27 mV through calibration and arming, then ramps up and down at 2 mV/µs and prints the power-up release level less the falling threshold of the same run. With the extracted core from `signoff sim` and the schematic of every other block, run by benches/recorded.py without mismatch, the old comparator at ss_cold (1.62 V, −20 °C, high R and C) with the stall at 1.523 V released rst_n at 1.5228 V against a falling threshold of 1.4948 V, 28.0 mV. At tt (1.526 V) and ff_hot (1.525 V) the same bench read 40.8 and 42.7 mV, because VREF rises about 7 mV past its final value a few microseconds after the hand-over, which flipped the comparator during the forced clocks. That overshoot is no guard: at ss_cold it was too small.

The comparator now has a second hysteresis switch in parallel with the first, gated by the tap select, so the hysteresis current flows while the output is low or the rising tap is selected. Once armed the select follows the output through the glue, so the thresholds after a trip do not change. During the forced clocks the comparator sees the whole rising threshold. The same runs now read 40.8 mV at tt, 41.4 mV at ss_cold and 42.7 mV at ff_hot (stall at 1.524 V). At ss_cold vdd_good falls 3.4 µs into the forced clocks and rises again at VDD 1.530 V on the ramp. The printed margin includes the release delay on the 2 mV/µs ramp (the four good samples and the 2 µs release delay, about 6 mV). The comparator block bench prints forced_fall_mv, the falling crossing with the rising tap selected less the rising crossing, 0 mV at tt.
