# Dip missed under mismatch: the reference sags and the comparator is slow

The dip bench held reset at ff_hot by 14 ns, and a run over 10 mismatch seeds there let rst_n stay high for 11 to 39 ns in 3 of them. At ff, 85 °C, 1.98 V with high resistors and capacitors it read 59 ns without mismatch. The dip bench saves vd, vr and VREF, and the waveform at ff_hot showed three terms between the DC threshold (1.499 V) and the instant rst_n fell (1.411 V):

- VREF sags by 30 to 40 mV while VDD falls at 116 mV/µs, so vr was 15 mV low at the crossing, worth 37 mV at VDD.
- The falling tap of the VDD divider lagged the supply by 6 mV (15 mV at VDD), because the 0.3 pF speed-up capacitor did not cover the comparator's gate and the lower leg's substrate capacitance.
- The comparator took 330 ns after the crossing (38 mV at VDD). On a ramp its first stage integrates an overdrive that grows with time, so the delay goes as the square root of the first-stage capacitance over its transconductance.

A study of the core with its blocks on separate supplies (AC and a 5 µs edge at ff, 85 °C) put the sag in the op-amp. Above a few tens of kHz the output pfet's gate is held to the core top by the Miller capacitor, so the output follows VDD, and above the loop's crossover VREF follows a supply step by about half its size (175 mV on a 0.36 V step in 0.5 µs at tt). The slew-balance capacitor on d1 only sets the low-frequency part: with it 10 % wider the sag in the middle of the edge fell from 18 to 6 mV, while the peak at the start of the edge stayed at 42 mV. The bias and trim DAC paths are each about 2 % at DC and cancel each other.

Fix, outside the drawn core: a 0.85 pF speed-up capacitor, which brings the falling tap within 1 mV of the supply on the edge (the rising tap, used while VDD is bad, has none, so nothing leads on the way up); and eight tail units in the comparator instead of four, with the hysteresis current doubled to keep its own few mV, and its pair at the same area with four times the W/L so that the larger tail stays saturated. rst_n now falls at 1.440 V at ff_hot (signoff sim, extracted core), 226 to 250 ns after the crossing. The comparator costs 1 µA more. The sag itself stays in the core: cutting it there needs a different compensation of the op-amp (for example the Miller current returned through a cascode node of the first stage) and a new core layout.

A 10 pF filter on vr was tried first and put rst_n at 1.454 V at ff_hot and 1.447 to 1.461 V over 10 seeds, but it had to go. During the search the loop is open and VREF sits about 35 mV below its run value; after the hand-over vr followed it up only with the filter's time constant, so the comparator still reported a good supply on the rising tap while the controller counted its four samples. On the bench that stalls VDD at 1.52 V, between the thresholds, reset was released at 1.518 V at every corner, and a dip inside the search left 828 µV of residual offset at ss_cold. With 3 pF the same two failures remained. Without the filter both benches read as before (0 ns, 309 µV).
