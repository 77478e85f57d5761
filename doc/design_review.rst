Design review
=============

The plan was read for faults before any block was drawn, and the changed design was read again before the second build. Each finding below is stated in the terms of this design, with the case that fails, its severity, the fix now in the circuit or logic, and the run that covers it. Figures come from simulation at the corner named, and each says whether the schematic or the extracted core was simulated.

First build
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The search nulls the op-amp at a lower output-stage current than it carries in the run state. The gate of the output pfet then sits about 90 mV apart between the two states, which the first stage refers to its input as up to 0.7 mV, so the residual can pass 0.8 mV at ff_hot.
     - serious
     - During calibration a switched nfet sink of 13.5 PTAT units and 4 VREF units, fitted to the run current of the output stage, loads the op-amp output. The calibration source into the core top is 17.5 PTAT units only. The decision reader compares the op-amp output with the core top.
     - benches/blocks/calibration.sp (schematic, tt, ss_cold and ff_hot at −20, 27 and 85 °C): the calibration-state decision flips within 0.11 steps of half a step above the run-state null. residual_offset: 5 to 119 µV, residual_offset_mismatch: 6 to 299 µV (CI).
   * - R2
     - With a large untrimmed offset the first report of a good supply can lie above 1.62 V. At ss_cold the supply then never crosses it, calibration never starts and rst_n is never released.
     - serious
     - The op-amp pair is nfet_01v8_lvt 5 µm by 16 µm and its load pfet_01v8_lvt 4 µm by 20 µm, 80 µm² a side.
     - `make recorded-r2 SEED=11`, ramp10 at ss_cold (1.62 V, high R and C) at −20 and 85 °C with the extracted core. Seed 11 had the largest positive offset before calibration of the 30 seeds in the CI trip run (+1.70 mV). Reset held (0 ns at both temperatures), release 33.2 µs at −20 °C and 31.7 µs at 85 °C after 1.62 V, supply current 10.2 and 12.4 µA.
   * - R3
     - A DAC step that scales with absolute temperature over-corrects a threshold-mismatch offset at 85 °C and under-corrects it at −20 °C, which moves VREF by about 15 mV.
     - serious
     - The first-stage tail takes a PTAT current and the DAC cells take VREF over a res_high_po, so the input-referred step is meant to be flat.
     - The DAC is now built from one unit device (second build, S2), and the step varies by less than ±5% from −20 to 85 °C at each corner. drift: 37.9 to 39.2 ppm/°C (CI). `make recorded-r3 SEED=11` with the extracted core: the search ends at code 12 at tt, ss_cold and ff_hot, and the drift is 30.6, 29.9 and 31.5 ppm/°C (tt, ss_cold at −20 °C, ff_hot at 85 °C), against 37.9 to 39.2 ppm/°C without mismatch.
   * - R4
     - The threshold budget closes only without core mismatch and noise, and with half the drift.
     - serious
     - Comparator pair nfet_01v8_lvt 10 µm by 8 µm and load 10 µm by 8 µm. Core resistors are one 2 µm wide res_high_po unit repeated.
     - falling_threshold: 1.4938 to 1.4991 V over the three corners at −20 and 85 °C. falling_threshold_mismatch: 1.4892 to 1.5057 V over 30 seeds, mean 1.4982 V (CI, extracted core). The model's terms at each corner are in doc/model.rst: core sigma 1.5 to 1.6 mV and comparator sigma 0.9 mV over 12 block-run seeds, and a 3σ spread of 10.5 to 11.3 mV over 2000 samples (trip_spread, CI).
   * - R5
     - A binary DAC puts its worst transition, all cells switching, at zero offset.
     - serious
     - The upper two bits drive three thermometer cells of eight units, and a half-LSB cell is on in the run state.
     - residual_offset_mismatch: 6 to 299 µV over 30 seeds (CI).
   * - R6
     - Waiting for the synchroniser after each bit lengthens the search past 40 clocks, and each trial starts from the rail left by the last one.
     - serious
     - The decision is caught on the falling edge of the last clock of a bit and by the second flop on the next rising edge. Preset ties the first-stage output to the op-amp output in the first clock of every bit.
     - make cosim-check (controller in ngspice through d_cosim): 8 clocks a bit, 4 settle clocks and 40 search clocks (44 from cal to the end of the search), 2 clocks from loop closure to the source turning off, armed 4 clocks after the forced rise. logic_bench (tb/vanbor_ctrl_tb.sv in Icarus): the same counts, the code for offsets across the DAC's range and past both ends, and the hand-over order on every abandoned search, with 0 failures (CI).
   * - R7
     - The loop can close from a rail at the hand-over. The calibration source then steps off, the top falls below Vbe and the core may drop to zero current, while cal_done already lets vdd_good through.
     - serious
     - The Miller capacitor is reconnected and preset held for one clock, preset is released one clock before cal drops and the loop closes, and the source and sink turn off together two clocks after that. hold_fall resets high, so the tap select rests on the falling tap during calibration. At cal_done the rising tap is forced for eight clocks, and armed needs four good samples in a row after that.
     - loop_phase_margin_handover: 66.2 to 69.7° (CI, stability bench, broken at the resistor tops since the second build). stall_1v45 (own row, stall bench): 0 ns. `make recorded-r7`, the hand-over transient with the extracted core (ss at 1.62 V with high R and C, ff at 1.98 V with low R and C): after the loop closes VREF dips 91, 56, 51 and 59 mV below its final value and overshoots by 22, 12, 28 and 48 mV (ss −20 °C, ss 85 °C, ff −20 °C, ff 85 °C); at the release of rst_n, 7 µs after the loop closes, VREF is within 0.60, 0.43, 0.13 and 0.59 mV of its final value.
   * - R8
     - The zero-TC point of the pnp core is at R2/R1 of about 10 with VREF near 1.234 V. Forcing 1.200 V costs drift.
     - minor
     - R2/R1 is 20 units over 2, and the reference divider taps 52.5 of 108.5 units (0.484), which centres the falling threshold (second build, S4).
     - function_tt: 1.4990 V. drift: 37.9 to 39.2 ppm/°C (CI).
   * - R9
     - The release budget left out the first clock edge and the synchroniser.
     - minor
     - The synchroniser sits inside the bits and the startup limit is 10 µs.
     - release_ramp10: 31.5 to 33.2 µs over the three corners (33.2 µs at ss_cold, CI).
   * - R10
     - A trip run that sweeps slowly over its whole range lasts about 490 µs of simulated time, which makes CI too long.
     - minor
     - The trip bench ramps at 20 mV/µs and slows to 2 mV/µs only from 1.56 to 1.44 V falling and from 1.48 to 1.62 V rising.
     - The clock stops after armed and the supply noise starts with the threshold ramps (second build, S13). The tt trip run on one core with the extracted core: 70 s alone, 75 to 144 s a run with eight runs sharing the machine (doc/runtime.rst).
   * - R11
     - A supply dip to 1.25 V inside the search stays above the POR threshold. The decisions taken meanwhile are meaningless, and a search that ignores vdd_good can end at a code far from the offset, which the release check does not see.
     - serious
     - The sequencer abandons the search when the synchronised vdd_good or bg_ready goes low between cal and cal_done, and starts it again once both are good.
     - make cosim-check: the search restarts and ends at the same code. calibration_dip (own row, caldip bench on the whole circuit): the search restarts after the dip and leaves 5 µV at tt, 309 µV at ss_cold and 6 µV at ff_hot (CI).
   * - R12
     - At a supply that stalls near 1.45 V, closing the loop while preset still ties the first-stage output to the op-amp output pulls the output pfet gate to VREF. The pfet turns off, VREF collapses for microseconds, and armed can rise while the comparator reads against a low reference.
     - serious
     - Preset is released before the loop switch closes. The Miller capacitor is connected from n1 to the core top one step earlier, so the loop closes from the run state.
     - stall_1v45 (own row, stall bench): reset holds for the 70 µs at 1.45 V, 0 ns at every corner (CI); at tt and ff_hot a search starts on the settling reference and hands over at 1.45 V. The hand-over on a supply just above the first report runs in the stall152 bench (VDD stalled at 1.52 V, where the search starts at 12.7 µs at tt and ends) and in the lowcal bench (search from 1.46 V on a supply rising at 2 mV/µs), both own rows in CI (second build, S7 and S12).

Second build
------------

The first build was reviewed from its netlists, benches, logic and trip logs, one failing waveform and a clean-clone CI run. Items S1 to S16 are that review's findings. The changed design (trim DAC, calibration state, comparator hysteresis, reference-good flag, POR response, abort sequence) was then written down and read against the specification before it was built, which gave F1 to F3. S17 to S25 were found while the second build was merged and run. Figures marked CI come from the clean-clone `.ci/run` of the second build recorded in doc/runtime.rst, with the extracted core. The others name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The search landed off the run-state null, by up to a whole step, because the calibration state ran the output stage at another current (5.6 µA of sink against 4.9 µA in the run state) and the core top 21 mV higher.
     - serious
     - The calibration sink is fitted to the run current (13.5 PTAT and 4 VREF units), the source is 17.5 PTAT units, and the output stage is built from the mirror unit.
     - benches/blocks/calibration.sp (schematic), the calibration-state flip minus half a step minus the run-state null: 0.019, 0.016 and 0.008 steps at tt (−20, 27, 85 °C), 0.106, 0.095 and 0.074 at ss_cold, −0.059, −0.057 and −0.066 at ff_hot. residual_offset: 5 to 119 µV; residual_offset_mismatch: 6 to 299 µV (CI).
   * - S2
     - The DAC step was 2.8 times too coarse and moved with temperature, because the reference diodes and the cells differed in size and bias.
     - serious
     - Every DAC ratio is a count of one nfet unit with a shared gate (S18 gives the present unit). The step is sized at the pair's real gm.
     - benches/blocks/calibration.sp (schematic), mean step over codes 8 to 23: 0.376, 0.376 and 0.397 mV at tt (−20, 27, 85 °C), 0.373, 0.371 and 0.394 mV at ss_cold, 0.383, 0.386 and 0.407 mV at ff_hot, within ±5% of the mean at each corner.
   * - S3
     - The op-amp's systematic offset moved from −0.82 to −1.67 mV between −20 and 85 °C, because the output pfet ran at another current density and length than the mirror load.
     - serious
     - The output stage is ten units of the mirror's 2/5 lvt device, so its gate sits at the mirror's voltage at the run current.
     - benches/blocks/calibration.sp (schematic), offset at code 16: 0.029, −0.006 and 0.031 mV at tt, 0.072, 0.038 and 0.091 mV at ss_cold, −0.010, −0.048 and −0.025 mV at ff_hot.
   * - S4
     - The falling threshold's mean sat at 1.512 V over the seeds, and one unit of the old strings moved it by 1%.
     - minor
     - The reference divider taps 52.5 of 108.5 units, the half unit being two units in parallel. With the trim DAC settled (S17) the 53 of 109 tap gave 1.5146 V at tt, so one unit moves the threshold by about 0.95%; 52 of 108 then gave 1.4975 V at tt on the schematic and a mean of 1.4935 V over the seeds with the extracted core.
     - function_tt: 1.4990 V; falling_threshold_mismatch: 1.4892 to 1.5057 V, mean 1.4982 V over 30 seeds (CI).
   * - S5
     - rst_n chattered at the falling crossing in 5 of 37 trip runs, because the tap switch was the only hysteresis and reaches vd through the divider's RC.
     - serious
     - The comparator has about 5 mV of hysteresis of its own, and the VDD taps are half a unit apart (doc/notes/reset-chatter.md).
     - function and the own row function_mismatch (30 seeds): 2 toggles in every run. hysteresis: 39.9 to 43.8 mV at the corners; hysteresis_mismatch: 40.4 to 44.5 mV over 30 seeds (CI).
   * - S6
     - After calibration a dip to 1.2 or 1.0 V released rst_n, because the POR does not trip there, the collapsed reference lets the comparator report a good supply, and bg_ready stays high.
     - serious
     - A reference-good block gates rst_n: a window on two output-stage replicas, a bias detector and a loop-balance detector, followed by a timer that holds ref_good low for about 20 µs after the window closes. The reset gate has a release delay of about 2.5 µs.
     - Own rows reset_low_dip_1v2, reset_low_dip_1v0 (deepdip bench) and reset_low_brownout (brownout bench, 5 mV/µs to 0.6 V and back). 0 ns at every corner (CI). The extractor fails unless rst_n was released before each dip or fall (S22).
   * - S7
     - The abort path dropped cal, preset and cal_src in one clock, so the loop closed from a rail, and with the top 21 mV high in calibration a supply stalled near 1.52 V cycled through abort and settle and released rst_n below the rising threshold.
     - serious
     - An abort passes through the same preset and loop-closing steps as the normal hand-over, and a search starts, or starts again, only while the reference-good window reads the loop as regulating.
     - Own row stall_1v52 (stall152 bench, VDD stalled at 1.52 V, between the thresholds). It prints whether the calibration ended and how often it restarted: 0 ns at every corner, the search ended without a restart, cal rose at 12.7, 18.7 and 11.7 µs (tt, ss_cold, ff_hot; CI). See S19 for a fault this bench found.
   * - S8
     - The dip bench failed at ss_cold by 1 ns. VDD slew through the Miller capacitor sagged the reference.
     - serious
     - A MIM of the Miller capacitor's size from d1 to ground balances the slew current (doc/notes/dip-detection-lag.md). The dip extraction no longer counts the power-up ramp (doc/notes/dip-window.md).
     - reset_low_dip: 0 ns at every corner (CI). The dip bench prints its response: vd crosses vr with VDD at 1.473, 1.465 and 1.450 V on the 80 mV/µs edge, and rst_n falls 533, 402 and 330 ns later at 1.449, 1.433 and 1.411 V (ss_cold, tt, ff_hot; CI). At ff_hot rst_n falls only 14 ns before VDD reaches 1.41 V, where the row starts counting; with the 52-unit tap, before S4, it fell 42 ns too late there.
   * - S9
     - The calibration-dip bench did not check where its dip landed. At ss_cold it fell before the search.
     - minor
     - The clock starts at 20 µs, so cal rises near 21 µs and the dip at 26 µs lands in the search at every corner. The bench prints when cal rose, how often the search restarted and whether it ended.
     - Own rows calibration_dip, calibration_dip_restart and calibration_dip_completed. In CI cal rose at 21.0 µs at every corner, the search restarted 2, 6 and 2 times (tt, ss_cold, ff_hot) and ended at codes 16, 15 and 16 with 5, 309 and 6 µV left.
   * - S10
     - Blocks that stay schematic had no wire-load estimates, and the stability and startup benches left the decision reader, the comparator's VDD tap and the reference-good block off the reference.
     - minor
     - Estimates are on every schematic block. The drawn core carries its extracted wiring instead. benches/reference.spice (startup and headroom) and the stability bench load the core with the reference divider, the comparator on the VDD divider, the reference-good block and the glue.
     - startup: VREF within 1% 3.8 to 5.4 µs after 1.62 V over the three corners (CI).
   * - S11
     - At ss, −20 °C and 1.46 V the PTAT core pfet, the comparator tail and the calibration source looked marginal on paper.
     - minor
     - The bias core nfets were widened to 16/4 (doc/notes/bias-headroom.md).
     - `make headroom` (doc/headroom.rst): every device that must be saturated is, the tightest being the comparator tail with 13 mV. The calibration source has 75 to 163 mV of margin in the calibration state (calibration block bench, ss_cold).
   * - S12
     - The calibration depended on the supply at which it ran. A 1 ms ramp moved the falling threshold by about 18 mV.
     - serious
     - The calibration state reproduces the run state's operating point (S1), and the DAC dividers keep their out units 0.4 V below d1 and n1 at 1.46 V (S20).
     - benches/blocks/calibration.sp (schematic), flip at the first report against the flip at the corner's supply: at most 0.28 steps at tt and ss_cold, but 1.77 steps at ff_hot, −20 °C (0.38 at 85 °C), where the flip spreads over 1.6 steps between 1.50 and 1.98 V. That bench runs at fixed operating points; the supply dependence that remained in the whole circuit came from the decision reader (S25). Own rows lowcal_residual and lowcal_falling_threshold (lowcal bench): 8, 311 and 4 µV left and a falling threshold of 1.5001, 1.5021 and 1.4957 V (tt, ss_cold, ff_hot; CI). The search started at VDD 1.456, 1.511 and 1.455 V and ended at 1.523, 1.561 and 1.536 V.
   * - S13
     - CI took 35 min and 258 CPU-minutes, four times the aim per trip run.
     - serious
     - The trip bench stops the clock after armed, starts its noise with the threshold ramps and reads the thresholds on the ramp source. Every bench whose logic is armed or cleared for long stops the clock there (lowcal, dip, deepdip, brownout), the harness uses the KLU solver, and the time step is limited to 100 ns where the bench allows.
     - doc/runtime.rst: `signoff run signoff/vanbor.toml` took 17.9 min and 132 CPU-minutes, against 47.7 min and 312 CPU-minutes before these changes, and the whole clean-clone `.ci/run` 18.0 and 15.0 min and 119.5 and 101.1 CPU-minutes in two runs.
   * - S14
     - The review table disagreed with the design in R1, R2, R7 and R12.
     - minor
     - The rows are rewritten above.
     - This table.
   * - S15
     - The start-up rang although the stability bench reported 118° of margin.
     - serious
     - The stability bench broke the Miller loop as well as the main loop (doc/notes/stability-break-point.md). It now breaks the main loop at the resistor tops (new port rtop) and prints a 0.5 µA load step in both switch states. The ring after the 1 µs ramp is large-signal: the source-only output stage drives the top before nb_ptat settles, and only the core resistors pull it down.
     - stability at tt on the schematic: 69.5° at 155 kHz (run), 65.8° at 130 kHz (hand-over), 35 dB of loop gain, bias loop −57 dB, the load step settles without ringing. loop_phase_margin: 66.0 to 70.0°; loop_phase_margin_handover: 66.2 to 69.7° (CI). The planted fault (Miller capacitor a tenth of its area, in the schematic and the layout script alike) gives 44.1 to 48.5° over the three corners with the extracted core and is caught at ss_cold only, by 0.9° (CI, faults); before S24 and S25 it gave 33.5 to 39.6°.
   * - S16
     - Long strings of equal units repeated one comment on every line.
     - minor
     - Unit strings are small subcircuits with the reason given once.
     - The netlists in spice/.
   * - F1
     - a − b alone is no regulation test. With the top forced, a − b is 0.001 mV at a top of 0.34 V and 0.018 mV at 0.50 V, and at most 28.6, 33.8 and 40.4 mV at 0.80 V (ss at −20 °C, tt, ff at 85 °C).
     - serious
     - The window reads the output-stage current on two replicas against a floor and a ceiling, beside the balance pair and the bias detector.
     - As S6.
   * - F2
     - No window on a − b can tell a 1% recovery of the reference, because d(a − b)/dVtop is only about −0.083.
     - serious
     - The window only starts the calibration and restarts the timer. ref_good follows it after about 20 µs, longer than the reference takes to settle after a dip.
     - As S6.
   * - F3
     - Eight clocks a bit may be too short once n1 carries more capacitance: 3.95 µs to resolve 3.6 mV with the present load, 6.6 µs with 0.5 pF more and 11.7 µs with 1 pF.
     - serious
     - The Miller capacitor's far plate floats during the search and preset starts every bit from the op-amp output, so n1 carries only the output-stage gates and the replicas.
     - residual_offset: 5 to 119 µV; residual_offset_mismatch: 6 to 299 µV (CI).
   * - S17
     - The trim DAC's reference line charged with 16 nA into about 9 pF of cell gates, so the searches ran with almost no DAC current and ended at codes that mean nothing (code 31 after the caldip dip, code 0 in lowcal).
     - serious
     - The cells carry sixteen times the step current and two 1:16 common-gate dividers scale their sums (doc/notes/trim-dac-ref-settling.md).
     - Block run of the DAC alone: within 0.7% of its final current 20 µs after the supply ramp. caldip at tt on the schematic: code 15 after the restart, as without the dip.
   * - S18
     - The reference-good replicas were an eightieth of the old 40/1 output pfet, but a one-eighth copy of the new ten-unit stage, which would have read the window near its ceiling.
     - serious
     - Each replica is one 0.5/5 lvt device, a fortieth of the stage. The floor is one eight-unit string and the ceiling two bias units.
     - headroom run: 98 nA in the replica at ss, −20 °C, 1.46 V, between the floor (23 nA) and the ceiling (0.5 µA).
   * - S19
     - With VDD stalled at 1.52 V, rst_n was released 3 µs after cal_done. The rising tap was forced for two clocks only, while the hand-over still pulled VREF down to 1.194 V. The comparator read a good supply on the rising tap, which latched the falling tap.
     - serious
     - The rising tap is forced for eight clocks, until the reference has settled after the hand-over.
     - stall_1v52 at tt on the schematic: 0 ns, against 110 µs of escape before. make cosim-check: force_clocks 8. ramp10 at tt: release 31.7 µs after 1.62 V.
   * - S20
     - The DAC dividers' out units had no drain headroom. Their gate sat two diodes up, so the cell sums lay above d1 and n1 at ss, 1.50 V, −20 °C.
     - serious
     - The divider gate is one 0.5/8 diode and the divider units are 4/4, which puts the sums near 0.25 V.
     - headroom run: 0.39 V of margin on both out units at ss, −20 °C, 1.46 V. Calibration block bench: S12.
   * - S21
     - The first bandgap layout check failed on ideal wire-load capacitors inside the drawn core's schematic.
     - minor
     - The drawn core carries no estimates. Its wiring comes from extraction in every whole-circuit row.
     - `signoff run signoff/bandgap.toml`: DRC clean, LVS match (295 devices, 31 ports), 1,937 fF of extracted wiring, SIGNOFF PASS.
   * - S22
     - The dip, deepdip and brownout benches counted the time rst_n is high inside the dip, but nothing checked that rst_n had been released before it. A bench whose calibration never ended would read 0 ns. Found while the clock was being stopped in these benches.
     - serious
     - The extractor fails unless rst_n is high on the supply's plateau before each dip, and before the brown-out's fall (escape --armed).
     - tests/test_extract.py: a dip and a brown-out without release fail, a late fall of 12 µs on the brown-out is counted. dip, deepdip and brownout pass at every corner (CI).
   * - S23
     - The block benches set 1.8 V and 27 °C themselves, so `make crossings` ran the comparator, dividers, glue and op-amp benches at 1.8 V and 27 °C whatever the crossing named, and the bias and start-up benches at 1.8 V.
     - minor
     - The block benches take the supply from .param vdd and the temperature from the run's header; the bias and start-up benches still sweep −20, 27 and 85 °C themselves.
     - `make crossings`, doc/crossings.rst.
   * - S24
     - The VREF-current loop of the bias had about 0° of phase margin in its block bench (61 dB of loop gain, crossover 562 kHz at tt with 0.5 pF line loads; 20° with the real next stages) and rang there for hundreds of microseconds, 2.5 ms to settle at fs. Two low poles, the 2 µm VREF string (6.5 pF on 5 MΩ) and the amplifier output, left no margin. In the whole circuit pb_vref moved 50 to 100 mV while the first bits of the search ran on the DAC current it sets. Found by the crossings runs.
     - serious
     - The VREF string is sixteen res_high_po_0p69 units (0.8 pF), and a 1.8 pF MIM returns the amplifier output to a diode copy of its own voltage, whose 1/gm makes a zero near 200 kHz and which keeps the capacitor nearly uncharged in regulation (doc/notes/bias-vref-loop-ring.md). The bias block bench loads the VREF lines with their real next stages.
     - benches/blocks/bias_loop.sp (schematic) at tt, ss, ff, sf and fs, −20 to 85 °C, 1.62 to 1.98 V: 90.3 to 95.0° of margin, crossover 527 to 903 kHz; 87.9 to 97.6° at the R and C extremes. Bias bench: VREF unit within 5% of 0.25 µA and settled to 1% 2.5 to 2.8 µs after a 1 µs ramp at every process. `make crossings` (doc/crossings.rst). Calibration block bench at tt after the change: step 0.379, 0.379 and 0.400 mV, match 0.014, 0.011 and 0.003 steps, mid-code offset 0.030, −0.005 and 0.032 mV (−20, 27, 85 °C). Whole-circuit rows, with S25 also in: startup 3.8 to 5.4 µs, supply current 13.2 µA at tt, every other row met (CI).
   * - S25
     - A calibration on a low supply ended two codes off at ff_hot: the CI run after S24 read 803.9 µV in the lowcal bench (code 14 against 16), and VDD held at 1.52 V gave the same. The decision reader compared the op-amp output with the core top, but preset starts the output at VDD minus the output stage's Vsg, 265 mV below the top at 1.52 V and 136 mV above it at 1.98 V, so near the null the start point decided the bit.
     - serious
     - The reader compares the op-amp output with n1, which preset ties to it at the start of every bit (doc/notes/calibration-reader-threshold.md).
     - Whole-circuit runs with the extracted core: ff, 85 °C, VDD held at 1.52 V: code 16, 8 µV; tt lowcal: code 16, 3 µV; ss_cold lowcal: code 15, 306 µV. In CI lowcal_residual reads 8, 311 and 4 µV (tt, ss_cold, ff_hot), residual_offset 5 to 119 µV and residual_offset_mismatch 6 to 299 µV, against 344 and 559 µV before.
   * - S26
     - The threshold model read the comparator offset as vd minus vr at the moment vdd_good flipped, where the input pair's kickback had already moved both, and it took the VDD divider at its DC ratio although the tap lags a 2 mV/µs ramp. The model then sat 2.7 mV above the transistor trip run at tt.
     - minor
     - The offset is read as the DC tap ratio times the divider supply where rst_n changes, less the settled vr, so the divider lag, the comparator delay and the reset gate's release delay are in it (doc/notes/model-comparator-kickback.md).
     - model_agreement: 0.75, 0.28 and 1.09 mV (tt, ss_cold, ff_hot, CI). The rising threshold of the model is within 0.5 to 2.8 mV of the trip runs.
   * - S27
     - The seeded block runs of the model kept the nominal run's tap switch, which moved to the rising tap in the middle of their wider ramp, so every seed with a low reference flipped on the tap step and the comparator sigma read 4 mV.
     - minor
     - The seed runs stay on the falling tap to the end of their ramp (doc/notes/model-seed-tap-switch.md).
     - Comparator sigma 0.90 to 0.95 mV over 12 seeds; trip_spread 10.5 to 11.3 mV over 2000 samples, against 10.8 mV at 3σ over the 30 transistor seeds at tt (CI).

Review of the signed-off build
------------------------------

The signed-off build was read again as a whole (netlists, benches, extractor, model, layout script, controller and flow), and further whole-circuit cases were run outside CI: more mismatch seeds at tt, ss_cold and ff_hot, more process and supply crossings, supply steps, fast dips, sags, en toggles and a running clock. The findings and their fixes follow. Figures marked signoff sim come from single bench runs with the extracted core and every other block as its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The dip row failed under mismatch. At ff_hot 3 of 10 seeds let rst_n stay high for 11 to 39 ns (rst_n falling at 1.405 to 1.409 V), and at ff, 85 °C, 1.98 V with high resistors and capacitors it read 59 ns. On the 116 mV/µs edge VREF sagged 30 to 40 mV (vr 15 mV low), the falling tap lagged 6 mV, and the comparator took 330 ns.
     - serious
     - The falling tap's speed-up capacitor is 0.85 pF, and the comparator has eight tail units with its pair at four times the W/L (doc/notes/dip-reference-sag.md). A filter on vr was tried and removed, because vr then lagged VREF after the hand-over and reset was released at 1.518 V on the 1.52 V stall. The dip bench saves vd, vr and VREF. Own rows dip_fall_vdd (at least 1.43 V at every corner), reset_low_dip_mismatch (10 seeds at ff_hot) and, in signoff/crossing.toml, the dip at the crossing.
     - signoff sim: rst_n falls at 1.440 V at ff_hot. CI figures for every corner, the seeds and the crossing are in the README. The planted fault speedup_to_vss (the speed-up capacitor returned to vss) makes the dip row read 272 ns at ff_hot.
   * - V2
     - The startup row passed a reference that never starts: the extractor took the last VREF as final and rejected only zero.
     - serious
     - The final VREF must lie in 1.15 to 1.35 V and bg_ready must be high at the end of both runs; the startup bench saves bg_ready.
     - tests/test_extract.py: VREF stuck at 0.02 V, railed at 1.8 V, at 1.14 and 1.36 V, bg_ready low, and a table without the column all fail. startup at tt 4.26 µs.
   * - V3
     - No row held that reset never releases before calibration ends. A reset gate taking vdd_good instead of armed released rst_n about 30 µs before cal_done and every ramp row passed.
     - serious
     - ramp10 and ramp100 save cal_done and print early_release_ns, the time rst_n is high before cal_done first rises; own rows release_before_cal_ramp10 and _ramp100 (0 ns). The slip is planted as tests/faults/glue_release_vdd_good.patch.
     - signoff sim: 0 ns at tt and ss_cold (ramp10) and tt and ff_hot (ramp100). With the patch 11,832 ns at tt and 7,490 ns at ss_cold, while reset_low_ramp10 still reads 0 ns.
   * - V4
     - model_agreement compared two transistor runs: the comparator term was read on the core's own vr at the trip's conditions, so the model's threshold was that block run's flip point.
     - serious
     - The comparator offset is read on its own reference divider fed from a source. The model is compared again at a seeded die that calibrates away from code 16 (own row model_agreement_die).
     - signoff sim: agreement 0.70, 0.29 and 1.07 mV, at the die 2.84, 1.94 and 2.87 mV (tt, ss_cold, ff_hot). The die showed VREF moving about 12.0 times the offset step across codes, not 11.0, and the search stopping one code lower than the model's rule at ff_hot; both are model terms to correct.
   * - V5
     - The command benches failed only on error lines, so ngspice's silent fallback from a failed operating point to a transient one, and an ignored netlist line, passed.
     - serious
     - The run helper of the command benches fails on "transient op started" and on an ignored line.
     - Three ngspice 45 logs in tests/cases fail. drift (38.69 ppm/°C), core_drift (38.7 ppm/°C) and model run at tt without a fallback.
   * - V6
     - The residual windows were fixed in time while cal_done was never bounded. On the trip bench the 60 to 68 µs window took in the hand-over ringing.
     - minor
     - The window opens when VREF has settled after cal_done (trip, caldip) or 8 µs after the later of cal_done and the supply reaching its value (lowcal), and a run without cal_done fails. Own rows hold the window at 3 µs or more (doc/notes/residual-window.md).
     - signoff sim: trip residual 5.8, 74.4 and 5.0 µV (tt, ss_cold, ff_hot) over windows of 7.0 to 7.7 µs; caldip 4.9 and 308.8 µV; lowcal 8.2 and 11.9 µV.
   * - V7
     - The README said the model follows the divider-tap fault, which no row showed.
     - minor
     - The README says only what the rows show: the divider-tap fault is caught by the hysteresis row.
     - README.
   * - V8
     - A block bench's simulator output was committed, and the README gave the core-alone drift as the whole-circuit range.
     - minor
     - benches/blocks/bsim4v5.out is removed and ignored. The README gives each configuration's own figures.
     - README, .gitignore.
   * - V9
     - The flow timed its slow corner at ss_100C_1v60, above the supply at which the controller runs (from about 1.42 V), and its printed setup slack was the 5 ns bound on the asynchronous inputs.
     - minor
     - The slow corner is sky130_fd_sc_hd__ss_n40C_1v40. The register-to-register setup slack is printed and held by own rows, and a net with loads but no parasitics fails the run.
     - make flow: slow 2.037 ns (asynchronous bound), 241.7 ns register to register, hold 1.562 ns; fast 4.657, 248.6 and 0.198 ns; no violation.
   * - V10
     - The op-amp's input select sat in a dead zone at ss, −20 °C and low VDD: b near 0.79 V left its standard nfet and pfet near threshold, and the run-state margin fell from 71° at 1.62 V to 47° at 1.46 V (schematic).
     - serious
     - The select's pfets are pfet_01v8_lvt at 0.35 µm (doc/notes/input-select-dead-zone.md), drawn in the core. Own rows hold the margin at ss_cold and 1.46 V in both switch states.
     - signoff sim with the redrawn core, ss_cold: 75.0, 73.4, 72.4 and 71.9° at 1.46, 1.50, 1.55 and 1.62 V in the run state, within 0.3° of that at the hand-over. bandgap.toml passes (DRC, LVS, drift).
   * - V11
     - The planted Miller-capacitor fault was caught only at ss_cold, by 0.9°, and with the input select mended it is no longer caught (48.3° at ss_cold).
     - minor
     - The Miller fault is replaced by a slip that the dip rows catch at ff_hot: the falling tap's speed-up capacitor returned to vss instead of vdd (tests/faults/speedup_to_vss.patch).
     - signoff sim with the patch: reset_low_dip 272 ns at ff_hot, dip_fall_vdd 1.400 V at ff_hot and 1.413 V at tt.
   * - V12
     - At ss, 85 °C and 1.46 V the op-amp's output stage has 0.208 V of Vds against a Vdsat of 0.235 V, and its tail 0.105 V against 0.123 V (doc/headroom.rst). The output stage's Vds is VDD less VREF, so it shrinks with the supply.
     - minor
     - Open. Both devices sit in the drawn core; a lower inversion level of the output stage changes the ratio to the load mirror that keeps the systematic offset flat, and was not attempted. The loop keeps its margin there (stability rows).
     - make headroom at ss, 85 °C, 1.46 V (schematic), doc/headroom.rst.
   * - V13
     - VREF follows a supply edge with the same sign. Above the loop's crossover the Miller capacitor holds the output pfet's gate to the core top, so the output follows VDD: VREF moved by 175 to 182 mV on 0.36 V steps in 0.5 µs at every corner.
     - serious
     - The path in the core is found (doc/notes/dip-reference-sag.md) but not cut; that needs a different compensation of the op-amp and a new core layout. A filter on vr was tried and removed (V1). Own row reset_high_steps holds rst_n high through the steps, because VREF falls with the supply and so moves the threshold the safe way.
     - step bench at every corner (CI): 0 ns low.
   * - V14
     - The response to fast dips was not stated: on a dip to 1.0 V with 0.5 µs edges rst_n fell at 1.08 to 1.19 V.
     - minor
     - The datasheet gives rst_n's response against the edge rate from 0.1 to 2 V/µs.
     - `make edge-records` (schematic), doc/datasheet.rst.
   * - V15
     - Several comments and documents disagreed with the kit or the circuit: the core resistor unit, the output stage's inversion level, the calibration source's count, the first report's tap, what bg_ready means, a release figure, what the supply current leaves out, and what "extracted" means.
     - minor
     - Corrected in the netlists and documents. The R2 strings and the calibration source and sink are written from unit subcircuits.
     - bandgap.toml LVS with the unit subcircuits.
   * - V16
     - The datasheet said rst_n is never high below the falling threshold on dips, but it falls at 1.440 to 1.464 V on the dip to 1.4 V.
     - minor
     - The datasheet gives the response and the dip rows' start.
     - dip_fall_vdd (CI).
   * - V17
     - Without the comparator's hysteresis on the forced rising tap, a 1.523 V stall released rst_n 28.0 mV above the falling threshold at ss_cold.
     - serious
     - A second hysteresis switch gated by the tap select.
     - powerup_hysteresis rows, 40.8 to 42.7 mV (CI).
   * - V18
     - With the battery blocks on vr at ss_cold, a 1.523 V stall is released 28.7 mV above the falling threshold, before vr has settled.
     - serious
     - Stated in the documents and pending list; open.
     - Top-cell run, ss_cold.
   * - V19
     - Rising VDD drew slew-balance current from d1 alone during the search; 2 of 30 seeds passed 800 µV on the 100 µs ramp.
     - serious
     - Switched with the Miller capacitor.
     - residual_ramp100: 5.6 to 75.0 µV (CI); seeds: −314 to +297 µV.

Battery threshold
-----------------

The plan of the battery threshold was reviewed before it was built. Its findings B1 to B5 are answered as follows; figures from signoff sim are single runs at tt with the battery blocks as schematics and the core extracted, and block bench figures use an ideal reference and bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - bat_ok gated only by cal_done, bat_en and en stays high while rst_n is low: on the dip to 1.4 V the core still regulates and the battery reads good, and on a brown-out vr collapses and vb reads a good battery against it.
     - serious
     - bat_ok is the held comparator output gated by rst_n, en and bat_en in the select block, so it falls with reset.
     - bat_early 0 ns at tt on the modes bench (power-up, select and enable runs, en low with cal_done kept). On the dip bench with the battery at rest bat_ok fell 1 ns after rst_n in one run at tt; the rows on the dip, deep-dip and brown-out benches are not built (signoff/pending).
   * - B2
     - With bat_en low the string floats to VBAT, so when bat_en rises with VBAT 20 mV below the threshold the tap still sits near VBAT and bat_ok pulses high for microseconds.
     - serious
     - A blanking timer after every rise of en and bat_en holds bat_ok low and vb at vss (6.7 to 10 µs over the corners in the block bench), and the hold comes before the enable gate.
     - bat_enable 0 ns at tt. bat_enable_rise misses (24.5 µs against 20 µs with VBAT between the two thresholds): vb is released by the same timer that ends the falling-tap hold, so the comparator still reads vb low and the rising tap is chosen (doc/notes/battery-enable-between.md, signoff/pending).
   * - B3
     - The ±1.5% budget missed tap rounding, understated the comparator offset and its delay on a 0.4 mV/µs ramp at vb, and fell 9 mV short at code 0.
     - serious
     - 550 equal units chosen by search (every tap within 0.18% after rounding to half units), taps placed for the calibrated vr and for the measured lag on the 2 mV/µs ramp (20.6 mV falling), and a 360 µm² battery pair (σ about 0.55 mV at vb with the divider mismatch). The budget at 3.0 V with these figures is ±37 mV linear.
     - bat_falling_3 +0.25% at tt (battery bench). Block bench (schematic): every code within −0.25 to +0.28% over tt, ss_cold and ff_hot, −20 and 85 °C, and −0.30 to +0.39% over 30 seeds. Codes 0 and 7 and the seeds are not run on the whole circuit in CI (signoff/pending).
   * - B4
     - Taking code k + 1's tap as code k's rising tap puts code 7's hysteresis near 150 mV.
     - serious
     - Each code has its own rising tap about 100 mV above its falling tap (16 taps).
     - bat_hysteresis_3 98.4 mV at tt; 83 to 112 mV in the block bench over the corners and 87 to 106 mV over 30 seeds. bat_toggles_3 reads 4 at tt: a runt pulse of bat_ok at the falling crossing (doc/notes/battery-fall-runt.md, signoff/pending).
   * - B5
     - Adding three codes to every trip run doubles the trip bench's cost and breaks the CI budget.
     - serious
     - Measured worse than planned: the battery blocks (550 resistor units and about 340 transistors of the select) make every whole-circuit run about three times as long. The reset rows run on the reset path alone, and the battery rows on benches of their own at tt (signoff/pending lists the rest). Leaner battery blocks (fewer, longer string units and a tap tree without decoder gates) are the way to bring the other corners into CI.
     - doc/runtime.rst.
