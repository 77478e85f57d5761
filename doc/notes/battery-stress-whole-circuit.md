# Battery stress in the whole circuit

The stress row is run on benches/stress.sp, the whole circuit through the harness with VDD taken to 1.98 V at every corner. It misses the 1.98 V limit at every corner, on the comparator's devices first, and by up to 0.18 V on the outputs of kit cells in the select block.

## Comparator bias detector and pull-ups

During the 2 µs VDD ramp, the nodes between the ten pfets of W/L 0.5/20 in the bias detector of vanbor_batcomp fall to between −3.5 and −5.7 V, which puts 7.4 to 7.7 V between those nodes and the n-well at VDD. The node between the two nfets of W/L 1/16 in the starved-pair pull-ups (keepmid) rises to about 4.3 V, and the drain of the hysteresis source (hyst) falls to about −2 V. Each of these nodes sits between long devices whose channels form as VDD or nb_ptat rises, and the kit's models take part of that channel charge from the drain while the stack carries only tens of nanoamperes, so nothing returns the node to a rail during the ramp. The same happened in the select block's timer sense (doc/notes/batsel-sense-channel-charge.md). The stacks must be rebuilt so that no node lies between long devices that can all be off, for example as single devices or pieces that each have a conducting path to a rail.

The first-stage node of the comparator reaches about 2.2 V when the battery steps, and the sink node between its second-stage units falls about 0.4 V below vss when en falls and the bias collapses. These are the same class of fault on a smaller scale.

## Select block

Once the timer sense was mended, the select block's largest figure at tt and ss_cold came from the pins of kit cells: the latch output (held), the change detect (change, set_n) and the hysteresis select (rise), which swing 80 to 190 mV past a rail on fast edges with VDD at 1.98 V. Its custom devices stay within about 70 mV of the rails there.

At ff_hot the node between the limiter and the switch of each slow inverter of the change detect (slow0_up to slow2_up) reads −0.38 V at one time point when its bat_sel bit falls, which puts 2.36 V between the limiter's source at VDD and that node. The node shares its charge with the 55 fF delay capacitor as the switch turns on and settles near 0.86 V. Placing the switch at the rail and the limiter at the capacitor would leave no small node to be pulled down, and is open.

The inverter of the timer sense conducts while the timer node falls through it, which at ff_hot averages 5.4 µA over the first 5 µs of the enable blanking in the block bench (the former Schmitt trigger read 8.8 nA at tt and 0.85 nA at ss_cold on the same bench, and was not run at ff_hot). It is open.

## Inputs while VDD is 0 V

The select block bench drove bat_en, en and bat_sel high from ideal sources while VDD was 0 V. In the whole circuit these pins come from the same 1.8 V domain, so the bench drives them from the supply through a driver resistance, and they fall with VDD.
