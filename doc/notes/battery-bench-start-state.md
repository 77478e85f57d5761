# Battery response run started in the wrong state

At tt and ss at 85 °C, the 10 mV/µs response run of the battery block bench reported no fall of bat_good at code 6. The ramp started 50 mV above the falling threshold with the falling tap selected. That is only about 9 mV above the flip at vb, within reach of the comparator's own 5.5 mV of hysteresis plus its offset, and the operating point, which needed gmin stepping, settled with bat_good already low.

Every ramp of the bench now starts from a level 150 mV above the falling threshold (or 50 mV below it for the rising runs), holds there for 2 µs, steps to the start of its window and holds 5 µs more before the ramp. The run was repeated at every corner and temperature, and the response is 4.4 to 5.8 µs at every code.
