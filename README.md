# aketrack

aketrack is a library of hand-drawn SKY130 SRAM leaf cells, written in Magic Tcl, and a tiler that builds self-timed arrays from them. The sense timing of an array comes from a dynamic tracking cluster in the middle of the row. Its tracking cells share the ground of the rows they serve, so that they see the accessed row's ground bounce once the timing controller holds the cluster enables back to the wordline. As drawn, the enable drivers raise the enables 160 ps to 320 ps ahead of the wordline (run DC), and the dummy bitline falls before the accessed row conducts (finding S1). The first macro is sram16, a 16 word by 16 bit single-port memory for microcontroller designs that sit beside noisy logic.

The array core, core16, is built and signed off in drc, lvs and pex, with the dummy bitline and the enable lines of the tracking clusters shielded from the data bitlines. Its benches run on a reduced RC netlist of the project's own, which `make` derives from signoff's extraction and which `make check` holds to signoff's own netlist on transient figures. doc/reduced_netlist.rst describes it. Of the column periphery, the precharge cell and the latch sense amplifier are drawn and signed off, the amplifier with its offset bench. The row periphery (predecoders, wordline delay stage and row drivers) and the enable drivers of the tracking clusters (cluster select, trim decode, drivers and dummy loads) are drawn as tiles of one gate generator, and core16_rows, the core with both, passes signoff's drc, lvs and pex with its wordline bench run at the 21 corners. The timing controller, the rest of the column periphery, the assembled sram16 and the edge-replica variant are not drawn yet, and signoff/pending lists what remains.

## Requirements

| Tool | Use |
|---|---|
| Magic | draws the cells and the core, extracts for LVS and parasitics |
| Netgen | LVS |
| ngspice | benches |
| KLayout | the kit's DRC deck, and the Python module klayout.db for the layout checks |
| signoff | the project's sign-off command |
| The sky130A process kit | found through `PDK_ROOT` |
| Python 3 with pytest and numpy, and Tcl | tests and measurement scripts |

`signoff` is a tool the project needs and does not ship. It judges what the build has made. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that every check that failed is on the pending list.

## Commands

```
make          # builds every layout and netlist into build/
make check    # runs the tests, then signoff run signoff/sram16.toml
```

`make check` runs pytest, then three layout checks of the project's own on the built layouts, then `signoff run signoff/sram16.toml`, then five steps on what signoff just ran.

| Step | What it does |
|---|---|
| `aketrack.checks.xor_check` | compares the poly and diffusion of trackcell with bitcell over the bitcell outline, with no tolerance |
| `aketrack.checks.strap_check` | checks that every row has a strap at each edge, at most 8 data columns between straps, and the cluster column in the middle of the centre segment, with as many data columns on each side |
| `aketrack.checks.port_check` | matches the ports of Magic's extraction of the strap, which holds no device and which signoff's lvs therefore refuses, with its schematic |
| `aketrack.benches.sink_table` | checks that the offset bench's sink currents are the median read currents that the cells bench just measured |
| `aketrack.benches.offset_point` | runs the extracted sense amplifier 2 mV either side of the offset bench's decision splits at tt sample 1, and compares the bench's lag with the split at the latch's own inputs |
| `aketrack.benches.cell_current_check` | compares the median cell current with a DC operating point of one bitcell |
| `aketrack.extract.rc_compare` | holds the read-aware netlists that the benches simulate to signoff's own netlists at three corners, core16's on a read probe at four codes and on the cells bench, and core16_rows' on the wordline bench. It also holds the read step to a 1 ps run and prints column 7's split against the other columns |
| `aketrack.study.tracking` | applies the tracking arithmetic of the dynamic tracking cluster paper to the cell currents at every corner, into build/tracking/core16.rst |

signoff's faults check plants three patches under tests/faults. It expects the XOR check to fail on tracking_poly_shift, the strap check on strap_removed, and signoff's own lvs of core16 on cluster_ground_open.

signoff also runs `aketrack.checks.coupling` as the bench of the rows dbl_coupling and en_coupling, on core16 and again on core16_rows. It sums the extracted capacitors between the dummy bitline and each data bitline, and between each enable line and each data bitline, and prints each enable line's largest sum. `aketrack.benches.wordline_bench` is the bench of core16_rows. It reads row 0 at trim code 0 and row 15 at code 3 and prints the wordline's delay and rise, the enable lines' rise against the wordline's and their lead, and the highest voltage on an unselected line. rc_compare takes its wordline ramp from the fastest rise that this bench printed.

`.ci/run` installs the packages these need, stops with a message when a tool is missing, calls `make check` and prints signoff/pending. doc/budget.rst gives the time of a whole `make check`.

Five studies stay outside `make check` because of their cost. doc/budget.rst gives the cost that each one measured.

```
python3 -m aketrack.extract.rc_compare --step-study        # the read probe and a read cycle at seven steps
python3 -m aketrack.extract.rc_compare --cost-study        # each bench on the reduced and the read-aware netlists
python3 -m aketrack.study.rows_read --read-aware           # rows 0, 7, 8 and 15 of core16_rows read through its row periphery
python3 -m aketrack.study.pattern_probe --cell core16_rows # a 20 ns write and read pattern, also on core16
python3 -m aketrack.study.tail_study                       # cells bench mismatch samples at three more corners
```

## Repository

| Folder | Contents |
|---|---|
| cells | Magic Tcl generators of the leaf cells and the gate tiles of the periphery, with the design rules and sizes they use |
| tiler | Magic Tcl that places the cells into the array core, the row periphery, the enable drivers and core16_rows, and the build script |
| netlist | SPICE schematics of the leaf cells, written apart from the layouts |
| aketrack | Python in packages by role. checks holds the layout checks, extract the netlist reduction, its comparison with signoff's netlist and the bitline loads, benches the command benches and their second simulations, and study the tracking arithmetic and the studies run outside `make check`. The shared ngspice and GDS readers, the model header of the project's own decks and the core's schematic writer stay at the top |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | cell descriptions, the budget table and the design review table |
| tests | pytest. cases holds inputs written here, fixtures files taken from elsewhere, faults the planted patches |

## Documents

- doc/cells.rst describes the leaf cells, their sizes, the core tiler, the row periphery, the enable drivers and the wordline bench.
- doc/reduced_netlist.rst describes the reduced RC netlist, its acceptance and the time steps of the benches.
- doc/budget.rst compares measured figures with the timing budget and the cost budget.
- doc/tracking.rst gives the tracking arithmetic, the paper's tables and the table of core16's own currents.
- doc/design_review.rst lists the review findings and what covers each.
