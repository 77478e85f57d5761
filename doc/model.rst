Threshold model
===============

vanbor/model.py computes the falling and rising thresholds from the terms of the reference, the dividers and the comparator. The reference is the Kuijk core with the op-amp offset left by the search,

.. math::

   V_{REF} = V_{BE1} + \frac{R_2}{R_1}\,\Delta V_{BE} - \left(1 + \frac{R_2}{R_1}\right) V_{OS},
   \qquad V_{OS} = v(a) - v(b)

and reset changes state where the VDD divider's tap crosses the reference tap,

.. math::

   V_{fall} = \frac{k_{ref} V_{REF} + V_{cmp,fall}}{k_{fall}}, \qquad
   V_{rise} = \frac{k_{ref} V_{REF} + V_{cmp,rise}}{k_{rise}}

Over temperature, V\ :sub:`BE1` takes the usual form with a fitted VG0 and curvature, ΔV\ :sub:`BE` = V\ :sub:`T` (ln N + m ln(T/T0)), R2/R1 and the divider ratios are straight lines, and the offset at the held code is a parabola about the calibration temperature. The comparator terms are read at the calibration temperature and held.

Block runs
----------

benches/model.py is the command bench `model` of signoff/vanbor.toml. At each corner it simulates, through the corner's models and the run's netlists (the bandgap core as its extracted layout), the bias, start-up, bandgap core, reference-good flag, both dividers, the comparator and the reset gate together, with the controller's lines held by sources in the run state and the trim code set by sources. The VDD divider has a supply of its own, so its tap can be ramped while the reference side stays at a fixed supply. Every parameter below comes from this run, and none is typed in.

.. list-table::
   :header-rows: 1

   * - Term
     - Read from
   * - offset at each code, calibration
     - 32 operating points at the corner's VDD, v(a) − v(b)
   * - offset at each code, at the threshold
     - 32 operating points at VDD 1.50 V
   * - V\ :sub:`BE1`, ΔV\ :sub:`BE`, R2/R1, held-code offset, k\ :sub:`ref`, k\ :sub:`fall`, k\ :sub:`rise`
     - a temperature sweep from −20 to 85 °C in 5 °C steps at VDD 1.50 V and code 16: v(a), v(a) − v(e2), (v(vref) − v(b)) / (v(b) − v(e2)), v(vr)/v(vref) and the two tap voltages over the divider supply
   * - V\ :sub:`cmp,fall`, V\ :sub:`cmp,rise`
     - the divider supply ramped at 2 mV/µs through both thresholds, as on the trip bench, with the reset gate armed: the DC tap ratio times the divider supply where rst_n changes, less the settled vr. The divider's lag, the comparator delay and the reset gate's release delay all fall in this term.
   * - reference noise
     - .noise of vr at VDD 1.50 V, integrated from 1 Hz to 1 MHz. This is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient.
   * - mismatch sigmas
     - the same circuit with mismatch on, seeds 1 to 12: offset at codes 15 and 16, V\ :sub:`BE1` + (R2/R1) ΔV\ :sub:`BE` as one core term, both divider ratios, and the comparator on a falling ramp

The search is modelled on the calibration-state table. Each trial keeps its bit while the offset half a step past the trial code keeps the sign it has at code 0, so the search ends at the code nearest zero, and the residual is the threshold-state offset at that code.

The bench also runs the trip bench's own deck at the corner, with the same models and netlists, and prints the model against it. Its figures are model.agreement_uv (the specification's row model_agreement, at most 5 mV at each corner) and model.spread_3sigma_mv (the stretch row trip_spread, at most 20 mV). A sample of the spread draws the op-amp offset and a step error at the code 16 carry and searches the shifted table, then draws the core, divider and comparator terms and the reference noise, each as an independent normal. The noise is a per-die draw here, which makes the spread pessimistic.

Results
-------

From the model bench in the last clean-clone CI run recorded in doc/runtime.rst (the slew-balance switch in the core), with the extracted core. `signoff sim signoff/vanbor.toml model` at ss_cold gave the same figures. The thresholds are at the corner's own temperature, with the code from a calibration at that temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 °C
     - ss_cold, −20 °C
     - ff_hot, 85 °C
   * - falling threshold, model
     - 1.4995 V
     - 1.4955 V
     - 1.4982 V
   * - falling threshold, transistors
     - 1.4995 V
     - 1.4960 V
     - 1.4970 V
   * - agreement
     - 0.02 mV
     - 0.55 mV
     - 1.21 mV
   * - rising threshold, model
     - 1.5367 V
     - 1.5348 V
     - 1.5341 V
   * - rising threshold, transistors
     - 1.5376 V
     - 1.5356 V
     - 1.5359 V
   * - code, residual offset
     - 16, 78 µV
     - 16, 112 µV
     - 16, 168 µV
   * - mean DAC step, calibration state
     - 380 µV
     - 384 µV
     - 407 µV
   * - VG0, V\ :sub:`BE1` at 27 °C, curvature
     - 1.0992 V, 0.6993 V, 5.16
     - 1.0998 V, 0.7002 V, 5.16
     - 1.0984 V, 0.6986 V, 5.16
   * - N, m of ΔV\ :sub:`BE`
     - 8.21, 0.014
     - 8.21, 0.012
     - 8.21, 0.017
   * - R2/R1
     - 10.000
     - 10.000
     - 10.000
   * - k\ :sub:`ref`, k\ :sub:`fall`, k\ :sub:`rise`
     - 0.48387, 0.40014, 0.39426
     - 0.48387, 0.40013, 0.39425
     - 0.48387, 0.40016, 0.39428
   * - V\ :sub:`cmp,fall`, V\ :sub:`cmp,rise`
     - −1.44 mV, 4.41 mV
     - −1.45 mV, 5.26 mV
     - −1.37 mV, 3.97 mV
   * - reference noise at vr, at VDD
     - 344 µV, 0.86 mV rms
     - 314 µV, 0.78 mV rms
     - 335 µV, 0.84 mV rms
   * - sigma: offset before calibration, core term, comparator, k\ :sub:`fall`
     - 1.16 mV, 1.64 mV, 0.65 mV, 0.050 %
     - 1.22 mV, 1.50 mV, 0.65 mV, 0.050 %
     - 1.13 mV, 2.06 mV, 0.65 mV, 0.050 %
   * - 3σ spread of the falling threshold, 2000 samples
     - 9.5 mV
     - 9.2 mV
     - 10.7 mV

The 30 transistor seeds of the trip bench at tt give a falling threshold with a standard deviation of 4.0 mV (12.1 mV at 3σ), and the op-amp offset before calibration a standard deviation of 1.09 mV, against the model's 9.5 mV and 1.16 mV over 12 block-run seeds.

The reference noise is larger than the 1 mV that the threshold budget allows for it, and it is counted in the spread above. It is an estimate over a bandwidth wider than the comparator's, with the divider's thermal noise included.

Records
-------

`make model-records` reads the block runs that the last `signoff run signoff/vanbor.toml` left in build/signoff/vanbor/spec/model and writes build/recorded/model_curve.txt (both thresholds from −20 to 85 °C in 1 °C steps at each corner) and build/recorded/model_spread.txt (the search and 2000 samples at every corner). From the block runs of the CI run above:

.. list-table::
   :header-rows: 1

   * - Corner, calibration temperature
     - Falling threshold, −20 to 85 °C
     - Rising threshold, −20 to 85 °C
   * - tt, 27 °C
     - 1.4942 to 1.5003 V
     - 1.5313 to 1.5375 V
   * - ss_cold, −20 °C
     - 1.4955 to 1.5015 V
     - 1.5348 to 1.5409 V
   * - ff_hot, 85 °C
     - 1.4931 to 1.4992 V
     - 1.5289 to 1.5351 V

With the code held, the model's VREF at VDD 1.50 V drifts by 39.5, 38.9 and 40.0 ppm/°C by the box method over −20 to 85 °C (tt, ss_cold, ff_hot), against 38.7, 37.9 and 39.2 ppm/°C from the drift bench, which calibrates at 27 °C at every corner. The 2000 samples at each corner span 1.4880 to 1.5090 V at tt, 1.4856 to 1.5056 V at ss_cold and 1.4859 to 1.5097 V at ff_hot. Every value lies inside the specification's limits (1.46 to 1.54 V falling, at most 1.60 V rising), and no record failed.
