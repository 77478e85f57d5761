Run times
=========

The trip bench ramps VDD at 20 mV/µs and slows to 2 mV/µs only through the two threshold windows. With its clock started 30 µs after the supply, a run simulates about 250 µs of the whole circuit with the controller in the loop.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - Result
   * - trip, ff_hot, 85 °C, schematic, one ngspice thread, nothing else running (signoff sim signoff/vanbor.toml trip --corner ff_hot --samples 0 --at temp=85)
     - 4 min 20 s
     - 4 min 20 s
     - falling threshold 1.504 V, rising 1.559 V, residual 474 µV, code 19

The run takes about four times the 60 s of one core that the bench profile was meant to reach. The whole-circuit transient with the controller in d_cosim is the cost, and it is paid by each of the 37 trip runs of a CI run (tt at 27 °C, three corners at −20 and 85 °C, and 30 mismatch seeds), which signoff spreads over the cores of the machine.
