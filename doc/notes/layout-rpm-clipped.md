# Resistor implant clipped in the written GDS

The GDS of the bandgap core carried the res_high_po implant (rpm, 86/20) over only the first 23 µm of the 148 µm resistor array. Magic read back 7 of the 44 units as res_high_po_2p85 and the other 37 as res_generic_po, so a netgen match of the extracted GDS against the netlist of the partly drawn core failed on the resistors, while the same extraction from the .mag files matched. A lone array of 44 units written by itself had the full implant.

The cause was the order of the build script. It ran the full DRC deck on the cell before `gds write`, and after that pass Magic's bloat-all output for the rpm layer stopped at the edge of the first DRC tile. The script now writes the .mag files and the GDS first and runs the DRC last, and the rpm layer again spans the whole array (−73 to 73 µm in the unit cell).
