.subckt stress_wrapper vdd vss in a b
xinner vdd vss in a b stress_block
.ends
