# Reset chattered at the falling crossing

In the trip bench at tt, 85 °C and in four of the 30 seeds at 27 °C, rst_n fell, rose again about 10 ns later and fell a second time, with VDD steady within its 2 mV of noise. The only hysteresis was the tap switch, whose change reaches vd through the divider (about 0.1 µs), while vdd_good drives the reset gate directly, so a noise sample at the comparator input could flip the output back before the rising tap took over. Once armed the clock is stopped, so the logic cannot filter it.

The comparator now has hysteresis of its own. While its output is low, a pfet copy of the pull-up diode feeds about 40 nA into the first-stage node, so the input must rise about 5 mV past the reference before the output rises again. The falling crossing, which calibration sets, carries no extra current. Because this adds about 12 mV at VDD and the comparator delay on the 2 mV/µs ramps adds some 8 to 12 mV more, the VDD taps are now half a unit apart (33.5 and 34 of 85 units, two units in parallel for each half), where they were one unit apart before. The falling tap ratio is unchanged.

The comparator block bench (benches/blocks/comparator.sp, ideal 0.25 µA bias) prints hysteresis_mv of 5.09 at tt 27 °C, 5.01 at ss −20 °C and 5.15 at ff 85 °C, with the falling crossing at the reference within 0.2 mV. The trip bench at tt, 27 °C on the schematic gives 2 toggles, a falling threshold of 1.5042 V, a rising threshold of 1.5472 V and 43.0 mV of hysteresis, against 1.5043 V, 1.5582 V and 53.9 mV on the previous design in the same run.
