# POR held reset only above 0.7 V and followed ramps late

The first detector compared a 24:1 mirror of a Vtn + Vtp diode branch with a chain of regular-threshold pfets whose gates sit at ground. Below about 0.7 V the pull-up chain was off, so por_raw stayed low and por_n read high, which left the logic without a reset while the supply was still low. Its rising threshold also spread from 1.09 V (ff, 85 °C) to 1.57 V (ss, −20 °C), and with a 6 µm by 20 µm mirror the branch charged that gate for about 100 µs, so the threshold on a 1 ms ramp sat 0.2 V above the DC value.

The pull-up chain was changed to pfet_01v8_lvt, which holds por_raw at VDD from about 0.5 V, and the diode nfets to nfet_01v8_lvt. The mirror is now 3 µm by 5 µm with a switched 4 µm leg for hysteresis and a 25 µm² MIM from por_raw to VDD that holds reset on a fast ramp. With the Schmitt trigger and a 10 ms ramp the rising and falling thresholds are 1.33 and 1.19 V (tt, 27 °C), 1.46 and 1.34 V (ss, −20 °C), 1.12 and 0.96 V (ff, 85 °C), at 0.23 to 0.32 µA. These come from the block runs of the POR and Schmitt on their own, on the schematic.

A 6 µm hysteresis leg dropped the falling threshold at ss, −20 °C to 0.51 V, because the extra mirror kept por_raw low until the branch stopped. The leg was cut back to 4 µm.
