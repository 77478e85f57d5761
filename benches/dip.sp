vanbor dip: after release, a 20 us dip to 1.4 V with 5 us edges
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/vanbor.spice
.param vdd=1.8

vsupply noisy 0 pwl(0 0 10u {vdd} 60u {vdd} 65u 1.4 85u 1.4 90u {vdd})
.param clock_start=200n
.include harness.spice
* the clock stops when the dip starts, the logic being armed (the extractor checks the release); a dip
* to 1.4 V leaves the power-on detector high, so the logic stays armed through it
.param clock_pulses={(60u - 200n) / 500n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd rst_n cal_done xdut.vd vr xdut.vref
* the 20 ns step holds the response to within 0.3 mV of a 5 ns run; the run ends 5 us after VDD is
* back, past the escape window, which closes with VDD at 1.46 V
tran 20n 95u

* response: VDD when rst_n falls, and the delay after vd crosses vr on the falling tap
meas tran tcross when v(xdut.vd)=v(vr) fall=1 from=60u
meas tran tfall when v(rst_n)=0.7 fall=1 from=60u
meas tran vdd_cross find v(vdd) at=tcross
meas tran vdd_fall find v(vdd) at=tfall
let delay_ns = (tfall - tcross)*1e9
echo "fall_vdd_v = $&vdd_fall"
echo "cross_vdd_v = $&vdd_cross"
echo "fall_delay_ns = $&delay_ns"
wrdata dip.txt v(vdd) v(rst_n) v(xdut.vd) v(vr) v(xdut.vref)
.endc
.end
