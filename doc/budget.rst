Measured figures against the budgets
====================================

This page compares what has been measured on core16 with the timing budget
and the cost budget of the specification. Every figure names the run that
made it, from the table of runs at the end.

The cost of each kind of run
----------------------------

The benches of core16 and core16_rows run on read-aware netlists, in
which the couplings of the nets that a read leaves quiet are moved to
ground (doc/reduced_netlist.rst). The read-type benches run at a 5 ps
maximum step, which the step study chose on those netlists (run BA), and
the wordline bench keeps 3 ps, because at 5 ps its wordline's rise moved
by 0.30 ps against a 1 ps run (run BB). At 3 ps that rise still moved by
0.118 ps at ff_1v98_m40, past the 0.1 ps that the step may take (run BF),
which stays open (doc/reduced_netlist.rst, Time steps). The table gives
the cost per simulated ns with eight runs in parallel on the machine, at
tt unless it says otherwise, before and after each of these levers.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Run
     - Reduced netlist
     - Read-aware netlist, same step
     - Read-aware netlist, 5 ps
   * - cells bench on core16, 10 ps
     - 20.0 s (run AP)
     - 8.9 s (run AP)
     - keeps 10 ps
   * - rc_compare's read probe on core16, 3 ps
     - 45.9 s, 42.7 s at ff_1v98_m40 (run AP)
     - 23.0 s, 25.9 s at ff_1v98_m40 (run AP)
     - 15.2 s (run BA)
   * - read cycle of the step study on core16, 3 ps
     - 49.0 s, 46.3 s at ff_1v98_m40 (run AP)
     - 24.4 s, 20.3 s at ff_1v98_m40 (run AP)
     - 14.1 s (run BA)
   * - wordline bench on core16_rows, 3 ps
     - 111.8 s (run AP)
     - 74.8 s (run AP)
     - keeps 3 ps
   * - read of rows 0, 7, 8 and 15 of core16_rows, 3 ps
     - 102.8 s to 106.4 s, median 105.8 s (run CA)
     - 63.8 s to 67.9 s, median 65.8 s (run CB)
     - 50.8 s to 56.2 s, median 54.1 s (run CD)

The read study of core16_rows (doc/cells.rst) is the nearest measure so far
of a read on sram16's read path. Its figures are the median of eight runs,
at tt at the four codes and at ff_1v98_m40 and ss_1v62_125 at codes 0 and
3. Alone on the machine it costs 41.6 s
per simulated ns at tt (run DB), so eight in parallel cost 1.25 times a
run alone. It misses the aim of 30 s per ns with eight in parallel by 1.8
times. Its read-aware netlist moved the dummy bitline's fall by up to
0.5 ps at code 0 against the reduced netlist at 3 ps, past the 0.2 ps that
a netlist may take, while the smallest splits agreed within 0.3 mV (runs
CA and CB). Its quiet nets are the study's own and are not accepted
against signoff's netlist, so sram16's read bench needs its own accepted
set.

The write and read pattern of ``aketrack.study.pattern_probe``, 20 ns at
the 200 ps pattern step, costs 10.8 s to 11.4 s per simulated ns on
core16_rows (run DA) and 2.6 s to 2.7 s on core16 (run DE), eight in
parallel. core16_rows costs 4.2 times core16 in a pattern, where its
row periphery drives every wordline and enable line.

Each run also pays a fixed part before its transient: reading the deck,
expanding subcircuits and the operating point. Loading the models from the
continuous files that signoff's header names, instead of the kit's
combined ``.lib`` section, cut a run's wall time from 19.2 s to 14.7 s
with the same figures (run AQ). Writing the cells through switches in the
operating point, instead of initial conditions, cut the wordline bench's
fixed part at tt from 57.8 s to 12.7 s (run BD), and the read study's from
a median of 94.5 s to 21.9 s with eight in parallel (runs CA and CD). A
rule for the periphery's own supply networks saved 2% to 3% and is not
kept (runs AR to AT).

Count of CI with sram16
-----------------------

sram16 is not assembled yet, so its cost is taken from core16_rows, the
part of it that is drawn. sram16 adds the column periphery and the
timing controller, about 750 devices to core16_rows' 3,111, so its cost
per simulated ns and its fixed part are taken as 1.25 times those of
core16_rows: 67.6 s per ns and 27 s with eight in parallel, 52.0 s per ns
and 15.5 s alone (runs CD and DB), and 13.9 s per ns for the patterns
(run DA). Alone and eight in parallel cost the same within 3% in a
pattern on an earlier reduction of core16_rows (runs AX and AY). A read is
taken as 1.0 ns from CLK to the last Q bit with the bitlines restored after it, and
a read of the trim bench, which ends at sense enable, as 0.8 ns. The read
bench reads the tail row plainly and under the noise step, the trim bench
reads it at the four codes, and edge_read reads sram16_edge like the read
bench. Every read-type row runs at the 21 corners and 40 mismatch samples
at tt, and the planted fault tracking_access_doubled runs split_mc's 40
samples. The comparison with signoff's netlist reads once at each code and
once under the noise step at three corners, on signoff's netlist and the
read-aware netlist at 5 ps and on the read-aware netlist at 1 ps. signoff's
netlist of core16_rows costs 2.9 times the read-aware one, and 1 ps costs
3.35 times 5 ps (runs BC and BA). The checkerboard is 64 cycles and March
C- 160 cycles, of 1.5 ns each. Every run pays its fixed part once.

.. list-table::
   :header-rows: 1
   :widths: 34 8 12 18 14 14

   * - Rows
     - Runs
     - Simulated ns in all
     - s per ns, eight in parallel / alone
     - Processor-minutes, eight in parallel
     - Processor-minutes, alone
   * - read: split, split_noise, access, read_energy
     - 61
     - 122
     - 67.6 / 52.0
     - 165
     - 121
   * - trim: trim_monotonic, trim_span
     - 61
     - 195
     - 67.6 / 52.0
     - 248
     - 185
   * - edge_read: edge_split, edge_split_noise, edge_access
     - 21
     - 42
     - 67.6 / 52.0
     - 57
     - 42
   * - the fault tracking_access_doubled on split_mc
     - 40
     - 80
     - 67.6 / 52.0
     - 108
     - 80
   * - comparison on sram16, signoff's netlist at 5 ps
     - 15
     - 12
     - 196 / 151
     - 53
     - 38
   * - comparison on sram16, read-aware netlist at 5 ps and 1 ps
     - 30
     - 24
     - 67.6 and 226 / 52.0 and 174
     - 72
     - 53
   * - checker
     - 3
     - 288
     - 13.9 / 13.9
     - 68
     - 67
   * - march
     - 3
     - 720
     - 13.9 / 13.9
     - 168
     - 167
   * - offset on sense_amp, precharge, the build, the layout checks, the
       tests and the other steps of ``make check``
     -
     -
     -
     - 16
     - 14

The sum is about 956 processor-minutes with eight runs in parallel. At
the 84% packing that whole runs have shown, about 400 processor-minutes in
60 minutes, that is about 143 minutes of CI on 8 cores, 2.4 times the
60 minutes. On 2 cores, where the cost alone applies, the 767
processor-minutes take about 457 minutes. The count does not fit 60
minutes on 8 cores. The patterns, the comparison on sram16 and the rest of
``make check`` alone come to about 377 processor-minutes, so no cost of
the read-type rows fits, where the aim was about 12 s per simulated ns
with eight in parallel. One March C- run takes about 55 minutes, past the
30 minutes allowed for one run, and after the build it is also the
longest path through CI. The benches of core16 and core16_rows that stand
in for sram16's (cells, coupling, wordline and their comparison, about
142 processor-minutes in run DC) leave CI once sram16's benches measure
the same figures, and are not counted. The table's last row is run DC's
158 processor-minutes less those 142.

The whole of today's ``.ci/run`` from a clean clone took 22.5 minutes on
8 cores and 158 processor-minutes (run DC), 1.5 minutes past the 21 minutes
aimed at. ``make check`` took 27.9 minutes before the operating point
change and the 5 ps read step (run AN) and 20.1 minutes before the
read-aware netlists and the acceptance on core16_rows (run AH). signoff's
spec check took 15.4 minutes of run DC, most of it the wordline bench's 21
runs, which cost 73.2 s to 81.2 s per simulated ns at its 3 ps step. On 2
cores the 158 processor-minutes take at least 79 minutes, past the 60
minutes, and that stays unmet.

No lever measured so far closes the gap. The levers left are these.

* The patterns, 236 processor-minutes, could take a shorter cycle or a
  step coarser than 200 ps, accepted on the bits read as the 200 ps step
  was. Neither is tried.
* The read-type netlist. In a probe of the cost review, removing the
  latches of the cells not accessed ran core16's read probe 1.5 times
  faster but moved a split by 2.5 mV, so a form of it that keeps their
  load exact is untried.
* The read-type rows' 40 mismatch samples are 120 of their 183 runs.
  The samples are the specification's and stay.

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
     - 520.1 ps at tt, 760.1 ps at ss_1v62_m40, the slowest corner, with
       a 10% to 90% rise of 75.4 ps at tt and 100.7 ps at ss_1v62_125
     - DC
   * - Lead of the enables over the wordline
     - 60 ps at tt, the detector and sense-enable buffer
     - 213.9 ps at tt, 159.8 ps to 320.4 ps over the 21 corners
     - DC
   * - WLEN to the dummy bitline's half fall through the row periphery
     - not estimated
     - 337 ps to 352 ps at tt, 245 ps to 255 ps at ff_1v98_m40 and 494 ps
       to 521 ps at ss_1v62_125, over the four codes and rows 0, 7, 8 and
       15, with no column periphery load
     - CD, CE
   * - Simulation cost of the extracted core
     - 1 s to 4 s per simulated ns
     - 15.2 s per ns for core16's read probe and 54.1 s per ns for a read
       of core16_rows, each on its read-aware netlist at 5 ps with eight
       runs in parallel, and 41.6 s per ns for the read of core16_rows
       alone
     - BA, CD, DB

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
     - 8.9 s per ns with eight in parallel on the read-aware netlist,
       against 20.0 s on the reduced netlist
     - AP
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
   * - Write and read pattern, 20 ns at a 200 ps step
     - 5 s per simulated ns on sram16
     - 11.1 s per ns on core16_rows and 2.7 s on core16 with eight in
       parallel, and 3.7 s per ns on core16 alone before the shields
     - DA, DE, J
   * - Read-aware netlists against signoff's, three corners
     - not set
     - 5.9 minutes on 8 cores, 44.6 processor-minutes
     - BC
   * - Read of core16_rows, four reads of 5.8 ns in all
     - 30 s per simulated ns with eight in parallel
     - 54.1 s per ns with eight in parallel, 41.6 s alone, and a fixed
       part of 21.9 s and 12.4 s
     - CD, DB
   * - ``make check``
     - under 15 minutes on 8 cores
     - 22.5 minutes for the whole of ``.ci/run`` from a clean clone, and
       158 processor-minutes, so at least 79 minutes on 2 cores
     - DC

Runs
----

Runs A to G were made before the reduced netlist existed, on signoff's own
netlist of core16. Runs H to T, W and AB to AE were made with the reduced
netlist, and runs U, V, X, Y, Z and AA need none. Runs A to Z and AB were
made on the core before the dummy bitline was shielded, and runs A to AH
before the enable lines were shielded. From run AL on, the benches
simulate read-aware netlists where the run says so. Runs AV to AZ were
made on an earlier reduction of core16_rows, and of them only AX and AY
are used here. Run CC was stopped before it ended and is not used.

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
   * - AI
     - ``python3 -m aketrack.checks.coupling`` on signoff's netlists of
       core16 and core16_rows, before and after the enable line shield
     -
   * - AJ
     - the read cycle of ``aketrack.extract.rc_compare`` at tt and k = 8
       on the reduced netlists with and without the enable line shield,
       with BL[8] saved
     - 3 ps, 60 ps ramps, not part of the sign-off configuration
   * - AK
     - ``make check`` in the working tree of the enable line shield
     - 8 cores, SIGNOFF OPEN
   * - AL
     - ``aketrack.benches.wordline_bench`` on signoff's netlist of
       core16_rows at tt
     - with other work on the machine, 10.3 minutes
   * - AM
     - the decks of ``aketrack.benches.wordline_bench`` at tt on signoff's
       netlist of core16_rows and on reduced netlists made by each
       reduction rule, with and without the cells set
     - not part of the sign-off configuration
   * - AN
     - ``make check`` in the working tree of the read-aware netlists
     - 8 cores, 27.9 minutes, 197 processor-minutes, SIGNOFF OPEN
   * - AO
     - ``python3 -m aketrack.extract.rc_compare --whole-rows --jobs 8``
     - 8 cores, 10.7 minutes
   * - AP
     - ``python3 -m aketrack.extract.rc_compare --cost-study --jobs 8``
     - eight in parallel, alone on the machine
   * - AQ
     - one deck of the project's own at tt with the kit's combined
       ``.lib`` section and with the model header of ``aketrack.models``
     - alone on the machine
   * - AR
     - ``aketrack.benches.wordline_bench`` on the reduced netlist of
       core16_rows with and without the periphery's supply rule, against
       signoff's netlist
     - tt, ff_1v98_m40 and ss_1v62_125, a trial version of the reduction
   * - AS, AT
     - the wordline bench with and without the supply rule, eight in
       parallel, on the earlier reduction of core16_rows (AS) and on the one
       now used (AT)
     - alone on the machine
   * - AU
     - the wordline bench at tt on trial reductions that also moved the
       periphery's bodies, merged its VSS links under 20 Ohm or merged every
       resistor between two periphery pieces
     - not part of the sign-off configuration
   * - AX, AY
     - ``python3 -m aketrack.study.pattern_probe --cell core16_rows``, once
       alone (AX) and eight at once (AY)
     - an earlier reduction of core16_rows
   * - BA
     - ``python3 -m aketrack.extract.rc_compare --step-study --jobs 8`` on
       the read-aware netlists of the core with both shields
     - 168 runs eight in parallel, 77.8 ps ramp, 11.0 minutes, 68
       processor-minutes
   * - BB
     - ``python3 -m aketrack.extract.rc_compare --wordline-step 5 --jobs 8``
     - 12 runs eight in parallel, 3.7 minutes, 25 processor-minutes
   * - BC
     - ``python3 -m aketrack.extract.rc_compare --jobs 8`` at the read step
       of 5 ps
     - eight in parallel, alone on the machine, 5.9 minutes, 44.6
       processor-minutes, exit 0
   * - BD
     - ``aketrack.benches.wordline_bench`` at tt with the cells set by
       initial conditions and by switches
     - alone on the machine
   * - BE
     - the same at tt, ff_1v98_m40 and ss_1v62_125
     -
   * - BF
     - ``python3 -m aketrack.extract.rc_compare --wordline-step 3 --jobs 8``
     - 12 runs eight in parallel, exit 1
   * - CA
     - ``python3 -m aketrack.study.rows_read`` at tt at the four codes and
       at ff_1v98_m40 and ss_1v62_125 at codes 0 and 3
     - the reduced netlist, 3 ps, eight in parallel, cells set by initial
       conditions
   * - CB
     - the same runs with ``--read-aware``
     - 3 ps, eight in parallel, cells set by initial conditions
   * - CD
     - the same runs with ``--read-aware --max-step-ps 5``
     - 5 ps, eight in parallel, alone on the machine, 6.1 minutes
   * - CE
     - ``python3 -m aketrack.study.rows_read --read-aware --max-step-ps 5``
       at ff_1v98_m40 and ss_1v62_125 at codes 1 and 2
     - four in parallel
   * - DA
     - ``python3 -m aketrack.study.pattern_probe --cell core16_rows``, eight
       at once
     - alone on the machine
   * - DB
     - ``python3 -m aketrack.study.rows_read --read-aware --max-step-ps 5``
       at tt and code 0
     - alone on the machine
   * - DC
     - ``git clone`` of main, then ``.ci/run`` with an empty HOME
     - 8 cores, exit 0, 22.5 minutes and 158 processor-minutes, SIGNOFF OPEN
   * - DD
     - ``git clone`` of main with the documents of run DC, then ``.ci/run``
       with an empty HOME
     - 8 cores, exit 0, 20.7 minutes and 146 processor-minutes, SIGNOFF OPEN
   * - DE
     - ``python3 -m aketrack.study.pattern_probe``, eight at once on core16
     - alone on the machine
   * - EA
     - ``git clone`` of the branch with the leaf cells' port labels, then
       ``.ci/run`` with an empty HOME
     - 8 cores, exit 0, 24.7 minutes and 174 processor-minutes, SIGNOFF OPEN
   * - EB
     - ``python3 -m aketrack.extract.rc_compare --wordline-step 3 --jobs 8``
       on the build of run EA
     - 12 runs eight in parallel, exit 1
   * - EC
     - the same with ``--jobs 4`` on a build of main before the port labels
     - ramp of run EA, beside run ED, exit 1
   * - ED
     - the same with ``--jobs 4`` on a second build with the port labels
     - ramp of run EA, beside run EC, exit 1
