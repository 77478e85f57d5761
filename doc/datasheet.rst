vanbor brown-out and power-on reset
===================================

vanbor holds a chip in reset until its always-on 1.8 V supply is good and asserts reset again when the supply falls through 1.50 V. The threshold is set by a bandgap reference whose op-amp offset is measured and cancelled on every power-up, so the macro needs no production trim. It is built on SKY130 from the kit's devices, with a small synthesised controller for the calibration.

A Kuijk bandgap core sets a reference of about 1.24 V. Two res_high_po dividers bring the reference and VDD to about 0.60 V at the threshold, and a continuous-time comparator with an nfet_01v8_lvt pair decides whether VDD is good. The op-amp offset of the core, multiplied by the core gain of about 11, is the largest error of an untrimmed reference. At power-up the loop is opened, both op-amp inputs are tied to the unit-branch node and a five-bit successive-approximation search sets a current DAC in the op-amp load until the offset is cancelled. A MOS-only detector and a reference-good flag hold reset while VDD is too low for the reference to regulate.

Block diagram
-------------

::

   VDD ──┬──────────────────────────────────────────────────────────────────┐
         │                                                                  │
     [por] ── [schmitt] ── por_n ───────────────────────────┐               │
         │                                                  │               │
     [bias] ── PTAT and VREF currents ──┬── [startup] ── bg_ready            │
         │                              │                   │               │
         │            [bandgap: opamp + trimdac + core + switches] ── vref  │
         │               ▲ cal, preset, code  │ n1, a, b  │ decision  │     │
         │               │               [refgood] ── ref_good   [refdiv]   │
         │               │                         │              │ vr      │
     [vdddiv] ── falling / rising tap ── vd ──▶ [comparator] ◀────┘         │
         │               │    ▲ sel_fall             │ vdd_good             │
         │               │    │                      ▼                      │
    clk, en ──▶ [ctrl: sequencer and SAR] ──▶ [glue: reset gate, buffers] ── rst_n, cal_done, code

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - always-on domain, 1.62 to 1.98 V in operation, 0 to 1.98 V in all
   * - clk
     - input
     - calibration clock, 2 MHz
   * - en
     - input
     - enable. Low clears the controller and asserts rst_n
   * - rst_n
     - output
     - reset, low while VDD is below the threshold or the macro is not calibrated
   * - cal_done
     - output
     - high once the calibration has ended
   * - code0 to code4
     - output
     - the trim code found by the search, offset binary (10000 is the middle of the DAC)
   * - vbat
     - supply sense
     - battery rail, 0 to 4.2 V, in any order with VDD
   * - bat_en
     - input
     - high enables the battery threshold; low leaves vbat with leakage only
   * - bat_sel0 to bat_sel2
     - input
     - falling battery threshold 2.6 V + 0.1 V × code, may change at any time
   * - bat_ok
     - output
     - high while VBAT is above the selected threshold, low while rst_n is low, before cal_done and while en or bat_en is low

Operation
---------

Power-up
~~~~~~~~

While VDD rises, the power-on detector keeps por_n low and holds the controller cleared. Its rising threshold lies between 1.12 V (ff, 85 °C) and 1.46 V (ss, −20 °C) in block runs of the detector and Schmitt trigger on the schematic. The bias and start-up circuits bring the bandgap core into regulation. bg_ready rises once the core carries current, which happens while the unit-branch node a is still near 0.3 V and before the loop regulates; the reference-good flag and the comparator's own fail-safe cover the time between. With the trim code at 10000 the comparator first reports a good supply against the uncalibrated reference. The controller holds the falling tap of the VDD divider until calibration starts, so the first report comes on the falling tap, and it must come below 1.62 V for the calibration to start.

Calibration
~~~~~~~~~~~

Calibration starts on the first clock edge at which vdd_good and bg_ready have both been seen high through a two-stage synchroniser. The Miller capacitor on the first-stage output and its slew-balance twin on the mirror's diode node are switched out together, so that a rising supply draws no current from one first-stage node alone, a transmission gate opens the loop, and a switched PMOS source mirrored from the PTAT bias feeds the core top so that the unit-branch Vbe holds its closed-loop level. A matching sink loads the op-amp output with the core and divider current. Both op-amp inputs are tied to the unit-branch node, and the op-amp decides open loop.

After four settling clocks the search tries each of the five bits for eight clocks, most significant first. In the first clock of every bit a preset switch ties the first-stage output to the op-amp output, and the decision is taken on the falling edge of the bit's last clock by comparing the op-amp output with the first-stage output. After forty clocks the loop closes in a fixed order: the Miller capacitor first, then the preset is released, then the loop switch closes, and two clocks later the calibration source and sink turn off. cal_done then rises, the tap select is held on the rising tap for eight clocks while the reference settles, and the controller raises armed after four consecutive good samples of vdd_good. The comparator's own hysteresis current flows while its output is low or the rising tap is selected, so the forced rising tap sets the whole rising threshold although the output is still high from the first report, on the reset path. With the battery blocks on vr at ss_cold the forced clocks end before vr has settled, and a supply that stalls just above the rising tap's own level is released with less than 30 mV of hysteresis. The controller then gates its own clock, and rst_n follows vdd_good through a static gate.

A dip of vdd_good or bg_ready during the search abandons it through the same hand-over order, and the search starts again once both are good. The code found is kept until the controller is cleared.

Brown-out and dips
~~~~~~~~~~~~~~~~~~

Once armed, the comparator uses the falling tap while VDD is good, so it flips when VDD falls through about 1.50 V, and the rising tap while VDD is bad, so VDD must climb to about 1.54 V. rst_n falls within a few nanoseconds of vdd_good and rises about 2 µs after it. A dip that stays above the power-on threshold keeps the code, and rst_n comes back without a new calibration. Below the band where the reference regulates, reset is held by the reference-good flag and the power-on detector, so rst_n stays low on dips to 1.2 V and 1.0 V and on a slow brown-out to 0.6 V. A dip below the power-on threshold clears the controller, and the next rise calibrates again.

Enable
~~~~~~

en low turns off the bias and the VDD divider, clears the controller at any state and asserts rst_n. When en rises again the macro goes through power-up and calibration as above. A clock that never runs leaves rst_n low.

Battery threshold
~~~~~~~~~~~~~~~~~

A res_high_po string of 550 equal units runs from vbat to a g5v0d10v5 foot switch, which is on while en and bat_en are high, so the string draws about 1 µA at 3.3 V and only leakage otherwise. Each code has a falling tap and its own rising tap about 100 mV higher. A three-to-eight decoder of bat_sel drives the g5v0d10v5 tap switches, and the battery comparator compares the selected tap, vb, with vr, the tap of the reference divider that the VDD comparator uses. While bat_good is high the falling tap is selected, and while it is low the rising tap, which gives the hysteresis.

bat_ok is bat_good held and then gated by rst_n, en and bat_en, so it is low whenever reset is asserted. After every change of bat_sel an analog timer holds bat_ok at its last value for 4 to 6.4 µs while vb and the comparator settle, so a code change gives at most one transition. After every rise of en and bat_en a second timer holds bat_ok low and vb at vss for 6.7 to 10 µs while a string that had floated up to VBAT comes down; the falling tap is held through that time. Every device that can see VBAT is a g5v0d10v5 device or a res_high_po resistor; vb, behind the tap switches, never exceeds about VDD less a threshold. With VDD at 0 V every switch is off and the string floats up to VBAT without a current path.

Electrical characteristics
--------------------------

The table below still carries the figures of the sign-off run before the dip detection was repaired and the battery threshold added (the comparator then had four tail units and a 0.3 pF speed-up capacitor). The figures of the latest clean-clone CI run, which moved by a few millivolts and microseconds and are all within their limits, are in the README's results table; the release after a 100 µs ramp is now 26.3 to 27.9 µs, the supply current 14.2 µA at tt, and rst_n falls at 1.440 to 1.464 V on the dip. After a calibration on the 100 µs ramp, with the clock running from the start, the residual is 5.6 (tt), 75.0 (ss_cold) and 9.5 µV (ff_hot), and −314 to +297 µV over 30 mismatch seeds at tt (`make ramp100-seeds`, extracted core). The table is to be refreshed from that run.

The limits of the specification apply at the corners tt (1.80 V, 27 °C), ss_cold (1.62 V, −20 °C, high resistors and capacitors) and ff_hot (1.98 V, 85 °C, low resistors and capacitors). Minimum and maximum are taken over the runs that the conditions name: the three corners, each corner at −20 and 85 °C together with tt at 27 °C, or 30 mismatch seeds at tt. Typical is tt at 27 °C without mismatch, or the mean where marked. Every figure comes from a transistor-level run of the reset path (vanbor_reset), without the battery blocks, in ngspice, with the bandgap core simulated as its extracted layout netlist (capacitance only, no wire resistance) and every other block as its schematic, in the sign-off run listed in the run-time record, unless its source says model. The bench named is the deck in benches/.

.. list-table::
   :header-rows: 1
   :widths: 26 22 9 9 9 7 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Falling threshold
     - tt at 27 °C, corners at −20 and 85 °C
     - 1.4938
     - 1.4990
     - 1.4991
     - V
     - trip
   * - Falling threshold
     - 30 mismatch seeds, tt
     - 1.4892
     - 1.4982 (mean)
     - 1.5057
     - V
     - trip
   * - Falling threshold spread, 3σ about the mean
     - 2000 samples a corner
     -
     - 10.5
     - 11.3
     - mV
     - model
   * - Rising threshold
     - tt at 27 °C, corners at −20 and 85 °C
     - 1.5336
     - 1.5423
     - 1.5429
     - V
     - trip
   * - Hysteresis
     - tt at 27 °C, corners at −20 and 85 °C
     - 39.9
     - 43.3
     - 43.8
     - mV
     - trip
   * - Hysteresis
     - 30 mismatch seeds, tt
     - 40.4
     - 42.1 (mean)
     - 44.5
     - mV
     - trip
   * - Reset transitions on a 2 mV/µs ramp down and up with 2 mV rms noise
     - corners and 30 seeds
     - 2
     - 2
     - 2
     -
     - trip
   * - Reference drift, box method, −20 to 85 °C
     - VDD 1.50 V, code from a calibration at 27 °C
     - 37.9
     - 38.7
     - 39.2
     - ppm/°C
     - drift
   * - Op-amp offset left after calibration
     - tt at 27 °C, corners at −20 and 85 °C
     - 2
     - 2
     - 119
     - µV
     - trip
   * - Op-amp offset left after calibration
     - 30 mismatch seeds, tt
     - 6
     - 119 (mean)
     - 299
     - µV
     - trip
   * - Op-amp offset before calibration
     - 30 mismatch seeds, tt, σ
     -
     - 1.21
     -
     - mV
     - trip
   * - Response to a falling supply, vd crossing vr to rst_n low
     - 20 µs dip to 1.4 V with 5 µs edges
     - 330
     - 402
     - 533
     - ns
     - dip
   * - Release after VDD reaches 1.62 V
     - 10 µs ramp from 0 V
     - 31.5
     - 31.7
     - 33.2
     - µs
     - ramp10
   * - Release after VDD reaches 1.62 V
     - 100 µs ramp from 0 V
     - 26.8
     - 26.8
     - 28.4
     - µs
     - ramp100
   * - Supply current after calibration
     - clock pin toggling, controller clock gated
     - 10.1
     - 13.2
     - 17.9
     - µA
     - ramp10
   * - Supply current during calibration
     - loop open, clock running
     - 13.9
     - 20.0
     - 33.7
     - µA
     - ramp10
   * - Calibration time, loop opening to cal_done
     - 2 MHz clock
     - 24.0
     - 24.0
     - 24.0
     - µs
     - ramp10
   * - Reference within 1% after VDD reaches 1.62 V
     - 1 µs and 1 ms ramps
     - 3.8
     - 4.3
     - 5.4
     - µs
     - startup
   * - Loop phase margin, run and hand-over states
     -
     - 66.0
     - 69.3
     - 70.0
     - °
     - stability
   * - Reference noise referred to VDD, 1 Hz to 1 MHz, rms
     - estimate from .noise
     - 0.84
     - 0.87
     - 1.38
     - mV
     - model

The supply current after calibration is judged by the specification at tt only (limit 16 µA). It is measured on the reset path: the controller runs in d_cosim without current (its Liberty leakage at ff, 100 °C is about 0.5 to 1 µA), and the battery comparator, which takes 0.46 µA more from VDD at tt in its block bench, is not in the ramp10 bench. At ff_hot it is 17.9 µA, because the PTAT bias rises with temperature and the VDD divider current with the supply. The current during the search is higher mainly because the calibration sink draws about the core and divider current from the op-amp output while the loop is open, and because the decision reader is biased only then.

On the ramps from 0 V in 10 µs and 100 µs, on a brown-out to 0.6 V and back at 5 mV/µs after release, and on supplies that stall at 1.45 V and at 1.52 V, rst_n is high for 0 ns at every corner while VDD lies between 0.9 V and 1.46 V, the low end of the falling threshold's window. The stall at 1.52 V is judged up to 1.53 V.

On a dip, rst_n falls only after the comparator's response, so it stays high for a few hundred nanoseconds after VDD has passed the falling threshold. On the 20 µs dip to 1.4 V with 5 µs edges it falls at VDD 1.440 V (ff_hot) to 1.464 V (ss_cold). The dip rows therefore count from VDD within 10 mV of the dip's bottom (1.41 V on that dip, 1.21 V and 1.01 V on the dips to 1.2 V and 1.0 V after release) until VDD is back at 1.46 V, and read 0 ns at every corner.

Battery threshold characteristics
---------------------------------

The figures below come from single whole-circuit runs at tt, 27 °C, on the schematic of the battery blocks with the extracted core (`signoff sim`), except the leakage (ff_hot). The battery rows at the other corners and temperatures, codes 0 and 7 and the mismatch seeds are not yet run on the whole circuit (signoff/pending); the battery block bench on the schematic with an ideal reference reads every code within −0.25 to +0.28% at tt, ss_cold and ff_hot and at −20 and 85 °C, and −0.30 to +0.39% over 30 seeds. Two rows are not met, and a third is far out: they are marked.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Bench
   * - Falling threshold, code 3
     - 2 mV/µs ramp with 5 mV rms noise
     - 2.9073 V (+0.25%)
     - 2.9 V ± 1.5%
     - battery
   * - Hysteresis, code 3
     - same ramp, up
     - 98.4 mV
     - 60 to 140 mV
     - battery
   * - bat_ok transitions, code 3
     - same ramp, down and up
     - 4 (not met: a runt pulse at the falling crossing)
     - 2
     - battery
   * - Response
     - VBAT through the threshold at 10 mV/µs
     - 4.86 µs
     - at most 10 µs
     - battery
   * - Transitions after a code change
     - 0 to 7, 7 to 0, 3 to 4 and others, three VBAT levels
     - at most 1, settled within 4.68 µs
     - at most 1, 10 µs
     - battery_modes
   * - High pulse after bat_en or en rises
     - VBAT 20 mV below the threshold
     - 0 ns
     - 0 ns
     - battery_modes
   * - bat_ok rise after bat_en rises
     - VBAT 50 mV above the falling threshold, below the rising one
     - 24.5 µs (not met)
     - at most 20 µs
     - battery_modes
   * - bat_ok high while reset, en or bat_en is low or before cal_done
     - power-up, code changes, enables
     - 0 ns
     - 0 ns
     - battery_modes
   * - Current into vbat
     - 3.3 V, enabled
     - 0.994 µA
     - at most 2 µA
     - battery_modes
   * - Leakage into vbat
     - 4.2 V, bat_en low or VDD at 0 V, ff_hot
     - 1.40 nA
     - at most 20 nA
     - leakage
   * - Largest voltage on a 1.8 V device
     - VDD and VBAT in every order, enables, 3 V steps of VBAT
     - 7.45 V (not met: inner nodes of the comparator's bias detector)
     - at most 1.98 V
     - stress

Threshold model
---------------

vanbor/model.py gives the falling and rising thresholds from the parameters of block runs at each corner, as in doc/model.rst. It agrees with a transistor trip run of the same corner on the falling threshold within 0.28 to 1.09 mV, and its 2000 mismatch samples give a 3σ spread of 10.5 to 11.3 mV, against a standard deviation of 3.6 mV (10.8 mV at 3σ) over the 30 transistor seeds. The reference noise is an estimate from .noise, because ngspice's devices are silent in transient.

Layout
------

The bandgap core (pnp array, core resistors, op-amp, trim DAC, switches and Miller capacitor) is drawn by layout/vanbor_bandgap.tcl from the kit's device generators. It measures 48,440 µm², is free of DRC errors and matches its schematic (296 devices, 31 ports), and its extracted netlist carries 1,953 fF of wiring capacitance. The controller goes through the OpenROAD flow on sky130_fd_sc_hd in a die of about 76 µm by 76 µm (5,726 µm²), with no routing or DRC violation and positive setup and hold slack at the slow and fast Liberty corners with a 5% derate. The other analog blocks are not drawn.

.. image:: bandgap_layout.png

.. image:: vanbor_ctrl_layout.png

Curves
------

doc/figures.py draws the curves below from spec/values.csv of the sign-off run and from the model's block runs of the same run (`make figures`).

.. image:: thresholds_temperature.png

Falling and rising thresholds over temperature at each corner. Lines are the model with the code held from a calibration at the corner's own temperature. Markers are the transistor trip runs at −20 and 85 °C, each calibrated at its own temperature.

.. image:: vref_temperature.png

VREF at VDD 1.50 V over temperature with the code held from the calibration, from the model.

.. image:: calibration_code.png

Trim code against time through the search at tt, from the model's search on the block runs.

.. image:: threshold_histogram.png

Falling threshold over 2000 model samples at the corner with the widest spread, with the 30 transistor seeds at tt.
