xdut title line of a deck that must not be read as an instance
.include stress_block.spice
vdd vdd 0 1.8
xdut vdd 0 in a b stress_block
.control
meas tran x_first find v(a) at=1u
.endc
.end
