Measured figures against the budgets
====================================

This page compares what has been measured on core16 with the timing budget
and the cost budget of the specification. Every figure names the run that
made it, from the table of runs at the end.

The simulation cost still breaks the budget
-------------------------------------------

The benches of core16 now run on the reduced RC netlist that
doc/reduced_netlist.rst describes. The cells bench costs 23.4 s per
simulated ns on it alone on the machine (run L), against 95.4 s on
signoff's own netlist in the same conditions (run M). With eight runs in
parallel, as in a whole sign-off run, it costs 29.7 s per ns at the median
and 24.3 s to 36.5 s over its 61 runs (run N). That misses the 20 s per ns
aimed at for eight runs in parallel, and it is six times the 4 s per ns at
which the specification asks for the bench set to be revisited.

The read benches cost more than the cells bench, because they need a 3 ps
maximum step where the cells bench takes 10 ps (doc/reduced_netlist.rst,
Time steps). At 3 ps the read probe on the reduced netlist of the shielded
core costs 36.8 s to 41.5 s per simulated ns with eight runs in parallel,
and the read cycle 36.4 s to 39.9 s (runs AC and AE). A 5 ps step would cost
26 s to 29 s, but it moved a split of the read cycle by 1.21 mV at
ff_1v98_m40, past the 1 mV that the step may take. Truncation control
(``trtol=1``) saved nothing at any step. The pattern benches take a 200 ps
step, and a 20 ns write and read pattern on core16 costs 3.7 s per ns alone
(run J).

A whole ``signoff run`` of the configuration took 6.1 minutes on 8 cores
with the cells bench alone (run N), where it took 32.5 minutes on
signoff's netlist (run A). With the precharge and offset benches added,
its spec check took 6.0 minutes (run W).

Projected cost of the sram16 rows
---------------------------------

sram16 does not exist yet, so its cost per simulated ns is taken as 1.5 times
core16's, for about 2,500 devices against core16's 1648. The simulated time
is the specification's: reads start precharged and last about 0.75 ns, the
read bench reads rows 0, 7, 8 and 15 plainly and under the noise step back to
back, and the trim bench reads one row at the four codes, about 820 ns of
read-type runs in all. The checkerboard is 128 ns and March C- 320 ns, at
three corners each. The read-type cost is run AC's and AE's 39 s per ns on
core16 at the 3 ps step with eight runs in parallel, and the cost alone is
taken as that divided by run N's ratio of 1.27.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 13 13

   * - Rows
     - Runs
     - Simulated ns
     - Step
     - s per ns on sram16, eight in parallel / alone
     - Processor-minutes, eight in parallel
     - Processor-minutes, alone
   * - read, trim, the doubled-width fault and edge_read
     - 183
     - 820
     - 3 ps
     - 58.5 / 46
     - 800
     - 630
   * - checker and march
     - 6
     - 1,344
     - 200 ps
     - 7.0 / 5.6
     - 157
     - 125
   * - reduced netlist against signoff's on sram16
     - 45
     - single reads
     - 3 ps and 1 ps
     - (estimate of the specification)
     - 75
     - 59
   * - cells on core16 (measured, run N)
     - 61
     - 75
     - 10 ps
     - 29.7 / 23.4
     - 37
     - 29
   * - reduced netlist against signoff's on core16 (measured, run AE)
     - 42
     - 6
     - 3 ps, 1 ps, 10 ps
     - mixed
     - 19
     - 19
   * - offset on sense_amp (measured, runs W and Z)
     - 120
     - 2,400
     - 1 ps
     - 0.27 / 0.27
     - 11
     - 11
   * - wordline on core16_rows (measured, run AH)
     - 21
     - 59
     - 3 ps
     - 67 / 53 (alone taken as run N's ratio)
     - 66
     - 52

The sum is about 1,170 processor-minutes with eight runs in parallel, about
146 minutes of CI on 8 cores. On 2 cores, where two runs share the machine
and the cost alone applies, the sum of about 920 processor-minutes is about
460 minutes. Both are past the 60 minutes of the CI budget, by 2.3 times on
8 cores and 7 times on 2. For 60 minutes on 8 cores the read-type rows may
take about 180 processor-minutes, which is 13 s per simulated ns on sram16,
or about 9 s per ns on core16 at the read step. The reduction that kept the
tracking cells' storage nodes whole and joined the data cells' storage nodes
and VDD saved 15% and failed the comparison (run AD), and truncation control
saved nothing, so shorter reads are the lever left. One March C- run would
take 30 minutes alone and 38 minutes with eight runs in parallel, at or past
the 30 minutes allowed for one run.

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
       access junctions (0.27 fF each). The precharge cell adds 10.6 fF
       and the sense amplifier 40.9 fF with SAE low, 66.2 fF in all before
       the write driver
     - C, X
   * - Dummy bitline capacitance
     - tracking junctions at most a tenth
     - 14.5 fF with the shield, of which 4.3 fF (30%) are the 16 tracking
       junctions. The periphery must add at least 28 fF of fixed load to
       bring the junctions down to a tenth.
     - C, AA
   * - Cell current, median, tt
     - 80 uA to 150 uA
     - 135.2 uA over the 16 cells of row 3, 135.6 uA over 40 mismatch
       samples (640 cells)
     - N, D
   * - Cell current sigma, tt
     - 7%
     - 9.5 uA, 7.0% of the median. The weakest of 640 cells is 0.771 of the
       median.
     - N, D
   * - Tracking current per enabled cell against the median cell current
     - 1 (a trackcell reads as a bitcell)
     - 0.993 to 1.016 over the 21 corners and k = 4, 5, 6 and 8
     - N, D
   * - Median cell current with the cluster ground 100 mV up, tt
     - not estimated
     - 116.4 uA, 14% below the plain read
     - N, D
   * - Dummy bitline fall to half the supply, k = 4, tt
     - not estimated
     - 41.3 ps from the enables' 50% rise on the shielded core, with
       60 ps ramps and no periphery load
     - AE
   * - Wordline to sense enable, tt
     - 20 ps to 60 ps
     - not measured, no timing controller yet
     -
   * - Wordline enable to the far end of the wordline
     - not estimated
     - 517.6 ps at tt, 755.3 ps at ss_1v62_m40, the slowest corner, with
       a 10% to 90% rise of 73.7 ps at tt and 98.9 ps at ss_1v62_125
     - AH
   * - Lead of the enables over the wordline
     - 60 ps at tt, the detector and sense-enable buffer
     - 217.9 ps at tt, 163.2 ps to 324.5 ps over the 21 corners
     - AH
   * - Simulation cost of the extracted core
     - 1 s to 4 s per simulated ns
     - 23.4 s per ns alone on the reduced netlist and 29.7 s per ns with
       eight runs in parallel, against 95.4 s per ns alone on signoff's
       netlist
     - L, N, M

The bench's median read current at tt is compared with a DC operating
point of one bitcell schematic with its bitline and wordline at VDD, which
gives 144.4 uA (run E). The extracted median is 6.8% lower, inside the 20%
that the comparison allows, and the difference is the wire resistance of
the extracted core. The 0.27 fF per access junction agrees with the
0.26 fF estimate of the timing budget.

The statistics are taken from the figures that every bench run printed.
signoff's spec/values.csv keeps a value that one run prints twice only once.
In run N this dropped one of the 16 cell currents at five corners and moved
their medians by up to 0.12 uA. None of the 40 tt samples lost a cell
current, so the mismatch figures are the same either way.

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
     - 7 s for ``signoff extract`` and under 1 s for the reduction, each
       timed alone, and 4 s for each of signoff's lvs and pex checks in
       run N
     - N
   * - cells bench, one run of 1.23 ns
     - 20 s per simulated ns with eight runs in parallel
     - 29.7 s per ns at the median with eight in parallel, 23.4 s per ns
       alone
     - N, L
   * - cells bench, 21 corners and 40 samples at tt (61 runs)
     - not set
     - 37 processor-minutes of transient time, 6.1 minutes on 8 cores for
       the whole signoff run
     - N
   * - offset bench, one run of 24 transients, about 20 ns
     - not set
     - 5.2 s to 5.5 s alone and 5.3 s with eight in parallel, 0.27 s per
       simulated ns
     - Z
   * - offset bench, 40 samples at three corners (120 runs)
     - not set
     - 11 processor-minutes
     - W, Z
   * - Write and read pattern on core16, 20 ns
     - 5 s per simulated ns on sram16
     - 3.7 s per ns alone at a 200 ps step, 14.3 s per ns at 10 ps
     - J, K
   * - Reduced netlist against signoff's, three corners (42 runs)
     - not set
     - 2.6 minutes on 8 cores, 19 processor-minutes
     - AE
   * - ``make check``
     - under 15 minutes on 8 cores
     - 20.1 minutes in the working tree with core16_rows and its wordline
       bench, and 135 processor-minutes, so at least 68 minutes on 2 cores.
       Before them the whole of ``.ci/run`` from a clean clone took 9.4
       minutes and 63.6 processor-minutes
     - AH, AF

Runs
----

Runs A to G were made before the reduced netlist existed, on signoff's own
netlist of core16. Runs H to T, W and AB to AE were made with the reduced
netlist, and runs U, V, X, Y, Z and AA need none. Runs A to Z and AB were
made on the core before the dummy bitline was shielded.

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
     - ``python3 -m aketrack.extract.bitline_cap`` on the extracted netlist of
       run A
     - tt, small-signal at 1 MHz with every other port held, and a 50 uA
       ramp from 1.7 V to 1.5 V, which agree within 0.5%
   * - D
     - ``python3 -m aketrack.study.cell_stats`` on the bench runs of run N
     - each run's figures.txt written from the lines that the run printed
       in its command.log, because run N came before the bench wrote the
       file itself
   * - E
     - ``python3 -m aketrack.benches.cell_current_check`` on the bench runs of
       run N
     - tt, 1.8 V, 27 C, the kit's combined models, as run D
   * - F
     - ``signoff sim signoff/sram16.toml cells --schematic --corner tt
       --samples 0``
     -
   * - G
     - the cells bench at tt on a copy of the configuration with
       ``parasitics = "c"`` for core16
     - not part of the sign-off configuration
   * - H
     - ``python3 -m aketrack.extract.rc_compare``
     - 8 jobs on 8 cores
   * - I
     - ``python3 -m aketrack.extract.rc_compare --step-study``
     - 8 jobs on 8 cores, the reduced netlist only
   * - J
     - ``python3 -m aketrack.study.pattern_probe``
     - tt, 200 ps maximum step, alone on the machine
   * - K
     - ``python3 -m aketrack.study.pattern_probe --max-step-ps 10``
     - tt, alone on the machine
   * - L
     - ``signoff sim signoff/sram16.toml cells --corner tt --samples 0``
     - the reduced netlist, alone on the machine
   * - M
     - ``signoff sim signoff/sram16.toml cells --corner tt --samples 0
       -D reduced=``
     - signoff's own netlist, alone on the machine
   * - N
     - ``signoff run signoff/sram16.toml``
     - the reduced netlist, 8 cores, all 61 bench runs in parallel eight at
       a time
   * - O
     - the deck of ``aketrack.benches.cells_bench`` at tt written with a 2 ps
       maximum step and run by ``aketrack.ngspice``
     - the reduced netlist, alone on the machine
   * - P
     - ``git clone`` of main, then ``.ci/run`` with an empty HOME
     - 8 cores
   * - Q
     - the deck of ``aketrack.benches.cells_bench`` at tt, cut to 100 ps and ending
       in ``rusage all``, on each netlist
     - the fill-in that ngspice reports for KLU's factors
   * - R
     - the deck of ``aketrack.benches.cells_bench`` at tt written with 20 ps and
       with 50 ps maximum steps, run by ``aketrack.ngspice``, its currents
       compared with run H's on signoff's netlist
     - the reduced netlist, alone on the machine
   * - S
     - ``python3 -m aketrack.study.tail_study``
     - the reduced netlist, 40 mismatch samples at each of ss_1v62_125,
       fs_1v62_125 and ff_1v98_m40, 120 runs eight at a time, 12.8 minutes
       on 8 cores
   * - T
     - ``make check`` in the working tree, then ``python3 -m
       aketrack.study.tracking --study build/tail_study``
     - the reduced netlist, 8 cores
   * - U
     - ``signoff run signoff/sram16.toml --only faults -v``
     - the two layout faults, 4 s
   * - V
     - ``signoff sim CONFIG offset --schematic --corner ss_1v62_m40
       -D reduced=`` on three copies of the configuration whose sense
       amplifier schematic had isolation fingers of 3 um, 4 um and 5 um
     - 40 samples each, with the offset bench as in run W
   * - W
     - ``make check`` in the working tree of the sense amplifier change
     - 8 cores, 9.8 minutes
   * - X
     - ``python3 -m aketrack.extract.pin_load`` on the extracted sense_amp and
       precharge netlists of run W, and on the amplifier's schematic
     - tt, each other port held at VDD or ground as in a read
   * - Y
     - the precharge and offset decks of ``signoff sim`` at sf_1v62_m40 and
       tt, run by ngspice on copies of the extracted netlists with devices
       added, widths changed or wiring resistors shorted
     - not part of the sign-off configuration
   * - Z
     - ngspice on the offset decks of run W, tt, ss_1v62_m40 and
       ff_1v98_125 sample 1 alone, then tt samples 1 to 8 together
     - 8 cores
   * - AA
     - ``make`` with the shield, ``make layout_check``, ``signoff run
       signoff/sram16.toml --only drc,lvs,pex,faults``, and ``python3 -m
       aketrack.checks.coupling`` on signoff's netlist and the reduced one
       before and after the shield
     - drc, lvs and pex of core16 clean, the three faults caught
   * - AB
     - ``python3 -m aketrack.extract.rc_compare --step-study --jobs 6`` on
       the unshielded core
     - 168 runs, 20 minutes on 8 cores
   * - AC
     - ``python3 -m aketrack.extract.rc_compare --step-study --jobs 8`` on
       the shielded core
     - 168 runs, 16 minutes on 8 cores, 123 processor-minutes
   * - AD
     - ``python3 -m aketrack.extract.rc_reduce`` with the options of the
       further reduction (doc/reduced_netlist.rst), then ``python3 -m
       aketrack.extract.rc_compare --reduced`` on its output, on the
       unshielded and the shielded core
     - 42 runs each, eight in parallel, 2.5 minutes each
   * - AE
     - ``python3 -m aketrack.extract.rc_compare --jobs 8`` on the shielded
       core, then ``make check`` in the working tree
     - 8 cores, 9.8 minutes and 66 processor-minutes for ``make check``
   * - AF
     - ``git clone`` of main at the shield and step study change, then
       ``.ci/run`` with an empty HOME
     - 8 cores, exit 0, SIGNOFF OPEN
   * - AG
     - ``make all`` with the row periphery's sizes and the dummy load
       counts changed through the tiler's sizes and AKETRACK_LOADS, then
       ``aketrack.benches.wordline_bench`` on each reduced netlist at tt,
       ss_1v62_125 and ss_1v62_m40
     - 14 builds, one to three runs each, not part of the sign-off
       configuration
   * - AH
     - ``make check`` in the working tree of the row periphery change
     - 8 cores, 20.1 minutes, 135 processor-minutes, SIGNOFF OPEN
