# Battery comparator drew current with on low

The battery comparator is switched off by an nfet between the sources of its bias units and vss. With on low, the block bench first printed 95 nA at tt, 27 °C, 137 nA at ff, 85 °C and 278 nA at ss, −20 °C from its supply, although bat_good was held low as intended.

The second-stage sink also returned to the switched source line. With on low, the clamp holds the second-stage node at vss, so the source line, fed by the pfet stack of the bias detector, the keep-alive diode and the input pair, drained backwards through the two sink units into that node and through the clamp. The bias detector's node then sat at 1.44 V instead of at the supply.

The second-stage sink now returns to vss. With on low the first stage is clamped high, so the second-stage pfet is off and the sink carries nothing. The comparator then draws 20 pA at tt, 15 pA at ss_cold and 0.3 nA at ff_hot with on low (comparator alone, 20 µs transient from the operating point), and the block bench prints the figure as vdd_current_off_na.
