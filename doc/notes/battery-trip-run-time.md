# Trip bench past its time limit with the battery ramps

The battery ramps of codes 7 and 0 were first appended to the trip bench with the supply noise still running. The tt run at 27 °C did not end within the bench's 10 minutes on a shared machine. The same deck without the ramps took 200 to 240 s of CPU there, against about 70 s before the battery blocks were in the top level.

Two causes add up. The battery blocks roughly triple the device load time of each Newton iteration (trip deck at tt, 51,600 iterations in 212 s with them and 45,600 in 117 s without the select block alone), while the number of time points hardly moves. The seeded supply noise steps every 100 ns for the whole run, and a 100 µs tail at 1.70 V took 156 iterations a microsecond with it and 88 without it.

The supply noise now ends with the VDD ramps, through a window on the noise source. The VDD figures of the tt run did not move beyond the fourth digit (falling 1.4982 V, hysteresis 42.514 against 42.518 mV, residual 5.339 µV), and the run ended in 571 s of CPU on the same loaded machine, still close to the limit.

The sweep of codes 0 and 7 was then taken off the trip bench, and the trip deck went back to its form without the window. The top level was split into the reset path (vanbor_reset) and the battery threshold (vanbor_battery): the benches of the reset rows run the reset path alone and took 85 s of CPU for the tt trip deck again, and the battery rows run on benches of their own that add the battery blocks, at tt only (signoff/pending). Bringing codes 0 and 7, the other corners and the seeds into CI needs leaner battery blocks: fewer and longer string units with the tap ratios computed with their head resistance, and a tap tree switched by the code bits themselves, which drops the sixteen and4 drivers of the select block (about half its cost in a ramp10 run).
