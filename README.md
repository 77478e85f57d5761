# vanbor

vanbor is a brown-out and power-on reset macro for an always-on 1.8 V domain on SKY130. It holds rst_n low until VDD is good and then trips at 1.50 V falling, with about 42 mV of hysteresis set by two taps of the VDD divider and a few millivolts inside the comparator. A Kuijk bandgap sets a reference of about 1.25 V, two res_high_po dividers bring the reference and VDD to about 0.60 V at the trip point, and a continuous-time comparator decides. The op-amp offset of the bandgap, which the core multiplies by about 11, is measured and cancelled on every power-up by a five-bit successive-approximation search in a current DAC of the op-amp load, so the macro needs no production trim. A MOS-only detector holds reset while VDD is too low for any of this to work, and a reference-good flag holds it while the reference is out of regulation.

A second threshold watches a 3.3 V battery rail against the same calibrated reference. A res_high_po string on g5v0d10v5 switches taps VBAT for the falling threshold chosen by three pins (2.6 V + 0.1 V × code) and for its own rising threshold about 100 mV higher, and a second comparator drives bat_ok, which is gated by reset, en and bat_en and held through code changes and enables by two analog timers. The battery blocks are schematics, and most of their rows are still open (signoff/pending).

The analog blocks are hand-written SPICE netlists on the SKY130 devices, and the sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator. The bandgap core (op-amp, trim DAC, core resistors, pnp array, switches and Miller capacitor) is drawn in Magic by a short script, layout/vanbor_bandgap.tcl, and every whole-circuit row runs with its extracted netlist, extracted for capacitance only. The top level, spice/vanbor.spice, joins the reset path (vanbor_reset) and the battery threshold (vanbor_battery). The battery blocks make a whole-circuit run about three times as long, so the reset rows run on the reset path alone and the battery rows add the battery blocks to it.

## Block diagram

```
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

 VBAT ── [batdiv: 550-unit string, 16 taps, g5v0d10v5 switches] ── vb ──▶ [batcomp] ◀── vr
              ▲ foot, tap select                                           │ bat_good
 bat_sel, bat_en, en, rst_n ──▶ [batsel: decoder, hysteresis select, blanking timers] ── bat_ok
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V always-on domain |
| clk | input | calibration clock, 2 MHz |
| en | input | enable, low powers the macro down and clears the logic |
| rst_n | output | reset, low while VDD is below threshold |
| cal_done | output | high once the calibration has ended |
| code0 to code4 | output | the trim code found by the search |
| vbat | supply sense | battery rail, 0 to 4.2 V in any order with VDD |
| bat_en | input | high enables the battery threshold |
| bat_sel0 to bat_sel2 | input | falling battery threshold 2.6 V + 0.1 V × code |
| bat_ok | output | high while VBAT is above the selected threshold, low while reset is asserted, before cal_done and while en or bat_en is low |

## Results

The figures below come from `signoff run signoff/vanbor.toml` in the clean-clone CI run recorded in doc/runtime.rst, with the bandgap core simulated as its extracted layout netlist and every other block as its schematic. The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −20 °C, high resistors and capacitors) and ff_hot (1.98 V, 85 °C, low ones), and the trip rows also run each corner at −20 and 85 °C. In that run bandgap and crossing ended in SIGNOFF PASS and vanbor in SIGNOFF OPEN, with bat_stress, which is on the pending list, the only row missed. Every figure comes from transistors except the two model rows, which come from the threshold model in vanbor/model.py fitted to block runs at each corner. signoff/pending lists what is not met or not built yet, with its reason.

| Row | Limit | Figure | Bench, where |
|---|---|---|---|
| falling threshold after calibration (function_tt) | 1.46 to 1.54 V | 1.4995 V | trip, tt |
| falling threshold, every corner and temperature | 1.46 to 1.54 V | 1.4925 to 1.5004 V | trip, 6 runs |
| falling threshold, 30 mismatch seeds | 1.46 to 1.54 V | 1.4927 to 1.5082 V | trip, tt |
| rising threshold | at most 1.60 V | 1.531 to 1.540 V | trip, 6 runs |
| hysteresis | 30 to 60 mV | 37.7 to 39.6 mV | trip, 6 runs |
| hysteresis, 30 mismatch seeds (own row) | 30 to 60 mV | 37.2 to 40.9 mV | trip, tt |
| reset_n transitions over the slow ramp with 2 mV rms noise | 2 | 2 in every run, corners and 30 seeds | trip |
| op-amp offset left after calibration, settled window after cal_done | at most 800 µV | 11 to 115 µV | trip, 6 runs |
| same, 30 mismatch seeds | at most 800 µV | 0.5 to 274 µV | trip, tt |
| op-amp offset before calibration (printed) | none | −17 to 124 µV at the corners, σ 1.09 mV over 30 seeds | trip |
| reference drift, −20 to 85 °C | at most 80 ppm/°C | 37.96 to 39.23 ppm/°C | drift, 3 corners |
| reset held low, 10 µs and 100 µs ramps | 0 ns | 0 ns | ramp10, ramp100, 3 corners |
| no release before cal_done, both ramps (own rows) | 0 ns | 0 ns | ramp10, ramp100, 3 corners |
| release after 1.62 V, 10 µs ramp | at most 40 µs | 31.5 to 33.7 µs | ramp10, 3 corners |
| release after 1.62 V, 100 µs ramp | at most 40 µs | 26.3 to 27.9 µs | ramp100, 3 corners |
| residual after a calibration on the 100 µs ramp from 0 V, clock from the start (own rows) | at most 800 µV | 5.6 (tt), 75.0 (ss_cold), 9.5 µV (ff_hot), window 21.8 to 39.2 µs; 30 mismatch seeds at tt −314 to +297 µV (`make ramp100-seeds`) | ramp100, 3 corners |
| supply current after calibration, reset path | at most 16 µA | 14.2 µA | ramp10, tt |
| reset held low from VDD at 1.41 V, 20 µs dip to 1.4 V | 0 ns | 0 ns | dip, 3 corners |
| VDD when rst_n falls on that dip (own row) | at least 1.43 V | 1.440 (ff_hot) to 1.464 V (ss_cold) | dip, 3 corners |
| same dip, 10 mismatch seeds at ff_hot, and at ff, 85 °C, 1.98 V with high R and C (own rows) | 0 ns | 0 ns; rst_n at 1.444 V at the crossing | dip, signoff/crossing.toml |
| reset held high through 0.36 V steps in 0.5 µs between 1.62 and 1.98 V (own row) | 0 ns low | 0 ns | step, 3 corners |
| reset held low from VDD within 10 mV of the bottom, dips to 1.2 V and 1.0 V after release (own rows) | 0 ns | 0 ns | deepdip, 3 corners |
| reset held low, brown-out to 0.6 V and back at 5 mV/µs (own row) | 0 ns | 0 ns | brownout, 3 corners |
| reset held at a supply stalled at 1.45 V and at 1.52 V (own rows) | 0 ns | 0 ns | stall, stall152, 3 corners |
| power-up release less the falling threshold, supply stalled at the falling threshold plus 27 mV while the controller arms (own rows) | 30 to 60 mV | 40.8 (tt), 41.5 (ss_cold), 42.7 mV (ff_hot); not met at ss_cold with the battery blocks (signoff/pending) | stallband, reset path, 3 corners |
| loop phase margin, run and hand-over | at least 45° | 65.9° to 71.1° | stability, 3 corners |
| loop phase margin at ss_cold and VDD 1.46 V, both states (own rows) | at least 45° | 74.1° and 74.4° | stability |
| VREF within 1% after 1.62 V, 1 µs and 1 ms ramps, reference in its window | at most 10 µs | 3.6 to 5.4 µs | startup, 3 corners |
| residual after a dip to 1.25 V in the search (own row) | at most 800 µV | 6 to 74 µV, 2 to 6 restarts, search ended | caldip, 3 corners |
| residual after a calibration on a supply rising at 2 mV/µs from 1.45 V (own row) | at most 800 µV | 10 to 74 µV | lowcal, 3 corners |
| falling threshold after that calibration (own row) | 1.46 to 1.54 V | 1.4927 to 1.4981 V | lowcal, 3 corners |
| falling threshold, model against its own transistor trip run (model_agreement) | at most 5 mV | 0.02 to 1.21 mV | model, 3 corners |
| same at a seeded die that calibrates to code 17 (own row) | at most 5 mV | 0.89 to 2.40 mV | model, 3 corners |
| 3σ spread of the falling threshold, 2000 samples (trip_spread, stretch) | at most 20 mV | 9.2 to 10.7 mV (model) | model, 3 corners |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | logic, Icarus |
| routing and DRC violations (flow_violations) | 0 | 0 | flow, OpenROAD |
| setup and hold slack, slow corner (ss, −40 °C, 1.40 V), 5% derate | at least 0 ns | 2.037 ns (241.7 ns register to register), 1.562 ns | flow |
| setup and hold slack, fast corner, 5% derate | at least 0 ns | 4.657 ns (248.6 ns register to register), 0.198 ns | flow |
| battery falling threshold, code 3 (own row) | 2.9 V ± 1.5% | 2.9095 V (+0.33%) | battery, tt |
| battery hysteresis and transitions, code 3 (own rows) | 60 to 140 mV, 2 | 93.9 mV, 2 | battery, tt |
| bat_ok response at 10 mV/µs (own row) | at most 10 µs | 5.12 µs | battery, tt |
| current into vbat at 4.2 V, disabled or VDD at 0 V (own row) | at most 20 nA | 1.40 nA | leakage, ff_hot |
| largest voltage across a 1.8 V device of the battery blocks (own row) | at most 1.98 V | 7.48 V, not met (signoff/pending) | stress, tt |

The bandgap core alone, `signoff run signoff/bandgap.toml` on the extracted netlist: zero DRC errors, LVS match (296 devices, 31 ports), 48,440 µm² of area and 1,953 fF of extracted wiring capacitance, core drift of 38.70, 37.96 and 39.23 ppm/°C at tt, ss_cold and ff_hot with the code trimmed at 27 °C (core_drift of signoff/bandgap.toml). doc/bandgap_layout.png is drawn from the built GDS.

Six planted faults are caught: an open pnp emitter in the layout (LVS), the falling tap's speed-up capacitor returned to vss (dip rows), the half-unit step of the VDD divider wired in series (hysteresis row), the comparator's tap-select hysteresis switch gated by its output (power-up hysteresis at ss_cold), the reset gate taking vdd_good instead of armed (release before cal_done) and the search decision caught on the wrong clock edge (logic bench). The datasheet is doc/datasheet.rst, and the model with its parameters and records is in doc/model.rst. Run times are in doc/runtime.rst, the design review with each finding and its covering run in doc/design_review.rst, and the saturation margins at ss and 1.46 V in doc/headroom.rst.

## Use

The project needs ngspice 45 with its vlnggen script, Verilator, Icarus Verilog, Magic and Netgen, OpenROAD and Yosys with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with NumPy and pytest, the SKY130 PDK in $PDK_ROOT, and `signoff`, the sign-off tool that judges every row of the specification. Only its last line, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending. `make figures` also needs matplotlib, which CI does not use.

The main job, the whole circuit at the typical corner with its figures printed:

    make sim

The tests, which build the Verilator library and the bandgap layout, run the controller check and the Python tests, and then `signoff run` on every configuration in signoff/, bandgap and crossing beside vanbor, printing each log whole when all three have ended:

    make test

Runs outside CI, recorded in doc/: `make headroom`, `make edge-records` (the reset response against the supply's edge rate), `make crossings` (each block's bench at the corner crossings), the design review's `make recorded-r2 SEED=n`, `make recorded-r3 SEED=n` and `make recorded-r7`, and `make ramp100-seeds` (the residual after a calibration on the 100 µs ramp over 30 mismatch seeds at tt), which run with the extracted core of the last `signoff run signoff/vanbor.toml`. `make model-records` (the model's thresholds over temperature in 1 °C steps and 2000 samples at every corner) and `make figures` (the datasheet curves) read the same run. `make logic` and `make flow` run the controller's bench and flow alone, and `make flow-plot` draws the routed controller.

## Repository

| Folder | Content |
|---|---|
| spice/ | one block a file; vanbor.spice is the top level |
| layout/ | the Magic script that draws the bandgap core, and the plot script |
| rtl/ | vanbor_ctrl.sv, the sequencer and SAR |
| cosim/ | the d_cosim wrapper and its build script |
| benches/ | ngspice decks of the whole circuit, the drift and model command benches, the run helper for recorded runs, and block benches in benches/blocks/ |
| tb/ | the controller's self-checking bench and reset test in Icarus, and its run in ngspice through d_cosim with its check |
| flow/ | the OpenROAD flow configuration, constraints, timing script and the script that runs them |
| vanbor/ | the threshold extractor and the threshold model |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | pytest, own cases and planted faults |
| doc/ | datasheet, model record, design review table, run times, headroom and crossing records, design notes, the figure script and its plots |
