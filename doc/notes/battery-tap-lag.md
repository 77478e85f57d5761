# Battery thresholds read low on the slow ramp

The first battery divider placed its taps for vb at the flip equal to vr less 1.9 mV, the delay that the comparator alone showed on a 0.4 mV/µs ramp at its input. In the battery block bench (benches/blocks/battery.sp, plain ngspice at tt, 27 °C) every falling threshold came out 0.17 to 0.52% low, and the rising thresholds about 0.2% high, which put the hysteresis at 109 to 121 mV.

The comparator is not the only lag on the 2 mV/µs ramp. The string's own distributed RC (about 3.4 MΩ and 2.3 pF) holds the tap above its DC ratio while VBAT falls, and the tap resistance with the comparator's gate holds vb behind the tap. The sum is about 10 µs on the falling ramp and 7 µs on the rising one, which is 21 and 14 mV at VBAT. The shift also grows with the tap ratio, because vb moves faster on a higher tap.

spice/vanbor_batdiv.py now places each falling tap for FLIP_FALL / (threshold + LAG_FALL) and each rising tap for FLIP_RISE / (threshold + hysteresis − LAG_RISE). The four constants were fitted to the falling and rising thresholds of all eight codes from the bench at tt, ss_cold and ff_hot, and the unit search was run again (550 units). After that, the falling thresholds of that bench at the three corners and at −20 and 85 °C lie 0.25% below to 0.28% above their targets, and the hysteresis is 83 to 112 mV.
