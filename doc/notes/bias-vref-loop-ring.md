# VREF-current loop of the bias rang in its block bench

The bias forces VREF across a res_high_po string at rv and sources pb_vref from it. An nfet pair on a 0.12 µA PTAT tail with an lvt mirror load drives gate, xmnvref on gate sinks the pb_vref diode, and xmppass, one pb_vref unit, feeds the string. The loop is the subcircuit vanbor_bias_vref. Its amplifier input (sense) and the string top (rv) are separate ports that vanbor_bias joins, and benches/blocks/bias_loop.sp opens them with a series source to print the loop gain, crossover and phase margin.

## Fault

In the bias block bench (benches/blocks/bias.sp, ideal 1.234 V reference) the loop rang for hundreds of microseconds after the supply ramp. At tt its copy current swung between 0.17 and 0.31 µA for about 250 µs, at ff it was still swinging at 300 µs, and at fs it took 2.5 ms to settle within 1% after a 1 µs ramp. In the whole circuit the lines were damped by their loads, but pb_vref moved by 50 to 100 mV between 12 and 20 µs, while the search ran on the DAC current that pb_vref sets.

## Cause

The loop had two low poles and 61 dB of gain. The string was sixteen units of 2 µm by 1920 µm, 6.5 pF of substrate capacitance spread along 5 MΩ, which puts a pole near 10 kHz and about −45° of phase from 30 kHz upwards. The amplifier output had 0.2 pF on about 100 MΩ, a pole near 7 kHz. The crossover therefore fell at 560 to 620 kHz, where the pb_vref and mirror poles near 2 to 3 MHz took the rest of the margin. The bias_loop bench on that circuit gives 20° at 623 kHz with the real next stages on the lines (tt, 27 °C, 1.8 V, schematic), and an AC run with the 0.5 pF line loads of the old block bench gave about 0°. A narrower string of the same resistance was worse with that compensation, because it moved the crossover up towards those poles.

The wide string was also slow by itself. With an ideal 1.234 V step on its top, the string current came within 1% of its final value only after 17.5 µs (string alone, tt, schematic), so no loop could have met a 10 µs settling time with it.

## Fix

| Part | Before | Now | Reason |
|---|---|---|---|
| VREF string | 16 × res_high_po 2 µm × 1920 µm | 16 × res_high_po_0p69, l = 656 µm, about 4.96 MΩ | 0.8 pF of substrate capacitance, so a step on the top settles to 1% in 2.1 µs |
| Compensation | MIM 10 µm × 10 µm from gate to vss | MIM 30 µm × 30 µm (about 1.8 pF) from gate to hold | dominant pole near 1 kHz at tt |
| hold | none | diode nfet as xmnvref, fed by one PTAT unit | its 1/gm, about 0.45 MΩ, puts a zero near 200 kHz |
| Power-down | gate, pb_vref, nb_vref | also hold | the capacitor starts empty after a disable |

The zero cancels the phase of the string, so the loop rolls off with one pole through its crossover. Because hold sits at the voltage of gate, the capacitor holds almost no charge in regulation and the 0.12 µA tail need not charge it at start-up, which a 0.8 pF capacitor to vss once made too slow (doc/notes/bias-vref-start.md). The hold branch adds 0.25 µA. A capacitor to vss with a series resistor gave similar margins in the loop bench, but the tail would need about 10 µs to charge it. A hold branch at half the current made the startup bench slower (4.7 µs at tt, extracted core).

The kit models the substrate capacitance of res_high_po by area alone, so the drawn string will have somewhat more than 0.8 pF from its edges. The 0.69 µm unit moves with the poly width of the fet corner by about ±1.6%, against ±0.6% at 2 µm. The length centres the unit current between ss at −20 °C and ff at 85 °C. The bias block bench now loads pb_vref with two pfet units (the trim DAC) and nb_vref with four nfet units (the calibration sink), each with 20 fF of wiring, instead of 0.5 pF.

## Results

Loop gain, `benches/recorded.py benches/blocks/bias_loop.sp` on the schematic, typical resistors and capacitors. Each row covers −20, 27 and 85 °C at 1.62, 1.8 and 1.98 V.

| Process | Loop gain (dB) | Dominant pole (Hz) | Crossover (kHz) | Phase margin (°) |
|---|---|---|---|---|
| tt | 53.6 to 63.6 | 632 to 1766 | 637 to 848 | 91.9 to 92.8 |
| ss | 58.2 to 62.8 | 626 to 935 | 603 to 784 | 93.1 to 94.6 |
| ff | 42.6 to 63.0 | 732 to 6465 | 623 to 903 | 90.3 to 92.4 |
| sf | 36.5 to 60.2 | 902 to 10927 | 527 to 845 | 92.6 to 95.0 |
| fs | 60.7 to 64.9 | 550 to 789 | 658 to 843 | 90.8 to 92.2 |

With high or low resistors and capacitors (ss at −20 °C and 1.62 V, ff at 85 °C and 1.98 V, sf at 85 °C and 1.62 V, fs at −20 °C and 1.98 V) the margin is 87.9° to 97.6° and the crossover 382 kHz to 1.04 MHz.

Bias block bench, `benches/recorded.py benches/blocks/bias.sp` on the schematic, typical resistors and capacitors. The currents are at 1.8 V, and at 1.62 and 1.98 V they differ by at most 0.0002 µA. The settling time covers all three supplies.

| Process | VREF unit at −20, 27, 85 °C (µA) | Settled to 1% after a 1 µs ramp |
|---|---|---|
| tt | 0.2563, 0.2510, 0.2431 | 2.55 to 2.68 µs |
| ss | 0.2603, 0.2549, 0.2468 | 2.65 to 2.80 µs |
| ff | 0.2523, 0.2472, 0.2398 | 2.47 to 2.56 µs |
| sf | 0.2562, 0.2510, 0.2438 | 2.58 to 2.70 µs |
| fs | 0.2564, 0.2511, 0.2434 | 2.52 to 2.69 µs |

Whole circuit, `benches/recorded.py` with the extracted bandgap core and the rest from the schematic. ss_cold is ss with high resistors and capacitors at 1.62 V and −20 °C, ff_hot is ff with low resistors and capacitors at 1.98 V and 85 °C.

| Run | tt, 27 °C | ss_cold | ff_hot |
|---|---|---|---|
| startup, VREF within 1% after 1.62 V | 4.31 µs | 5.40 µs | 3.86 µs |
| ramp10, release after 1.62 V | 31.72 µs | 33.72 µs | 31.54 µs |
| ramp10, reset escape | 0 ns | 0 ns | 0 ns |
| ramp10, supply current | 13.15 µA | 10.13 µA | 17.93 µA |

Before the change the same runs gave 3.94, 7.47 and 4.88 µs for startup and 31.72, 33.22 and 31.54 µs for the release. In the startup run at tt, pb_vref is within 16 mV of its final value 1 µs after the ramp, where it used to leave the trim DAC without current until about 2.5 µs. VREF still stays about 1.6% high from 4 to 5 µs, so it crosses the 1% line 0.37 µs later than before.

In ramp10 runs with pb_vref saved (same corners, extracted core), pb_vref moves by 1.3 mV at tt and 6.3 mV at ff_hot between 12 and 20 µs, while VREF, the reference of the loop, moves by 8 and 68 mV in the same window. At ss_cold VREF is still rising until about 14 µs and pb_vref follows it (44 mV). In the headroom run (ss, −20 °C, 1.46 V, schematic) xmnvref keeps 103 mV over its Vdsat and xmppass 113 mV.

## Open point

At 85 °C at sf and ff the gate sits close to the amplifier tail, and xmninput1 runs with a Vds of 0.14 V against a Vdsat of 0.15 V (sf, 1.62 V). The loop gain falls to 37 dB there (33 dB with high resistors), and rv sits 0.6% above VREF against 0.2% at tt and 27 °C. The unit current stays within the figures above, and the amplifier has not been changed.
