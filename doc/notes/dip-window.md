# Dip escape counted the power-up ramp

The dip extraction searched for the first sample with VDD at or below the dip level, and every dip bench starts from 0 V, so the window opened at 0 s and closed when the power-up ramp passed 1.46 V. The dip itself was never judged. At 0 s rst_n and VDD are both a few attovolts, and rst_n above half of VDD counted as released, which gave the 1 ns that the dip bench reported at ss_cold. The same waveform gives 0 ns once the search starts after VDD has first reached 1.46 V, which the extractor now does for the dip and for each dip of the deep-dip bench in turn.

In the dip bench at ss_cold on the schematic (benches/dip.sp, −20 °C, 1.62 V, this branch), rst_n falls at 64.21 µs with VDD at 1.435 V, about 0.3 µs before VDD reaches 1.41 V. The old extraction reads 1 ns on that table and the new one 0 ns. A test with a power-up ramp, a release at 1.0 V on the way up and a late release in the dip covers it.
