# Dip detection lagged by 1.1 µs

The dip bench at tt let reset_n stay high for 1 ns after VDD fell through 1.41 V (limit 0 ns). VDD falls at 80 mV/µs, so the chain from the divider to rst_n had about 1.1 µs to act, and it needed a little more. Two terms made most of the lag. The VDD divider (85 units of res_high_po, 2 µm by 143 µm each) carried about 2.4 pF of substrate capacitance along the string and 0.45 pF of comparator gate at the tap, which held vd 28 mV above its static value (70 mV in VDD terms). The reference also sagged 23 mV while VDD slewed, because the Miller capacitor from n1 to the core top needs a current of Cc dVDD/dt from the first stage, which appears as input offset.

The divider units are now 1 µm by 36 µm (1.7 µA instead of 0.9 µA), with a 0.3 pF MIM from VDD to the falling tap that balances the comparator load. In a block run at 80 mV/µs the tap follows within 2 mV in VDD terms, against 72 mV before. The Miller capacitor was cut from 0.8 pF to 0.2 pF (stability bench at tt: phase margin 120° run, 113° hand-over). With both changes the dip bench at tt gives 0 ns.

Moving the far plate of the compensation capacitor from the core top to VDD removed the slew term, but the phase margin at tt fell to 5° with 0.2 pF and to 14° in the hand-over state with 0.8 pF, so the Miller connection was kept.

The same bench later failed by 1 ns at ss_cold. The Miller current is now balanced instead of cut further. A MIM of the Miller capacitor's size (xcd) is placed from d1 to ground inside the op-amp. Both first-stage outputs follow VDD, so on an edge the diode draws Cc dVDD/dt through xcd and the mirror hands the same current to n1, which is what the Miller capacitor takes, and the first stage no longer needs an input offset to supply it. With it the dip bench at ss_cold (schematic, `signoff sim signoff/vanbor.toml dip --corner ss_cold`) gives 0 ns, and rst_n falls at VDD 1.466 V on the way down to 1.40 V.
