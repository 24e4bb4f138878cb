# Test cases

The files in this folder are inputs that the project writes for its own tests. The raw files come from ngspice-45 on this machine, run from this folder on the decks beside them, and are kept small so that they can be committed.

The decks and their outputs are listed below. Both decks hold the same RC network (1 kOhm and 1 nF, so tau is 1 us) driven by a 1 V step with a 1 ps edge and an AC magnitude of 1.

| File | Written by | Form | Plots |
|---|---|---|---|
| rc_write.cir | hand | SPICE deck | |
| rc_binary.raw | `ngspice -b rc_write.cir` (write command) | binary | dc, tran, ac |
| rc_ascii.raw | `ngspice -b rc_write.cir` (write command) | ascii | op, tran, ac |
| rc_batch.cir | hand | SPICE deck | |
| rc_batch.raw | `ngspice -b -r rc_batch.raw rc_batch.cir` | binary, batch writer | ac, tran |

The batch writer leaves the imaginary part of the AC frequency scale undefined, so rc_batch.raw is the case that shows the reader ignoring it. The project ignores `*.raw` elsewhere, so this folder has its own `.gitignore` that keeps these files.

The DRC report below comes from OpenROAD 26Q2 on this machine. It is the detailed router's check (`drt::check_drc`) of the routed sequencer's final database, after the input buffer `input1` was moved 0.46 um to the right, so that it no longer fits its routing.

| File | Written by | Violations |
|---|---|---|
| drc_moved_cell.rpt | `drt::check_drc -output_file` | 4 (one short, one metal spacing and two minimum areas, all on li1) |

The extracted netlist below is written by hand in the form that `signoff extract` leaves for the drawn array, a flat subcircuit whose nets carry Magic's flattened names (x1/n becomes x1_n). Its capacitances are chosen so that every top-plate figure has a known answer.

| File | Written by | Pair figures |
|---|---|---|
| extracted_array.spice | hand | pa: C_ab 0.30 fF, Cpa - Cpb +0.20 fF; nb: C_ab 0.12 fF, Cpa - Cpb -0.45 fF; pb and na: C_ab 0.01 fF, balanced |

The second hand-written netlist holds only the own nets of the bootstrap cores (the join bootstrap's and the replica's of every pair), each with 2 fF to vss and a few additions, so that every total has a known answer.

| File | Written by | Core figures |
|---|---|---|
| extracted_boost.spice | hand | pa gate: join 3.5 fF, replica 3.0 fF; nb boot_top: join less replica -0.8 fF; pb x: 2.3 fF in both, coupled to each other; na join knee and mid: 2.2 fF, coupled to each other |

The two netlists below hold one small cell, a chain of two branches of two leaves, for the probe-name tests. The flat one names its nets as the sign-off tool names those of an extracted layout that matched the schematic (x1/n becomes x1_n), each net under its highest name.

| File | Written by | Form |
|---|---|---|
| probe_schematic.spice | hand | hierarchical, with a continuation line |
| probe_flat.spice | hand | the same cell flat, with parasitic capacitors |


The last netlist is a cut-down hierarchy in the form of the schematic (array, pair, join bootstrap and core), against which the flat extractions above are named. An inner net keeps its dotted path in the hierarchy and becomes one underscored name in a flat extraction.

| File | Written by | Nets |
|---|---|---|
| array_hierarchy.spice | hand | xpa.cb_top, xpa.xjoin.late1 and xpa.xjoin.xbs.gate in array |

The folder `crossings` holds one run of the loop bench at a crossing corner, written by hand in the form that `signoff sim --out` leaves: the printed log with the exit line that `make crossings` appends, and the run's `spec/values.csv`. Its own configuration holds the rows that the log names.

| File | Written by | Rows |
|---|---|---|
| crossings/crossings.toml | hand | phase_margin (at least 60 deg), cmfb_stability (at least 45 deg), noise (at most 500 uV) |
| crossings/loop.ss_hot.log | hand | phase_margin met, cmfb_stability missed at mode 0 (40.5 deg), exit 1 |
| crossings/loop.ss_hot/spec/values.csv | hand | both rows at mode 0 and mode 1 |

The folder `datasheet` holds a small configuration and one run of it, written by hand in the form that `signoff run` leaves in `build/signoff/NAME/`: `spec/values.csv`, `spec/table.md`, `report.json` and one bench's run logs. Its figures are chosen so that every line of the datasheet tables has a known answer.

| File | Written by | Figures |
|---|---|---|
| datasheet/signoff/demo.limits.toml, demo.toml | hand | offset (at most 1 mV, both modes), margin (at least 60 deg), carry (at most 0.5 LSB, 3 seeds), slack (at least 0 ns, tt) |
| datasheet/run/demo/spec/values.csv | hand | offset in mode 0: -0.31 (ss_cold), 0.52 (tt), 2.15 (ff_hot) mV; carry seeds 0.47, 4.62, 0.95 LSB |
| datasheet/run/demo/spec/table.md | hand | the same rows as signoff judges them |
| datasheet/run/demo/spec/loop/*/run.log | hand | ugf_mhz 18.1 (tt), 12.5 (ss_cold), 20.4 (ff_hot, printed twice) |
