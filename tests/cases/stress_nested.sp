nested instance of the stress block
.include stress_block.spice
.include stress_wrapper.spice
vdd vdd 0 1.8
xdut vdd 0 in a b stress_wrapper
.end
