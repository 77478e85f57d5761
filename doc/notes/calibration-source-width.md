# Calibration source gave half its current, then oscillated

During calibration the core top sat at 0.92 V instead of about 1.26 V (stability deck with the switches in the calibration state, tt, 27 °C). The calibration source was one pfet of 32 µm by 4 µm on pb_ptat, meant as 16 copies of the 2 µm by 4 µm unit, but in the kit's model the wide device carried 2.2 µA where 16 units carry 4 µA. The nfet sink had the same form. With a low top the comparator reference collapses during the search, so vdd_good stayed high through a supply dip to 1.25 V and the search could not be abandoned.

The source and the sink were rebuilt from unit instances, 17 PTAT units and 3 VREF units each. The top then sat at 1.266 V in a DC run of the calibration state, but the whole-circuit trip run at tt ended at code 15 with a residual of 2.44 mV. A transient of the bandgap alone through power-up and into the calibration state showed the top swinging between 1.18 and 1.68 V with a period of about 4 µs, so the first bit was decided wrongly. The VREF units of the source closed a loop through the top, the VREF-over-resistor amplifier of the bias and pb_vref, and with the top unregulated in calibration that loop is unstable.

The source is now 20 PTAT units and no VREF unit, which opens that loop. The sink keeps 17 PTAT and 3 VREF units, because it loads only the op-amp output. In the same transient the top settles to 1.264 V within 4 µs of the start of calibration, and every decision at code 16 comes out the same way from the first bit on.
