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

====== ========== =========================================================
Pin    Layer      Shape
====== ========== =========================================================
BL     metal 2    the left bitline, full height
BLB    metal 2    the right bitline, full height
WL     metal 3    the wordline, full width
VDD    metal 1    the supply rail on the top edge, and the n-well
VGND   metal 1    the row ground rail, full width
VSS    substrate  below the n-well
====== ========== =========================================================

The cell has no tap, so VDD is also labelled on the n-well and VSS on the
substrate, and the straps of the row join them. signoff matches the cell
with its schematic on its own and extracts it, taking the two pieces of VDD
as joined by the level above. Alone, the cell breaks the n-well tap rule
nwell.4 and the latch-up reach rules LU.2 and LU.3, which only the straps
of the array meet, so its drc stays on signoff/pending (run EA).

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

====== ================== =================================================
Pin    Layer              Shape
====== ================== =================================================
DBL    metal 2            the right bitline line, full height
EN     local interconnect the access gates' stub at the right edge
VDD    metal 1            the supply rail on the top edge, and the n-well
VGND   metal 1            the row ground rail, full width
VSS    substrate          below the n-well
====== ================== =================================================

The wordline's metal 3 is no port of the trackcell. Its labels, sign-off
and drc on its own are as for the bitcell (run EA).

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
BL of column 8   6.23      local interconnect, metal 1 and metal 2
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
mcon. The tiler joins the stub to the enable track of its row by a via,
and the stub ends at the last enable track's via pad.

The strip is 3.64 um wide because it also carries the cluster column's
vertical tracks in metal 2: the cluster ground segment, the eight enable
lines of the two clusters and a VDD shield, at a 0.34 um pitch that leaves
room for a via pad beside a line. The clamp's source reaches the cluster
ground segment through its own via, and the row ground joins the same
segment through a second via, so the clamps depend on that join.

====== ================== =================================================
Pin    Layer              Shape
====== ================== =================================================
VSSC   metal 1            the row ground rail, full width
VDD    metal 1            the supply rail on the top edge
VSS    local interconnect over the p-tap, which holds the gate and drain
====== ================== =================================================

The enable stub, the VDD shield and the wordline's metal 3 are no ports of
the clamp. It passes signoff's lvs and pex on its own. Alone it breaks
li.6, because the local interconnect that takes the trackcell's gates to
the enable stub covers 0.049 um2 against 0.0561 um2 until it meets the
trackcell's stub in the array, so its drc stays on signoff/pending
(run EA).

Enable line shield
~~~~~~~~~~~~~~~~~~

The enable lines rise by the full supply at the start of every read, when
the bitline beside them may be the one that falls, so any coupling between
the two is taken straight from that column's split. The clamp strip's last
track is therefore a shield held at VDD between the enable lines and the
bitline of column 8.

================ ========= ==================================================
Line             x (um)    Layers
================ ========= ==================================================
VSSC             0.35      metal 2
EN0[0] to EN1[3] 0.69 to   metal 2, and a metal 1 stub in each row
                 3.07
VDD shield       3.41      metal 2
BL of column 8   3.90      local interconnect, metal 1 and metal 2
================ ========= ==================================================

The x positions are taken from the clamp's left edge. The shield is a
metal 2 line over the full cell height, so that it runs the full height of
the core by abutment, and a via1 joins it to the VDD rail in every row. Its
metal 2 pad runs on to the row edge, as the trackcell's does. Each row's
enable stub in metal 1 ends 0.51 um short of the bitline's via pad in
metal 1, which stands higher in the row, and the shield's line lies over
the gap. The enables' local interconnect stays at the strip's left edge,
beyond the clamp device and the cluster ground. The shield ends at
core16's foot, where the enable lines run on down to their drivers in
core16_rows and nothing else comes within a metal 2 spacing of it.

The shield is a track of its own rather than the cluster ground moved to
the right edge. Moved, the cluster ground would leave an enable line
beside the dummy bitline, which the enables would then kick at the start
of every read, and it would be a poor shield, because it bounces with the
read current of its rows. So the cluster ground stays between the dummy
bitline and the enable lines, and the VDD track stands between the enable
lines and BL[8]. The track adds 0.34 um to the strip and to core16's
width. It moves columns 8 to 11 away from the clamp's taps, but the
diffusion farthest from a tap stays in columns 4 to 7, which it does not
move.

The coupling bench also sums, for each enable line, every capacitor with
one end on the line and the other on BL[c] or BLB[c], and prints the
largest of these sums for each line as en_coupling_ff, naming the bitline.
The project's binding row en_coupling holds each at 0.1 fF or less. An
enable line swinging 1.98 V through 0.1 fF moves a bitline loaded with
66 fF, the bitline with the sense amplifier and the precharge cell, by
3 mV. signoff runs the bench on core16 and again on core16_rows, whose
enable lines and the routes below the core the bench finds by their label
names, which the extraction writes in lower case. The rows
dbl_coupling_rows and en_coupling_rows hold core16_rows to the same
limits.

=============== ======================= ==================
Netlist         Largest enable coupling Before the shield
                with the shield (fF)    (fF)
=============== ======================= ==================
core16          0.019                   3.919
core16_rows     0.024                   3.922
=============== ======================= ==================

In both cells the largest is EN1[3] to BL[8], and signoff's netlist and the
reduced one give the same sums (run AI). Before the shield the next
largest was 0.028 fF, EN1[0] to BL[8]. The shield adds 0.90 fF to EN1[3],
now 15.67 fF at tt from ``aketrack.extract.bitline_cap``, and BL[8] has
14.49 fF against 14.53 fF before. With the shield every row of the
wordline bench holds at the 21 corners. At tt EN1[3] rises in 71.3 ps
against 70.2 ps without the shield, and the largest difference between an
enable line's rise and the wordline's is 7.6% against 7.8% (run AK).

Strap
-----

The strap is 1.20 um wide. A p-tap runs across the cell to the VSS rail and
an n-tap to the VDD line and the VDD rail, both rails in metal 2 over the
full height of the column. A via joins the row ground to the cluster ground
track, which the tiler draws. The n-tap stays 0.18 um inside the cell edge,
because at the edge of the array the n-well ends with the strap.

The strap holds no device. Its schematic has ports only, and the row
ground of every cell is the cluster ground net in the core's schematic.

====== ======== ============================================================
Pin    Layer    Shape
====== ======== ============================================================
VDD    metal 1  the supply rail on the top edge, joined to the VDD line
VSS    metal 2  the VSS line, full height
VSSC   metal 1  the row ground rail, full width
====== ======== ============================================================

The strap passes signoff's drc and pex on its own. signoff's lvs stops at
it with "the schematic holds no device", so that item stays on
signoff/pending as a fault of the tool, and ``aketrack.checks.port_check``
(Layout checks) stands in. core16's lvs judges the strap in place.

Core tiler
----------

``tiler/core.tcl`` takes the row count, the column count, the strap pitch
n, the cluster size and the enable line of each row of a cluster. It places
the cluster column mid-row, a strap n/2 columns from it on each side, more
straps every n columns outward and one at each edge. core16 (16 rows by 16
columns, n = 8) therefore reads strap, columns 0 to 3, strap, columns 4 to
7, cluster column, columns 8 to 11, strap, columns 12 to 15, strap, and is
48.05 um by 49.68 um.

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

Three checks of the project's own read the built GDS in ``make check``.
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

``aketrack.checks.port_check`` has Magic extract the strap from its GDS on
its own and compares the ports of that netlist with the strap's schematic.
It fails a port with no net of its own, which is one left unlabelled or
shorted to another, a port that the schematic does not have, and any
device in either netlist, since a cell with devices is signoff's to match.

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
needs, which is the lag plus the offset in that polarity, against
59 mV. A noise read passes the split_noise rows at 60 mV, and the precharge
may leave 1 mV of that behind, so a read that the array lets through at the
noise limit still parts the latch the right way. signoff's 3sigma statistic takes the mean
of the 40 samples plus and minus three times their standard deviation
(n - 1 in the denominator) and judges both values against the row's
bounds. The mean is therefore kept, so these rows hold the lag, any mean
offset and three sigma of the spread below 59 mV, and a negative lower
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
53.4 mV against 59 mV, both inside the aims of 30 mV and 60 mV. The need
rows stood at 80 mV when run W was made. The lag is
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

Row periphery
-------------

The row periphery raises one wordline for each read. It takes the latched
row address RA[3:0] and the wordline enable pulse WLEN from the timing
controller and holds every other wordline low. Two 2-to-4 predecoders
decode the address. PA[0..3] decode RA[1:0] and are gated by WLEND, the
wordline enable after the delay stage, and PB[0..3] decode RA[3:2] and are
static. Row r has a NAND2 of PB[r div 4] and PA[r mod 4] followed by its
driver, so that the wordline rises when WLEND reaches the predecoder and
falls when it leaves. The address must settle at the predecoders before
WLEN rises, which the wordline bench allows 450 ps for.

The delay stage is a copy of the dummy bitline detector (delay_inv)
followed by a four-finger buffer (buffer_inv) that drives the
predecoders' enable line. It makes the cluster enables lead the wordline,
as the enable drivers below have no such stage. The detector and the
sense-enable buffer of the timing controller are to be drawn from the same
two tiles, and the number of pairs is a size of the tiler (delay_pairs).

Every gate is a tile of one generator in ``cells/gates.tcl`` at the row
pitch of 3.105 um. A tile has its VSS rail in metal 1 along the bottom edge,
its VDD rail at the same height as the core's, nfets in the lower half,
pfets in an n-well in the upper half, and its own p-tap and n-tap under the
rails at its left end. Inputs are metal 1 runs at fixed heights from the
tile's left edge, and ``aketrack::gate_plan`` returns them with the width
for the tilers.

============ ========== ======================================================== ==============================================
Tile         Width (um) Devices, W/L in um                                        Reason
============ ========== ======================================================== ==============================================
row_driver   10.50      NAND2 of four stacks of two nfets 0.65/0.15, four pfets   the NAND2 falls into the driver's twelve gates
                        1.0/0.15 on each input; driver of twelve fingers, nfet    and rises promptly when the pulse ends; the
                        0.5/0.15 and pfet 1.0/0.15                                driver sets the wordline's rise
predecode    8.26       NAND3 of three stacks of three nfets 0.65/0.15, three     the inverter drives four NAND2 inputs and
                        pfets 0.65/0.15 on each input; inverter of six fingers,   50 um of bus; C, the enable, is nearest the
                        nfet 0.65/0.15 and pfet 1.0/0.15                          output
delay_inv    2.15       nfet 0.42/0.15, two pfets 0.63/0.15                       the detector's sizes, a trip point above half
                                                                                  the supply
buffer_inv   3.01       four fingers, nfet 0.65/0.15 and pfet 1.0/0.15            drives the predecoders' enable line both ways
logic_inv    1.72       nfet 0.65/0.15, pfet 1.0/0.15                             address complements and the trim decode
logic_nand2  2.55       two nfets and two pfets 0.65/0.15                         trim decode
============ ========== ======================================================== ==============================================

The sizes were first chosen on the schematic with the reduced netlist of
core16 as the load, and then raised on the extracted block, whose tiles are
slower than their schematics because of their junction and wiring
capacitance. On the extracted block, raising the driver from eight to
twelve and then sixteen fingers changed the wordline's rise at tt only from
84 ps to 72 ps and 70 ps, because the NAND2's fall into the driver's gates
sets most of it. With one pfet on each NAND input the wordline fell more
than 860 ps after WLEN at ss_1v62_125 and ss_1v62_m40, and the next read
found the last wordline still high. A pfet for each stack, in both NANDs,
brought the fall inside the read spacing at the cost of about 40 ps of
delay at ss_1v62_125. These trials were runs of the wordline bench at tt,
ss_1v62_125 and ss_1v62_m40 on builds with the sizes changed (run AG).

``tiler/rows.tcl`` builds row_periphery, 27.78 um by 49.68 um, to stand
against core16's left edge with its rows on the core's rows and odd rows
flipped. From the left it holds a metal 2 bus of the supplies, RA[3:0],
their complements, the delay stage's nets and WLEND, a column of the
small tiles (four address inverters, the delay pair and the eight
predecoder outputs), a metal 2 bus of PA and PB, and the sixteen
row_driver tiles, whose wordlines leave in metal 3 at the right edge on
core16's wordline pins. Only the VDD rails and the wordlines reach the
right edge, so that the core's row grounds at the same heights stay clear.
RA[0..3], WLEN, VDD and VSS are metal 2 pins on the bottom edge.

Enable drivers
--------------

The enable drivers raise the enable lines of the accessed row's tracking
cluster with the same ramp as the wordline. RA[3] selects the cluster
(SEL0 is its complement and SEL1 its buffered value), and TRIM[1:0] is
decoded into the thermometer bits T1 = TRIM[1] or TRIM[0], T2 = TRIM[1]
and T3 = TRIM[1] and TRIM[0]. Each cluster has one predecoder tile,
gated by WLEN and its select, whose output drives the NAND2 inputs of
the cluster's four row_driver tiles, as a PA line drives four rows. The
thermometer bits stand where the PB lines stand, with VDD for group 0.
So code c raises groups 0 to c of the selected cluster, which enables
k = 4, 5, 6 and 8 tracking cells, and the other cluster stays low. The
enable path is the wordline path without the delay stage.

Each enable line is loaded like a wordline. Its own gates are those of the
tracking cells on it (8, 2, 2 and 4 for groups 0 to 3), and the rest is a
dummy load of load_pair units, two nfets of 0.42/0.15 um with their gates
on the line, one with source and drain on VSS and one with both on VDD, as
the two access devices of a bitcell. The routes in the block add metal of
their own, so the counts were set by the wordline bench to match the
enable lines' rise to the wordline's at tt and ss_1v62_125 (run AG). They
are 2, 12, 12 and 12 pairs on EN0[0..3] and 6, 14, 14 and 10 on EN1[0..3],
an argument of the tiler and of the schematic writer.

``tiler/enable.tcl`` builds enable_drivers, 31.45 um by 24.84 um, with one
row per enable line (the row_driver and its load tile) and a column of the
decode tiles and the two predecoders beside them. Each line leaves its
driver in metal 3, runs over its load and rises in metal 2 into core16's
enable pin in the clamp strip. In core16_rows the block sits below the
cluster column with its origin at (-1.105 um, -24.84 um) from core16's.

core16_rows
-----------

``tiler/core_rows.tcl`` builds core16_rows, 75.83 um by 74.65 um: core16
at the origin, row_periphery against its left edge and enable_drivers
under it, abutted. WLEN, RA[3] and the supplies run from the row
periphery's foot to the enable drivers' left edge. The tiler takes the gap
between core16's foot and the enable drivers as an argument, so that the
column periphery can go there later with the enable tracks run through it.

========== ========= =====================================================
Port       Layer     Where
========== ========= =====================================================
BL, BLB    metal 2   core16's foot
DBL        metal 2   core16's foot
VSSC0      metal 2   core16's foot
VSSC1      metal 2   core16's top
RA[3:0]    metal 2   row periphery's foot
WLEN       metal 2   row periphery's foot
TRIM[1:0]  metal 3   enable drivers' left edge
VDD, VSS   metal 2   row periphery's foot
========== ========= =====================================================

WL[r] and EN{k}[g] are labelled in the top cell without being ports, so
that the extraction keeps their names. The schematic comes from
``aketrack/core_netlist.py --core core16``. The reduced netlist keeps the
wordlines and enable lines whole by name, besides the ports.

Wordline bench
--------------

``aketrack.benches.wordline_bench`` is a command bench of signoff on the
read-aware netlist of core16_rows, at the 21 corners and a 3 ps step, which
is finer than the read step of 5 ps because its wordline's rise moved by
0.30 ps at 5 ps (doc/reduced_netlist.rst, Time steps). It holds every bitline and the dummy bitline at VDD and reads twice
in one transient: row 0 at code 0, which raises one enable line of cluster
0, and row 15 at code 3, which raises all four of cluster 1. Each read is a
WLEN pulse of 900 ps with 40 ps edges, the reads start 1.8 ns apart, and
the address and code change 450 ps before each pulse. The spacing lets the
first read's wordline fall before the second begins at the slowest corner.

The bench finds its probes in the netlist. On every wordline and enable
line it takes the nfet gate with the most wiring resistance from the
line's driver, whose pfets mark the near end. On a wordline that is the
access gate of column 15, and on an enable line the farthest tracking
cell. The wordline's node beside the cluster column is the access gate of
column 8, found by the cell's name.

================== =================== ======== ===============================================
Figure             Row                 Limit    Measure
================== =================== ======== ===============================================
wl_delay_ps        wordline_delay      900 ps   WLEN's 50% rise to the accessed wordline's 50%
                                                rise at column 15, the worse read
wl_rise_ps         wordline_rise       120 ps   the accessed wordline's 10% to 90% rise at
                                                column 15, the slower read
en_rise_match_pct  enable_rise_match   15%      the largest difference between an enabled
                                                line's rise at its farthest tracking cell and
                                                its read's wordline rise, as a share of the
                                                wordline's
en_lead_ps         enable_lead         0 ps     the least lead of an enabled line's 50% rise
                                                over the wordline's 50% rise at column 8
unselected_mv      unselected_lines    150 mV   the highest voltage at the far end of any
                                                wordline not accessed or enable line not
                                                enabled, through both reads
cost_s_per_ns      wordline_sim_cost   stretch  ngspice time per simulated ns
================== =================== ======== ===============================================

The limits are the project's own. The specification's timing budget puts
a read at the worst corner under 1.5 ns, and 900 ps for the row path leaves
600 ps of that for the clock to WLEN, the dummy bitline's fall, the sense amplifier and the output
latch. The aim of a 1 ns read, with the row path near 500 ps, is not met by
this row periphery. The rise limit of 120 ps holds the drawn driver, which
gives 101 ps at ss_1v62_125 (run DC) against an aim of 80 ps there. The match of 15%
is finding R2's, so that the tracking cells turn on with the accessed
row's ramp. The lead must not change sign, because the delay stage exists
to make the enables lead. How large it may be is finding S1's, which the
timing controller's bench judges. An access device whose gate is at
150 mV passes 2.2 nA at sf_1v98_125, the leakiest corner, against
219 uA with its gate at VDD (``benches/access_leakage.sp``), so an
unselected line under the limit opens no cell.

Results
~~~~~~~

Run DC, a whole ``.ci/run``, gave these figures. Every row holds at the
21 corners. The slowest wordline is 760.1 ps from WLEN at ss_1v62_m40 and
the slowest rise 100.7 ps at ss_1v62_125. The enable lines rise within
5.2% to 8.7% of the wordline, and they lead it by 160 ps at ff_1v98_m40 to
320 ps at ss_1v62_m40. The highest unselected line is 88.7 mV at
ff_1v98_125. At every corner but sf_1v62_m40 it is EN0[3] in the read of
row 15, whose track in the clamp strip lies beside EN1[0], which rises,
and at sf_1v62_m40 it is WL[13] in the read of row 0. The lead follows the
delay pair, which drives the 50 um enable line of the predecoders, and the
PA lines, which carry four NAND2 inputs and the bus while each enable
predecoder drives four inputs over a short bus.

============ ========== ========= ========== ========= ===========
Corner       Delay (ps) Rise (ps) Enable     Lead (ps) Unselected
                                  match (%)            (mV)
============ ========== ========= ========== ========= ===========
tt           520.1      75.4      6.8        213.9     64.1
tt_1v62_m40  625.1      85.0      6.4        258.5     46.7
tt_1v62_125  618.1      89.5      5.9        248.9     56.9
tt_1v98_m40  439.5      66.0      7.5        183.4     73.4
tt_1v98_125  473.3      72.7      6.8        193.0     82.8
ss_1v62_m40  760.1      96.9      5.7        320.4     42.3
ss_1v62_125  752.1      100.7     5.2        311.5     53.2
ss_1v98_m40  515.1      72.4      6.8        218.8     68.4
ss_1v98_125  560.7      80.8      5.8        234.6     77.3
ff_1v62_m40  528.2      77.5      6.5        217.1     50.7
ff_1v62_125  520.2      81.5      6.2        207.7     61.3
ff_1v98_m40  386.2      62.2      7.4        159.8     77.2
ff_1v98_125  409.2      67.4      7.2        165.0     88.7
sf_1v62_m40  633.4      95.5      5.6        259.2     41.3
sf_1v62_125  593.8      90.6      5.3        235.4     53.4
sf_1v98_m40  440.3      71.2      6.4        181.2     67.1
sf_1v98_125  459.5      73.9      6.3        184.2     79.1
fs_1v62_m40  644.1      79.8      7.4        270.6     51.8
fs_1v62_125  659.3      91.8      6.3        270.7     59.0
fs_1v98_m40  448.3      62.9      8.7        190.2     78.7
fs_1v98_125  494.8      73.1      7.2        205.5     85.4
============ ========== ========= ========== ========= ===========

The bench costs 73.2 s to 81.2 s per simulated ns with the other benches
of the run beside it, and each run is 2.82 ns long.

Hand calculation and second simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One driver finger's pfet carries 183.3 uA at tt with its gate and drain at
ground (``benches/driver_current.sp``), so the twelve fingers have an
equivalent resistance of 0.75 VDD / I = 614 Ohm. WL[0] has 18.29 fF of
extracted wiring capacitance in core16_rows, and its 16 bitcells add
12.9 fF of gate charge (0.804 fF per access pair from the same deck), 31.2
fF in all. For a step at the driver's input, 2.2 RC gives a 10% to 90% rise
of 42 ps. The bench's run at tt measures 73.7 ps, because the NAND2's
output falls from 90% to 10% in 123 ps there. ``benches/driver_rise.sp``
drives the twelve fingers with that fall into the same lumped wordline and
gives 63.4 ps. The bench's figure is 16% above it, which the driver's drain
junctions and the extracted wiring inside the tile account for; the test
of the bench holds the three in that order.

Reads through the row periphery
-------------------------------

``aketrack.study.rows_read`` reads core16_rows through its drawn row
periphery and enable drivers, outside ``make check``. It reads rows 0, 7,
8 and 15 in that order in one transient with one operating point, at one
trim code a run. Every cell holds the checkerboard of the core16 probes,
written through switches in the operating point as in the wordline bench,
so the nearest and the farthest row of each cluster hold complementary
words. Each read has the wordline bench's WLEN pulse and spacing. A switch
holds every bitline and the dummy bitline at VDD between the reads and
opens before each WLEN rise, so each read starts from its own precharged
state with its lines floating. Each column's split is taken at the dummy
bitline's half fall and signed by the data, and the run ends at the last
read's half fall. A read counts only when the previous read's wordline and
first enable line are below a tenth of the supply when it starts, and the
study fails when a cell is off its rails as the first read starts.

Runs CD and CE read at tt, ff_1v98_m40 and ss_1v62_125 and the four codes
on each code's read-aware netlist at the 5 ps read step. The table gives,
for each run, the smallest split of the four reads, which is column 8 of
row 8 in every run, the range over the four reads of the dummy bitline's
fall from the enables' 50% rise and of the time from WLEN's 50% rise to
the half fall, and the accessed wordline's highest level at a half fall
as a share of the supply.

=========== ==== ============== ============= ============== =============
Corner      Code Smallest split Dummy bitline WLEN to half   Wordline at
                 (mV)           fall (ps)     fall (ps)      half fall (%)
=========== ==== ============== ============= ============== =============
tt          0    -3.2           48.0 to 49.8  348.7 to 351.7 0.5
tt          1    -3.9           41.9 to 42.3  342.3 to 343.0 0.5
tt          2    -5.0           36.9 to 37.7  339.7 to 342.5 0.5
tt          3    -7.6           31.3 to 33.6  337.2 to 342.2 0.6
ff_1v98_m40 0    -2.8           31.1 to 32.3  253.1 to 254.8 0.6
ff_1v98_m40 1    -3.4           27.1 to 27.2  248.2 to 249.5 0.7
ff_1v98_m40 2    -4.5           23.1 to 24.0  246.5 to 249.6 0.7
ff_1v98_m40 3    -6.4           19.1 to 21.1  245.2 to 250.1 0.8
ss_1v62_125 0    -3.1           80.6 to 83.3  514.3 to 520.5 0.4
ss_1v62_125 1    -3.8           69.9 to 70.9  502.9 to 505.4 0.4
ss_1v62_125 2    -4.8           62.8 to 63.2  499.6 to 500.8 0.4
ss_1v62_125 3    -8.1           53.7 to 56.1  494.1 to 498.0 0.4
=========== ==== ============== ============= ============== =============

No read develops a split. The enables lead the wordline by about 220 ps
at tt, so the dummy bitline is half down while the accessed wordline is
still under 1% of the supply, and no cell has begun to discharge its
bitline. This is finding S1, which the timing controller has to mend, and
the test of the recorded tt run holds it as a listed miss. What the study
does show is the coupling that remains. The other columns stay within
1.9 mV of zero, while column 8 moves by 2.8 mV to 8.1 mV in the reads of
cluster 1, by more at the higher codes, which raise more of cluster 1's
enable lines beside BL[8]. Its sign follows the data, so the same line
moves in rows 8 and 15. Here the bitlines carry only the core's 14.7 fF.
The column periphery brings a bitline to 66.2 fF, so the same charge would
move it by about a quarter as much in sram16.

The cost of the study is in doc/budget.rst.
