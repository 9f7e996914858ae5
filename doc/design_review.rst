Design review table
===================

A design review of the sram16 specification found ten failing cases, R1
to R10, and a second review added three more, S1 to S3. A review of the
cost revision of the specification found five, E1 to E5, and the comparison of the
reduced netlist found two faults in the drawn core, C1 and C2, and listing the leaf
cells on their own one more, C3. The tracking arithmetic
on core16's own currents found one more, T1, and the column periphery's
benches found three, A1 to A3. A review of the read path plan found five,
P1 to P5, and a review of the cost plan six, B1 to B6. Each row gives the case,
its severity, the fix or the reason there is none yet, and the test or run
that covers it. A row marked open names the part that will cover it. The
runs are named in doc/budget.rst.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Doubling the tracking access widths also doubles the tracking
       junctions on the dummy bitline, so the fault speeds the dummy bitline
       up by less than the current ratio and the split row without mismatch
       never catches it.
     - blocker
     - The fault is judged on split_mc, and the dummy bitline gets a fixed
       wire load so that the tracking junctions are at most a tenth of it.
       In core16 the 16 tracking junctions are 4.3 fF of the dummy
       bitline's 14.6 fF, so the periphery must add at least 28 fF. The
       load and the fault entry are open, with the periphery and sram16.
     - Measured: the dummy bitline capacitance and its junction share in
       core16 (doc/budget.rst). Open: the tracking_access_doubled fault
       entry and the calibration report.
   * - R2
     - An enable line carrying only its own few gates rises about 30 ps
       ahead of the wordline, and sense enable fires before the split has
       developed.
     - major
     - Done. Each enable line is driven by a copy of the row driver, through
       a copy of the gated predecoder, and loaded like a wordline by the
       tracking gates on it, a dummy load of access-sized gate pairs and its
       routing, with the pair counts set on the extracted block. The
       wordline bench on core16_rows holds each enabled line's rise at its
       farthest tracking cell within 15% of the accessed wordline's at
       column 15 (row enable_rise_match). In run AH it stayed within
       5.0% to 7.9% at the 21 corners.
     - The wordline bench and the row enable_rise_match at 21 corners
       (run AH). Open: the trim bench.
   * - R3
     - Behind its isolation devices the latch sees a fraction of the
       bitline split, which a static offset bench never shows.
     - major
     - Done. The offset bench discharges each bitline with a current sink
       at the corner's median read current into a bitline-sized
       capacitance, stops the sink at SAE's 50% rise and refers the offset
       to the bitline split there. In the plain runs of tt sample 1 the
       latch still trails the bitlines by 29 mV to 30 mV at SAE's
       midpoint.
     - The offset bench and the rows sa_offset, sense_split_bl and
       sense_split_blb on the extracted amplifier (run W), and
       ``aketrack.benches.offset_point`` (doc/cells.rst, Sense amplifier).
   * - R4
     - Tying the near storage node low shorts the near pull-down, so the
       tracking current is the access device's alone, 1.23 to 1.35 times a
       bitcell's, and the tail bit fails the tracking arithmetic.
     - major
     - Done. The trackcell ties only the far node and the far bitline
       contact to VDD, and the near node is held low by its own pull-down.
     - The cells bench on extracted core16: the tracking current per
       enabled cell is 0.993 to 1.016 times the median cell current over
       the 21 corners (doc/budget.rst).
   * - R5
     - Tables 2 and 3 of the tracking cluster paper reproduce only with the
       cell spread and tracking current of Table 1, and one tie in Table 1
       turns into a fail in floating point.
     - minor
     - Done. ``aketrack.study.tracking`` holds the spread at 19.6 uA and the
       tracking current at 79.5 uA for Tables 2 and 3, and rounds both
       currents to 0.1 uA before it compares them.
     - tests/test_tracking.py reproduces every verdict and every I_SENSE
       of the three tables within 0.11 uA. The closest margin is 0.118 uA
       (Table 2, VBB+). doc/tracking.rst gives the rows.
   * - R6
     - With nine cells between straps in the centre segment, the
       trackcell's p-diffusion lies beyond the latch-up reach of the
       nearest n-tap.
     - major
     - Done. The clamp strip in the cluster column carries an n-tap beside
       its p-tap, and the n-well runs unbroken along the row.
     - signoff drc of core16, the kit's deck and Magic's full rules with
       LU.2 and LU.3, no violation.
   * - R7
     - The pattern benches need hundreds of simulated nanoseconds, which at
       the assumed cost would not fit a run or CI.
     - blocker
     - The benches were split into checker and march. The benches run on
       a reduced RC netlist, and the pattern benches take a 200 ps step, at
       which a 20 ns write and read pattern reads all 80 bits back. On
       core16_rows it costs 11.1 s per simulated ns with eight runs in
       parallel, so one March C- run of 240 ns on sram16 is counted at
       55 minutes, past the 30 minutes allowed for one run. The patterns
       are 236 of the 956 processor-minutes of the count. The severity
       stands.
     - Measured: the pattern probe on core16 and core16_rows (runs DE and
       DA) and the count in doc/budget.rst. Open: the checker and march
       benches.
   * - R8
     - The planned bench load is several times the CI limit on a 2-core
       machine.
     - major
     - Bench minutes are counted from measured cost for 8 and 2 cores. The
       whole signoff run of core16 fell from 32.5 to 6.1 minutes on
       8 cores. The read benches take a 5 ps step on read-aware netlists,
       and the count for every locked sram16 row is about 143 minutes of
       CI on 8 cores and 457 on 2. The severity stands.
     - Measured: the count in doc/budget.rst, from runs CD, DB, DA, BA and
       BC. Open: the read, trim, edge and pattern benches on sram16.
   * - R9
     - Under a layout fault signoff lets a bench probe only nets labelled in
       the top cell, so a bench that probes inner bitlines would be void.
     - major
     - The sram16 tiler is to label BL[i], BLB[i], WL[i], SAE, DBL and the
       cluster enables in the top cell. core16 already has them as pins.
     - Open: the sram16 tiler and the tracking_access_doubled fault.
   * - R10
     - The clamp's poly and diffusion would make a whole-cell XOR of
       trackcell against bitcell never empty, and a sliver filter wide
       enough to hide it would hide a one-step poly shift too.
     - major
     - Done. The clamp is a cell of its own beside the trackcell, outside
       the bitcell outline, and trackcell and bitcell draw their poly and
       diffusion with one procedure. ``aketrack.checks.xor_check`` compares the
       two over the bitcell outline with no tolerance.
     - ``make check`` runs the XOR check on the built core16, where both
       areas are 0. The tracking_poly_shift fault moves the trackcell's
       poly by 5 nm and leaves 0.0715 um2 of poly XOR, which equals 5 nm
       times the 14.3 um of vertical poly edges and a count of 5 nm
       pixels. signoff's faults check catches it (run U in
       doc/budget.rst).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The tracking cells discharge the dummy bitline and trip the detector
       before the accessed wordline rises, because the enables lead the
       wordline by the detector and buffer delay. The accessed row's ground
       bounce then starts too late to delay sense enable, and a read bench
       that holds the cluster ground high for the whole read hides this.
     - major
     - Not built yet. The timing controller must keep the tracking cells
       discharging when the accessed wordline rises, and the read bench
       must also step the cluster ground up at the wordline's rise and
       report the smaller split.
     - Open: the timing controller and the read bench (pending rows
       split_noise, split_noise_mc and timing_controller). From the
       measured 14.6 fF and 545 uA at k = 4 and tt, the dummy bitline of
       the core falls by half the supply in 24 ps. With the 28 fF of load
       that R1 asks for it takes 71 ps at k = 4 and 36 ps at k = 8, so
       with a lead of 60 ps the higher codes trip before the wordline
       rises and the case holds. The drawn row periphery makes the lead
       larger still, 218 ps at tt and 163 ps to 325 ps over the 21
       corners (run AH),
       because its delay pair drives the predecoders' enable line and the
       PA lines carry more load than the enable drivers' predecoder
       outputs. The timing controller's bench must bring it down to the
       fixed part of the sense-enable path. The read study of core16_rows
       shows the case. At the dummy bitline's half fall the accessed
       wordline is under 1% of the supply and every split lies within
       8.1 mV of zero, at three corners and four codes (runs CD and CE).
       tests/test_rows_read.py holds this on run CD's tt log as a listed
       miss.
   * - S2
     - Every split row reads row 3 in cluster 0, so a later wordline in the
       far rows of cluster 1 is never seen with mismatch.
     - major
     - Not built yet. The read bench must read the nearest and farthest
       row of each cluster, raising that cluster's own ground for the noise
       figure, and print the smallest split.
     - Open: the read bench (pending rows split and split_mc).
   * - S3
     - The write pulse is timed by nfet tracking cells, while a write also
       depends on the pull-ups, and no row writes with mismatch.
     - major
     - Not built yet. A project row is to write both values to a row with
       40 mismatch samples at the worst write corners and the fastest trim
       code, lengthening the write pulse if it fails.
     - Open: the write path (pending row checker).

Cases of the review of the cost revision
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A reduction that grounds every small coupling also grounds the
       pieces of the coupling between a reference bitline and its falling
       neighbour, and between the enables and the dummy bitline, and a
       comparison of totals or DC currents cannot see it.
     - major
     - Done. The reduction chooses by net. Couplings between the ports of
       core16 stay where Magic put them, and only the couplings of the
       storage nodes inside the cells are gathered, one capacitor for each
       other net. Couplings to VDD are not grounded either, because doing
       so lowered bitline splits by 3 mV to 6 mV.
     - ``aketrack.extract.rc_compare`` in ``make check``: a read probe with a
       checkerboard in the accessed row and the cells bench on both
       netlists at tt, ff_1v98_m40 and ss_1v62_125. Run H: worst split
       difference 1.19 mV, dummy bitline fall 0.03 ps and current 0.18%,
       against 2 mV, 0.2 ps and 1%.
   * - E2
     - Both speed levers were to be accepted on DC currents, which neither
       moves, and the 200 ps step moved sampled bitlines by 7 mV.
     - major
     - Done for core16. The netlist is accepted on transient figures as
       in E1. The step was studied on its own: against a 1 ps run, the read
       probe's figures are now taken at the dummy bitline's half fall with
       60 ps and 40 ps ramps, and the study of a single read and a read
       cycle chose 3 ps (run AC), and on the read-aware netlists of the
       core with both shields 5 ps (run BA). The comparison runs both
       netlists at 5 ps and holds the read-aware one at 5 ps to a 1 ps run.
       The wordline bench keeps 3 ps, because at 5 ps its wordline's rise
       moved by 0.30 ps (run BB), and at 3 ps it still moved by 0.118 ps at
       ff_1v98_m40 against the 0.1 ps allowed (run BF), which is open. The cells bench keeps 10 ps, at which its
       currents agree within 0.18%. The pattern benches take 200 ps, at which
       the pattern probe read all 80 bits right and its bitlines moved by
       0.02 mV against a 10 ps run.
     - Runs AC, BA, BB, BC, J and K in doc/budget.rst. Open: the same
       comparison on sram16's read and trim figures.
   * - E3
     - The CI rows add up to about 2,800 simulated ns, which at 5 s per ns
       is about 30 minutes on 8 cores and 117 on 2, and no measurement
       supports 5 s per ns on sram16.
     - blocker
     - Simulated time is cut first and every row is counted from measured
       cost. The measured cost does not support the specification's budget.
       A read of core16_rows costs 54.1 s per simulated ns with eight runs
       in parallel on its read-aware netlist at 5 ps, and the count is
       about 143 minutes on 8 cores and 457 on 2. The severity stands.
     - The count in doc/budget.rst, from runs CD, DB, DA and BA. Open: the
       cost measured on sram16.
   * - E4
     - A one-polarity offset bench prints the isolation lag plus the latch
       offset, and a three-sigma figure about the mean drops the lag.
     - blocker
     - Done. The bench bisects in both polarities and prints offset_mv,
       lag_mv and the split that each polarity needs. The rows
       sense_split_bl and sense_split_blb hold the mean plus three sigma
       of that split, which is the lag plus the offset in that polarity,
       under 80 mV. The mean lag is 21.2 mV to 36.4 mV over the three
       corners, and the largest need is 53.4 mV at ss_1v62_m40.
     - The rows sense_split_bl and sense_split_blb in run W, and the
       bench's tests.
   * - E5
     - Splitting March C- into elements erases the state that the next
       element reads, adds 128 ns a corner, and gives runs that print fewer
       bits than the locked 1280.
     - major
     - March C- stays one run per corner. At the pattern cost measured on
       core16_rows one run of 240 ns on sram16 is counted at 55 minutes, so
       it fails the 30 minutes allowed for one run unless the pattern cost
       falls by about half.
     - The count in doc/budget.rst, from run DA. Open: the march bench.

Found in the extracted core
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The dummy bitline runs beside BLB[7] with 4.5 fF of coupling. When
       the tracking cells pull the dummy bitline down, BLB[7] follows, so a
       read of a 0 in column 7 loses its split. In the read probe at tt and
       k = 8 on signoff's netlist, column 7's split 20 ps after the wordline
       rise is -103 mV, where its neighbours show 178 mV and 186 mV.
     - blocker
     - Done. The dummy bitline takes the trackcell's right bitline
       contact, and the left one carries VDD in local interconnect, metal 1
       and metal 2 between it and BLB[7]. No extracted capacitor joins the
       dummy bitline to a data bitline. With the split taken at the dummy
       bitline's half fall, column 7 read 49 mV against a median of 292 mV
       at tt and k = 4 before the shield and -89 mV against 158 mV at
       k = 8. With it, column 7 lies within 1.6% of the median of the other
       columns at every code and at the three corners.
     - The coupling bench and its binding row dbl_coupling at 0.1 fF
       (run AA), and column 7's table of ``aketrack.extract.rc_compare``
       in ``make check`` (runs AD and AE, doc/reduced_netlist.rst,
       Column 7).
   * - C2
     - The enable line EN1[3], the last metal 2 track of the clamp strip,
       runs beside BL[8] with 3.9 fF of coupling. In the read cycle of the
       step study, the second read reads row 12 of cluster 1, where BL[8]
       is the falling line. At k = 8 EN1[3] rises with the wordline and
       kicks BL[8] up, by 363 mV at tt in the run's 3 ps deck run again
       with BL[8] saved, so column 8's split at the dummy
       bitline's half fall is -297 mV at tt, -316 mV at ff_1v98_m40 and
       -268 mV at ss_1v62_125, where the other columns hold 130 mV to
       188 mV at tt. The single read of ``make check`` reads cluster 0 only
       and does not see it. The other enable lines couple at most 0.03 fF
       into a data bitline.
     - blocker
     - Done. The clamp strip's last metal 2 track is a VDD shield between
       the enable lines and BL[8], joined to the VDD rail in every row and
       running the full height of the core, and each row's enable stub in
       metal 1 ends at the last enable track's via pad. EN1[3] couples
       0.019 fF into BL[8] in core16 and 0.024 fF in core16_rows, against
       3.919 fF and 3.922 fF before (run AI). In the same read cycle at
       tt and k = 8, with a 60 ps ramp and the 3 ps read step, column 8's
       split is 173.3 mV in the first read and 130.3 mV in the second,
       where the other columns hold 170.5 mV to 177.0 mV and 128.2 mV to
       181.3 mV. The unshielded core gives -297.0 mV in the second read
       of the same run (run AJ). The strip is 0.34 um wider.
     - The coupling bench's binding rows en_coupling and en_coupling_rows
       at 0.1 fF on core16 and core16_rows (runs AI and AK), the test of
       the read cycle in tests/test_rc_compare.py on run AJ's log, which
       is no longer a listed miss, and ``aketrack.extract.rc_compare`` in
       ``make check``, which passes on the shielded core with its worst
       split 1.18 mV against 2 mV (run AK). The step study repeated on the
       shielded strip chose 5 ps, and there column 8 moves by at most
       0.51 mV against a 1 ps run, where the other columns move by up to
       0.74 mV (run BA). Open: the read bench (pending row split).
   * - C3
     - No leaf cell had port labels, so signoff could not judge bitcell,
       trackcell, clamp or strap on its own.
     - minor
     - Done. Every port is labelled. The tapless cells' drc and the
       strap's lvs stay pending.
     - signoff's cell entries (run EA).

Found by the tracking arithmetic
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Under a 100 mV rise of the cluster ground the tracking cells lose the
       same share of their current as the median cell, 13.9% at tt, but the
       weakest cell of 640 loses 16.6%. The paper's arithmetic then fails
       the VSS+ case at all 21 corners, and the weakest bit develops only
       94.2% to 96.7% of the split that the timing is set for.
     - major
     - Not mended in the cells. The split without the rise must hold the
       loss as margin, at least 80 mV / 0.942 = 85 mV for the weakest bit,
       which the calibration's guard band has to include.
     - Measured: doc/tracking.rst, runs S and T. Open: split_noise and
       split_noise_mc on sram16, and the calibration report.

Found in the column periphery
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The precharge cell was sized against a lumped 25.4 fF for the
       schematic sense amplifier. The extracted amplifier loads each
       bitline with 40.9 fF with SAE low, and after a read or a write the
       bitline also has to recharge the latch nodes through the isolation
       devices and the latch's tail through the latch nfets. With the
       amplifier in the bench, the 4 um precharge restored BL in 267 ps
       and left 20.6 mV between BL and BLB at sf_1v62_m40, against 250 ps
       and 1 mV.
     - major
     - Done. The amplifier restores and equalises its latch nodes from
       VDD through three 2 um pfets on PCHB, and the precharge devices are
       8 um. The worst restore is 177.7 ps and the worst residual 0.19 mV.
     - The precharge bench, which now holds the amplifier, at 21 corners
       (runs Y and W).
   * - A2
     - With the amplifier and the precharge cell the bitline is 66.2 fF
       before the write driver, against the 20 fF of the timing budget, so
       a median cell moves it by about 2 mV per ps at tt rather than 7 mV.
       The split develops three times slower, and the dummy bitline's
       load, which sets where sense enable fires, has to be chosen against
       this bitline and not the budget's.
     - major
     - Not mended. Narrower isolation devices would cut the load and raise
       the lag (run V). The dummy bitline load is chosen with the read path.
     - Measured: run X. Open: the dummy bitline load and the read bench.
   * - A3
     - The offset bench took the sign of OUT - OUTB at the end of a window
       about 400 ps after the latest SAE. Near the decision split the
       latch had not resolved by then. In ``aketrack.benches.offset_point`` on tt
       sample 1, plain runs 2 mV above the bench's BLB split still read the
       wrong value.
     - major
     - Done. A read counts as right only when the outputs have parted the
       right way by half the supply 400 ps after SAE's 50% rise, in the
       search and in the plain runs alike.
     - ``aketrack.benches.offset_point`` in run W, and the bench's tests.

Cases of the review of the read path plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At the specification's simulated times, read-type runs at 40 s per
       simulated ns and patterns at 5 s per ns come to about 92 minutes of
       CI on 8 cores, past the 60 minutes that .ci/run is held to.
     - blocker
     - Open. Read-aware netlists halved the cost of core16's read probe,
       and the step study on them chose 5 ps, at 15.2 s per ns on core16
       with eight runs in parallel (runs AP and BA). A read of core16_rows,
       the drawn part of sram16's read path, costs 54.1 s per ns (run CD),
       and the patterns on core16_rows 11.1 s per ns (run DA). The count
       with every run that signoff makes is about 143 minutes on 8 cores.
       Truncation control saved nothing, the reduction that joined the data
       cells' storage nodes and VDD moved splits by 9.8 mV (run AD), and
       the periphery's supply rule saved 2% to 3% (runs AS and AT).
     - The step study (runs AC and BA), the read study of core16_rows
       (runs CA, CB, CD and CE), the further reduction (run AD) and the count in
       doc/budget.rst. Open: the read benches on sram16 and
       their measured CI time.
   * - P2
     - The comparison on sram16 against signoff's netlist at 1 ps would
       take about 49 minutes for one 6 ns read transient, past the
       30 minutes allowed for one run.
     - blocker
     - Done on core16 and open on sram16. The comparison runs single reads
       from the precharged state. Both netlists run at the read step, and
       the reduced one also at 1 ps, so signoff's netlist never runs at
       1 ps. On core16 the longest such run took under 20 s.
     - ``aketrack.extract.rc_compare`` in ``make check`` (run AE). Open:
       the same comparison on sram16.
   * - P3
     - A worst tt sample at the centre of the old split window puts the
       nominal split at ff_1v98_m40 near 79 mV, so the split row fails
       there.
     - major
     - Open. The window is dropped in the specification, and the
       calibrated code must hold every sample at ff_1v98_m40 too, with its
       own 40 samples there.
     - Open: the calibration report and the read path bench of the timing
       controller (pending rows calibration and timing_controller).
   * - P4
     - A split taken as the smallest magnitude of V(BL) - V(BLB) reports column 7's
       negative split as positive and passes while the latch reads the
       wrong bit.
     - major
     - Done for the probe. Every split is V(reference line) minus
       V(falling line), signed by the data the row holds. The read cycle
       reads two rows with complementary words, so both lines beside the
       dummy bitline serve as reference.
     - tests/test_rc_compare.py (a negative split in each read, and the
       complementary words), and the unshielded column 7's -89 mV kept
       negative in run AD. Open: the read bench and its tests.
   * - P5
     - The reduction kept only a cell's ports whole, and in sram16 the
       bitlines, wordlines, enables, dummy bitline and SAE are labels, so
       their couplings would be gathered like a storage node's.
     - major
     - Done. ``aketrack.extract.rc_reduce`` takes the kept nets by name
       (``--keep``) or by expression (``--keep-matching``) besides the
       ports, and fails on a name that finds no net.
     - tests/test_rc_reduce.py, with a kept net that is not a port. Open:
       the comparison on sram16.

Cases of the review of the cost plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - sram16's read-type runs were budgeted at 20 s per simulated ns with
       eight in parallel, while core16_rows alone cost about 54 s per ns
       after its quiet couplings were grounded, and the only lever named
       for the rest, the periphery's supply networks, was barred by the
       reduction's own rules.
     - blocker
     - Open. A read of rows 0, 7, 8 and 15 of core16_rows through its row
       periphery costs 105.8 s per ns with eight in parallel on the reduced
       netlist at 3 ps, 65.8 s on its read-aware netlist and 54.1 s at
       5 ps, 41.6 s alone. A rule for the periphery's own supply pieces was
       written and accepted on the wordline bench within 0.07 ps and
       0.16 mV, but saved only 2% to 3%, and is not kept. The count from
       these figures is about 143 minutes on 8 cores, and the gap stays
       open.
     - The read study (runs CA, CB, CD, CE and DB), the supply rule (runs AR
       to AT) and the count in doc/budget.rst.
   * - B2
     - The count left out runs and assumed perfect packing.
     - blocker
     - Done in the count. It includes the fault tracking_access_doubled's
       40 runs of split_mc, a fixed part for every transient (a median of
       21.9 s on core16_rows with eight in parallel, run CD), the
       comparison on sram16 on signoff's netlist, and the 84% packing of
       whole runs on 8 cores, about 400 processor-minutes in 60 minutes.
     - doc/budget.rst, Count of CI with sram16.
   * - B3
     - On 2 cores today's ``make check`` already takes past 60 minutes.
     - blocker
     - The 60 minutes hold on the 8-core machine that the project runs on.
       The count gives about 457 minutes on 2 cores, and today's
       ``make check`` of 158 processor-minutes would take at least
       79 minutes there. Both are recorded as unmet.
     - doc/budget.rst, from run DC. The CI time of each landing.
   * - B4
     - The pattern budget was scaled from core16, while core16_rows costs
       more at the same step, so one March C- run on sram16 passes the
       30 minutes allowed.
     - major
     - Open. The pattern probe on core16_rows costs 10.8 s to 11.4 s per
       simulated ns with eight in parallel, 4.2 times core16 (runs DA and
       DE). One March C- run of 240 ns on sram16 is counted at 55 minutes.
       The march bench's run length and time-out come from this figure.
     - The pattern probe and the count in doc/budget.rst. Open: the march
       bench.
   * - B5
     - The sense amplifier's own rows allowed it up to 80 mV of split while
       the noise rows pass a read at 60 mV, and nothing compared Q with the
       stored word.
     - major
     - Done for the amplifier. The rows sense_split_bl and
       sense_split_blb hold the lag plus three-sigma offset under 59 mV,
       the noise limit less the 1 mV that precharge may leave. Open: the
       read bench's comparison of Q with the stored word and its own
       binding row at 0 wrong bits.
     - The rows sense_split_bl and sense_split_blb in ``make check`` (run
       DC). Open: the read bench (pending row split, whose reason names
       it).
   * - B6
     - A read-aware netlist held to the full reduced netlist, which is held
       to signoff's, could sit 3 mV from signoff's netlist.
     - minor
     - Done. rc_compare holds each read-aware netlist that a bench
       simulates directly to signoff's netlist of the same read, within
       2 mV and 0.2 ps (1% for currents), at tt, ff_1v98_m40 and
       ss_1v62_125 and the four codes. The worst split is 1.033 mV at
       ff_1v98_m40 (run BC). Open: the calibration's guard band, which must
       include the 1 mV step tolerance.
     - ``aketrack.extract.rc_compare`` in ``make check`` (runs BC and DC).
       Open: the calibration report (pending row calibration).
