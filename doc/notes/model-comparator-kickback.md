# Threshold model read the comparator offset through its own kickback

The first model run at tt put the falling threshold at 1.5017 V against 1.4990 V from the transistor trip run, 2.7 mV apart. The block run's own divider ramp flipped the comparator at 1.4997 V, so the error lay in how the block run was read, not in the circuit.

The comparator offset was taken as vd minus vr at the moment vdd_good crossed half the supply. As the output switches, the input pair kicks both inputs through its gate capacitance (vd rose by 1.5 mV and vr by 0.6 mV within one 50 ns step), so the reading was about 0.4 mV off. The divider also lags the 2 mV/µs ramp, and its tap sat 0.3 mV above the DC ratio at the flip, which a DC divider ratio in the model leaves out.

The offset is now read as the DC falling-tap ratio times the divider supply at the flip, less the settled vr before the ramp. The divider lag and the comparator delay both fall in this term, which is where the threshold budget puts the delay on a slow ramp. The model then gave 1.4999 V at tt against 1.4990 V, and 0.2 to 0.9 mV of disagreement over the three corners (schematic netlists, `signoff sim signoff/vanbor.toml model`).
