# bat_ok stays low after bat_en with VBAT between the thresholds

On the battery modes bench at tt (benches/battery_modes.sp, 27 °C, 1.80 V, schematic), bat_en was taken low for 8 µs and high again with VBAT at 2.95 V and code 3, which lies between the falling threshold (2.907 V on the battery bench) and the rising one (3.007 V). bat_ok was still low 24.5 µs after the rise, against 20 µs allowed. With VBAT 20 mV below the threshold it stayed low as it must, and with VBAT above the rising threshold at power-up it rose with the release.

The falling tap is held while vb_clear is high, as `fall = (good + vb_clear) · enable`. During the same blanking vb is pulled to vss, so bat_good is still low when vb_clear falls, the falling tap is dropped at once and the rising tap is selected. VBAT then lies below the rising threshold, and bat_ok never rises.

This is open. The select block needs the falling tap to stay selected for a comparator response (about 6 µs) after vb is released, for example by ending the pull-down on vb before the end of the hold on bat_ok.
