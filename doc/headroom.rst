Headroom
========

The saturation margin of every analog transistor was read at the slow corner (ss, res and cap high) at −20 °C with VDD at 1.46 V, just under the falling threshold, where the supply is lowest while reset must still be decided correctly. The run is `make headroom` (benches/headroom.sp through benches/headroom.py) on the schematic: the reference with its next stages, sequencer outputs held in the run state at code 10000, a 10 µs ramp and 50 µs of settling, with the operating point read at the end of the transient. The table is from the run made after the VREF-current loop of the bias was changed (design review, S24). The margin is Vds − Vdsat as ngspice reports it. Switches of minimum length and devices under 1 nA are left out.

Devices that must be saturated
------------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Vds (V)
     - Vdsat (V)
     - Margin (mV)
     - Current
   * - comparator tail unit (xcomparator.xtail1 to 8), with the pair at 20 µm by 4 µm
     - 0.110
     - 0.081
     - 29
     - 0.18 µA each
   * - op-amp output stage unit (xoa.xm5a to j)
     - 0.211
     - 0.160
     - 51
     - 0.38 µA each
   * - PTAT core pfet of the bias (xbias.xmpcore1)
     - 0.179
     - 0.100
     - 79
     - 0.19 µA
   * - VREF-over-resistor nfet of the bias (xbias.xvref.xmnvref)
     - 0.284
     - 0.181
     - 103
     - 0.23 µA
   * - comparator input (xcomparator.xinm)
     - 0.182
     - 0.053
     - 129
     - 0.39 µA
   * - op-amp tail (xoa.xmt1)
     - 0.222
     - 0.081
     - 141
     - 0.19 µA
   * - op-amp input pair (xoa.xm1, xm2)
     - 0.43
     - 0.066
     - 361
     - 0.19 µA
   * - trim DAC divider out units (xsplit_d.xout, xsplit_n.xout)
     - 0.42
     - 0.035
     - 387
     - 13 nA
   * - mirror load, top unit of each stack (xoa.xm3a4, xm4a4)
     - 0.71
     - 0.089
     - 618
     - 0.10 µA

The comparator tail row comes from a later run, after the tail was doubled to eight units and the pair widened (see below); the other rows are from the run after S24. With eight units and the old 10 µm by 8 µm pair the tail read 0.071 V against 0.081 V. The calibration source and sink are off in the run state and are not in this table; the calibration block bench prints the source's margin (headroom_cal_source_mv) in the calibration state.

Slow and hot
------------

The same run at ss, res and cap high, 85 °C and 1.46 V (`make headroom` with ``--temp 85``, schematic, after the comparator's tail was doubled and its pair widened) puts three devices out of saturation by ngspice's Vdsat. The output stage's Vds is VDD less VREF, so it shrinks with the supply; at 85 °C its inversion level, and with it Vdsat, is higher than at −20 °C.

.. list-table::
   :header-rows: 1

   * - Device
     - Vds (V)
     - Vdsat (V)
     - Margin (mV)
     - Current
   * - op-amp output stage unit (xoa.xm5a to j)
     - 0.208
     - 0.235
     - −28
     - 0.48 µA each
   * - op-amp tail (xoa.xmt1, xmt2)
     - 0.105
     - 0.123
     - −18
     - 0.24 µA each
   * - comparator tail unit (xcomparator.xtail1 to 8), before the pair was widened
     - 0.106
     - 0.123
     - −16
     - 0.24 µA each

The comparator's pair is now 20 µm by 4 µm instead of 10 µm by 8 µm (same area, four times the W/L), which lowers its gate-source voltage and leaves its tail 29 mV of margin at −20 °C. The two op-amp devices sit in the drawn core and are not mended: a lower inversion level of the output stage changes its ratio to the load mirror, which keeps the systematic offset flat over temperature. The loop keeps its phase margin there (loop_phase_margin rows), and the residual offset rows are met at ss_cold at 85 °C.

Devices in triode by design
---------------------------

The run also lists devices below their Vdsat that are meant to be there: the lower units of series stacks (the op-amp mirror stacks, the bias sinks, the POR pull-up string and the reference-good strings), the load side of the decided comparator and of the decided window detectors in the reference-good block (VDD is under the falling threshold, so the comparator rests at one rail), and the start-up sense device, which carries no current once the core runs.
