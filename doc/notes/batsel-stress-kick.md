# Battery select nodes driven above VDD

The battery select block was run alone at ff, 1.98 V, 85 °C on benches/blocks/batsel_stress.sp, which brings VDD up after the logic inputs, drops it to 0 V with them high and brings it back, with the largest voltage across the terminals of every 1.8 V device read by vanbor/stress.py. The first version read 4.54 V. Nearly every device exceeded 1.98 V by some amount, for three causes.

The delay inverters of the change detect had long switches (L of 4 and 8 µm). Their channel charge, about 15 fF against the 55 fF delay capacitor, kicked the node 0.44 V below ground and 0.34 V above VDD on every edge of bat_sel. They now switch with minimum-size devices and take their current from long devices whose gates sit on the rails, and they no longer show in the list.

The change pulse came from a nor3, whose three-high pull-up let the rising inputs lift its output 0.32 V above VDD. It is now an or3 and an inverter, which lifts set_n about 0.17 V.

The Schmitt trigger of each timer sense still reads 4.5 V (select timer) and 3.1 V (enable timer) on the node between its stacked nfets, and up to 0.6 V above VDD on its output, while its input is reset. The channel charge of its long outer devices has only the junctions of those inner nodes to land on. A current-limited version with minimum-size switches removed the kick, but its limiters set the feedback ratio of the trigger and the select timer stopped switching, so it was set aside. The kit's own cells also swing 20 to 60 mV beyond the rails on fast edges in this bench (and4, inverter and buffer outputs into light loads). The remaining kick of the sense is open.
