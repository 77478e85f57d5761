# Calibration decided at another output-stage current than the run state

The search landed up to a whole step away from the run-state null. The calibration block bench (benches/blocks/calibration.sp) steps the code from 0 to 31 in both switch states and compares the code at which the calibration-state decision flips with the code at which the run-state a − b crosses zero. The half-LSB cell is on in the run state only, so a correct calibration state flips half a step above the run null.

With the trim DAC built from one unit device, the output stage built from the load mirror's unit, and the PTAT bias resistor cut from the core's own resistor unit, the first run of this bench at tt gave a flip 0.27 to 0.33 steps below its target (−20, 27 and 85 °C). The calibration sink (17 PTAT and 3 VREF units) loaded the output stage with 5.6 µA at 27 °C where the run state draws 4.9 µA for the core and the reference divider. The first-stage gain refers that difference in the output-stage gate voltage to the input, and one PTAT unit of sink moved the flip by about 0.1 step. The core top mattered far less: 35 mV of difference in the top moved the flip by 0.01 step.

The run current was fitted with the two kinds of unit at −20 and 85 °C. It is close to 13.2 PTAT units and 4.4 VREF units, because the divider current follows VREF over a resistor and the core current is not exactly eight PTAT units per branch. The sink is now 13.5 PTAT units and 4 VREF units, the half unit being two units in series. The calibration source stays on PTAT units only and is now 17.5 units, which puts the top within 27 mV of its run level at every corner and temperature.

Results of the block bench on the schematic, code 16 and VDD at the corner's supply:

| Corner | Temperature (°C) | Flip minus half a step minus run null (steps) | Step (mV) | Offset at code 16 (mV) |
|---|---|---|---|---|
| tt | −20 | 0.012 | 0.448 | 0.058 |
| tt | 27 | 0.010 | 0.452 | 0.025 |
| tt | 85 | 0.004 | 0.46 | 0.064 |
| ss | −20 | 0.082 | 0.448 | 0.101 |
| ff | −20 | −0.052 | 0.451 | 0.019 |
| ff | 85 | −0.065 | 0.483 | 0.003 |

The step is the mean over codes 8 to 23. The flip moves by at most 0.03 steps between VDD 1.50 and 1.98 V at tt, so a search at the first report picks the code that a search at full supply picks.
