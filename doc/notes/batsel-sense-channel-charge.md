# Timer sense nodes kicked outside the rails

The whole-circuit stress bench (benches/stress.sp) showed that the 4.5 V of the select block bench was not an artefact of its ideal inputs. At tt with VDD at 1.98 V, every change of bat_sel lifted the node between the stacked nfets of the select timer's Schmitt trigger to 3.88 V, and its output to 2.63 V. The set pfet fills the timer capacitor in about a nanosecond, and the kit's MOS models (xpart = 0) take part of the channel charge of a device that turns on or off from its drain. The long outer devices of the trigger (L = 4 µm) moved about 10 fC in or out of inner nodes that have only their junctions to hold it, and nothing conducts those nodes back to a rail while the input moves. A filter of long pass devices ahead of the trigger, which slowed the input edge to about 50 ns, still left the inner node at 2.96 V.

A current-limited inverter with minimum-size switches and long limiters whose gates sit on the rails then removed the kick on the set edge. It failed during the VDD ramp instead: with the switches off, the node between a limiter (W/L 0.5/16) and its switch was pulled to −3.5 V as the limiter's channel formed, and the node of a long feedback limiter rose to 3.6 V.

The sense is now a sky130_fd_sc_hd__inv_1 whose output drives an nfet of W/L 0.42/4 from the timer node to vss. Once the output starts to rise, the nfet pulls the timer down, so the slow crossing is regenerative and the sense has no inner node. The inverter switches near 1.0 V rather than the 0.3 to 0.45 V of the trigger, so both timer capacitors were enlarged by about 1.6 (select 0.3 pF, enable 0.52 pF). The enable set pfet went from W/L 0.42/1 to 1/0.5 so that it refills the node against the feedback nfet, and the select set pfet from W = 4 to 2 µm, which halves the kick of its own channel on the timer when set_n rises.

The series bias units of both timer sinks were replaced by one device. The node between the enable switch and the top unit was kicked to −0.41 V when en fell and the bias collapsed, while the timer node was already back at VDD, which put 2.39 V across the switch. One device of that length carried about a third more than the four in series, so both are now 20 µm long, the longest the kit models. The enable sink has no switch and draws about 50 nA through the set pfet while bat_en is low.
