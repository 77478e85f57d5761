Design review
=============

The plan was read for faults before any block was drawn. Each finding below is stated in the terms of this design, with the case that fails, its severity, the fix now in the circuit or logic, and the run that covers it. A run marked *to come* has not been made yet. Figures come from schematic simulation at the corner named.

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
     - During calibration a switched nfet sink, mirrored from the same PTAT and VREF currents as the calibration source, loads the op-amp output with the core plus divider current. The decision reader compares the op-amp output with the core top.
     - benches/blocks/opamp_offset.sp at tt, 27 °C: offset 1.53 mV with the 5 µA sink on and 2.37 mV with only 1 µA of it, a shift of 0.84 mV that the sink removes. residual_offset at ff_hot: 474 µV at 85 °C, 1013 µV at −20 °C (not met, listed as pending).
   * - R2
     - With a large untrimmed offset the first report of a good supply can lie above 1.62 V. At ss_cold the supply then never crosses it, calibration never starts and rst_n is never released.
     - serious
     - The op-amp pair is nfet_01v8_lvt 5 µm by 16 µm and its load pfet_01v8_lvt 4 µm by 20 µm, 80 µm² a side.
     - *To come*: ramp10 at ss_cold at both temperature ends with the largest positive offset of the 30 seeds.
   * - R3
     - A DAC step that scales with absolute temperature over-corrects a threshold-mismatch offset at 85 °C and under-corrects it at −20 °C, which moves VREF by about 15 mV.
     - serious
     - The first-stage tail takes a PTAT current and the DAC cells take VREF over a res_high_po, so the input-referred step is meant to be flat.
     - drift bench at tt: 151 ppm/°C (limit 80). The DAC unit current still changes from 1.94 to 1.49 times its design value between −20 and 85 °C, and the step is 1.27 mV instead of 0.45 mV, so this finding is open. The drift run with the largest-offset seed is *to come*.
   * - R4
     - The threshold budget closes only without core mismatch and noise, and with half the drift.
     - serious
     - Comparator pair nfet_01v8_lvt 10 µm by 8 µm and load 10 µm by 8 µm. Core resistors are one 2 µm wide res_high_po unit repeated.
     - falling_threshold: 1.504 to 1.517 V over the three corners at −20 and 85 °C. falling_threshold_mismatch: 1.494 to 1.526 V over 30 seeds. The model's error breakdown is *to come*.
   * - R5
     - A binary DAC puts its worst transition, all cells switching, at zero offset.
     - serious
     - The upper two bits drive three thermometer cells of eight units, and a half-LSB cell is on in the run state.
     - residual_offset_mismatch: 6 of 30 seeds over 800 µV (not met, listed as pending), because the step is 1.27 mV instead of 0.45 mV.
   * - R6
     - Waiting for the synchroniser after each bit lengthens the search past 40 clocks, and each trial starts from the rail left by the last one.
     - serious
     - The decision is caught on the falling edge of the last clock of a bit and by the second flop on the next rising edge. Preset ties the first-stage output to the op-amp output in the first clock of every bit.
     - make cosim-check (controller in ngspice through d_cosim): 8 clocks a bit, 4 settle clocks and 40 search clocks (44 from cal to the end of the search), 2 clocks from loop closure to the source turning off, armed 4 clocks after the forced rise.
   * - R7
     - The loop can close from a rail at the hand-over. The calibration source then steps off, the top falls below Vbe and the core may drop to zero current, while cal_done already lets vdd_good through.
     - serious
     - Preset is held while the loop closes, the source and sink turn off together two clocks after it, the tap select enters the reset state (rising tap) at cal_done, and armed needs four good samples in a row.
     - loop_phase_margin_handover (stability bench): 118° to 120° over the three corners. stall_1v45 (own row, stall bench). The hand-over transients at ss and ff at both temperature ends are *to come*.
   * - R8
     - The zero-TC point of the pnp core is at R2/R1 of about 10 with VREF near 1.234 V. Forcing 1.200 V costs drift.
     - minor
     - R2/R1 is 20 units over 2, and the reference divider taps 53 of 109 units (0.486).
     - function_tt at tt, 27 °C (trip bench): 1.507 V. The drift row is not met (151 ppm/°C at tt), for the DAC reasons of R3.
   * - R9
     - The release budget left out the first clock edge and the synchroniser.
     - minor
     - The synchroniser sits inside the bits and the startup limit is 10 µs.
     - release_ramp10: 31.0 to 33.2 µs over the three corners (33.2 µs at ss_cold).
   * - R10
     - A trip run that sweeps slowly over its whole range lasts about 490 µs of simulated time, which makes CI too long.
     - minor
     - The trip bench ramps at 20 mV/µs and slows to 2 mV/µs only from 1.56 to 1.44 V falling and from 1.48 to 1.62 V rising.
     - One ff_hot trip run at 85 °C timed on one core: 4 min 20 s, about four times the aim (doc/runtime.rst).
   * - R11
     - A supply dip to 1.25 V inside the search stays above the POR threshold. The decisions taken meanwhile are meaningless, and a search that ignores vdd_good can end at a code far from the offset, which the release check does not see.
     - serious
     - The sequencer abandons the search when the synchronised vdd_good or bg_ready goes low between cal and cal_done, and starts it again once both are good.
     - make cosim-check: the search restarts and ends at the same code. calibration_dip (own row, caldip bench on the whole circuit): the search restarts after the dip and leaves 47 µV at tt, 556 µV at ss_cold and 476 µV at ff_hot.
   * - R12
     - At a supply that stalls near 1.45 V, closing the loop while preset still ties the first-stage output to the op-amp output pulls the output pfet gate to VREF. The pfet turns off, VREF collapses for microseconds, and armed can rise while the comparator reads against a low reference.
     - serious
     - Preset is released before the loop switch closes. The Miller capacitor is connected from n1 to the core top one step earlier, so the loop closes from the run state.
     - stall_1v45 (own row, stall bench): reset must hold for 110 µs at 1.45 V. It holds at all three corners (0 ns). The bench prints whether calibration started during the stall, and at no corner did it, because the first report lies near 1.50 V. The hand-over at 1.45 V is therefore *to come*, with a seed whose first report lies lower.
