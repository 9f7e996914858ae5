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
four places.

* The dummy bitline DBL takes the right bitline contact and the right
  access device. The far storage node Q and the left bitline contact are
  tied to VDD in local interconnect. The near node QB is then held low by
  its own pull-down, so the dummy bitline current flows through an access
  device and a pull-down in series, as in a bitcell discharging BLB.
  Neither storage node is tied low directly, because that would short the
  pull-down and make the tracking current the access device's alone.
* The left bitline contact keeps the bitcell's contact stack and metal 2
  line, which carry VDD and shield the dummy bitline.
* The access gates leave in local interconnect at the right edge, and the
  clamp takes them up to its metal 1 stub, which the tiler joins to one of
  the cluster's four enable lines.
* The row wordline passes over the cell in metal 3 without a via.

Dummy bitline shield
~~~~~~~~~~~~~~~~~~~~

In a read the dummy bitline falls by the full supply while the reference
bitline beside it must stay high, so any coupling between the two is taken
straight from that column's split. The cluster column therefore holds a
wire at a supply between DBL and each neighbouring data bitline in every
layer that the two share.

================ ========= ==================================================
Line             x (um)    Layers
================ ========= ==================================================
BLB of column 7  -0.26     local interconnect, metal 1 and metal 2
VDD shield       0.26      local interconnect, metal 1 and metal 2
DBL              2.07      local interconnect, metal 1 and metal 2
VSSC             2.68      local interconnect, metal 1 and metal 2
BL of column 8   5.89      local interconnect, metal 1 and metal 2
================ ========= ==================================================

The x positions are taken from the trackcell's left edge. The shield is
the trackcell's left bitline contact, tied to the far node, with its mcon,
via1 and a metal 2 line over the full cell height. A second via1 joins the
line to the VDD rail, and its metal 2 pad runs on to the row edge, where it
merges with the flipped row's pad. On the other side, the clamp's first
track, the cluster ground, has its via stack at the bitline contact height.
The dummy bitline's via pad in metal 1 stays 0.21 um, corner to corner,
from the clamp's enable stub in metal 1, and its metal 2 stays 0.35 um from
the cluster ground's via pads, in flipped and unflipped rows alike.

In core16 as built by ``make``, no capacitor of signoff's extraction joins
DBL to a data bitline (run AA). Before the shield, 4.47 fF joined it to BLB
of column 7 and none to any other. The coupling bench,
``aketrack.checks.coupling``, sums every capacitor with one end on DBL and
the other on BL[c] or BLB[c] and prints one figure for each data bitline.
signoff runs it on core16's netlist, and the project's binding row
dbl_coupling holds each figure at 0.1 fF or less. At 0.1 fF the dummy
bitline, fallen by half of 1.98 V, takes 6.7 mV of split from a 14.7 fF
reference bitline. The reduction keeps these couplings on the nodes that
Magic gave them, and the bench prints the same sums from signoff's netlist
and from the reduced one. Its tests compare one coupling with a hand sum of
the capacitors in a small netlist.

``python3 -m aketrack.extract.bitline_cap build/extracted/core16.spice
--nets "DBL BLB[7] BL[8]"`` gives the totals at tt.

======== ====================== ======================
Net      Before the shield (fF) With the shield (fF)
======== ====================== ======================
DBL      14.59                  14.51
BLB[7]   14.74                  14.75
BL[8]    14.54                  14.53
======== ====================== ======================

These are the small-signal figures, of which the 16 access junctions are
4.29 fF on each net. The coupling that BLB[7] lost now goes to VDD. The
tracking current is unchanged, since ``signoff sim signoff/sram16.toml
cells --corner tt --samples 0`` gives 545.55 uA at k = 4 against 545.51 uA
before.

The shield brings DBL closer to the cluster ground and the enables. DBL
couples 2.57 fF into each of VSSC0 and VSSC1, against 1.12 fF before. It
couples 0.04 fF into the enable line of each tracking cell, against
0.02 fF before, so a cluster's four enable lines hold 0.32 fF together,
against 0.16 fF. The access gates' local interconnect passes under DBL to
the clamp. An enable stub in metal 1 in its place gave 0.08 fF a cell.

Clamp
-----

The clamp strip stands beside each trackcell, outside the bitcell outline,
so that the poly and diffusion of the trackcell compare with the bitcell's
over the whole outline. It holds one diode-connected nfet_01v8_lvt of
0.42 um by 0.15 um (the narrowest width the model covers) with gate and
drain on a local p-tap and source on the cluster ground, and an n-tap in the
row's n-well. The device conducts only when the cluster ground falls below
the substrate.

The clamp also takes the trackcell's access gates, which arrive in local
interconnect at its left edge, up to the metal 1 enable stub through one
mcon.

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
``aketrack.checks.xor_check`` compares the poly (66/20) and diffusion (65/20) of
trackcell with bitcell over the bitcell's bounding box, with origins aligned
and no tolerance, and fails on any area of difference. ``aketrack.checks.strap_check``
reads the cell instances of each row of the core and fails a row without a
strap at each edge, with more than n data columns between two straps,
with the cluster column outside the centre segment, or with unequal numbers
of data columns on the two sides of the cluster column within its segment.
The last rule catches an inner strap that has swapped places with the data
column beside it, which leaves 5, 7 and 4 columns between straps. It scans each row from
both ends and fails if the two scans disagree. It takes n as an argument and
the row count from the core's bounding box, so a core of bare cells that
lacked its top row would pass. This case is a listed miss in its tests.

The planted faults tracking_poly_shift and strap_removed, under
tests/faults, move the trackcell's poly by 5 nm and leave out the strap
between columns 3 and 4 in row 5. signoff's faults check applies each to a
copy of the project and expects these checks to fail. A third,
cluster_ground_open, leaves out the clamp's via from the row ground line to
the cluster ground track in the layout only. The VSSC pins are then left
with the clamp sources alone, and signoff's lvs of core16 fails with two
unmatched nets of 272 pull-down sources each, the row grounds of the two
clusters (run AA).

Precharge
---------

The precharge cell is 2.33 um by 8.8 um, one column wide, with BL and BLB
in metal 2 at the core's bitline positions so that it sits under a column
by abutment. One p-diffusion strip holds the three pfets with upright
gates, in the order VDD, BL, BLB, VDD between them, and an n-tap butts the
strip's left end. PCHB and VDD run across the cell in metal 1.

================================ ======= ======= ========================================
Device                           W (um)  L (um)  Reason
================================ ======= ======= ========================================
BL and BLB precharge (pfet_01v8) 8.0     0.15    restore and residual at sf_1v62_m40
                                                 with the sense amplifier's load
Equalise (pfet_01v8)             8.0     0.15    the same strip
================================ ======= ======= ========================================

The bench ``benches/precharge.sp`` holds the precharge cell and a sense
amplifier on the same bitlines, each bitline with the 14.74 fF of BL[5] in
extracted core16. It starts with BL at 0 V and BLB at VDD, as a write
leaves them, with SAE low, and lowers PCHB with a 30 ps edge. The
amplifier's isolation devices are on, so the precharge also restores the
latch nodes behind them, which the amplifier's own restore devices help
with from VDD.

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

In run W of doc/budget.rst the worst restore was 177.7 ps and the worst
residual 0.19 mV, both at sf_1v62_m40. The cell was first drawn at 4 um
against a lumped 25.4 fF for the schematic amplifier, and it passed there.
With the extracted amplifier in the bench it restored in 267 ps and left
20.6 mV at sf_1v62_m40 (run Y, design review finding A1). In copies of the
extracted netlists with 8 um precharge devices, restore devices of 1 um in
the amplifier left 0.92 mV there and 2 um ones 0.32 mV (run Y). Each
column loads PCHB with 17.5 fF in the precharge
cell and 5.0 fF in the amplifier, and the precharge cell adds 10.6 fF to
each bitline with PCHB high (run X).

Sense amplifier
---------------

The sense amplifier is a cross-coupled latch with a tail nfet on SAE.
Isolation pfets, two 5 um fingers a side, join BL and BLB to the latch
nodes SL and SR while SAE is low and open as it rises. Two inverters drive
OUT from SR and OUTB from SL, so both outputs are low while SAE is low and
a lower BL raises OUTB and leaves OUT low, the value that discharged it.
Three restore pfets on PCHB pull SL and SR to VDD and equalise them while
the bitlines precharge.

===================================== ======= ======= =====================================
Device                                W (um)  L (um)  Reason
===================================== ======= ======= =====================================
Isolation (pfet_01v8), a side         2 x 5   0.15    the lag, which falls with the width
Latch pair (nfet_01v8)                2.0     0.5     three-sigma offset near 20 mV
Latch pair (pfet_01v8)                0.42    0.15    off when the latch starts, so its
                                                      mismatch counts little
Tail (nfet_01v8)                      2.0     0.15    1 um and 4 um gave the same figures
Restore and equalise (pfet_01v8)      2.0     0.15    the precharge residual at
                                                      sf_1v62_m40
Output inverters (nfet, pfet)         0.42,   0.15    small load on SL and SR
                                      0.84
===================================== ======= ======= =====================================

The kit's mismatch gives a latch pair of 1 um by 0.5 um about 35 mV of
three-sigma offset, so a pair of twice the area should give about 25 mV.

The lag is the isolation devices' RC and the latch node's capacitance
times the bitline's slope, so the isolation width sets it. On the
schematic at ss_1v62_m40 with 40 samples, fingers of 3 um, 4 um and 5 um
gave mean lags of 42.1, 33.0 and 26.1 mV, three-sigma offsets of 18.9,
18.7 and 18.2 mV, and a largest need of 61.9, 52.6 and 45.2 mV (run V in
doc/budget.rst). The wide devices cost load. With SAE low the extracted
amplifier adds 40.9 fF to each bitline, almost three times the core's
14.7 fF, and it loads SAE with 21.3 fF with SAE high (run X). The dummy
bitline's load and the SAE driver have to be chosen for these loads
(finding A2).

Without the restore devices the latch nodes and the tail are recharged
only through the isolation devices, and the tail only through the latch
nfets, so after a read or a write the bitline on the low side keeps
feeding them long after PCHB falls.

Layout
~~~~~~

The cell is 2.33 um by 23.465 um (54.7 um2), one column wide, with BL and
BLB in metal 2 at the core's bitline positions so that it sits under a
column by abutment. From the top down it holds the SAE rail, the two
isolation rows, the PCHB rail, the restore row, a VDD rail with its n-tap,
the latch pfets and nfets, the tail, the VSS rail with its p-tap, the
output inverters and a second VDD rail with its n-tap. Each isolation row
holds one finger of each side, and a metal 1 column over each drain joins
the two rows. The restore row is drawn like the precharge cell, VDD, SL,
SR, VDD between its three gates. SL and SR run in metal 1 over the latch
drains and cross the VDD rail and the restore row on metal 2 to the
isolation drains. The left half is the mirror image of the right except
where SL and SR cross to the far gates. There both nodes reach their far
gates through poly contacts at one height, SL hooking over the crossing in
metal 1 and SR under it, so that the two routes have the same resistance.

======= ======== ========================================================
Pin     Layer    Where
======= ======== ========================================================
BL, BLB metal 2  top edge, at the core's bitline positions
SAE     metal 1  rail across the top
PCHB    metal 1  rail across the cell below the isolation rows
OUT     metal 2  bottom edge, right of centre
OUTB    metal 2  bottom edge, left of centre
VDD     metal 1  two rails, above the latch and along the bottom edge
VSS     metal 1  rail above the output inverters
======= ======== ========================================================

The isolation gates are contacted only at the SAE rail, so the lower
finger sees up to about 2.7 kOhm of poly and turns off later than the
upper one. The offset bench includes this.

Offset bench
~~~~~~~~~~~~

The offset bench is ``aketrack.benches.offset_bench`` running
``benches/offset.sp``, one signoff run for each corner and sample. The
deck precharges BL and BLB to VDD, each on 25.37 fF (BL[5] of extracted
core16 and the precharge cell's load with PCHB high), releases PCHB, and
discharges the falling line with a current sink set to the corner's median
read current from the cells bench, ``benches/offset_sinks.csv``. The
reference line is first lowered with a short pulse of its own sink, so
that the decision can change at a split of either sign, and the falling
line's sink stops at SAE's 50% rise, so that the amplifier is credited
with no split that develops after it.

A read counts as right when, 400 ps after SAE's 50% rise, OUT and OUTB
have parted by more than half the supply the right way. For each polarity
the control script moves SAE in ten halvings between two ends 0.4 V of
sink charge apart, and keeps the mismatch sample through ``alterparam``
and ``reset``. The search resolves about 0.2 mV of split, and the bench
fails a run whose bracket is wider than 1 mV or whose ends are not both
decided. An earlier version took the sign of OUT - OUTB at the end of a
shorter window. Near the decision split the latch had not resolved by
then, and the plain runs of the second simulation put the BLB split 2 mV
higher than the search (finding A3).

================ ==========================================================
Figure           Meaning
================ ==========================================================
split_bl_mv      bitline split at SAE at which a read with BL falling
                 becomes right
split_blb_mv     the same with BLB falling
offset_mv        half the difference of the two splits
lag_mv           half their sum, the share of the split the latch never
                 sees in time
================ ==========================================================

The locked row sa_offset judges offset_mv. Two rows of the project's own,
sense_split_bl and sense_split_blb, judge the split that each polarity
needs, which is the lag plus the offset in that polarity, against the
80 mV that the array guarantees. signoff's 3sigma statistic takes the mean
of the 40 samples plus and minus three times their standard deviation
(n - 1 in the denominator) and judges both values against the row's
bounds. The mean is therefore kept, so these rows hold the lag, any mean
offset and three sigma of the spread below 80 mV, and a negative lower
value does not fail a row that has only a maximum. The stretch row
sense_lag prints lag_mv.

Results
~~~~~~~

Run W, a whole ``make check``, gave these figures on the extracted cell
with 40 samples at each corner.

============ ============= ================ ========== ============ ============
Corner       Offset mean   Offset, mean     Lag, mean  Need, BL     Need, BLB
             (mV)          -/+ 3 sigma (mV) (mV)       falling (mV) falling (mV)
============ ============= ================ ========== ============ ============
tt           4.5           -10.7, 19.8      21.4       41.5         32.3
ss_1v62_m40  1.9           -13.2, 17.0      36.4       53.4         49.8
ff_1v98_125  6.7           -7.2, 20.6       21.2       41.8         28.6
============ ============= ================ ========== ============ ============

sa_offset holds at 20.6 mV against 45 mV, and the largest split needed is
53.4 mV against 80 mV, both inside the aims of 30 mV and 60 mV. The lag is
largest at ss_1v62_m40, where the latch is slowest to part its outputs.

Without mismatch the extracted amplifier has an offset of 4.1 mV at tt,
where the schematic has none. The layout's two halves are mirror images
but for the crossing, whose two routes have the same resistance, and in a
copy of the extracted netlist with every wiring resistor shorted the
offset fell to 0.6 mV (run Y). The rest comes from the extraction, which
places each net's wiring capacitance on a few of its resistor nodes chosen
by name, so that SAE and SL carry more capacitance on one side's far nodes
than on the other's. The rows include this offset as part of the mean.

Second simulation
~~~~~~~~~~~~~~~~~

``aketrack.benches.offset_point`` repeats the search for tt sample 1 on the
extracted netlist, then runs the deck as plain transients with SAE placed
for splits 2 mV above and 2 mV below each decision split, judges each at
the same hold time, and reads the latch nodes at SAE's 50% rise. In run W
the search found 28.72 mV with BL falling and 16.08 mV with BLB falling,
the same as signoff's own run of that sample.

======== ============ ============ ============ ========= ========= ============
Falling  Split at     Latch at     Lag seen at  OUT at    OUTB at   Reads the
         SAE (mV)     SAE (mV)     SAE (mV)     hold (V)  hold (V)  falling line
======== ============ ============ ============ ========= ========= ============
BL       30.73        1.20         29.53        0.650     1.771     yes
BL       26.72        -2.35        29.07        1.081     1.715     no
BLB      18.08        -12.08       30.16        1.762     0.556     yes
BLB      14.01        -15.52       29.53        1.666     1.122     no
======== ============ ============ ============ ========= ========= ============

The read becomes right between the two splits in both polarities, and
above the split the lower line reads as the value that discharges it. At
2 mV below, the outputs lean the same way but have not parted by half the
supply at the hold time. At SAE's 50% rise the latch still trails the
bitlines by 29 mV to 30 mV, more than the bench's lag of 22.4 mV. The sink
stops there while the isolation devices are still on, so the latch
catches up during the rest of SAE's edge. ``aketrack.benches.offset_point`` fails
unless the bench's lag is positive and no more than the least lag seen at
SAE.
