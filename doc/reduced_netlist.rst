Reduced RC netlist
==================

The array benches simulate core16 on a reduced RC netlist of the project's
own. ``make`` asks ``signoff extract`` for signoff's netlist of core16 with
resistance and coupling capacitance, writes it to
``build/extracted/core16.spice``, and reduces it with ``aketrack.extract.rc_reduce``
into ``build/reduced/core16.spice``. The sign-off configuration hands the
reduced netlist to signoff through ``extracted``, so signoff's lvs and pex
checks run on it and every core16 bench is given it. core16_rows is reduced
in the same way by a narrower rule. Each bench then simulates the read-aware
netlist of its read, which it builds from the netlist that signoff hands it.

signoff's netlist is slow to simulate because Magic spreads each coupling
between two nets over many small capacitors between their nodes. Those
capacitors tie the resistor networks of the wordlines, the bitlines, the
grounds and the supply together through the cells, and KLU's factors of
the circuit matrix gain about 957,000 fill-in entries. The reduction gathers
the couplings that cause most of this and keeps every resistor that sets a
read figure. The reduced netlist's factors gain about 415,000 (run Q of
doc/budget.rst).

Rules
-----

The reduction chooses by net. The rules are held once, as named settings at
the top of ``aketrack/extract/rc_reduce.py``.

========================== ======================== ==========================================
Nets                       Resistors                Coupling capacitors
========================== ======================== ==========================================
VSSC0, VSSC1               every one kept           kept on the nodes Magic gave them
BL, BLB, DBL, WL, EN, VSS  every one kept           kept on the nodes Magic gave them
VDD                        under 20 Ohm merged      kept on the nodes Magic gave them
storage nodes of the cells every one kept           one capacitor for each other net
========================== ======================== ==========================================

A net is kept when it is a port of the cell or is named with ``--keep``
or matched by ``--keep-matching``. In sram16 the bitlines, wordlines,
enables, DBL and SAE are labels of the tiler and not ports, so the
reduction is given them by name. A name or an expression that finds no
net fails the reduction. Every other net, which in core16
means the storage nodes and the small nets inside the tracking cells, is cut
into segments at resistors of 2 kOhm or more. Every contact stack and gate of
a cell is under that, so each storage node is one segment. All the couplings
between a segment and one other net become one capacitor, placed on the
segment's node with the most capacitance and on the other net's node that
held the largest share. Resistors between two merged nodes are combined in
parallel, and a capacitor whose two ends fall on one node is dropped.

core16_rows keeps every net whole except the storage nodes of the data
cells, and its VDD keeps the resistors under 20 Ohm as well
(``--keep-short``). The drivers of the row periphery and the enable lines
draw their current through those short pieces. On the wordline bench at
tt, before the bench set its cells, merging them made the wordline 10.0 ps
early and the unselected lines 7.3 mV high against signoff's netlist, and
gathering the couplings of the periphery's nets moved the enable lines'
crossings by up to 1.0 ps. With the cells set, the rule now used stays
within 0.03 ps, 0.05 points of enable match and 0.03 mV of signoff's
netlist (run AM).

Three cheaper rules were tried on core16 with trial versions of the
reduction, which are not kept, and rejected. Each was compared with
signoff's netlist on the first read probe, which took the splits 10 ps to
40 ps after an ideal 20 ps wordline rise, at a 2 ps step, except the first,
which was compared at 10 ps on both netlists.

* Grounding every coupling to VDD lowered bitline splits by 3 mV to 6 mV.
  Magic places the supply end of each coupling on a few nodes of the VDD
  network up to 2.9 kOhm from its port, so in signoff's netlist the supply
  node moves with the bitline.
* Merging the metal spines of the bitlines and wordlines under 20 Ohm moved
  splits by up to 4 mV. The spines are about 6 Ohm end to end, and the far
  columns' wordline rise and the dummy bitline's fall at its port depend on
  them.
* Merging the VSS network, which carries the bodies of the nfets, moved
  splits by 16 mV and the dummy bitline's fall time by 0.8 ps.

The reduction fails when any net's total capacitance moves by more than 1%
or the netlist keeps less than 97% of signoff's capacitance. On the shielded
core16 the reduced netlist keeps all 987.4 fF, and no net moves (run AA).

================== ================= ===============
Count              signoff's netlist Reduced netlist
================== ================= ===============
Nodes              7,874             7,764
Resistors          11,101            10,461
Capacitors         25,932            9,400
================== ================= ===============

signoff's lvs passes on the reduced netlist (1648 devices and 61 ports), and
its pex check reads 987.4 fF of wiring from it (run AA).

A further reduction was tried on the shielded core and rejected (run AD).
It kept the tracking cells' storage nodes and inner nets whole, with every
resistor and coupling, and made each data cell's storage node and VDD one
node each, with ``--keep-matching 'xt\d+_.*' --keep-matching 'net_.*'
--join-matching 'xr\d+c\d+_qb?' --join-matching VDD``. It left 3,482 nodes
and 5,204 resistors, and its read probe cost 30.9 s to 34.2 s per simulated ns
against 36.8 s to 39.9 s for the reduced netlist, with eight runs in parallel.
It moved the splits by up to 9.8 mV against signoff's netlist and the
cells bench currents by up to 1.6%, past the 2 mV and 1% allowed. A data
cell's storage node carries the read current from the access device to the
pull-down, so its contact and local interconnect resistance sets the cell
current, and joining its nodes drops it.

Read-aware netlists
-------------------

In a read most nets of the array hold still, and a coupling between such a
net and any other acts as a capacitance to ground. Each bench therefore
simulates a read-aware netlist, in which every coupling capacitor with a
quiet net at either end is moved to ground, at its own value, on both of
its nodes, and every coupling between two nets that move is kept. Each net
keeps its total capacitance, and no resistor or device changes. The
couplings between the wordlines and the bitlines, which form a grid that
fills KLU's factors, mostly go to ground.

A net is quiet in a read when nothing drives it to change during the read
and the bench measures nothing on it. A line that a bench holds with an
ideal source is quiet. A net whose voltage a bench measures is never quiet,
and neither is VDD, for the reason given under Rules. The tracking cells of
the cluster that a read enables carry its tracking current, and those of
the other cluster keep their couplings too, because the extraction names
some of their nodes only by their position. The grounds keep their
couplings, because the row and cluster grounds carry the read current.

=============== ============ ====================== ===================================================
Read            Netlist      Rows and clusters read Quiet nets
=============== ============ ====================== ===================================================
cells bench     core16       row 3, cluster 0       the other wordlines and the storage nodes of their
                                                    cells, EN1[0] to EN1[3], every bitline and DBL
read probe      core16       row 3, cluster 0       the other wordlines and the storage nodes of their
                                                    cells, EN1[0] to EN1[3]
read cycle      core16       rows 3 and 12, both    the other wordlines and the storage nodes of their
                                                    cells
wordline bench  core16_rows  rows 0 and 15, both    every bitline and DBL, and the storage nodes of
                                                    rows 1 to 14
=============== ============ ====================== ===================================================

The cells bench holds every bitline and DBL with sources and takes its
currents from them, averaged over flat windows in which no coupling
carries current. It writes every row before its reads, and the write only
sets the data. The read probe and the read cycle measure the bitlines and
DBL, which float. The wordline bench measures every wordline and enable
line that a read leaves off, through both reads, for its unselected_lines
row, so every wordline and enable line keeps its couplings. So do the nets
of the wordline drivers, which move when the address changes between the
reads. The bench measures all that it measured before.

A read-aware netlist's factors gain about 246,000 fill-in entries on
core16's read probe, against 416,000 for the reduced netlist, and about
774,000 on core16_rows' wordline bench against 999,000. With eight runs in
parallel the read probe and the read cycle cost 20 s to 26 s per simulated
ns on their read-aware netlists against 43 s to 49 s on the reduced
netlist, the cells bench 8.9 s against 20.0 s, and the wordline bench
74.8 s against 111.8 s, at tt and for the probes also at ff_1v98_m40
(run AP).

The wordline bench writes a checkerboard into every cell in its operating
point. Without that, ngspice's operating point left the cells at their
metastable point, 0.79 V on both storage nodes at tt, and they resolved
during the first read, whose wordline then came out 8 ps late against a
read from set cells (run AM). The storage nodes of the rows not read are
then quiet. The bench first set the cells with initial conditions, and the
operating point then took 15 s to 151 s in the bench's 21 runs of run AN,
because in each of its iterations ngspice clears the matrix row of every
node that an initial condition holds by searching all of the circuit's
nodes for it. The bench now closes a 100 Ohm switch from each storage node
to its rail in the operating point and opens it in the first picosecond.
That cut the fixed part of a run at tt from 57.8 s to 12.7 s (run BD) and
left every figure of the bench the same at tt, ff_1v98_m40 and
ss_1v62_125 (run BE). The bench fails when a storage node is more than a
tenth of the supply off its rail as the first read starts. The read study
of core16_rows writes its cells in the same way.

Each bench builds its read-aware netlist when it runs, from the netlist
that signoff hands it in ``SIGNOFF_NETLIST``, into ``read_aware.spice`` in
its run folder, so that a planted fault reaches it. The quiet nets of each
read are named in the module that owns the read, by name or by a regular
expression over the whole net name. ``aketrack.extract.read_aware`` does
the work. It fails when a name or an expression finds no net, or names or
matches VDD, and it reads the written netlist back and fails when any
net's total moves by more than 0.01%. It also serves alone::

    python3 -m aketrack.extract.read_aware build/reduced/core16.spice quiet.spice --cell core16 \
        --quiet 'WL[0]' --quiet-matching 'xr0c[0-9]+_qb?'

The periphery's supply networks
-------------------------------

On core16_rows most of the matrix that remains after the quiet couplings
are grounded is the periphery's VSS and VDD, 4,633 and 3,695 resistors,
nearly all over 100 Ohm. The pieces of those nets that only periphery
devices touch carry no cell current, so a rule for them was tried and not
kept. A trial version of the reduction eliminated such a piece exactly
when it carried no terminal or only MOSFET gates, which moved to its
strongest neighbour, and when its time constant was under 0.03 ps and its
elimination added no more resistors than it removed. Each pair of its
neighbours i and j gained a conductance g_i g_j / G, its capacitors were
shared among its neighbours by their conductance to it, and a resistor
that a parallel path bypassed through a thousandth of its resistance was
dropped. No resistance between two remaining pieces moved by more than
0.14%.

The extraction gives nearly every device terminal a piece of its own, so of
the 2,064 supply pieces on the periphery's side only 132 carry no
terminal, and most of those join a piece that an array device or a dummy
load also touches. The rule eliminated 40 pieces of VDD and dropped 501
weak resistors. The fill-in of KLU's factors fell by 3.8% on the earlier
reduced netlist and by 0.9% on the one now used. On the
wordline bench it moved no figure by more than 0.07 ps and 0.16 mV at tt,
ff_1v98_m40 and ss_1v62_125 (run AR), and it saved 3.0% on the earlier
reduced netlist and about 2% on the one now used, with eight runs in parallel
(runs AS and AT), so it is not kept.

Cheaper versions broke the figures. Moving the periphery's bodies as well
delayed the first read's wordline by 1.85 ps. Merging even the 20 Ohm
links of the periphery's VSS lowered the highest unselected line by
5.4 mV, because the drivers that hold the quiet lines low sit on it, and
merging every resistor between two periphery pieces made the wordline
17.6 ps early (run AU). The periphery's supply resistance is part of the
row path's delay, and the extraction leaves few pieces that can go without
it.

Acceptance
----------

``aketrack.extract.rc_compare`` runs in ``make check`` after signoff and holds
each read-aware netlist that a bench simulates directly to signoff's own
netlist of the same layout, at tt, ff_1v98_m40 and ss_1v62_125: core16's on
the read probe and the cells bench, and core16_rows' on the wordline bench.
Holding a read-aware netlist to the reduced one instead would let the two
tolerances add up. rc_compare builds each read-aware netlist from the reduced
netlist as its bench does. It fails when a netlist, a run or a figure is
missing, and when any figure is outside its tolerance.

The read probe holds core16 with ideal wordline and enable drivers. Every
bitline and the dummy bitline start at VDD and float, every cell starts from
an initial condition, and every row holds a checkerboard, so that a falling
bitline stands beside every bitline that stays high. Wordline 3 and the
enables of cluster 0 rise together from 0 to VDD in a linear ramp taken
from the row driver's fastest 10% to 90% rise of the wordline bench's 21
runs, divided by 0.8, at all three corners. rc_compare reads that rise from
the wordline bench's folder and fails when the folder, a run or the figure
is missing. Before the driver was drawn the ramps were 60 ps at tt and
ss_1v62_125 and 40 ps at ff_1v98_m40, and run AC of the step study below
was made with them. One run is made for each of k = 4, 5, 6 and 8 enabled
tracking cells, and it stops once the dummy bitline has fallen below 45% of
the supply.

The figures are taken where sense enable fires in the block, when the
dummy bitline falls through half the supply. A split is V(reference line)
minus V(falling line), signed by the data that the row holds, so a column
that would read the wrong bit counts negative.

======================= ============================================= =====================
Figure                  Taken at                                      Tolerance
======================= ============================================= =====================
Bitline split           the dummy bitline's half fall, each column,   2 mV
                        each k
Dummy bitline fall      from the enables' 50% rise to half the        0.2 ps
                        supply, each k
Cells bench currents    every cell and tracking current it prints     1%
Wordline bench delays   the wordline's delay and rise and the least   0.2 ps
                        lead, each read
Enable rise match       each read                                     0.2 ps as a share of
                                                                      the read's wordline
                                                                      rise
Unselected lines        the highest line, each read                   2 mV
======================= ============================================= =====================

Both netlists of core16 run the read probe at the read step of 5 ps. The
read-aware netlist of the read probe also runs at 1 ps, and its figures at
the read step must lie within 1 mV and 0.1 ps of those, which judges the
step. The cells bench runs on both netlists at its own 10 ps step, and the
wordline bench on both netlists of core16_rows at its own 3 ps step.

One run of the wordline bench on signoff's netlist of core16_rows took
10.3 minutes at tt with other work on the machine (run AL), and in
``make check`` it would be the longest run. rc_compare therefore runs each
of the bench's two reads alone, 1.02 ns from the bench's start with the
address and code of that read from the outset, and holds each read's
figures. That cut the longest run from 10.6 minutes in run AO to 6.2 in
run AN, and rc_compare from 10.7 minutes to 7.4. With the read step of
5 ps rc_compare took 5.9 minutes on 8 cores (run BC). It leaves out the first read's
wordline fall and the change of address before the second read, in which
the unselected wordlines bump by up to 53.9 mV at ff_1v98_m40, below the
highest line of the reads themselves. ``--whole-rows`` runs the bench's two
reads in one transient, as signoff does. Run AO held the read-aware netlist
that way at the three corners, and those bumps too came within 0.4 mV of
signoff's netlist.

The table gives the worst figure of each kind in run BC, a run of
rc_compare alone on the machine with the read step of 5 ps, and for the
wordline bench in one transient in run AO, at 3 ps.

=========== ============================ ===== ==================== ============ ============
Corner      Comparison                   Count Worst                Difference   Tolerance
=========== ============================ ===== ==================== ============ ============
tt          netlists, split              64    k = 6, col 7         0.924 mV     2 mV
tt          netlists, fall               4     k = 4                0.035 ps     0.2 ps
tt          netlists, current            40    cell 0               0.481%       1%
tt          step, split                  64    k = 6, col 4         0.531 mV     1 mV
tt          step, fall                   4     k = 8                0.076 ps     0.1 ps
tt          wordline, each read, timing  6     row 0, rise          0.055 ps     0.2 ps
tt          wordline, each read, match   2     row 0                0.067 points 0.267 points
tt          wordline, each read, lines   2     row 15               0.036 mV     2 mV
tt          wordline, one run, timing    3     lead                 0.030 ps     0.2 ps
tt          wordline, one run, match     1                          0.028 points 0.264 points
tt          wordline, one run, lines     1                          0.045 mV     2 mV
ff_1v98_m40 netlists, split              64    k = 4, col 7         1.033 mV     2 mV
ff_1v98_m40 netlists, fall               4     k = 4                0.024 ps     0.2 ps
ff_1v98_m40 netlists, current            40    cell 12              0.329%       1%
ff_1v98_m40 step, split                  64    k = 8, col 4         0.830 mV     1 mV
ff_1v98_m40 step, fall                   4     k = 8                0.092 ps     0.1 ps
ff_1v98_m40 wordline, each read, timing  6     row 0, rise          0.050 ps     0.2 ps
ff_1v98_m40 wordline, each read, match   2     row 0                0.071 points 0.323 points
ff_1v98_m40 wordline, each read, lines   2     row 15               0.055 mV     2 mV
ff_1v98_m40 wordline, one run, timing    3     delay                0.030 ps     0.2 ps
ff_1v98_m40 wordline, one run, match     1                          0.015 points 0.320 points
ff_1v98_m40 wordline, one run, lines     1                          0.068 mV     2 mV
ss_1v62_125 netlists, split              64    k = 8, col 0         0.625 mV     2 mV
ss_1v62_125 netlists, fall               4     k = 4                0.056 ps     0.2 ps
ss_1v62_125 netlists, current            40    cell 0               0.789%       1%
ss_1v62_125 step, split                  64    k = 6, col 4         0.194 mV     1 mV
ss_1v62_125 step, fall                   4     k = 4                0.031 ps     0.1 ps
ss_1v62_125 wordline, each read, timing  6     row 0, rise          0.054 ps     0.2 ps
ss_1v62_125 wordline, each read, match   2     row 0                0.051 points 0.200 points
ss_1v62_125 wordline, each read, lines   2     row 15               0.020 mV     2 mV
ss_1v62_125 wordline, one run, timing    3     lead                 0.040 ps     0.2 ps
ss_1v62_125 wordline, one run, match     1                          0.010 points 0.198 points
ss_1v62_125 wordline, one run, lines     1                          0.026 mV     2 mV
=========== ============================ ===== ==================== ============ ============

The step rows repeat the study's figures at 5 ps (run BA) and are the
closest to their tolerances, 0.830 mV and 0.092 ps at ff_1v98_m40. Against
run AN at 3 ps the worst split between the netlists fell from 1.091 mV to
1.033 mV, and the largest difference of the cells bench's currents rose
from 0.655% to 0.789% at ss_1v62_125.

signoff's extraction of core16_rows is not the same from one build to the
next. Two clean builds of identical layouts gave 23,737 and 23,732
resistors with the same capacitors, and the wordline bench's figures moved
between them by up to 0.71 ps of rise at ff_1v98_125, 1.2 points of enable
match, 0.21 ps of lead and 0.13 mV (runs DC and DD), more than the 0.1 ps
that the step may take. core16's cells bench moved by no more than
0.02 uA. rc_compare therefore holds each build's read-aware netlists to
that build's own extraction, and the step is judged within one build.
signoff/pending keeps the matter open as a row of the tool.

Before the benches simulated read-aware netlists, the reduced netlist of
core16 was held to signoff's in the same way, without the wordline bench.
Its worst figures were those below (run AE).

=========== ==================== ======= ============ ============ ==========
Corner      Comparison           Count   Worst        Difference   Tolerance
=========== ==================== ======= ============ ============ ==========
tt          netlists, split      64      k = 8, col 7 1.066 mV     2 mV
tt          netlists, fall       4       k = 4        0.026 ps     0.2 ps
tt          netlists, current    40      cell 12      0.099%       1%
tt          step, split          64      k = 5, col 7 0.191 mV     1 mV
tt          step, fall           4       k = 8        0.012 ps     0.1 ps
ff_1v98_m40 netlists, split      64      k = 8, col 7 1.516 mV     2 mV
ff_1v98_m40 netlists, fall       4       k = 4        0.018 ps     0.2 ps
ff_1v98_m40 netlists, current    40      cell 12      0.074%       1%
ff_1v98_m40 step, split          64      k = 4, col 7 0.388 mV     1 mV
ff_1v98_m40 step, fall           4       k = 8        0.014 ps     0.1 ps
ss_1v62_125 netlists, split      64      k = 8, col 7 0.560 mV     2 mV
ss_1v62_125 netlists, fall       4       k = 4        0.042 ps     0.2 ps
ss_1v62_125 netlists, current    40      cell 0       0.148%       1%
ss_1v62_125 step, split          64      k = 8, col 7 0.079 mV     1 mV
ss_1v62_125 step, fall           4       k = 4        0.013 ps     0.1 ps
=========== ==================== ======= ============ ============ ==========

Time steps
----------

Every bench sets its maximum time step. The read step is chosen by
``python3 -m aketrack.extract.rc_compare --step-study``, which runs the
read-aware netlists of its two probes, built from the reduced netlist of
the core with the dummy bitline and the enable lines shielded, at the three
corners and four codes. Run BA took the 77.8 ps ramp of the wordline
bench's fastest rise, at ff_1v98_m40. The study runs two probes at each
setting. One is the read probe above. The other is a read cycle of 1.5 ns
with its quiet phases: row 3 of cluster 0 is read as above, its wordline
and enables fall 400 ps after they rose, an ideal switch of 50 Ohm restores
every bitline and the dummy bitline between 520 ps and 720 ps, and row 12
of cluster 1, which holds the complementary word, is read from 800 ps. Each
setting's figures are compared with those at 1 ps, and the chosen step is
the largest, with or without ``.options trtol=1``, that stays within 1 mV
and 0.1 ps at every corner and code, half the tolerance of the netlist
comparison. Of two settings of one step that both hold, the cheaper is
taken.

=========== ============ ======================= ======================= ========================
Corner      Step         Read probe, split, fall Read cycle, split, fall Cost, read probe, cycle
=========== ============ ======================= ======================= ========================
tt          10 ps        2.619 mV, 0.298 ps      2.619 mV, 0.299 ps      8.7 s, 8.4 s
tt          10 ps trtol  2.189 mV, 0.312 ps      2.209 mV, 0.312 ps      8.7 s, 9.6 s
tt          5 ps         0.531 mV, 0.076 ps      0.531 mV, 0.076 ps      17.6 s, 14.2 s
tt          5 ps trtol   0.531 mV, 0.076 ps      0.531 mV, 0.076 ps      16.2 s, 15.3 s
tt          3 ps         0.143 mV, 0.018 ps      0.204 mV, 0.020 ps      23.4 s, 18.7 s
tt          2 ps         0.075 mV, 0.008 ps      0.075 mV, 0.009 ps      27.2 s, 29.0 s
ff_1v98_m40 10 ps        4.234 mV, 0.362 ps      4.234 mV, 0.361 ps      8.6 s, 7.3 s
ff_1v98_m40 10 ps trtol  3.935 mV, 0.369 ps      3.952 mV, 0.369 ps      8.5 s, 7.6 s
ff_1v98_m40 5 ps         0.830 mV, 0.092 ps      0.830 mV, 0.091 ps      13.4 s, 14.4 s
ff_1v98_m40 5 ps trtol   0.830 mV, 0.092 ps      0.830 mV, 0.091 ps      12.5 s, 14.7 s
ff_1v98_m40 3 ps         0.274 mV, 0.031 ps      0.291 mV, 0.030 ps      21.5 s, 18.5 s
ff_1v98_m40 2 ps         0.102 mV, 0.012 ps      0.102 mV, 0.011 ps      32.4 s, 28.3 s
ss_1v62_125 10 ps        0.649 mV, 0.157 ps      0.658 mV, 0.159 ps      9.7 s, 7.2 s
ss_1v62_125 10 ps trtol  0.587 mV, 0.158 ps      0.592 mV, 0.162 ps      10.9 s, 7.9 s
ss_1v62_125 5 ps         0.194 mV, 0.031 ps      0.195 mV, 0.030 ps      14.6 s, 13.8 s
ss_1v62_125 5 ps trtol   0.194 mV, 0.031 ps      0.197 mV, 0.030 ps      14.2 s, 16.3 s
ss_1v62_125 3 ps         0.085 mV, 0.011 ps      0.085 mV, 0.010 ps      22.8 s, 19.2 s
ss_1v62_125 2 ps         0.025 mV, 0.005 ps      0.034 mV, 0.006 ps      33.4 s, 27.1 s
=========== ============ ======================= ======================= ========================

The costs are seconds per simulated ns with eight runs in parallel and the
machine otherwise idle. At 1 ps the probes cost 50.0 s to 58.0 s. The study
chose 5 ps, and the read and trim benches take it as their maximum step.
Over the three corners the read probe costs 15.2 s per ns at 5 ps against
22.6 s at 3 ps, and the read cycle 14.1 s against 18.8 s.

The 10 ps step fails at every corner. At ff_1v98_m40 and k = 5 it moves
every column of the first read by about 4.2 mV, at most 4.234 mV on
column 4, and at tt and k = 8 by up to 2.619 mV. At ss_1v62_125 the splits
hold and the dummy bitline's fall moves by up to 0.162 ps. At 5 ps the
columns of a read move together, by 0.757 mV to 0.830 mV in the first read
at ff_1v98_m40 and k = 8, and the fall by at most 0.092 ps. Truncation
control does not pay on this core: ``trtol=1`` moved the figures at 5 ps
as much as the plain step, and it saved time in some runs and lost it in
others, 14.9 s per ns against 14.7 s on average over the six rows.

The study of the core with only the dummy bitline shielded chose 3 ps
(run AC), because at 5 ps the second read of the cycle at ff_1v98_m40 and
k = 8 moved column 8 by 1.21 mV. Column 8's BL runs beside the enable lines
of cluster 1 in the clamp strip, and EN1[3] kicked it up as it rose with
3.9 fF of coupling, so that the column read the wrong bit at k = 8 (design
review finding C2). With the enable lines shielded, column 8 reads the
right bit at every code and corner, and at 5 ps it moves by at most
0.511 mV in the second read, where the other columns move by up to
0.736 mV (run BA).

In the second read the columns at the edges of each group of four, 0, 3,
4, 7, 8, 11, 12 and 15, develop less split than the others, 126 mV to
133 mV at tt and k = 8 against 166 mV to 180 mV, and 235 mV to 246 mV
against 317 mV to 333 mV at k = 4. Column 8 lies within the edge columns'
range at every code and corner. The first read develops 322 mV to 326 mV
on every column at tt and k = 4 (run BA). The same study on the
unshielded core (run AB) also chose 3 ps, where 5 ps moved the single read
by 1.46 mV and 0.108 ps at ff_1v98_m40.

The wordline bench of core16_rows keeps a step of 3 ps, because the read
step moves its wordline. ``python3 -m aketrack.extract.rc_compare
--wordline-step 5`` runs each of the bench's two reads on its read-aware
netlist at 5 ps and at 1 ps at the three corners, and holds them to 1 mV
and 0.1 ps. At 5 ps the wordline's rise moved by 0.275 ps at tt and by
0.304 ps at ff_1v98_m40, and by 0.096 ps at ss_1v62_125. The enable rise
match held at every corner, at most 0.118 points against a tolerance of
0.133 points at tt, and the unselected lines moved by at most 0.125 mV
(run BB). A read cost 44 s per simulated ns at
5 ps and 168 s to 196 s at 1 ps, with eight runs in parallel.

The bench's own 3 ps step misses the same tolerance by a little. Held to
a 1 ps run with ``--wordline-step 3``, the rise of WL[15] at ff_1v98_m40
moved by 0.118 ps, against 0.082 ps at tt and 0.058 ps at ss_1v62_125, and
the other figures stayed within their tolerances (run BF). The same
study on three later builds, whose extractions of core16_rows differ,
gave 0.126 ps, 0.132 ps and 0.101 ps at that corner (runs EC, EB and ED).
The rise's row allows 120 ps where the bench measures 62 ps there, so the
verdict does not turn on it, but the step is not accepted. A 2 ps step is the next to
try, at about 1.4 times the cost if the bench scales as the read probe did
from 3 ps to 2 ps (run BA), and until then the miss stays open.

The cells bench keeps a 10 ps step. Its currents are averages over flat
windows at the end of each phase, and at 10 ps they agree with signoff's
netlist within 0.18% (run H). A 20 ps step moved them by 0.2% and saved a
fifth of the time, and at 50 ps the averages no longer fit their windows
(run R).

A pattern bench's result is a bit, so it may take a step of 200 ps.
``aketrack.study.pattern_probe`` writes five rows of core16 and reads them back
through 2 kOhm bitline drivers in ten 2 ns cycles. At a 200 ps step and at a
10 ps step every one of the 80 bits read back as written, and the sampled
bitline voltages of the two runs differed by at most 0.018 mV (runs J and
K).

Column 7
--------

Column 7 stands beside the cluster column, and its BLB ran beside the dummy
bitline with 4.5 fF of coupling until the shield was drawn (design review
finding C1). ``aketrack.extract.rc_compare`` prints its split on signoff's
netlist against the median of the other 15 columns at each code and corner.
Before the shield, on the unshielded core at the 3 ps step, it was 49 mV
against 292 mV at tt and k = 4 and -89 mV against 158 mV at k = 8 (the unshielded
half of run AD). With the shield it lies within 1.6% of the median everywhere
(run AE), within 1.0% at the 5 ps step with the ramp of 77.8 ps (run BC),
and within 1.3% with the ramp of 78.2 ps that run AN took from the
wordline bench.

=========== ===================== ===================== ===================== =====================
Corner      k = 4                 k = 5                 k = 6                 k = 8
=========== ===================== ===================== ===================== =====================
tt          324.1 / 322.2 mV      264.3 / 263.3 mV      224.4 / 223.8 mV      172.4 / 173.5 mV
ff_1v98_m40 363.6 / 361.3 mV      296.4 / 294.8 mV      251.6 / 249.4 mV      194.1 / 193.8 mV
ss_1v62_125 290.3 / 288.1 mV      235.4 / 234.7 mV      198.9 / 198.9 mV      153.0 / 155.0 mV
=========== ===================== ===================== ===================== =====================

Each entry gives column 7's split and then the median of the others.
