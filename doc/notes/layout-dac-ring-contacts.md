# Contact clash at the corners of the DAC unit rings

The first build of the trim DAC column gave 155 Magic DRC errors, all of them mcon.1 and mcon.2 on the left edge of the unit stacks (for example at x = −140.8 µm, one row of the column at y = 151.4 µm). Each stack was generated with contacts on two sides of its guard ring (viagl and viagb), and the generator draws the contact rows of both sides into the shared corner, where they overlap and leave slivers under the minimum width.

The stacks now take ring contacts on the bottom side only. The left side stays on local interconnect, and each row ties its grounded strip to it through one contact placed at the row centre, which the vertical vss spine on metal1 then joins. `make layout` reports zero errors after the change, and the extracted core matches the schematic.
