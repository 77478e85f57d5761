# A second transient in one deck ended calibration at another code

The trip deck first ran a 40 µs transient with the clock stopped, to read the offset at code 10000, and then, after `reset`, the calibration and threshold transient. Calibration then ended at code 15 with a residual of 2.44 mV at tt, while the same netlist run as the only transient of a deck ended at code 17 with a residual under 0.1 mV. The calibration-dip deck showed the same, its second (clean) transient ending at code 15. The cause was not isolated; the controller runs in a Verilator library through d_cosim, and its state across `reset` was not checked.

Every deck that contains the controller now runs one transient. The trip deck starts its clock 30 µs after the supply instead, reads the offset at code 10000 from 20 to 29 µs, and calibrates after that.
