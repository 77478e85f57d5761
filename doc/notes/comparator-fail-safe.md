# Comparator output floated high without bias

The comparator first relied on leakage to pull vdd_good low when nb_ptat was missing. At ss, −20 °C the leakage of the output pfet was larger than that of the pull-down, so vdd_good drifted high with no bias at all, and at ff, 85 °C the same happened through the second stage. The fail-safe was replaced by an always-on detector, a pfet stack that senses the tail bias and clamps the output low while the tail carries no current. The comparator block bench (benches/blocks/comparator.sp, run with ngspice at tt 27 °C, ss −20 °C and ff 85 °C) prints out_unbiased_v of 4.7 nV, 4.1 nV and 97 nV with the bias removed, and the same with its inputs below range or at zero.
