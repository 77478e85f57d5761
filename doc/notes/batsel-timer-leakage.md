# Timer reset pfets leaked into the sinks at ff, 85 °C

The two blanking timers are reset by a pfet to VDD and run down through four series PTAT units. With minimum-length reset pfets (L = 0.15 µm) the block drew 72 nA while disabled and 121 nA while enabled at ff, 1.98 V, 85 °C, because the off pfets leaked into timer nodes that sit near ground, where the sinks carry the leakage to vss. The same leakage fought the 70 to 90 nA sink and stretched the select blanking.

Both reset pfets are now 0.5 µm long, the select one 4 µm wide so that it still fills its capacitor within the shortest change pulse. The block bench then reads 4.3 nA disabled and 4.1 nA enabled at ff_hot.
