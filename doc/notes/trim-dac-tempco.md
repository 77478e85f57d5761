# Reference drift 151 ppm/°C

The drift bench at tt (calibration at 27 °C gives code 17, then VDD 1.50 V from −20 to 85 °C) printed 151 ppm/°C against the 80 ppm/°C row, 111 ppm/°C at ss_cold and 295 ppm/°C at ff_hot. These runs were made before the calibration source was rebuilt from unit cells. After it, a full sign-off run gave 151 ppm/°C at tt, 77 ppm/°C at ss_cold and 295 ppm/°C at ff_hot. With the code held, the op-amp input error a − b moved from +0.69 mV at −20 °C to −0.56 mV at 85 °C (tt), and one code step moved VREF by 12 mV for each mV of a − b, so about 15 mV of the 19.7 mV spread comes from the amplifier and the DAC, and about 4.6 mV from the core.

Two causes were measured in block runs. The DAC unit, two nfets of 1 µm by 20 µm in series mirrored from four 2 µm by 2 µm diodes, carries 1.94 times its 1/160 design current at −20 °C and 1.49 times at 85 °C, so the step is 1.27 mV at 27 °C instead of 0.45 mV and falls with temperature where it should be flat. The offset at the mid-scale code 16 also moves from −0.82 to −1.67 mV over the range with no mismatch, which is systematic and comes from the first stage.

The row stays open. The fix is a DAC unit whose mirror devices match in size and bias, so that the step follows VREF over a res_high_po as planned, and a first stage whose systematic offset does not move with temperature.

The DAC now takes every ratio from one unit device. A series string of sixteen pfet units on pb_vref takes 1/16 of a VREF unit, and sixteen diode-connected cell stacks share it, so each cell carries 1/256 of a VREF unit whatever the inversion level. The output stage is ten units of the load mirror's 2 µm by 5 µm pfet in parallel, and each mirror side is two stacks of four such units, so the output stage runs at the mirror's current density and length and n1 sits on d1 at every temperature. In the calibration block bench (schematic, code 16) the step is 0.448, 0.452 and 0.478 mV at −20, 27 and 85 °C at tt, and the offset at code 16 stays between 0.02 and 0.13 mV at every corner and temperature.
