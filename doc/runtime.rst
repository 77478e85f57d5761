Run times
=========

The trip bench ramps VDD at 20 mV/µs and slows to 2 mV/µs only through the two threshold windows, so a run simulates about 220 µs of the whole circuit with the controller in the loop.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - Result
   * - trip, ff_hot, 85 °C, schematic, one ngspice thread (signoff sim signoff/vanbor.toml trip --corner ff_hot --samples 0 --at temp=85)
     - 3 min 38 s
     - 3 min 37 s
     - the run ended without cal_done, so its figures were void; made before the calibration source was rebuilt (doc/notes/calibration-source-width.md)

Two other ngspice runs shared the machine during that run.
