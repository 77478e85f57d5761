Block benches at the corner crossings
=====================================

`make crossings` ran each block's own bench in benches/blocks/ once, outside CI, on the schematic, at the crossings that the specification's ranges allow beside the three sign-off corners:

- ss, −20 °C, 1.62 V, typical resistors and capacitors (slow and cold at the low supply)
- ff, 85 °C, 1.62 V, typical (fast and hot at the low supply)
- ss, −20 °C, 1.62 V, low resistors and capacitors
- ff, 85 °C, 1.98 V, high resistors and capacitors
- sf, 27 °C, 1.8 V, typical
- fs, 27 °C, 1.8 V, typical

The runs are in build/recorded/crossings/ and their figures in build/recorded/crossings.txt. The bias and start-up benches sweep −20, 27 and 85 °C themselves at the crossing's process and supply; the comparator bench measures its delay at 1.62, 1.8 and 1.98 V itself. The calibration block bench is not run here (64 operating points a run, about 12 minutes); the op-amp offset bench is the shorter bench of the same block. The first pass of this table ran the comparator, dividers, glue and op-amp benches at 1.8 V and 27 °C whatever the crossing named, because the benches set both themselves (design review, S23); the benches were mended and every figure below comes from the second pass.

Bias (benches/blocks/bias.sp and bias_loop.sp)
----------------------------------------------

Unit currents 300 µs after a 10 µs supply ramp, at −20, 27 and 85 °C, in µA (PTAT pfet unit; VREF pfet unit), and the VREF-current loop broken at its amplifier input at the crossing's own temperature. Design values: PTAT 0.25 µA at 27 °C rising with temperature, VREF 0.25 µA flat.

.. list-table::
   :header-rows: 1

   * - Crossing
     - PTAT unit
     - VREF unit
     - VREF unit settled to 1% after a 1 µs ramp
     - Loop gain, crossover, phase margin
   * - ss, −20 °C, 1.62 V
     - 0.228, 0.271, 0.320
     - 0.260, 0.255, 0.247
     - 2.9 µs
     - 62.4 dB, 750 kHz, 94.6°
   * - ff, 85 °C, 1.62 V
     - 0.227, 0.270, 0.318
     - 0.252, 0.247, 0.240
     - 2.3 µs
     - 43.0 dB, 623 kHz, 92.4°
   * - ss, −20 °C, 1.62 V, low R and C
     - 0.266, 0.317, 0.374
     - 0.305, 0.299, 0.290
     - 2.1 µs
     - 61.8 dB, 925 kHz, 91.3°
   * - ff, 85 °C, 1.98 V, high R and C
     - 0.212, 0.249, 0.292
     - 0.222, 0.217, 0.211
     - 3.2 µs
     - 38.7 dB, 491 kHz, 95.3°
   * - sf, 27 °C, 1.8 V
     - 0.233, 0.275, 0.322
     - 0.256, 0.251, 0.244
     - 2.7 µs
     - 52.6 dB, 722 kHz, 93.1°
   * - fs, 27 °C, 1.8 V
     - 0.237, 0.280, 0.332
     - 0.256, 0.251, 0.243
     - 2.6 µs
     - 63.6 dB, 745 kHz, 91.5°

The VREF unit follows VREF over the resistor, so it moves with the resistor corner (0.29 to 0.31 µA with low R, 0.21 to 0.22 µA with high R) and is flat within 5% at typical R. The first pass of this table found the VREF-current loop ringing in this bench for hundreds of microseconds, with about 0° of phase margin, and at fs it took 2.5 ms to settle. The loop was mended with a narrower VREF string and a compensation capacitor returned to a copy of the gate voltage (design review, S24; doc/notes/bias-vref-loop-ring.md), and the figures above come from the mended bias, run again at every crossing. The disabled current is at most 0.65 nA (ff, 85 °C).

Comparator (benches/blocks/comparator.sp)
-----------------------------------------

The comparator rows come from a later run of this bench alone at every crossing, with eight tail units and the tap-select hysteresis switch (benches/recorded.py, schematic, no mismatch).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Offset, hysteresis
     - Falling crossing with the rising tap selected, less the rising crossing
     - Current, output high and low
     - Delay at 10 mV overdrive, rising and falling, 1.62 to 1.98 V
   * - ss, −20 °C, 1.62 V
     - 1.06 mV, 3.30 mV
     - 0 mV
     - 2.49, 1.95 µA
     - 309 to 314 ns, 171 to 237 ns
   * - ff, 85 °C, 1.62 V
     - 1.14 mV, 3.44 mV
     - 0 mV
     - 2.61, 2.08 µA
     - 334 to 344 ns, 204 to 235 ns
   * - ss, −20 °C, 1.62 V, low R and C
     - 1.06 mV, 3.30 mV
     - 0 mV
     - 2.49, 1.95 µA
     - as above
   * - ff, 85 °C, 1.98 V, high R and C
     - 1.22 mV, 3.49 mV
     - 0 mV
     - 2.70, 2.16 µA
     - 334 to 344 ns, 205 to 274 ns
   * - sf, 27 °C, 1.8 V
     - 1.09 mV, 3.37 mV
     - 0 mV
     - 2.62, 2.08 µA
     - 309 to 319 ns, 170 to 235 ns
   * - fs, 27 °C, 1.8 V
     - 1.13 mV, 3.47 mV
     - 0 mV
     - 2.59, 2.05 µA
     - 329 to 334 ns, 201 to 268 ns

The offset is the systematic offset of the block without mismatch, about a third of the hysteresis. With the rising tap selected the output falls exactly where it rises, so the forced rising tap after calibration carries the whole hysteresis. With the inputs below range, at zero, and with the bias off, the output reads low (at most 0.12 µV) at every crossing, so a dead comparator reports a bad supply.

Dividers (benches/blocks/dividers.sp)
-------------------------------------

The ratios do not move: the reference tap is 0.4839 of VREF, and with an ideal 0.600 V at the comparator the falling and rising taps give 1.500 and 1.522 V at every crossing. The reference divider draws 0.51 to 0.73 µA and the VDD divider 1.51 to 1.91 µA (ff, 85 °C, 1.62 V at the low end; ss with low R at the high end). Disabled, the VDD divider draws at most 0.06 nA.

Glue (benches/blocks/glue.sp)
-----------------------------

The truth table of the reset gate and tap select has no error at any crossing, rst_n is low at VDD 0.9 V with por_n low, the release delay is 2.1 to 3.1 µs (design about 2.5 µs) and the assertion delay 2.1 to 4.4 ns. The static current is at most 55 nA (ff, 85 °C, 1.98 V). The decision reader resolves 2 mV in 245 to 316 ns one way and 163 to 195 ns the other, inside the 0.5 µs clock phase it is read in.

Op-amp offset (benches/blocks/opamp_offset.sp)
----------------------------------------------

With the calibration sink on, the offset at the decision point is −7 to 28 µV (without mismatch). With the sink off it moves by 0.95 to 1.62 mV, which is the operating-point shift that the sink is there to remove (design review, R1 and S1).

Start-up (benches/blocks/startup_block.sp)
------------------------------------------

The injection is 1.7 to 3.1 µA while the core is dead, and bg_ready rises with the core's node a between 0.30 and 0.46 V over every crossing and temperature; with the injection off the node sits at the same voltage within 0.1 mV, so the core holds itself. The static current after start-up is 0.11 to 0.27 µA.

Whole circuit at sf and fs
--------------------------

The sign-off corners do not include sf and fs. One ramp10 run at each, 27 °C, with the extracted core (benches/recorded.py, the rest from the schematic, before the bias loop was mended): reset held (0 ns), release 32.2 µs (sf) and 31.7 µs (fs) after 1.62 V, supply current 12.8 and 13.0 µA.
