Design review table
===================

A design review of the sram16 specification found ten failing cases, R1
to R10, and a second review added three more, S1 to S3. Each row gives the case,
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
     - Each enable line is to be driven by a copy of the wordline driver and
       loaded like a wordline.
     - Open: the wordline driver and the trim bench.
   * - R3
     - Behind its isolation devices the latch sees a fraction of the
       bitline split, which a static offset bench never shows.
     - major
     - The offset bench is to ramp the bitlines as a read does and refer
       the offset to the bitline split.
     - Open: the sense amplifier and its offset bench.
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
     - The arithmetic is to hold both values and round to 0.1 uA before it
       compares.
     - Open: the tracking arithmetic module and its tests.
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
     - The benches were split into checker and march. The cost measured
       on extracted core16 is 168 s per simulated ns, forty times the
       4 s at which the bench set is to be revisited, so it must be
       revisited before the array benches are written. The severity
       stands.
     - Measured: the cost per simulated ns of the cells bench on extracted
       core16 (doc/budget.rst). Open: the checker and march benches.
   * - R8
     - The planned bench load is several times the CI limit on a 2-core
       machine.
     - major
     - Bench minutes are counted from measured cost for 8 and 2 cores.
     - Measured: the cells bench alone takes 32.5 minutes on 8 cores and
       about 116 minutes on 2 (doc/budget.rst).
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
     - Done in layout. The clamp is a cell of its own beside the trackcell,
       outside the bitcell outline, and trackcell and bitcell draw their
       poly and diffusion with one procedure.
     - Open: the XOR check and the tracking_poly_shift fault.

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
       rises and the case holds.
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
