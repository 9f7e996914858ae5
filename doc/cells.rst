Leaf cells and the array core
=============================

The array core is built from four leaf cells drawn in Magic Tcl under the
kit's ordinary logic rules. Every leaf cell is one row tall, 3.105 um, and
odd rows are flipped so that a pair of rows shares its n-well and its VDD
line. Design rules are held by name in ``cells/rules.tcl`` and every shape
is computed from them.

Wiring
------

All cells of a row use the same tracks, so that the rails run through by
abutment.

========== ======= ============= ==========================================
Net        Layer   Direction     Where
========== ======= ============= ==========================================
BL, BLB    metal 2 vertical      bitline contacts at the left and right end
WL         metal 3 horizontal    0.33 um wide, near the n-diffusion edge
row ground metal 1 horizontal    0.23 um wide, over the pull-down sources
VDD        metal 1 horizontal    on the edge shared with the flipped row
========== ======= ============= ==========================================

The wordline is in metal 3 so that the row ground can stay in metal 1 under
it and the tracking cell can take its gates out in metal 1 while the
wordline passes over.

Bitcell
-------

The bitcell is a 6T cell, 2.33 um by 3.105 um (7.23 um2). One n-diffusion
strip holds both access devices and both pull-downs, with narrow ends for
the access devices. The two inverter gates run vertically from the
n-diffusion to the p-diffusion and are cross-coupled in local interconnect,
one contact above the other. The access gates are joined under the cell and
taken up to the wordline by one via stack.

======================= ========= ========= ===================================
Device                  W (um)    L (um)    Reason
======================= ========= ========= ===================================
Access (nfet_01v8)      0.42      0.15      read current of about 140 uA at tt
Pull-down (nfet_01v8)   0.84      0.15      cell ratio of 2 for read stability
Pull-up (pfet_01v8)     0.42      0.15      weaker than the access device, so
                                            a write overpowers it
======================= ========= ========= ===================================

These are the sizes whose current and read bump were measured on the
schematic before layout (144 uA at tt, 75 uA at ss_1v62_125 and 246 uA at
ff_1v98_m40, read bump 0.11 V to 0.23 V), and the cells bench repeats that
measurement on the extracted core. The cell is 2.33 um wide, well under the
3.5 um that the latch-up reach allows in the centre segment.

Trackcell
---------

The trackcell has the bitcell's outline, poly and diffusion, shape for
shape, because both are drawn by the same procedure. Its metal differs in
three places.

* The far storage node QB and the far bitline contact are tied to VDD in
  local interconnect. The near node Q is then held low by its own pull-down,
  so the dummy bitline current flows through an access device and a
  pull-down in series, as in a bitcell reading 0. Neither storage node is
  tied low directly, because that would short the pull-down and make the
  tracking current the access device's alone.
* The access gates leave on a metal 1 stub at the right edge, which the
  tiler joins to one of the cluster's four enable lines.
* The row wordline passes over the cell in metal 3 without a via.

Clamp
-----

The clamp strip stands beside each trackcell, outside the bitcell outline,
so that the poly and diffusion of the trackcell compare with the bitcell's
over the whole outline. It holds one diode-connected nfet_01v8_lvt of
0.42 um by 0.15 um (the narrowest width the model covers) with gate and
drain on a local p-tap and source on the cluster ground, and an n-tap in the
row's n-well. The device conducts only when the cluster ground falls below
the substrate.

The strip is 3.30 um wide because it also carries the cluster column's
vertical tracks in metal 2: the cluster ground segment and the eight enable
lines of the two clusters, at a 0.34 um pitch that leaves room for a via
pad beside a line. The clamp's source reaches the cluster ground segment
through its own via, and the row ground joins the same segment through a
second via, so the clamps depend on that join.

Strap
-----

The strap is 1.20 um wide. A p-tap runs across the cell to the VSS rail and
an n-tap to the VDD line and the VDD rail, both rails in metal 2 over the
full height of the column. A via joins the row ground to the cluster ground
track, which the tiler draws. The n-tap stays 0.18 um inside the cell edge,
because at the edge of the array the n-well ends with the strap.

The strap holds no device. Its schematic has ports only, and the row
ground of every cell is the cluster ground net in the core's schematic.

Core tiler
----------

``tiler/core.tcl`` takes the row count, the column count, the strap pitch
n, the cluster size and the enable line of each row of a cluster. It places
the cluster column mid-row, a strap n/2 columns from it on each side, more
straps every n columns outward and one at each edge. core16 (16 rows by 16
columns, n = 8) therefore reads strap, columns 0 to 3, strap, columns 4 to
7, cluster column, columns 8 to 11, strap, columns 12 to 15, strap, and is
47.71 um by 49.68 um.

The tiler draws the cluster ground tracks of the straps and of the cluster
column as one segment per cluster, cut between clusters, and the enable
lines from the foot of the cluster column to the top of their cluster. The
tracking cells of each cluster are on its four enable lines in the pattern
0 1 0 2 0 3 0 3 from the bottom row up, so that raising lines 0, 1, 2 and 3
in turn enables 4, 5, 6 and 8 cells spread over the cluster.

A bad argument stops the build with a message before anything is drawn or
written. The checks are a positive row, column, pitch and cluster count, an
even column count and pitch, at least one pitch of columns, a whole number
of clusters, no more clusters than the clamp strip has enable tracks for
(two), one enable line per row of a cluster with each of the four lines
used, and all four leaf cells loaded.

========== ========= ==============================================
Pin        Layer     Edge
========== ========= ==============================================
BL[i]      metal 2   foot
BLB[i]     metal 2   foot
DBL        metal 2   foot
EN0[g]     metal 2   foot, spanning rows 0 to 7
EN1[g]     metal 2   foot, spanning rows 0 to 15
VDD, VSS   metal 2   foot, the rails of the left strap column
VSSC0      metal 2   foot
VSSC1      metal 2   top
WL[r]      metal 3   left
========== ========= ==============================================

The schematic of the core is written by ``aketrack/core_netlist.py`` from
the same counts, without the tiler, so that LVS compares two independent
descriptions.

Layout checks
-------------

Two checks of the project's own read the built GDS in ``make check``.
``aketrack.xor_check`` compares the poly (66/20) and diffusion (65/20) of
trackcell with bitcell over the bitcell's bounding box, with origins aligned
and no tolerance, and fails on any area of difference. ``aketrack.strap_check``
reads the cell instances of each row of the core and fails a row without a
strap at each edge, with more than n data columns between two straps, or
with the cluster column outside the centre segment. It scans each row from
both ends and fails if the two scans disagree. It takes n as an argument and
the row count from the core's bounding box, so a core of bare cells that
lacked its top row would pass. This case is a listed miss in its tests.

The planted faults tracking_poly_shift and strap_removed, under
tests/faults, move the trackcell's poly by 5 nm and leave out the strap
between columns 3 and 4 in row 5. signoff's faults check applies each to a
copy of the project and expects these checks to fail.

Precharge
---------

The precharge cell is 2.33 um by 4.8 um, one column wide, with BL and BLB
in metal 2 at the core's bitline positions so that it sits under a column
by abutment. One p-diffusion strip holds the three pfets with upright
gates, in the order VDD, BL, BLB, VDD between them, and an n-tap butts the
strip's left end. PCHB and VDD run across the cell in metal 1.

================================ ======= ======= ========================================
Device                           W (um)  L (um)  Reason
================================ ======= ======= ========================================
BL and BLB precharge (pfet_01v8) 4.0     0.15    restore within 250 ps at sf_1v62_m40
Equalise (pfet_01v8)             4.0     0.15    the same strip, and a residual far
                                                 under 1 mV
================================ ======= ======= ========================================

The bench ``benches/precharge.sp`` starts with BL at 0 V and BLB at VDD,
as a write leaves them, on 40 fF each (BL[5] of core16 and the sense
amplifier's schematic load with SAE low), and lowers PCHB with a 30 ps
edge. Its two rows hold at all 21 corners.

=================== ======== ===============================================
Row                 Limit    Reason
=================== ======== ===============================================
precharge_restore   250 ps   A read access well under 1.5 ns leaves about
                             0.5 ns of a 2 ns cycle for precharge. Half of
                             it is left for the PCHB line's slower edge
                             across 16 columns and the write driver's load.
precharge_residual  1 mV     The residual adds to the amplifier's offset.
                             1 mV is a twentieth of the 20 mV between the
                             60 mV aim for lag plus offset and the 80 mV
                             split.
=================== ======== ===============================================

In the working-tree sign-off run of this change the worst restore was
224.7 ps and the worst residual 0.56 mV, both at sf_1v62_m40. A 3 um
device restored in 263 ps there on the schematic, which is why the width is
4 um. Each column loads PCHB with 9.2 fF.

Sense amplifier
---------------

The sense amplifier is a cross-coupled latch with a tail nfet on SAE.
Isolation pfets, two 5 um fingers a side, join BL and BLB to the latch
nodes SL and SR while SAE is low and open as it rises. Two inverters drive
OUT from SR and OUTB from SL, so both outputs are low while SAE is low and
a lower BL raises OUTB and leaves OUT low, the value that discharged it.

===================================== ======= ======= =====================================
Device                                W (um)  L (um)  Reason
===================================== ======= ======= =====================================
Isolation (pfet_01v8), a side         2 x 5   0.15    lag plus three sigma under 60 mV
                                                      at ss_1v62_m40
Latch pair (nfet_01v8)                2.0     0.5     three-sigma offset near 20 mV
Latch pair (pfet_01v8)                0.42    0.15    off when the latch starts, so its
                                                      mismatch counts little
Tail (nfet_01v8)                      2.0     0.15    1 um and 4 um gave the same figures
Output inverters (nfet, pfet)         0.42,   0.15    small load on SL and SR
                                      0.84
===================================== ======= ======= =====================================

The lag is the RC of the isolation devices and the latch node, times the
bitline's slope, so the isolation width sets it. In run V, with 40 samples
at ss_1v62_m40, 6 um, 8 um and 10 um a side gave lags of 47.7, 33.7 and
24.0 mV and three-sigma offsets of 26.4, 24.6 and 22.4 mV. The wide
devices cost load. With SAE low the schematic amplifier adds 25.4 fF to
each bitline, more than the core's 14.7 fF, and it loads SAE with 16.3 fF
with SAE high. The dummy bitline's load and the SAE driver have to be
chosen for these loads.

The offset bench is ``aketrack.offset_bench`` with ``benches/offset.sp``. The
amplifier's layout, ``cells/sense_amp.tcl``, is not part of this change, so
signoff lists the cell without a layout and the sa_offset row stays pending.
