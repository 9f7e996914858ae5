Tracking arithmetic
===================

``aketrack.study.tracking`` holds equations 1 to 7 of "Supply and Substrate Noise
Tolerance Using Dynamic Tracking Clusters in Configurable Memory Designs"
(Sections 3.1 and 3.2). It reproduces the paper's three tables and then
applies the same arithmetic to the cell and tracking currents of the
extracted core16. The runs named here are listed in doc/budget.rst.

The arithmetic
--------------

The tracking current I_TRACK is the mean current of the k enabled tracking
cells (equation 1). The timing covers a spread ΔI_CELL below it (equations 2
and 4), so the least cell current that is sensed is I_SENSE = I_TRACK -
ΔI_CELL. When the tracking current moves to I_TRACK-NOISE under supply or
substrate noise, the spread scales with it (equation 6) and the least sensed
current becomes I_SENSE-NOISE (equation 7). A tail bit passes when its
current is at least I_SENSE, with both currents rounded to 0.1 uA first.
Without the rounding, Table 1's exact tie of 59.9 uA can come out as
59.900000000000006 uA and fail.

Tables 2 and 3 keep ΔI_CELL at 19.6 uA and I_TRACK at 79.5 uA, the values of
Table 1's first row. Table 1's rows with I_TRACK away from I_TYP match the
printed I_SENSE only when the spread is rescaled by equation 6, with I_TYP
as the design's tracking current. The plain equation 4 gives 66.0 uA and
54.0 uA where the table prints 64.4 uA and 55.4 uA.

The paper's tables
------------------

The currents of the three tables are kept in tests/fixtures, and
tests/test_tracking.py recomputes every row. All 15 verdicts agree, and
every I_SENSE lies within 0.11 uA of the printed value. The closest margin
is Table 2's VBB+ row, where I_SENSE-NOISE is 61.48 uA against a tail current
of 61.6 uA.

===== ========== ============== ========== =========
Table Case       Printed (uA)   Code (uA)  Verdict
===== ========== ============== ========== =========
1     equal      59.9           59.90      Pass
1     higher     64.4           64.50      Fail
1     lower      55.4           55.46      Pass
2     VSS+       52.5           52.52      Fail
2     VSS-       67.4           67.51      Pass
2     VBB+       61.5           61.48      Pass
2     VBB-       58.4           58.39      Fail
2     VBB+/VSS-  64.5           64.50      Pass
2     VBB-/VSS+  55.4           55.46      Fail
3     VSS+       44.9           44.91      Pass
3     VSS-       58.8           58.85      Pass
3     VBB+       52.2           52.22      Pass
3     VBB-       51.3           51.31      Pass
3     VBB+/VSS-  55.9           55.91      Pass
3     VBB-/VSS+  47.8           47.85      Pass
===== ========== ============== ========== =========

The currents of core16
----------------------

The cells bench reads row 3 of core16 and then enables 4, 5, 6 and 8 tracking
cells of cluster 0, once with the cluster ground at 0 V and once with
VSSC0 raised by 100 mV. Row 3 and the tracking cells of cluster 0 share
VSSC0, so the rise reaches both, as the accessed row's ground bounce does in
the dynamic cluster. The rise is the VSS+ case of the paper's tables.

=============== ===========================================================
Current         Taken from
=============== ===========================================================
I_TYP           median of the 16 cell currents of row 3 in the nominal run
I_TAIL          I_TYP times the least of 640 cell currents over their median
I_TRACK         dummy bitline current over k, which is equation 1
I_TRACK-NOISE   the same with VSSC0 raised
I_TAIL-NOISE    the median with VSSC0 raised times the least of 640 such
                currents over their median
=============== ===========================================================

The 640 currents are the 40 mismatch samples of row 3 that signoff runs at
tt. The tail study (run S) ran 40 more samples at ss_1v62_125, fs_1v62_125
and ff_1v98_m40, whose cell current spreads are 8.8%, 9.2% and 5.4% against
7.0% at tt. The study writes the same mismatch header as signoff with the
sample number as the seed, and its tt samples 1 and 2 printed every current
of signoff's samples 1 and 2 to the last digit. Those three corners take
their own tail ratios, and the rest take tt's. The ratio at tt is 0.771, and
0.715, 0.703 and 0.820 at the three study corners. Their own ratios lower
the share defined below from 0.972 to 0.955 at ss_1v62_125 and from 0.967 to
0.942 at fs_1v62_125, and raise it from 0.949 to 0.961 at ff_1v98_m40. The
other rows at 1.62 V or 125 C are therefore likely to be optimistic by a
similar amount.

I_SENSE uses Table 1's form and I_SENSE-NOISE uses equation 7 with ΔI_CELL
and I_TRACK from the same corner's quiet figures, as Tables 2 and 3 do. The
table shows, for each corner, the tracking code k with the least margin
under the rise. Share is I_TAIL-NOISE over I_SENSE-NOISE, the part of the
split that the timing is set for which the tail bit develops under the rise.
Static share is the same figure for tracking cells that do not see the rise
and keep I_TRACK, as in conventional bitline tracking at the array edge.

.. include:: tracking_core16.rst

The table was made from the cells bench runs of run T and the tail study of
run S.

Reading the table
-----------------

The tracking cells follow the median cell under the rise. At tt the
tracking current per cell and the median cell current both fall by 13.9%.
The weakest cell falls further, by 16.6%, because it has less gate overdrive
to lose. So under the paper's arithmetic, which has no margin at the design
point, the VSS+ case fails at all 21 corners, by 1.9 uA (ss_1v62_125) to
6.8 uA (sf_1v98_m40). The tail bit develops 94.2% (fs_1v62_125) to 96.7% of
the split that the timing is set for. With tracking cells that stay quiet it
would develop only 75.9% to 86.3%, so the dynamic cluster removes 68% to 85%
of the loss.

The quiet case fails at 20 corners for a smaller reason. The tracking current
per cell at k = 4 lies between 0.04% below and 1.6% above the median cell
current, and the paper's rule fails any excess. Only ss_1v62_125 passes. The trim code is set on the measured dummy
bitline, so this excess is calibrated out, while the loss under the rise is
not.

What remains has to be held by margin in the split. A split under the rise of
at least 80 mV for the weakest bit needs at least 80 mV / 0.942 = 85 mV
without it. This is the lower end of the window that the specification
gives for the worst tt sample at the calibrated code. Design review finding
T1 records it, and the split_noise and split_noise_mc rows on sram16 will
measure it directly.

Checks on the arithmetic
------------------------

tests/test_tracking.py also checks one table of made-up currents against
the equations written out in the test, a verdict 0.1 uA on either side of
each boundary, reached from the tracking side and from the tail side, the
choice of the worst code in both orders, and a missing, short or garbled
table or run, each of which must fail. ``make check`` runs
``aketrack.study.tracking`` on the fresh cells bench runs with tt's tail ratios at
every corner, and it fails on a missing corner, a missing sample or a line
it cannot parse.
