Reduced RC netlist
==================

The array benches simulate core16 on a reduced RC netlist of the project's
own. ``make`` asks ``signoff extract`` for signoff's netlist of core16 with
resistance and coupling capacitance, writes it to
``build/extracted/core16.spice``, and reduces it with ``aketrack.extract.rc_reduce``
into ``build/reduced/core16.spice``. The sign-off configuration hands the
reduced netlist to signoff through ``extracted``, so signoff's lvs and pex
checks run on it and every core16 bench simulates it.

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

A net is kept when it is a port of the cell. Every other net, which in core16
means the storage nodes and the small nets inside the tracking cells, is cut
into segments at resistors of 2 kOhm or more. Every contact stack and gate of
a cell is under that, so each storage node is one segment. All the couplings
between a segment and one other net become one capacitor, placed on the
segment's node with the most capacitance and on the other net's node that
held the largest share. Resistors between two merged nodes are combined in
parallel, and a capacitor whose two ends fall on one node is dropped.

Three cheaper rules were tried on core16 with trial versions of the
reduction, which are not kept, and rejected. Each was compared with
signoff's netlist on the read probe described below, at a 2 ps step, except
the first, which was compared at 10 ps on both netlists.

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
or the netlist keeps less than 97% of signoff's capacitance. On core16 the
reduced netlist keeps all 982.5 fF, and no net moves.

================== ================= ===============
Count              signoff's netlist Reduced netlist
================== ================= ===============
Nodes              7,809             7,708
Resistors          10,926            10,310
Capacitors         25,996            9,438
================== ================= ===============

signoff's lvs passes on the reduced netlist (1648 devices and 61 ports), and
its pex check reads 982.5 fF and 10,310 resistors of wiring from it
(run N of doc/budget.rst).

Acceptance
----------

``aketrack.extract.rc_compare`` runs in ``make check`` after signoff and holds the
reduced netlist to signoff's own at tt, ff_1v98_m40 and ss_1v62_125. It fails
when a netlist, a run or a figure is missing, and when any figure is outside
its tolerance.

The read probe holds core16 with ideal wordline and enable drivers. Every
bitline and the dummy bitline start at VDD and float, every cell starts from
an initial condition, and row 3 holds a checkerboard, so that a falling
bitline stands beside every bitline that stays high. Wordline 3 and the
enables of cluster 0 rise together in 20 ps. One run is made for each of
k = 4, 5, 6 and 8 enabled tracking cells. The probe also runs the cells bench
on both netlists.

======================= ============================================= ===========
Figure                  Taken at                                      Tolerance
======================= ============================================= ===========
Bitline split           10, 20 and 40 ps after the wordline's 50%     2 mV
                        rise, each column, each k
Dummy bitline fall      from the enables' 50% rise to half the        0.2 ps
                        supply, each k
Cells bench currents    every cell and tracking current it prints     1%
======================= ============================================= ===========

The table gives the worst figure of each kind in run H.

=========== ================ ============ =========== ============ ============
Corner      Figure           Count        Worst       Difference   Tolerance
=========== ================ ============ =========== ============ ============
tt          split            192          column 0    0.743 mV     2 mV
tt          fall             4            k = 4       0.022 ps     0.2 ps
tt          current          40           cell 12     0.096%       1%
ff_1v98_m40 split            192          column 4    1.189 mV     2 mV
ff_1v98_m40 fall             4            k = 4       0.016 ps     0.2 ps
ff_1v98_m40 current          40           cell 12     0.058%       1%
ss_1v62_125 split            192          column 0    0.418 mV     2 mV
ss_1v62_125 fall             4            k = 4       0.030 ps     0.2 ps
ss_1v62_125 current          40           cell 12     0.176%       1%
=========== ================ ============ =========== ============ ============

Time steps
----------

Every bench sets its maximum time step. The read probe was run on the
reduced netlist at maximum steps of 10, 5, 3, 2 and 1 ps
(``python3 -m aketrack.extract.rc_compare --step-study``, run I), and each step's
figures were compared with those at 1 ps.

=========== ======= ================== ================ ==================
Corner      Step    Worst split change Without column 7 Worst fall change
=========== ======= ================== ================ ==================
tt          10 ps   8.73 mV            6.48 mV          0.467 ps
tt          5 ps    2.52 mV            2.42 mV          0.158 ps
tt          3 ps    0.81 mV            0.74 mV          0.054 ps
tt          2 ps    0.30 mV            0.27 mV          0.019 ps
ff_1v98_m40 10 ps   18.37 mV           6.73 mV          0.233 ps
ff_1v98_m40 5 ps    9.18 mV            2.73 mV          0.093 ps
ff_1v98_m40 3 ps    2.32 mV            1.04 mV          0.037 ps
ff_1v98_m40 2 ps    1.25 mV            0.39 mV          0.018 ps
ss_1v62_125 10 ps   4.70 mV            3.97 mV          0.565 ps
ss_1v62_125 5 ps    1.41 mV            1.41 mV          0.190 ps
ss_1v62_125 3 ps    0.44 mV            0.44 mV          0.065 ps
ss_1v62_125 2 ps    0.17 mV            0.17 mV          0.025 ps
=========== ======= ================== ================ ==================

The read and trim benches therefore take a maximum step of 2 ps, and the read
probe runs both netlists at 2 ps so that it judges the netlist and not the
step. A 10 ps step, which the specification named for signoff's netlist in
this comparison, moves the figures by more than the tolerances the
comparison is meant to hold. Without column 7 (see below) a 3 ps step would
do, and a 5 ps step would not.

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

Column 7 is the hardest figure in every comparison. The dummy bitline runs
beside BLB[7] with 4.5 fF of coupling, so when the tracking cells pull the
dummy bitline down they pull BLB[7] with it. In the read probe at tt and
k = 8, column 7's split 20 ps after the wordline rise is -103 mV on
signoff's netlist, where its neighbours show 178 mV and 186 mV (run H).
This is a fault of the cluster column's layout and not of the reduction,
and design review finding C1 records it. It is also the figure that needs
2 ps rather than 3 ps. The cluster column has since been shielded, and no
extracted capacitor joins the dummy bitline to BLB[7] (Leaf cells and the
array core, Dummy bitline shield). The comparison has not been run on the
shielded core.
