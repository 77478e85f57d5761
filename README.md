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

Every figure below comes from a transistor-level simulation of the schematic (no layout has been drawn yet), made by `signoff run signoff/vanbor.toml` with the bench and corner named. The corners are tt (1.80 V, 27 °C), ss_cold (1.62 V, −20 °C) and ff_hot (1.98 V, 85 °C), and the trip rows also run each corner at −20 and 85 °C. Rows not met yet are listed with their reasons in signoff/pending.

| Row | Limit | Figure | Bench, where |
|---|---|---|---|
| falling threshold after calibration (function_tt) | 1.46 to 1.54 V | 1.507 V | trip, tt |
| falling threshold, every corner and temperature | 1.46 to 1.54 V | 1.504 to 1.517 V | trip, 6 runs |
| falling threshold, 30 mismatch seeds | 1.46 to 1.54 V | 1.494 to 1.526 V | trip, tt |
| rising threshold | at most 1.60 V | 1.559 to 1.572 V | trip, 6 runs |
| hysteresis | 30 to 60 mV | 53.6 to 57.6 mV | trip, 6 runs |
| reset_n transitions over the slow ramp | 2 | 4 at tt, 85 °C, else 2 (not met) | trip, 6 runs |
| op-amp offset left after calibration | at most 800 µV | 249 to 1013 µV (not met) | trip, 6 runs |
| same, 30 mismatch seeds | at most 800 µV | 28 to 1108 µV (not met) | trip, tt |
| op-amp offset before calibration (printed) | none | −3.90 to −0.57 mV, σ 1.04 mV over 30 seeds | trip |
| reference drift | at most 80 ppm/°C | 77 to 295 ppm/°C (not met at tt and ff_hot) | drift, 3 corners |
| reset held low, 10 µs and 100 µs ramps | 0 ns | 0 ns | ramp10, ramp100, 3 corners |
| release after 1.62 V, 10 µs ramp | at most 40 µs | 31.0 to 33.2 µs | ramp10, 3 corners |
| release after 1.62 V, 100 µs ramp | at most 40 µs | 23.2 to 26.4 µs | ramp100, 3 corners |
| supply current after calibration | at most 16 µA | 11.3 µA | ramp10, tt |
| reset held low, 20 µs dip to 1.4 V | 0 ns | 0 ns, 1 ns at ss_cold (not met) | dip, 3 corners |
| loop phase margin, run and hand-over | at least 45° | 118° to 121° | stability, 3 corners |
| VREF within 1% after 1.62 V | at most 10 µs | 4.6 to 6.6 µs | startup, 3 corners |
| residual after a dip to 1.25 V in the search (own row) | at most 800 µV | 47 to 556 µV | caldip, 3 corners |
| reset held at a supply stalled at 1.45 V (own row) | 0 ns | 0 ns | stall, 3 corners |

The ss_cold figures of ramp10, ramp100 and startup come from single runs made after the extractor learnt to accept a supply that settles a few µV under 1.62 V (signoff sim, ss_cold). The model, the logic bench and the flow rows have no bench yet.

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
