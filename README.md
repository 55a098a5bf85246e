# jiffy-wire

jiffy-wire computes the moments and the equivalent-Elmore 50% delay of every node of an RLC interconnect tree, and checks each figure against ngspice. The method is that of "A statistical RCL interconnect delay model taking account of process variations" (Chinese Physics B, 2011). Release 1 holds the nominal chain: Table 1 geometry, the parasitic equations (8) to (13) with equation (10) read from the paper's Table 2, m1 and m2 at every node, and the delay of equation (21). Release 2 adds the statistical delay under width, thickness and dielectric-height variation: d00 and the sensitivities d0j at every node by the paper's Galerkin chain, with mean and sigma. Each d0j is held to the ngspice difference at z_j = +1 and -1, and the mean and sigma to a 200-sample ngspice Monte Carlo with bootstrap intervals. Release 3 has begun with the drivers: INVx1_ASAP7_75t_R, BUFx8_ASAP7_75t_R and NAND2x2_ASAP7_75t_SL are characterised from the kit's netlists in ngspice into the project's own Liberty at nine corners, the six automotive mission corners (-40 C and 125 C at TT, SS and FF) among them. For every net it writes a Verilog netlist, a detailed SPEF, and the driving-point pi model with the Elmore delay at each load as OpenSTA commands, as a reduced SPEF and as a subcircuit, plays each model back against the full tree in ngspice, and has OpenSTA prove each file that it is given read whole and used on both edges at min and max. Each of the three cells drives nets of `tests/cases/driver_nets.json` at the transistor level in ngspice at every corner, and OpenSTA's delay to each sink, with the project's Liberty and the written parasitics, is held to it within 5% or 2 ps. The other driver cells, power, the SDF and whole timed paths are still to come, and `signoff/pending` lists each of them with the driver nets that miss.

## Set-up and use

On a fresh machine, the main job on the bundled trees is

    bash scripts/setup.sh && jiffy-wire run

and the tests, with the sign-off, are

    bash scripts/setup.sh && bash scripts/test.sh

The tests characterise the driver Liberty afresh (`build/lib/CORNER/`), run `signoff run` on every configuration in `signoff/`, and map a design with Yosys on every Liberty written. `.ci/run` runs the second command and prints the wall time of each bench and of the whole. On a clean clone at commit c3e55ff, pinned to 2 cores (`taskset -c 0,1 bash .ci/run` with `CI=true` and an empty HOME), it took 1913 s, which leaves 28 of CI's 60 minutes. The unit tests took 121 s and the driver characterisation 513 s. The spec stage of the driver configuration's sign-off, which runs the three driver-net benches at nine corners, took 138 s. The nominal, sensitivity and Monte Carlo benches, which signoff runs side by side with the nets bench, took 288, 264 and 719 s, the nets bench 136 s, and the wire faults 98 s.

`jiffy-wire run` writes the per-node report to `build/reports/run.txt`: moments and delay, then d00, dW, dT, dH and sigma with the statistical domain, beside the other reading of the linear forms and the quadrature projection of the model's own delay. `--three-sigma W,T,H` sets the variation in percent of nominal (30,30,30 by default) and `--linear-forms projection` swaps the two readings. `jiffy-wire bench nominal` runs the ngspice reference on the bundled trees at 22, 32 and 45 nm, prints its figures as `name = value`, and writes the per-node table to `build/reports/nominal.txt`. `jiffy-wire bench sensitivity` moves W, T and H in turn to z = +1 and -1 in ngspice and compares each Galerkin d0j with the central difference, with the model's own difference beside it (`build/reports/sensitivity.txt`). `jiffy-wire bench montecarlo` runs 200 fixed draws of W, T and H on every bundled tree and technology in ngspice and compares the sample mean and sigma at every node with d00 and sigma, with 95% bootstrap intervals, the skew and tails at each sink and the error histograms of the linear model (`build/reports/montecarlo.txt`, and one PNG per tree and technology in `build/reports/montecarlo/`). `jiffy-wire bench table2` reruns the columns of the paper's Table 2 on the bundled line, under both readings of equation (10), and writes `build/reports/table2.txt`. It is a study and gates nothing. `jiffy-wire pending signoff/wires.toml` prints the open items and fails if an accuracy row stands among them.

The driver cells are characterised by hand with

    jiffy-wire characterise INVx1_ASAP7_75t_R --corner tt_0p70v_m40c

which writes one Liberty per corner under `build/lib/` and prints its progress by count. `--configuration signoff/drivers-corners.toml` takes the cells and corners that the sign-off configuration names, as CI does, and `--midpoints` then runs the grid rule of `doc/drivers.rst` (every midpoint of every table against ngspice, about 6 minutes on 8 cores for nine corners). The corners are those of `signoff/corners/asap7.toml`. A corner's library holds every cell characterised for it so far, because each run keeps the cells that the library already held. A cell that the kit lacks, an unknown corner, or a configuration that is missing, is not TOML or has a corner without a name stops the command with exit status 2 and one line, before any run. `jiffy-wire report drivers-corners` prints, per cell and corner, the delay or slew of signoff's last run that came nearest its bound and the median against the kit's tables, and `python3 -m jiffywire.drivers.yosys_map build/lib` maps `tests/cases/parity4.v` with every written Liberty and proves each map.

The files that a timing flow reads are written for one tree, driver and load cell by

    jiffy-wire write tests/cases/branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R

into `build/nets/branch_45nm/`. The pi model and the Elmore values count each sink's pin capacitance from the project's Liberty of one corner (`--corner`, tt_0p70v_25c by default, characterised first if `build/lib` lacks it), because OpenSTA takes a pi model as the driver's whole load.

| file | give it to |
|---|---|
| `MODULE.v` | OpenSTA and Yosys, the netlist of the driver, the net and one load cell per sink |
| `MODULE.detailed_rc.spef` | OpenSTA, under any delay calculator: the discretised tree without inductors, the main input |
| `MODULE.CORNER.pi.tcl` | OpenSTA under `dmp_ceff_elmore` only, sourced after `link_design`: the pi model and Elmore delays as `sta::set_pi_model` and `sta::set_elmore` |
| `MODULE.detailed.spef` | ngspice and tools that take inductance, never OpenSTA, which drops `*INDUC` and so opens every series inductor |
| `MODULE.reduced.spef` | tools that read `*R_NET` whole, never OpenSTA 3.1.0, which keeps its pi model for the rising output edge at max only |
| `MODULE_pi.sp` | ngspice, the pi model as a subcircuit |

The command plays each model back against the full tree in ngspice, has OpenSTA read the detailed RC SPEF and the Tcl form with the project's Liberty, each in a process of its own, proves that each is used on both output edges at min and at max, times the Tcl form against the detailed SPEF, and prints the result of each check (also in `MODULE.summary.txt`). The files are written into a staging folder, `build/nets/MODULE.partial.*`, and moved to `build/nets/MODULE/` only when every check has passed. An earlier output of the same module, good or failed, is removed before anything is written. When the pi model misses (and no reduced model is written) or a check fails, the files go to `build/nets/MODULE.failed/` instead, with the failed checks in `FAILED.txt` beside them, and the command exits with 1. A run that is stopped by an error or an interrupt does the same, and a run that is killed leaves only the staging folder, which the next run removes. The command exits with 2 on a bad tree file, technology, corner or cell. It also prints each `max_capacitance` and `max_transition` violation that OpenSTA reports, because OpenSTA then times the net by extrapolating the Liberty's tables. A violation leaves the exit status alone. `tests/cases/fork.json` at 45 nm behind INVx1, whose 63.5 fF of wire is past INVx1's last load index of 46.08 fF, prints

    limits at tt_0p70v_25c: 3 violated, so OpenSTA times this net by extrapolating the Liberty's tables:
      load_far/A slew 627.83 ps past its max_transition of 320 ps
      load_near/A slew 626.94 ps past its max_transition of 320 ps
      drv/Y capacitance 64.71 fF past its max_capacitance of 46.08 fF

`jiffy-wire bench nets` does the same on every bundled tree and technology and on `branch`, with INVx1_ASAP7_75t_R as driver and loads at tt_0p70v_25c, and writes `build/reports/nets.txt`. `doc/nets.rst` describes the files, their checks and the rules of every OpenSTA run.

The driver-plus-wire bench runs under signoff, one `[[bench]]` per driver cell in `signoff/drivers-corners.toml` (`python3 -m jiffywire bench driver-nets --cell CELL`, at the corner, header and netlist that signoff gives). Per cell and corner, CI runs one driver-dominated and one branched wire-dominated net at the first slew of the list, both input edges, each deck at a 1 ps step and at half of it, and OpenSTA with the project's Liberty of that corner (and with the kit's at its three corners). Each net is read at each corner as the read rule (`jiffywire/read_rule.py`, with its thresholds in `jiffywire/read_rule.toml`) chooses from the net's wire share, its driver and the corner: the pi Tcl form, or the detailed RC SPEF under `dmp_ceff_elmore` or `arnoldi`. `jiffy-wire driver-nets check tests/cases/driver_nets.json` reads the list alone and prints its nets, and with `--corner NAME` also checks every slew and net load against its driver's index with the project's Liberty of that corner. A bad entry, or a slew or load outside the index, stops either command with one line that names the file and entry, and exit status 2. Outside CI,

    jiffy-wire bench driver-nets --full

runs every net at both slews, an L = 0 run of each deck, and OpenSTA with every delay calculator beside the chosen one, at every corner, and rewrites `doc/reports/driver_nets.txt` (about 1 minute on 8 cores once the Liberty of every corner exists; it needs `jiffy-wire characterise --configuration signoff/drivers-corners.toml` first). The rule is set apart from the nets that it judges, on a list of its own, by

    jiffy-wire bench driver-nets --full --set-rule

which runs every net of `tests/cases/driver_nets_rule.json` in the same way, sets the threshold from which `arnoldi` reads a wire-dominated net for each driver and corner, and rewrites `jiffywire/read_rule.toml` and `doc/reports/driver_nets_rule.txt` (about 1.5 minutes on 8 cores). `jiffy-wire driver-nets check --rule` reads that list. Wire resistivity stays at the paper's values at every temperature.

On a tree of your own (the format is under Trees below), the model alone, narrowed to one technology node, is

    jiffy-wire run my_net.json --technology 22

and the model beside the ngspice reference, with the nominal bench's per-node table, is

    jiffy-wire compare my_net.json

`compare` neither reads nor writes `signoff/pending`. A tree file that can't be read or is not a tree, or an unknown technology, stops either command with one line that names the file and record, and exit status 2, before anything is written. `tests/cases/branch.json` is a small tree to start from.

Four tools serve the developers. `scripts/moments_scaling.py` times m1 and m2, nominal and as linear forms, on a 1 mm line of 10^4 to 10^6 sections, to show that the cost is linear. `python3 -m jiffywire.domain_sweep` sweeps the bundled trees across the edge of the statistical domain and rewrites `doc/reports/statistical_domain.txt`, from which the domain's factor k is set (about 4 minutes). `scripts/sensitivity_pair.py` reruns the sensitivity decks at twice the sections and half the time step and prints how far each ngspice difference moves (about 1 minute on 8 cores). `scripts/montecarlo_pair.py` runs the first 20 Monte Carlo draws on the bench's ladders and on 128 sections and 4000 steps and prints how far each sample mean and sigma moves (`doc/reports/montecarlo_pair.txt`). `scripts/update_pending.py` rewrites the node, sensitivity and Monte Carlo rows of `signoff/pending` from the last nominal, sensitivity and Monte Carlo benches, whose `pending_list`, `sensitivity_pending` and `montecarlo_pending` rows fail until the list and the measurement agree.

## Tools

| tool | used for |
|---|---|
| ngspice | every reference figure, run in batch mode from the deck templates in `jiffywire/spice/templates` |
| signoff | the project's sign-off, configured in `signoff/wires.toml`, which includes the locked accuracy rows of `signoff/wires.limits.toml` (a copy of the project's lock, never edited), and in `signoff/drivers-corners.toml`, which judges the driver Liberty of INVx1, BUFx8 and NAND2x2 at all nine corners and their driver nets, and includes the locked rows of `signoff/drivers-corners.limits.toml` |
| matplotlib | the Monte Carlo plots, written under `build/reports/` and never committed |
| OpenSTA | reads the written Liberty (in signoff's own check), and the written Verilog with the detailed RC SPEF or the pi Tcl form in the project's reading check (`jiffywire/sta/reading.tcl`) |
| Yosys | maps a design with every written Liberty, and proves the map by SAT |
| ASAP7 | the cell netlists, BSIM-CMG models and OSDI file under `$PDK_ROOT/asap7`, and the platform's Liberty headers and LEF under `$FLOW_HOME/platforms/asap7` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Anything not yet met stands in `signoff/pending` with its reason.

## Trees

The bundled trees are JSON files in `tests/cases`. Each names its root (the driving point), the technology nodes to run, its segments and its sinks. A segment is a straight wire from a parent node to a child node, with a length in um, optional named taps along it and an optional width in nm. The length of the segment sets its partial inductances.

| key | in | unit | default | bounds |
|---|---|---|---|---|
| `name` | tree, segment | | required | a letter, then letters, digits and `_` |
| `root` | tree | node name | required | the driving point, never a sink |
| `technologies` | tree | nm | required | 22, 32 or 45, as whole numbers |
| `segments` | tree | | required | at least one |
| `sinks` | tree | node names | required | nodes of the tree other than the root |
| `parent`, `child` | segment | node name | required | one parent per node, no cycle |
| `length_um` | segment | um | required | 0.1 to 10,000 |
| `width_nm` | segment | nm | the node's width in Table 1 (33, 48 or 67.5) | 0.5 to 20 times that width, at every listed node |
| `taps` | segment | `{"node", "at_um"}` | none | inside the segment, no two at one point |

The least length is about one and a half widths of the 45 nm wire. A shorter segment is wider than it is long, and the partial inductances of equations (11) and (12) are written for a line much longer than its cross-section. The greatest length is ten times the bundled `line`, well past any wire that these nodes run without a repeater. The width may halve, and may grow to 20 times the node's, which keeps W/H below 9.1 at every node, as for the widened 66 nm segment of `fork`. A value outside its bounds, one that is not finite, or a technology such as 45.9 stops every command with exit status 2 and one line that names the file, the record and the value. Every ladder, whether for the moments or for an ngspice deck, is limited to 32,768 sections in all, checked before it is built. The bundled trees settle at 128 to 1,024, and a tree that would need more stops with a message that names the limit.

| tree | shape |
|---|---|
| `line` | 1 mm, taps at 1/4, 1/2 and 3/4 |
| `short_line` | 400 um, taps from 20 um up |
| `stubs` | open lines of 20 to 300 um from one root, whose ends cover the inductive range |
| `balanced` | H-tree of depth 3 with equal branches and eight sinks |
| `unbalanced` | a trunk with short and long branches at several depths |

Two small trees serve `write`. `branch` (a 45 um trunk with branches of 30 and 20 um, at 22 and 45 nm) is loaded by INVx1 inside its Liberty's limits and also joins the nets bench. `fork` (310 um at 22 and 45 nm) is past them.

The model and its readings are described in `doc/model.rst`, the driver characteriser in `doc/drivers.rst`, the written net models in `doc/nets.rst`, and the findings of the design review in `doc/design_review.rst`.
