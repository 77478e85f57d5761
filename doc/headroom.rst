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
   * - comparator tail unit (xcomparator.xtail1 to 4)
     - 0.094
     - 0.081
     - 13
     - 0.17 µA each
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

The comparator tail is the tightest device, and it stays saturated. The calibration source and sink are off in the run state and are not in this table; the calibration block bench prints the source's margin (headroom_cal_source_mv) in the calibration state.

Devices in triode by design
---------------------------

The run also lists devices below their Vdsat that are meant to be there: the lower units of series stacks (the op-amp mirror stacks, the bias sinks, the POR pull-up string and the reference-good strings), the load side of the decided comparator and of the decided window detectors in the reference-good block (VDD is under the falling threshold, so the comparator rests at one rail), and the start-up sense device, which carries no current once the core runs.
