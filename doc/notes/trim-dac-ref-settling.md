# Trim DAC reference line too slow for the search

With the DAC built from one unit stack (two nfets of 1 µm by 20 µm in series at about 1 nA each), sixteen diode stacks fed by a sixteenth of a pb_vref unit held the gate line of 47 stacks, about 9 pF, with 16 nA. In a whole-circuit run of the stall152 bench at tt (schematic, 27 °C) the line reached only 0.11 V by 30 µs and 0.44 V by 145 µs, against about 0.47 V settled, so the search ran with almost no DAC current. The searches ended at codes that mean nothing: code 31 after the dip in the caldip bench, code 0 on the lowcal bench with a hysteresis of 154 mV, and VREF crept from 1.245 to 1.285 V after the hand-over as the line went on charging. The calibration block bench did not see it, because it starts every point from an operating point.

A block run of the DAC alone (bias and DAC, ideal VREF, 10 µs supply ramp, tt, 27 °C) gave a time constant of about 22 µs near the end, and about 150 µs to charge from zero. A weak-inversion stack at 1 nA with 40 µm² of gate cannot be much faster.

The cells now carry sixteen times the current of one step, one pb_vref unit into the sixteen diode stacks, and the stack is one nfet of 1 µm by 10 µm. Two common-gate dividers of sixteen equal units pass one sixteenth of the cell sums to d1 and n1 and dump the rest to VDD. Every ratio is still a count of one unit. In the same block run the DAC current at code 16 is within 0.7% of its final value 20 µs after the end of the supply ramp, and what is left follows the bias's pb_vref line, which settles with a time constant of about 4 µs.

The pb_vref line itself was later found to ring in the bias block bench and to move by tens of millivolts during the first bits of the search in the whole circuit. Its loop was mended (doc/notes/bias-vref-loop-ring.md), and the line now settles within 1% about 2.5 µs after a 1 µs supply ramp.
