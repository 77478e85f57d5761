# bat_ok chattered at the end of the select blanking

At ff, 1.98 V, 85 °C the block bench counted three transitions of bat_ok after a change of bat_sel, where one is allowed. bat_ok fell, rose and fell within a few nanoseconds at the end of the hold. The waveforms showed the hold latch (sky130_fd_sc_hd__dlxtp_1) leaving its state with its gate still low, just as the timer sense began to switch.

The chatter went away at reltol 1e-4 with the first timer sense, a long-channel inverter. That sense was then changed to a six-transistor Schmitt trigger, since the timer node crosses the threshold at about 0.2 V/µs and supply noise on such a ramp can flip a plain inverter. With it the chatter came back on the change 3 to 4 and went away only with trtol 1 as well, with no change to the circuit. It was the solver converging to the latch's other state over a long step, not a fault of the circuit. The bench now runs with method gear, reltol 1e-4 and trtol 1, and the Schmitt trigger was kept. Its outer devices are 4 µm long so that its feedback current on the slow ramp averages about 200 nA at ff_hot while a timer runs.
