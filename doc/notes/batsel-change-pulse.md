# Select blanking missed the code change

In the first battery select bench the hold never closed after a change of bat_sel, and bat_ok followed bat_good 0.5 µs after the change at tt. Each bit was compared with a copy delayed by three sky130_fd_sc_hd__dlygate4sd3_1 cells, about 1.2 ns at tt and 0.8 ns at ff, and a short reset stretch was meant to lengthen that pulse. On the 10 ns time step of the bench the solver placed one point before the edge and the next after both copies had switched, so the pulse was never seen. A pulse that short is also fragile in the circuit at ff.

Each bit now goes through a slow inverter of its own, minimum-size switches fed through a pfet of W/L 0.42/4 and an nfet of 0.42/8 with their gates on the rails, into 55 fF of MIM. The copy is delayed by 7 to 18 ns (tap_delay_ns of the block bench, from the pin to the tap line, ff_hot to ss_cold). The exclusive-or of each bit and its copy drives the select timer's reset pfet through an or3 and an inverter, and the stretch was removed. The decoder takes the delayed copies, so the hold is closed before a new tap reaches vb.
