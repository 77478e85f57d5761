Run times
=========

CI runs `signoff run` on signoff/vanbor.toml, with signoff/bandgap.toml and signoff/crossing.toml beside it. The benches of vanbor.toml are most of it: 98 bench runs, 90 of them ngspice decks and 37 of those the trip bench (tt at 27 °C, three corners at −20 and 85 °C, and 30 mismatch seeds), each with the extracted bandgap core and the controller in d_cosim, one thread a run. The model and drift benches run many block runs each, and the model bench a trip run of its own and one of a seeded die at each corner. The controller's bench and reset test in Icarus take seconds, and its OpenROAD flow about five minutes beside the other runs.

What sets the run time
----------------------

Each clock edge passes through a transistor-level input buffer into d_cosim and out through thirteen output buffers, and each edge is a breakpoint after which ngspice restarts with a small step. A microsecond of simulated time with the clock running costs about 3.5 times a microsecond without it (trip bench, first build: 188 s with the clock running to the end, 95 s with it stopped after 120 cycles, out of about 200 µs).

The logic gates its own clock once armed, and ARMED is left only through por_n or en, so external edges while armed change nothing but the run time. The benches therefore stop the clock as follows.

- trip: the clock starts at 30 µs and stops after 80 cycles, at 70 µs, about 12 µs after armed. The extractor fails unless reset_n is high when the threshold ramp starts.
- lowcal: the clock runs from 1 µs to the falling ramp at 120 µs. The same check applies.
- dip: the clock stops when the dip starts at 60 µs. A dip to 1.4 V leaves the power-on detector high, so the logic stays armed through it.
- deepdip: the clock stops at each fall and runs again from the end of each bottom, where the power-on detector may have cleared the logic, for the new calibration.
- brownout: the clock stops when the fall starts and runs again from the bottom at 0.6 V.
- ramp10, ramp100, stall, stall152 and caldip keep the clock running to their end: the logic is not yet armed for most of these runs, or is searching, and ramp10 measures the supply current with the clock pin toggling, as in use.

In every bench that stops the clock, the extractor fails unless reset_n was released before each dip or fall, so a clock burst that ends too early makes the bench fail rather than read 0 ns.

Other settings that cost or save time:

- The controller's XSPICE devices (the input and output bridges and d_cosim) make ngspice lower its truncation tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). Most whole-circuit decks set `xtrtol=7` in their control section, which keeps ngspice's default; the model and drift benches set it in their .spiceinit. Runs of one corner each with the extracted core, with and without it: the tt trip deck took 24,634 Newton iterations instead of 45,109, its thresholds moved by less than 0.1 mV and its residual by 0.02 µV; ramp10 (tt) read 31.723 against 31.720 µs and 14.17 against 14.22 µA; ramp100 (ss_cold) 27.277 µs both; stallband (ss_cold) 41.51 against 41.42 mV; caldip (tt) 5.8 against 5.1 µV with two restarts both; deepdip (ff_hot) 0 ns both. The iterations fell by 40 to 55%.
- The decks whose figure is a response to a fast supply edge within nanoseconds of its limit keep trtol at 1: dip, step, edge, handover, and the stress deck. On the dip at ff_hot rst_n fell at 1.4404 V with trtol 1 and 20 ns steps, at 1.4417 V with xtrtol=7, and at 1.4402 V with 5 ns steps either way; 50 and 100 ns steps read 1.4426 and 1.4505 V. So the dip keeps its 20 ns step, and its run ends at 95 µs, after VDD is back at 1.46 V at every corner.
- The time step is limited to 100 ns in every other whole-circuit bench except deepdip (50 ns). The clock edges take 20 ns. In the ramp10 bench at tt on the schematic these took the run from 158 s to 132 s (100 ns step) and 112 s (with 20 ns edges instead of 5 ns); the release moved by 8 ns.
- The harness sets `.options klu`. The tt trip deck with the extracted core ran in 70 s of one core with KLU and in 108 s without, the falling threshold at 1.4995 V against 1.4987 V and the hysteresis at 41.3 against 42.8 mV, within the 2 mV rms supply noise sampled at other instants. ngspice's device bypass (`bypass=1`) halved the device evaluation time of the trip deck but moved the falling threshold by 5.4 mV, and is not used.
- The trip ramps run at 20 mV/µs and slow to 2 mV/µs from 1.54 to 1.46 V falling and from 1.50 to 1.60 V rising, which hold every threshold that meets the limits. Seeded supply noise, 2 mV rms in 200 ns steps, starts with the ramps (from 0 in lowcal, stall and stall152), and the thresholds are read on the noise-free ramp source, v(supply), at the instants where rst_n changes. Reset itself is judged against the pin. Each noise step is a breakpoint; a comparator that responds in about 0.25 µs sees more of the noise of 200 ns steps than of shorter steps of the same rms.
- stall runs 80 µs, stall152 90 µs and ramp100 150 µs: at least twice a whole calibration after the supply settles, past the 40 µs release limit of ramp100, and with a residual window of at least 20 µs after its calibration.
- signoff/bandgap.toml and signoff/crossing.toml run beside signoff/vanbor.toml (`make signoff`), whose benches and planted faults take most of the wall time.
- The model bench runs three of its block runs at a time, beside the die's block run, each in a folder of its own with one ngspice thread.

Where a trip run spends its time
-------------------------------

The tt trip deck was run with the extracted core, every other block as its schematic and no mismatch, one ngspice thread, in variants that stop early or leave out the supply noise, with up to seven runs sharing the machine. With xtrtol=7 and noise in 100 ns steps it took 24,634 Newton iterations: 1,949 to 30 µs (the ramp and the settled loop before the clock starts), 10,221 from 30 to 70 µs (the calibration with the clock running), about 3,000 for the threshold ramps and about 9,400 for the breakpoints of the noise. With 200 ns steps the noise took about 4,100 and the run 19,320 iterations, 49 to 51 s of CPU, 8 s of which go into expanding the kit's parameters. Before xtrtol the same deck took 45,109 iterations and 71 s alone, and eight copies of it at once took 98 to 112 s each. Passing the noise through a 20 ns RC filter before it reaches the supply made the run slower and was dropped. A profile of the run put 85% of its time in ngspice itself (device evaluation), 8% in the maths library and 0.04% in the controller library.

Per bench
---------

From the second of the three clean-clone CI runs on the model, logic and flow benches below (8 cores, runs in parallel, extracted core), before the dip repair and the battery blocks, the time of each run taken from its run folder. Runs that share the machine are slower than a run alone (the tt trip deck then took 70 s alone). The model bench then ran its block runs, 12 seeded block runs and its own trip run one after another in one run a corner. The flow runs OpenROAD on two threads, the other benches on one. The last run's table is at the end of this record.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes in all
   * - trip
     - 37
     - 65 to 97
     - 47.7
   * - model
     - 3
     - 281 to 316
     - 14.9
   * - drift
     - 3
     - 170 to 202
     - 9.1
   * - lowcal
     - 3
     - 166 to 190
     - 9.0
   * - deepdip
     - 3
     - 109 to 121
     - 5.7
   * - stall
     - 3
     - 90 to 107
     - 4.9
   * - stall152
     - 3
     - 92 to 94
     - 4.6
   * - caldip
     - 3
     - 88 to 93
     - 4.5
   * - brownout
     - 3
     - 76 to 92
     - 4.2
   * - ramp100
     - 3
     - 68 to 81
     - 3.8
   * - dip
     - 3
     - 63 to 80
     - 3.5
   * - ramp10
     - 3
     - 55 to 68
     - 3.1
   * - flow
     - 1
     - 126
     - 2.1 (wall)
   * - stability
     - 3
     - 32 to 40
     - 1.8
   * - startup
     - 3
     - 22 to 28
     - 1.3
   * - logic
     - 1
     - 4
     - 0.1

The layout build, the extraction of the core, signoff/bandgap.toml, the controller checks, pytest and the planted faults take the rest. The faults of signoff/vanbor.toml took 218 s: the Miller capacitor fault reruns the stability bench at three corners, the divider-tap fault the trip bench at six, and the logic fault rebuilds the cosim library and reruns the logic bench. Before the clock bursts, KLU and the shorter stalls, `signoff run signoff/vanbor.toml` alone took 47.7 min and 312 CPU-minutes, with the trip bench at 98.6 CPU-minutes and brownout at 45.

Clock and noise
---------------

The runs below are variants of benches/trip.sp of the first build at tt and 27 °C on the schematic, one ngspice thread each, made while other simulations loaded the machine, so their wall times are only indicative. Thresholds read on the pin carry the noise sample at the trip instant, which is uncorrelated with the comparator's decision over its delay of about 0.5 µs.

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

The running clock does not couple into the thresholds: without noise, stopping it moves them by 0.03 and 0.18 mV. The shift of −2.6 mV seen earlier came from reading the thresholds on the noisy pin, where a single sample of the noise also widens the hysteresis (63.0 mV in the fourth run).

CI
--

The whole of CI on a clean clone with an empty HOME, `.ci/run`, as measured by /usr/bin/time (CPU time is user and system time of all its children).

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
   * - .ci/run, first build, 8 cores
     - 35 min
     - 258 CPU-min
   * - .ci/run, second build, 8 cores, empty HOME (commit "Startup bench runs 0.3 ms past the slow ramp ...")
     - 18.0 min
     - 119.5 CPU-min
   * - bash .ci/run, same design, 8 cores, clone in a temporary folder, empty HOME (commit "Final CI figures in README, review and run-time record ...", which changes documents only)
     - 15.0 min
     - 101.1 CPU-min
   * - bash .ci/run with the model, logic and flow benches and their faults, 8 cores, clone in a temporary folder, empty HOME (commit "Model: reset gate in the comparator block run ...")
     - 21.2 min
     - 135.1 CPU-min
   * - the same (commit "Review rows for the two model bench faults")
     - 20.8 min
     - 132.6 CPU-min
   * - the same on the final commit (commit "Logic bench: one edge finder for rises and falls", after which only this record changed)
     - 19.9 min
     - 127.1 CPU-min
   * - bash .ci/run with the repaired dip detection, the step, low-supply stability, dip-seed and battery rows, and the battery blocks (commit "Dip repair without the vr filter ..."), 8 cores, clone in a temporary folder, empty HOME, with other simulations on the machine for most of the run
     - 41.4 min
     - 251.7 CPU-min
   * - the same with the comparator's tap-select hysteresis switch, the stallband rows and their fault (commit "Comparator hysteresis follows the tap select too ..."), nothing else running on the machine
     - 49.9 min
     - 286.5 CPU-min
   * - the same with xtrtol=7, noise in 200 ns steps, the shorter dip run, the slew-balance switch and the ramp100 residual rows, bandgap and crossing beside vanbor and the model bench's pool of three (commit "Model bench runs three block runs at a time ..."), nothing else running on the machine
     - 43.4 min
     - 275.8 CPU-min

The three runs on the model, logic and flow benches ended in SIGNOFF PASS for bandgap and for vanbor, with nothing pending, and gave the same values.csv. The per-bench table above comes from the second of them. The CPU time is within the 200 CPU-minutes that a 2-core machine can spend inside the 120-minute limit, which puts such a machine at about 66 minutes plus the serial steps. The second build's runs ended in SIGNOFF OPEN for vanbor, with only the then pending rows failing.

The run before last was over both aims with two ngspice runs of other work sharing the machine. It ended in SIGNOFF PASS for bandgap and in SIGNOFF FAIL for vanbor only because a pending row (bat_toggles_3) had nothing failing under it, and that row was removed.

The run before last had the machine to itself and was over both aims: 49.9 minutes and 286.5 CPU-minutes, with the trip runs at 112 to 203 s, the model at 754 to 781 s a corner, the dip at 116 to 165 s and the planted faults at 634 s.

The last run is still over both the 30-minute and the 200-CPU-minute aims, by 13.4 minutes and 75.8 CPU-minutes. It ended in SIGNOFF PASS for bandgap and crossing and in SIGNOFF OPEN for vanbor, with only bat_stress (7.48 V) failing, and all six planted faults caught. Its spec check took 2,050 s and the planted faults of vanbor.toml 480 s; the faults ran beside one another, each fault's runs one after another, so the speed-up capacitor fault (three dip runs, 8.0 minutes) and the divider-tap fault (six trip runs, 7.4 minutes) set that time. bandgap (63 s of benches) and crossing (187 s) ran beside vanbor's first minutes. Wall time of each bench's runs, from its run folders, with the start and end of the bench's runs counted from the start of vanbor's spec check:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - Minutes in all
     - Runs from, to (min)
   * - trip
     - 37
     - 75 to 111
     - 59.1
     - 0.0, 8.2
   * - dip (3 corners and 10 seeds at ff_hot)
     - 13
     - 186 to 404
     - 61.0
     - 9.3, 27.6
   * - model
     - 3
     - 699 to 804
     - 36.7
     - 12.6, 26.1
   * - drift
     - 3
     - 246 to 318
     - 14.4
     - 6.6, 11.9
   * - lowcal
     - 3
     - 160 to 200
     - 9.2
     - 26.9, 30.2
   * - stability
     - 4
     - 103 to 144
     - 7.9
     - 10.7, 26.5
   * - step, ramp100, deepdip, startup, stall, brownout, stall152, caldip, ramp10
     - 27
     - 90 to 166
     - 54.9
     - 7.6, 31.9
   * - stallband
     - 3
     - 66 to 82
     - 3.6
     - 30.2, 31.9
   * - flow, logic
     - 2
     - 10 to 329
     - 5.7
     - 13.6, 19.2
   * - battery, stress, leakage (battery blocks, tt and ff_hot)
     - 3
     - 33 to 171
     - 5.8
     - 30.7, 34.1

In this run the benches started in the order of their rows, the locked rows first, so the trip runs came first and had the machine to themselves: 75 to 111 s a run against 112 to 203 s in the run before, from xtrtol=7 and the 200 ns noise steps. The model bench started at 12.6 minutes; its pool of three block runs beside the die's block run put up to 16 runs on the 8 cores, and every run beside it took longer in wall time (the dip runs 186 to 404 s, stability 103 to 144 s against 32 to 40 s before). So the pool did not shorten the spec check and is of use only where cores are idle. The CPU time fell by 4% only.

A run's CPU time also grows with the runs beside it: the tt trip deck took 49 to 51 s of CPU with three others running, 71 s alone before xtrtol against 98 to 112 s with seven others, and a pure arithmetic job showed no such growth, so the cause is the memory the runs share (about 470 MB resident each, mostly the kit's models) and not the count of cores. The CPU-minutes measured on 8 busy cores therefore overstate what a 2-core machine would spend.

What is left to meet the aims, none of it built: the model bench's block runs take about 64 operating points each, every one with gmin stepping, about 1.8 s apiece (the nominal block deck at tt: 120 s for its 65 operating points); a DC sweep over the 32 codes through behavioural code lines gave the same voltages but still fell back to gmin stepping at every code and saved only about 15%, so a cheaper start point is needed; the model bench's pool should run only on idle cores; the divider-tap fault could be caught by a row of one run instead of six trip runs; every run spends about 8 s expanding the kit's parameters; and the leaner battery blocks of review row B5.
