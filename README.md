# vanbor

vanbor is a brown-out and power-on reset macro for an always-on 1.8 V domain on SKY130. It holds rst_n low until VDD is good and then trips at 1.50 V falling, with 45 mV of hysteresis set by a resistor ratio. A Kuijk bandgap sets a reference of about 1.24 V, two res_high_po dividers bring the reference and VDD to 0.600 V at the trip point, and a continuous-time comparator decides. The op-amp offset of the bandgap, which the core multiplies by about 11, is measured and cancelled on every power-up by a five-bit successive-approximation search in a current DAC of the op-amp load, so the macro needs no production trim. A MOS-only detector holds reset while VDD is too low for any of this to work.

The analog blocks are hand-written SPICE netlists on the SKY130 devices, and the sequencer is synthesisable SystemVerilog that runs inside ngspice through d_cosim and Verilator.

## Block diagram

```
 VDD ──┬──────────────────────────────────────────────────────────────────┐
       │                                                                  │
   [por] ── [schmitt] ── por_n ───────────────────────────┐               │
       │                                                  │               │
   [bias] ── PTAT and VREF currents ──┬── [startup] ── bg_ready            │
       │                              │                   │               │
       │            [bandgap: opamp + trimdac + core + switches] ── vref  │
       │               ▲ cal, preset, code       │ decision     │         │
       │               │                         │          [refdiv]      │
       │               │                         │              │ vr      │
   [vdddiv] ── falling / rising tap ── vd ──▶ [comparator] ◀────┘         │
       │               │    ▲ sel_fall             │ vdd_good             │
       │               │    │                      ▼                      │
  clk, en ──▶ [ctrl: sequencer and SAR] ──▶ [glue: reset gate, buffers] ── rst_n, cal_done, code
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

## Results

Every figure below comes from a transistor-level simulation of the schematic (no layout has been drawn yet), made with the bench and corner named. Rows not met yet are listed with their reasons in signoff/pending.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| falling threshold after calibration (function_tt) | 1.46 to 1.54 V | 1.502 V | trip, tt 27 °C |
| rising threshold | at most 1.60 V | 1.557 V | trip, tt 27 °C |
| hysteresis | 30 to 60 mV | 55.1 mV | trip, tt 27 °C |
| reset_n transitions over the slow ramp | 2 | 2 | trip, tt 27 °C |
| op-amp offset left after calibration | at most 800 µV | 76 µV | trip, tt 27 °C |
| reset held low, 10 µs ramp | 0 ns | 0 ns | ramp10, tt |
| release after 1.62 V, 10 µs ramp | at most 40 µs | 33.2 µs | ramp10, tt |
| supply current after calibration | at most 16 µA | 10.4 µA | ramp10, tt |
| reset held low, 100 µs ramp | 0 ns | 0 ns | ramp100, tt |
| release after 1.62 V, 100 µs ramp | at most 40 µs | 25.7 µs | ramp100, tt |
| reset held low, 20 µs dip to 1.4 V | 0 ns | 0 ns | dip, tt |
| loop phase margin, run state | at least 45° | 120° | stability, tt |
| loop phase margin, hand-over | at least 45° | 113° | stability, tt |
| VREF within 1% after 1.62 V | at most 10 µs | 8.8 µs | startup, tt |
| reference drift, −20 to 85 °C at 1.50 V | at most 80 ppm/°C | 151 ppm/°C (not met) | drift, tt |

The trip figures were taken before the reference-divider and calibration-source changes recorded in doc/notes, and the ramp10 figures before the VDD divider was made faster. The whole-circuit figures at every corner are printed by `signoff run signoff/vanbor.toml`.

## Use

The project needs ngspice 45 with its vlnggen script, Verilator, Python 3 with NumPy, the SKY130 PDK in $PDK_ROOT, and `signoff`, the sign-off tool that judges every row of the specification. Only its last line, SIGNOFF PASS, means signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

The main job, the whole circuit at the typical corner with its figures printed:

    make sim

The tests, which build the Verilator library, run the controller check and the Python tests, and then `signoff run` on every configuration in signoff/:

    make test

## Repository

| Folder | Content |
|---|---|
| spice/ | one block a file; vanbor.spice is the top level |
| rtl/ | vanbor_ctrl.sv, the sequencer and SAR |
| cosim/ | the d_cosim wrapper and its build script |
| benches/ | ngspice decks of the whole circuit, the drift command bench, and block benches in benches/blocks/ |
| tb/ | the controller run in ngspice and its check |
| vanbor/ | the threshold extractor |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | pytest, own cases and planted faults |
| doc/ | design review table, run times, design notes |
