Measured figures against the budgets
====================================

This page compares what has been measured on core16 with the timing budget
and the cost budget of the specification. Every figure names the run that
made it, from the table of runs at the end.

The simulation cost breaks the budget
-------------------------------------

The cells bench on the extracted core16 costs 168 s of ngspice transient
time per simulated ns on one thread (run B), forty times the
4 s at which the specification asks for the bench set to be revisited. The
cost comes from the resistor network of the "rc" extraction. The same bench
costs 6.6 s per ns on the schematic (run F) and 7.1 s per ns on a
capacitance-only extraction (run G), while the read current there is 7%
higher, because the row ground resistance that the tracking cluster is
built to see is missing. At the measured cost, one checkerboard run of
128 ns would take about 6 hours at each corner on the core alone, and one
March C- run of 320 ns about 15 hours, so the bench set has to be revisited
before the array benches are written.

Timing budget
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 18 34 8

   * - Quantity
     - Estimate
     - Measured on core16
     - Run
   * - Bitline capacitance
     - 20 fF with the periphery
     - 14.7 fF for the core alone, 10.5 fF of wiring and 4.3 fF of the 16
       access junctions (0.27 fF each)
     - C
   * - Dummy bitline capacitance
     - tracking junctions at most a tenth
     - 14.6 fF, of which 4.3 fF (29%) are the 16 tracking junctions. The
       periphery must add at least 28 fF of fixed load to bring the
       junctions down to a tenth.
     - C
   * - Cell current, median, tt
     - 80 uA to 150 uA
     - 135.2 uA over the 16 cells of row 3, 135.5 uA over 40 mismatch
       samples (640 cells)
     - A, D
   * - Cell current sigma, tt
     - 7%
     - 9.5 uA, 7.0% of the median. The weakest of 640 cells is 0.771 of the
       median.
     - A, D
   * - Tracking current per enabled cell against the median cell current
     - 1 (a trackcell reads as a bitcell storing 0)
     - 0.993 to 1.016 over the 21 corners and k = 4, 5, 6 and 8
     - A, D
   * - Median cell current with the cluster ground 100 mV up, tt
     - not estimated
     - 116.5 uA, 14% below the plain read
     - A, D
   * - Wordline to sense enable, tt
     - 20 ps to 60 ps
     - not measured, no periphery yet
     -
   * - Simulation cost of the extracted core
     - 1 s to 4 s per simulated ns
     - 168 s per ns alone on the machine, 147 s to 255 s per ns with eight
       runs in parallel
     - B, A

The bench's median read current at tt is compared with a DC operating
point of one bitcell schematic with its bitline and wordline at VDD, which
gives 144.4 uA (run E). The extracted median is 6.8% lower, inside the 20%
that the comparison allows, and the difference is the wire resistance of
the extracted core. The 0.27 fF per access junction agrees with the
0.26 fF estimate of the timing budget.

Cost budget
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 22 38 10

   * - Item
     - Budget
     - Measured
     - Run
   * - Extraction of core16 with resistance (1648 transistors)
     - 2 to 3 minutes for 4,000 transistors
     - 16 s in signoff's pex check, and 7 s for the LVS extraction and
       match
     - A
   * - cells bench, 21 corners and 40 samples at tt (61 runs of 1.23 ns)
     - not set
     - 32.5 minutes on 8 cores, 232 minutes of processor time, so about
       116 minutes on 2 cores
     - A
   * - signoff run, whole
     - under 60 minutes for CI on 8 cores
     - 32.5 minutes
     - A

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Run
     - Command
     - Conditions
   * - A
     - ``signoff run signoff/sram16.toml``
     - commit d8c1a2a, 8 cores, all 61 bench runs in parallel eight at a
       time
   * - B
     - ``signoff sim signoff/sram16.toml cells --corner tt --samples 0``
     - the same bench alone on the machine
   * - C
     - ``python3 -m aketrack.bitline_cap`` on the extracted netlist of
       run A
     - tt, small-signal at 1 MHz with every other port held, and a 50 uA
       ramp from 1.7 V to 1.5 V, which agree within 0.5%
   * - D
     - ``python3 -m aketrack.cell_stats`` on the values of run A
     -
   * - E
     - ``python3 -m aketrack.cell_current_check`` on the values of run A
     - tt, 1.8 V, 27 C, the kit's combined models
   * - F
     - ``signoff sim signoff/sram16.toml cells --schematic --corner tt
       --samples 0``
     -
   * - G
     - the cells bench at tt on a copy of the configuration with
       ``parasitics = "c"`` for core16
     - not part of the sign-off configuration
