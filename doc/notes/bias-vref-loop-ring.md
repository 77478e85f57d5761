# VREF-current loop of the bias rings in its block bench

Found by `make crossings` (doc/crossings.rst). In the bias block bench (benches/blocks/bias.sp: ideal 1.234 V reference, 0.5 pF on each bias line, copies into fixed drains), the loop that forces VREF across the 4.94 MΩ resistor and sources pb_vref rings for hundreds of microseconds after the 10 µs supply ramp. At tt its copy current swings between 0.17 and 0.31 µA from 20 to 120 µs and settles near 0.25 µA only after about 250 µs; at ff it still swings between 0.17 and 0.34 µA at 300 µs; at ss it settles in about 60 µs; at fs it reads 0.19 µA at 300 µs and the 1 µs-ramp settling figure is 2.5 ms. The operating point at fs, 27 °C is right (0.249 µA, every device of the amplifier saturated), so the loop is slow and poorly damped rather than biased wrong.

An AC run of the loop broken at the amplifier's input (tt, the bench's loads) gives 61 dB of gain at low frequency, a first pole near 5 kHz, the phase at −140° by 100 kHz, and the crossover at 562 kHz with about 0° of margin; with 0.05 pF instead of 0.5 pF on pb_vref the margin is about 15°. Two poles lie low: the resistor top, where sixteen res_high_po units of 2 µm by 1920 µm hang several picofarads of substrate capacitance on 4.94 MΩ, and the amplifier output with its 0.2 pF capacitor. A narrower resistor of the same type (w = 0.35 µm, l = 313 µm a unit, 38 times less area) was tried in the same bench and made it worse: the crossover moved to 1.35 MHz with −34° of margin, and the current swung between 0.08 and 0.6 µA at every corner.

In the whole circuit the same loop is damped by the load of its lines: a ramp10 run with pb_vref saved (benches/recorded.py, extracted core, 27 °C) shows pb_vref within 7.2 mV of its final value 20 µs after the supply ramp starts and within 3 mV at 30 µs at tt, ff, sf and fs, and the release at sf and fs (32.2 and 31.7 µs after 1.62 V) is within the tt to ss_cold range of CI. pb_vref is still 26 to 32 mV from its final value at 15 µs, during the first bit of the search, so the DAC current of the first bit differs from that of the last ones; the residual rows at the three corners and the 30 seeds are met with it.

Not mended; it stands as the open item bias_vref_loop in signoff/pending. A mend needs one dominant pole: a larger compensation capacitor with a series resistor for a zero, which slows the start-up that the 0.2 pF was chosen for (doc/notes/bias-vref-start.md), or less loop gain. Either changes the DAC current while the search runs and needs the calibration block bench and the whole signoff run again.
