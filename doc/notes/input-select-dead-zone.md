# Input select in a dead zone at ss, −20 °C and low VDD

The run-state phase margin at ss_cold fell from 71° at 1.62 V to 47° at 1.46 V (schematic core). The input select that ties the op-amp's inverting input to b was a transmission gate of a standard nfet and pfet at minimum size. b sits near 0.79 V there: the nfet sees 0.67 V of gate drive against a threshold near 0.87 V with body effect, and the pfet 0.79 V against its own threshold, so the switch was megohms and its pole with the pair's gate fell near the loop's crossover.

The pfets of the input select (b and a alike) are now pfet_01v8_lvt at their minimum length of 0.35 µm, which conduct well at 0.6 to 0.8 V of source-gate voltage. With the drawn core the margin at ss_cold is 75° at 1.46 V, 73° at 1.50 V, 72° at 1.55 V and 72° at 1.62 V in the run state and within 0.3° of that at the hand-over, and the own rows loop_phase_margin_low_supply and loop_phase_margin_handover_low_supply hold it at 1.46 V.
