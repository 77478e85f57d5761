# Dip missed at ff_hot after the core was drawn

With the extracted core in every whole-circuit row, the full `signoff run signoff/vanbor.toml` let rst_n stay high for 42 ns at ff_hot in the dip bench (limit 0 ns), while tt and ss_cold read 0 ns. The dip bench printed the cause: on the 80 mV/µs edge vd crossed vr with VDD at about 1.431 V, and rst_n fell 331 ns later at 1.405 V, just above the 1.40 V bottom but after VDD had passed 1.41 V, where the row starts counting. The response time itself was as before (comparator, reset gate and the tap's RC, 330 to 530 ns over the corners); the crossing came late because the falling threshold sat low. The reference divider tapped 52 of 108 units, which had centred the threshold on the schematic (1.4975 V at tt), but the extracted core put the mean over the seeds at 1.4935 V, and at ff_hot at 85 °C the threshold was at 1.489 V.

The lower leg is now 52.5 units, the half unit two units in parallel, which raises the threshold by 0.5%. In the next full run the seed mean is 1.5002 V, and at ff_hot vd crosses vr at VDD 1.453 V and rst_n falls at 1.415 V, 327 ns later: 0 ns at every corner, with 15 mV of margin to the bottom of the dip at ff_hot. A faster chain from the divider to rst_n would add margin; it has not been attempted.

After the bias loop and the decision reader were changed (design review, S24 and S25) the seed mean moved to 1.4982 V, and in the clean-clone CI run rst_n falls at ff_hot at VDD 1.411 V, 330 ns after the crossing at 1.450 V: still 0 ns, but only 14 ns before VDD reaches 1.41 V. The margin is thin at ff_hot and rests on the threshold's centring; the detection chain is the place to gain it.
