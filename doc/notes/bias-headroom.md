# PTAT core pfet near triode at 1.46 V, ss, −20 °C

At ss, −20 °C and VDD 1.46 V the diode side of the PTAT core (xmpcore1) had 128 mV across it against a Vdsat of 98 mV, a margin of 30 mV (calibration block bench, operating point in the run state at code 16). Its drain sits at the pnp Vbe plus the Vgs of the lvt diode nfet, 1.33 V at that corner, which leaves too little of the supply for the pfet.

The two core nfets were widened from 4 µm by 4 µm to 16 µm by 4 µm. Deeper in weak inversion their Vgs falls by about 45 mV, and the same run gives a margin of 79 mV. The calibration source unit (xcsp1) has 162 mV over its Vdsat at the same corner and supply in the calibration state.
