# Old divider bias stack in the trim DAC layout

The trim DAC schematic biases the divider gate line cg with one diode-connected nfet of 0.5 µm by 8 µm, fed by a pb_vref unit, and builds both dividers from nfet units of 4 µm by 4 µm. The layout still carried the earlier bias, two nfet fingers of 1 µm by 4 µm in series through cgm, and LVS of the bandgap core failed with 123 nfet_01v8 in the layout against 122 in the schematic and 96 nets against 95. Netgen named the extra node as an unmatched net at (−129.145, −8.74) µm with one nfet gate and two source or drain terminals, which is cgm.

The bias is now a single unit whose gate and drain are joined on metal2 and taken to the cg lane, with its source on the vss spine. The divider units and their dummies use the 4 µm by 4 µm unit. In the former single column these need a row pitch of 6.6 µm, and the column would have reached 215 µm, well above the cell column, raising the cell area from 46996 to 55244 µm². The units are therefore placed in two columns with d and n in a checkerboard, the two out units side by side next to the centre and a row of dummies at each end, which gives 48440 µm². `make -B layout` reports zero errors and the extracted core matches the schematic.
