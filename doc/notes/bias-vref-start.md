# VREF settled in 11.1 µs after a 1 µs ramp

The startup row missed at tt (11.1 µs against 10 µs, startup bench). VREF rose to 1.47 V about 2 µs after the ramp and came down slowly. The VREF-over-resistor loop of the bias, which sources pb_vref, slewed its 0.8 pF compensation capacitor from a 0.12 µA tail and left pb_vref off for 5.5 µs. Without pb_vref the trim DAC carries no current, so the op-amp saw a large offset and the core regulated high until the DAC came up.

The compensation capacitor was cut to 10 µm by 10 µm. The same bench now gives 8.8 µs at tt. Cutting the start-up injection from 2 µA to 1 µA made no difference, so the injection was left at 2 µA.

The 10 µm by 10 µm capacitor to vss was later replaced, because it left the loop with almost no phase margin. The compensation is now a 30 µm by 30 µm MIM returned to a diode copy of the amplifier output's voltage, which holds almost no charge in regulation, so the start-up no longer waits for the tail to charge it (doc/notes/bias-vref-loop-ring.md).
