# Stability bench broke the wrong loop

The stability bench broke the loop between oa_out and oa_ret. That point lies inside both the main loop (op-amp, core top, R2a and R2b, a and b) and the local loop of the Miller capacitor, which runs from n1 to the core top and back to n1 through the output pfet. Opening both left the Miller loop's margin, 118° to 120° over the corners, which said nothing about the main loop.

The joined tops of R2a and R2b are now a bandgap port, rtop, that the top level ties to the core top and the layout draws as its own pin. The bench breaks the main loop between the top and rtop, loads the core with the reference divider, the comparator on the VDD divider, the reference-good block and the glue, and also prints the loop gain through the bias's VREF input and the top's response to a 0.5 µA load step. At tt (schematic, 27 °C) the main loop has 69.5° of phase margin at 155 kHz in the run state and 65.8° at 130 kHz in the hand-over state, with 35 dB of loop gain. The bias loop gain is −57 dB, and the step settles without ringing.
