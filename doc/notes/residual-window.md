# Residual windows took in the hand-over ringing

The residual offset of the trip, caldip and lowcal benches was averaged over fixed windows (60 to 68 µs, 85 to 99 µs and 112 to 119 µs), and cal_done was printed but bounded by nothing. On the trip bench cal_done rises at 55.0 µs at every corner, so the window opened 5 µs after it. The loop still rings there. At tt the op-amp input moves from +58 µV at 5 µs after cal_done to −6.5 µV at 10 µs, and VREF is 0.78 mV off its final value at 5 µs. The fixed window read 2.1 µV at tt where the settled loop holds 5.8 µV, and 83.7 µV at ss_cold, −20 °C against 74.4 µV. A calibration that ended later would have moved its window onto the search or the threshold ramp without any failure.

The trip and caldip windows now open when VREF last enters a band of 0.2 mV about its value in the last microsecond of the window. The window closes 1 µs before the threshold ramp on the trip bench and 1 µs before the end of the run on the caldip bench. Each bench prints the settling time after cal_done and the window length, and own rows require a window of at least 3 µs. With schematic netlists and the extracted core, the trip bench settles in 6.37, 6.95 and 6.33 µs (tt at 27 °C, ss_cold at −20 °C, ff_hot at 85 °C), which leaves windows of 7.6, 7.0 and 7.7 µs. A failed cal_done measure now voids the run, because the window is computed from it.

The same band failed on the lowcal bench, whose 2 mV rms supply noise moves VREF by about 1 mV rms. The last entry into the band fell at the end of the window, which left a window of zero length and a residual of 0 µV. The window row failed, while the residual row would have passed. The lowcal window now opens 8 µs after the later of cal_done and the supply reaching its final value. The trip waveforms show that 8 µs is past the hand-over ringing at every corner, and on lowcal at tt VREF is back within 0.4 mV of its final value 6 µs after the supply step. At ff_hot the supply reaches 1.98 V at 113 µs, after the old window had opened, so the falling ramp now starts 16 µs after the supply reaches its final value if that is later than 120 µs.
