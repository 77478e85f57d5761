# Ports lost in the GDS of the bandgap core

The netlist that Magic extracted from the written GDS had no ports, and netgen merged the series units of R2b and R1 through b, which then reported a resistor count of 3 against 4 and a pin mismatch. The labels had been placed as zero-size points, which Magic writes as text on the label purpose (for example 68/5) with no pin shape, so a cell read back from GDS keeps the net names but not the ports.

Every port label is now a 0.2 µm square on its metal. Magic then writes a pin shape with the text, and the extraction of the GDS keeps the ports and matches.
