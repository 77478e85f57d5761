Run times
=========

The trip bench is most of a CI run, because each of its 37 runs (tt at 27 °C, three corners at −20 and 85 °C, and 30 mismatch seeds) simulates about 200 µs of the whole circuit with the controller in d_cosim. Its profile is set for run time as follows.

- VDD ramps at 20 mV/µs and slows to 2 mV/µs only from 1.56 to 1.44 V falling and from 1.48 to 1.62 V rising.
- The clock starts at 30 µs and stops after 80 cycles, at 70 µs, about 12 µs after armed. The logic gates its own clock once armed, so the external edges after that only cost time steps.
- The seeded supply noise (2 mV rms in 100 ns steps) starts with the threshold ramps at 70 µs, and the residual offset is averaged from 60 to 68 µs.
- The time step is limited to 50 ns.
- The thresholds are read on the noise-free ramp source, v(supply), at the instants where rst_n changes. Reset itself is judged against the pin.

The ramp, dip, stall and calibration-dip benches keep the clock running to their end. A dip in them can restart the search or reset the logic, and the clock must be there when it does.

Clock and noise
---------------

The runs below are variants of benches/trip.sp at tt and 27 °C on the schematic, one ngspice thread each, made while other simulations loaded the machine, so their wall times are only indicative. Thresholds read on the pin carry the noise sample at the trip instant, which is uncorrelated with the comparator's decision over its delay of about 0.5 µs.

.. list-table::
   :header-rows: 1

   * - Variant
     - Wall time
     - Falling threshold
     - Rising threshold
     - Hysteresis
   * - noise from 0, clock to the end, 20 ns step, read on the pin (the first build)
     - 352 s
     - 1.5071 V
     - 1.5603 V
     - 53.2 mV
   * - no noise, clock to the end
     - 188 s
     - 1.5045 V
     - 1.5580 V
     - 53.5 mV
   * - no noise, clock stopped after 120 cycles
     - 95 s
     - 1.5045 V
     - 1.5582 V
     - 53.7 mV
   * - noise from 0, clock stopped after 120 cycles, read on the pin
     - 140 s
     - 1.4993 V
     - 1.5623 V
     - 63.0 mV
   * - noise on the ramps, clock stopped after 120 cycles, read on v(supply)
     - 156 s
     - 1.5043 V
     - 1.5570 V
     - 52.7 mV
   * - as above with a 50 ns step
     - 132 s
     - 1.5042 V
     - 1.5570 V
     - 52.8 mV
   * - the bench as committed (tdown 70 µs, 80 cycles, 50 ns step), 49,463 iterations
     - 74 s
     - 1.5040 V
     - 1.5578 V
     - 53.8 mV

The running clock does not couple into the thresholds: without noise, stopping it moves them by 0.03 and 0.18 mV. The shift of −2.6 mV seen earlier came from reading the thresholds on the noisy pin, where a single sample of the noise also widens the hysteresis (63.0 mV in the fourth run).

CI
--

The whole of CI on a clean clone with an empty HOME is recorded here after each change to the benches.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
   * - .ci/run, first build, 8 cores
     - 35 min
     - 258 CPU-min
