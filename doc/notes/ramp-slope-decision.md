# Search decisions on a rising supply

The controller opens the loop as soon as the comparator first reports a good supply. On the 100 µs power-up ramp from 0 V that happens near VDD = 1.55 V at tt, so the first bits of the search are decided while VDD still rises at 18 mV/µs. Without mismatch the search then ended at code 15 with −384 µV of residual offset (schematic, benches/ramp100.sp run by benches/recorded.py), against code 16 and a few microvolts after the 10 µs ramp or at a steady 1.52 V. Over 30 mismatch seeds at tt with the extracted core (`make ramp100-seeds`), two seeds ended beyond the 800 µV limit.

Cause: the op-amp's slew-balance capacitor, 0.2 pF from the diode node d1 to vss, balances the Miller capacitor on the first-stage output n1 while the loop is closed. During the search the Miller capacitor is switched out and its far plate floats, but the balance capacitor stayed on vss. A rising supply then drew C·dV/dt, about 3.6 nA at 18 mV/µs, from the diode side alone, and the mirror handed it to n1, which the open-loop decision read as about 0.4 mV of input offset, one step of the DAC. The same run with the balance capacitor removed ended at code 16 with −4.8 µV.

Fix: the balance capacitor's far plate, cd, goes to vss through an nfet switch gated by miller_on, so both capacitors are in while the loop is closed and both float during the search. The switch is drawn under the balance capacitor in the core layout; its gate reaches miller_on on metal5 below the cal run. The core stays free of DRC errors and matches its schematic. After the change, without mismatch and with the extracted core, the 100 µs ramp ends at code 16 at every corner with −5.6 µV (tt), 76.1 µV (ss_cold) and −10.0 µV (ff_hot), and release comes 26.3 to 27.9 µs after VDD reaches 1.62 V. The own rows residual_ramp100 read 5.6, 75.0 and 9.5 µV in the CI run recorded in doc/runtime.rst. Over the same 30 seeds at tt the residual lies between −314 and +297 µV (mean +8.8 µV, codes 12 to 22), against −884 to +312 µV (mean −219 µV) with the old core, where seeds 20 and 23 ended at code 15 with −821 and −884 µV; both now end at codes 20 and 19 with −96 and −119 µV. Release on the seeds comes 25.3 to 27.8 µs after 1.62 V.

Other ramps from 0 V with the clock running from the start, a copy of benches/ramp100.sp with the ramp time as a parameter run by benches/recorded.py with the core extracted in that CI run: ramps of 10, 30, 50, 100 and 300 µs all end at code 16, with −5.0 to −6.9 µV at tt and 74.7 to 76.1 µV at ss_cold, and release 10.9 to 33.7 µs after VDD reaches 1.62 V.

Left open: on the schematic at ss_cold (1.62 V) the ramp ends at 100 µs, 0.3 µs after the preset of the first bit, and the search still ends one step low, code 15 and −305 µV. With the clock held until VDD has settled, with a 90 µs ramp, or at the ss process with a 1.8 V ramp whose slope runs through the first bit, it ends at code 16 (75, 76 and 42 µV), as it does with the extracted core. So the end of the ramp, not its slope, moves that first decision, whose margin at code 16 is the 75 µV offset left there; the figure stays within the limit.
