# jiffy-wire

jiffy-wire turns an RLC interconnect tree into the figures and files that a timing flow needs, and checks each against ngspice. For every node of a tree it gives the moments, the equivalent-Elmore 50% delay, and the statistical delay under width, thickness and dielectric-height variation (mean d00, the sensitivities d0W, d0T, d0H and sigma), after "A statistical RCL interconnect delay model taking account of process variations" (Chinese Physics B, 2011). For a tree behind a driver cell it writes a Verilog netlist, detailed SPEF, the driving-point pi model and a ready OpenSTA script, with the project's own Liberty of the driver and load cells, characterised from the ASAP7 netlists in ngspice at nine corners (the automotive -40 C and 125 C corners at TT, SS and FF among them).

## Set-up

On a fresh machine, the main job on the bundled trees is

    bash scripts/setup.sh && jiffy-wire run

and the tests, with the sign-off, are

    bash scripts/setup.sh && bash scripts/test.sh

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Anything not yet met stands in `signoff/pending` with its reason.

## Use

### The model on a tree

`jiffy-wire run` computes the model on the given trees (the bundled trees when none is given) and prints a row per node in two tables, the nominal figures and the statistical ones, also written to `build/reports/run.txt`. The tree format is under Trees below, and `tests/cases/branch.json` is a small tree to start from.

    jiffy-wire run tests/cases/branch.json --technology 45

`--technology` narrows the technology nodes run (22, 32 or 45, repeatable), `--three-sigma W,T,H` sets the variation in percent of nominal (30,30,30 by default) and `--linear-forms projection` swaps the two readings of the linear forms (`doc/model.rst`).

The delay that `run` gives is the wire's own 50% delay from a step at the root, with no driver and no pin loads. It is not the wire delay that OpenSTA reports for the same net behind a cell, which depends on the driver's output slew and the loads' pins. For the delay behind a driver, write the net with `jiffy-wire write` and run its ready OpenSTA script (below).

| column | unit | meaning |
|---|---|---|
| `m1 s` | s | first moment of the node's transfer function, which is the Elmore delay with its sign changed |
| `m2 s^2` | s^2 | second moment |
| `b2 s^2` | s^2 | m1^2 - m2; the model has a delay only where it is above zero |
| `zeta`, `omega_n rad/s` | 1, rad/s | damping ratio and natural frequency of the equivalent second-order response |
| `delay ps` | ps | equivalent-Elmore 50% delay, with the paper's reading of equation (10) |
| `eps low ps`, `eps high ps` | ps | the same delay at the low and the high end of the permittivity range |
| `domain` | | `in`, `out-nominal` (b2 <= 0) or `out-K` (q above 1/4) |
| `q` | 1 | sqrt(K1^2 + K2^2 + K3^2) / K0, the distance from the edge of the statistical domain |
| `d00 ps` | ps | mean delay |
| `dW ps`, `dT ps`, `dH ps` | ps per sigma | the delay's sensitivity to width, thickness and dielectric height, each per standard deviation of its variation |
| `sigma ps` | ps | standard deviation of the delay, the root sum of squares of dW, dT and dH |
| `other d00`, `other sig` | ps | d00 and sigma under the other reading of the linear forms |
| `quad d00`, `quad sig` | ps | the model's own delay projected onto (1, z) by a 7-point Gauss-Hermite rule per axis, a check of the Galerkin chain |
| `mean %`, `sigma %` | % | d00 and sigma against `quad d00` and `quad sig` |

A node marked `outside` (and `out-nominal`) has b2 <= 0, so the two-pole model has no real natural frequency there and gives no delay, mean or sigma. This happens near the root of a resistive line, where the step response is far from that of a second-order system (`doc/model.rst`, Equivalent-Elmore delay). On the bundled trees 48 nodes are outside: the taps in the first 55% of `line` and `short_line`, and nodes near the root of `balanced` and `unbalanced`. `signoff/pending` names each, and the nominal bench's report gives its ngspice delay. For such a node, take the ngspice delay that `jiffy-wire compare` prints, or write the net and read its detailed RC SPEF in OpenSTA. `out-K` marks a node whose variation reaches the edge of the statistical domain (`doc/model.rst`, The statistical domain), where the model gives the nominal delay but no mean or sigma.

### The model against ngspice

    jiffy-wire compare tests/cases/branch.json

runs the ngspice reference of the nominal bench on the given trees and prints each node's model delay beside it, with the bound of 7.5% or 2 ps. With `--montecarlo` it runs the Monte Carlo bench's own 200 draws of width, thickness and dielectric height (seed 20110118, 3 sigma of 30% each, the bench's ladders) on the given trees, and prints for every node the sample mean and sigma with their 95% bootstrap intervals beside the model's d00 and sigma, with the bench's marks. The header gives the draws, the seed, the decks run and taken from the cache, and the ladder of each tree. A node outside the statistical domain is shown as `out`, with its sample figures and no model figure. `compare` gates nothing, neither reads nor writes `signoff/pending`, and writes no report. A tree that is not bundled runs at 16 sections a piece and 1000 steps. On short inductive nets (delays of a few ps, zeta below about 0.7) the model's mean and sigma can miss the sample widely: on `tests/cases/branch.json` at 45 nm the sinks miss by 14 to 23% on the mean and 66 to 73% on the sigma. A node whose waveform plateaus near 50% can show a sample in two clusters, whose sigma is then the gap between them (`doc/model.rst`, A tree of one's own).

### Files for a timing flow

    jiffy-wire write tests/cases/branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R

writes the net of one tree at one technology node, driven by a kit cell and loaded by one load cell per sink, into `build/nets/branch_45nm/INVx1_ASAP7_75t_R/tt_0p70v_25c/`. `--corner` names the corner of the project's Liberty that OpenSTA reads and whose pin capacitances the pi model counts (tt_0p70v_25c by default, characterised first if `build/lib` lacks it), and `--slew` the input slew in ps of every OpenSTA run and of the ready script (30 by default, inside the driver's slew index of 5 to 320 ps). Each driver and corner has its own folder, so the writes of one tree for two drivers and two corners stand side by side, and a write replaces only the set of its own driver and corner.

| file in `build/nets/MODULE/DRIVER/CORNER/` | give it to |
|---|---|
| `MODULE.CORNER.sta.tcl` | OpenSTA: the ready script, which reads the files beside it in the read that the read rule chooses and reports every sink's arrival |
| `jiffywire_asap7_CORNER.lib` | the ready script: a copy of the project's Liberty that every check of the set read |
| `MODULE.v` | OpenSTA and Yosys: the driver, the net and one load cell per sink |
| `MODULE.detailed_rc.spef` | OpenSTA, under any delay calculator: the discretised tree without inductors |
| `MODULE.CORNER.pi.tcl` | OpenSTA under `dmp_ceff_elmore` only, sourced after `link_design`: the pi model and Elmore delays |
| `MODULE.detailed.spef` | ngspice and tools that take inductance, never OpenSTA, which drops `*INDUC` and so opens every series inductor |
| `MODULE.reduced.spef` | tools that read `*R_NET` whole, never OpenSTA 3.1.0, which keeps its pi model for the rising output edge at max only |
| `MODULE_pi.sp` | ngspice: the pi model as a subcircuit |
| `MODULE.summary.txt` | the user: each file with the result of its checks, as the command printed it |

The command prints what it wrote and how each file was checked, and writes the same lines to `MODULE.summary.txt` (`MODULE` is the tree's name and node, as `branch_45nm`). For the command above, at commit 938dbc3, it printed

    jiffy-wire write: tree branch at 45 nm, driver INVx1_ASAP7_75t_R, loads INVx1_ASAP7_75t_R, corner tt_0p70v_25c, into build/nets/branch_45nm/INVx1_ASAP7_75t_R/tt_0p70v_25c
      branch_45nm.v
      branch_45nm.detailed.spef: 64 pi sections per piece, played back against the full tree, worst +0.0000% at east_end
      branch_45nm.detailed_rc.spef: 64 pi sections per piece, played back against the full tree, worst +0.0000% at east_end
      branch_45nm.reduced.spef, branch_45nm_pi.sp and branch_45nm.tt_0p70v_25c.pi.tcl: c2 2.744 fF, rpi 111.15 ohm, c1 17.95 fF with the sinks' pins at tt_0p70v_25c; at the driving point -0.041% in delay and -0.027% in slew against the full tree
      OpenSTA used branch_45nm.detailed_rc.spef whole: a pi model of the wire and pins on both output edges at min and max, and a wire delay at every load on both edges
      OpenSTA used branch_45nm.tt_0p70v_25c.pi.tcl whole: a pi model of the wire and pins on both output edges at min and max, and a wire delay at every load on both edges
      branch_45nm.tt_0p70v_25c.pi.tcl against branch_45nm.detailed_rc.spef in OpenSTA (dmp_ceff_elmore, 30 ps input slew): worst arrival +0.0167% at load_east_end/A rise min, within 1%
      limits at tt_0p70v_25c: no max_capacitance or max_transition violated
      read rule at tt_0p70v_25c: wire share 0.028 of a sink's arrival, driver-dominated from 0.15 (the read rule reads no net of this driver and corner under arnoldi), so OpenSTA reads branch_45nm.tt_0p70v_25c.pi.tcl under dmp_ceff_elmore
      branch_45nm.tt_0p70v_25c.sta.tcl: reads jiffywire_asap7_tt_0p70v_25c.lib, branch_45nm.v and branch_45nm.tt_0p70v_25c.pi.tcl under dmp_ceff_elmore at 30 ps input slew; run in OpenSTA from the build folder with no warning, every arrival equal to the reading check's within 0.0001 ps

The ready script is run with

    sta -no_init -exit build/nets/branch_45nm/INVx1_ASAP7_75t_R/tt_0p70v_25c/branch_45nm.tt_0p70v_25c.sta.tcl

from any folder, and prints (after OpenSTA's banner; the `write` and `sta` commands above at commit 938dbc3)

    arrivals in ps at tt_0p70v_25c, dmp_ceff_elmore on branch_45nm.tt_0p70v_25c.pi.tcl, 30 ps input slew: rise (r) and fall (f), each min:max
    driver drv/Y
     r 94.9087:94.9087 f 80.9270:80.9270
    sink east_end load_east_end/A
     r 97.2695:97.2695 f 83.2857:83.2857
    sink west_end load_west_end/A
     r 97.1075:97.1075 f 83.1240:83.1240
    end of arrivals

The arrivals count from the input port at 0 ps, so the driver's line is the cell's delay and each sink's the cell and wire. The rule reads this driver-dominated net (2.8% of a sink's arrival lies in the wire) by its pi Tcl form, and a wire-dominated net by its detailed RC SPEF under `dmp_ceff_elmore` or `arnoldi` (`doc/nets.rst`, Read rule). A load's input pin is no endpoint in OpenSTA, so in a script of your own `report_checks -to load_east_end/A` finds no path. Use `report_arrival load_east_end/A` or `report_checks -unconstrained -through load_east_end/A`.

The command plays each model back against the full tree in ngspice, has OpenSTA read the detailed RC SPEF, the Tcl form and the chosen read with the project's Liberty, each in a process of its own, proves that each is used on both output edges at min and at max, times the Tcl form against the detailed SPEF, and runs the ready script, whose arrivals must equal the reading check's within 1e-4 ps. The files are written into a staging folder, `CORNER.partial.PID.*` with the id of the writing process, and moved to `CORNER/` only when every check has passed. When the pi model misses (and no reduced model is written) or a check fails, they go to `CORNER.failed/` instead, with the failed checks in `FAILED.txt`, and the command exits with 1. It also prints each `max_capacitance` and `max_transition` violation that OpenSTA reports, because OpenSTA then times the net by extrapolating the Liberty's tables. A violation leaves the exit status alone. `tests/cases/fork.json` at 45 nm behind INVx1, whose 63.5 fF of wire is past INVx1's last load index of 46.08 fF, prints

    limits at tt_0p70v_25c: 3 violated, so OpenSTA times this net by extrapolating the Liberty's tables:
      load_far/A slew 627.83 ps past its max_transition of 320 ps
      load_near/A slew 626.94 ps past its max_transition of 320 ps
      drv/Y capacitance 64.71 fF past its max_capacitance of 46.08 fF

`doc/nets.rst` describes the files, their checks and the rules of every OpenSTA run.

### Driver cells

    jiffy-wire characterise INVx1_ASAP7_75t_R --corner tt_0p70v_m40c

characterises kit cells from their netlists in ngspice and writes one Liberty per corner under `build/lib/CORNER/`, printing its progress by count. The corners are those of `signoff/corners/asap7.toml`. Six cells are built: INVx1_ASAP7_75t_R, BUFx8_ASAP7_75t_R and NAND2x2_ASAP7_75t_SL, and AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R and MAJx2_ASAP7_75t_SL, whose inputs have several sensitising side states. Each side state is an arc of its own with `when` and `sdf_cond`, and a pin whose states share one sense also gets a default arc that carries the slowest state at every point. Each library holds `internal_power` per arc and edge, `leakage_power` per input state and `cell_leakage_power` (`doc/drivers.rst`, Side states and Power). A corner's library holds every cell characterised for it so far, because each run keeps the cells that the library already held, and two runs at one corner take turns.

`--configuration FILE` takes the cells and corners that a sign-off configuration names, as CI does, and writes into the folder that the configuration's `lib` globs name. `signoff/drivers-corners.toml` (INVx1, BUFx8 and NAND2x2 at nine corners) writes the shared libraries of `build/lib/CORNER/`, which `write` and the benches read. `signoff/drivers-cells.toml` (the six cells at tt_0p70v_25c) writes `build/lib/cells/tt_0p70v_25c/jiffywire_asap7_cells_tt_0p70v_25c.lib`. A `lib` glob of another form than `build/lib/CORNER/*.lib` or `build/lib/SET/CORNER/*.lib` stops the command with exit status 2. `--midpoints` then runs the grid rule of `doc/drivers.rst` (every midpoint of every table against ngspice, about 6 minutes on 8 cores for nine corners). `jiffy-wire report NAME` prints, per cell and corner, the delay or slew of signoff's last run of `signoff/NAME.toml` that came nearest its bound (a default arc against its slowest state) and the median against the kit's tables, and `python3 -m jiffywire.drivers.yosys_map build/lib` maps `tests/cases/parity4.v` with every Liberty under `build/lib` and proves each map.

    jiffy-wire release

builds the release library, the six cells of `signoff/release/drivers.toml` at the nine corners, under `build/lib/release/`, one cell and corner at a time with its progress by count, and prints the cost of each in core-seconds (the CPU time of its ngspice runs, a true cost only from a cold cache, which the report says). A cell and corner that `signoff/pending` lists as `drivers:liberty:CELL/CORNER/present` is left out. It then runs `signoff run signoff/release/drivers.toml --release` (log in `build/reports/release_signoff.log`) and writes `doc/reports/release.txt`: the command and commit, and per cell and corner the worst arc error, the kit median where the kit has tables, the cost, signoff's verdict line and everything left out. It exits with 0 only on SIGNOFF PASS with an empty `signoff/pending`, and otherwise with 1, its last line saying that no release is cut while the list holds rows. It runs in `./build` only, since signoff reads the libraries there.

### Exit statuses

Every command ends with one of these statuses.

| status | meaning |
|---|---|
| 0 | done; every check that the command makes passed |
| 1 | a check failed, a model was withheld, or a tool (ngspice, OpenSTA) failed or timed out; what was written stands under a `.failed` name where the command writes files |
| 2 | a bad input or a folder that can't be written, found before anything is run or written: one line on stderr names the file or folder and, where there is one, the record |
| 130 | stopped by SIGINT (Ctrl-C): one line, `jiffy-wire: stopped by SIGINT` |
| 143 | stopped by SIGTERM: one line, `jiffy-wire: stopped by SIGTERM` |

A bad input stops every command before anything is run or written. This covers a tree file that can't be read, is not UTF-8 or not JSON, gives a key twice in one object, lists a sink twice, holds a value outside its bounds (Trees, below) or needs more than 32,768 sections at its first ladder. It also covers an unknown technology, corner or cell, a `--slew` outside the driver's slew index, a `--three-sigma` that is not three percentages (in either spelling), a configuration, corner table, driver-net list or pending list that can't be read, is not UTF-8 or holds a value of the wrong type, a `--build` that is not a folder and can't be made one, a folder under it that a command writes into (`cache`, `runs`, `locks`, `lib`, `kit`, `nets`, `reports`, `driver_nets`) that is not a folder or can't be written, an output set of `write` that can't be removed, and a `report` name that is not a configuration of `signoff/` whose run writes a Liberty. `report` also exits with 2 when the configuration's last signoff run left no report, and says to run `signoff run` first. A tree that fits at its first ladder but reaches the limit while the moment pass doubles its sections exits with 1, as does a SPEF that `write` can't read back.

### Stopped runs and runs side by side

ngspice, OpenSTA and Yosys are each started through `setpriv --pdeathsig KILL`, so a child process ends with the run that started it, even when the run is killed with SIGKILL. On SIGINT or SIGTERM a run kills its children, removes its ngspice run folder, leaves the sets that `write` had begun under `CORNER.failed/` with the reason in `FAILED.txt`, and exits with 130 or 143. The ngspice runs of one pool share `build/runs/poolPID-*`, which is removed when the pool ends. A pool that failed keeps its folder and logs for reading, and the next run removes the folders of processes that no longer exist, as `write` does with their staging folders.

Several runs may share one checkout and build folder. Writes of one module, and the runs that build the library of one corner, take turns by a lock under `build/locks`. A run that must wait prints `jiffy-wire: waiting for another run's write of MODULE to end` (or `library of CORNER`) and goes on when the lock is free. A corner's library is read and merged under its lock and written by rename, so no run drops another's cell.

Each ngspice result in `build/cache/KEY.json` holds its key, its parsed values and the SHA-256 of those values. An entry that fails either check (cut short, not JSON, copied under another key, a value changed, or written by an older release) is named in one line, `jiffy-wire: cache entry build/cache/KEY.json is damaged (REASON); its deck runs again`, and is never read as a value. A missing entry prints nothing. A cache entry that can't be read at all, such as a folder in its place, stops the run with status 1.

## Benches and sign-off

The tests characterise the driver Liberty afresh, run `signoff run` on every configuration in `signoff/`, and map a design with Yosys on every Liberty written. `.ci/run` runs the second set-up command and prints the wall time of each bench and of the whole. On a clean clone at commit cb71e07, pinned to 2 cores (`taskset -c 0,1 bash .ci/run` with `CI=true` and an empty HOME), it took 1399 s. That was before the stubs' step reference was made to converge, which made the Monte Carlo bench about thirteen times dearer (117 s at 5416c0f, 1574 s now, on 8 cores). On 8 cores a clean clone's `.ci/run` at 0e18ddf took 2367 s, 1574 s of it in the Monte Carlo bench, so on 2 cores it would now pass CI's 60 minutes; it has not been timed on 2 cores since. The unit tests took 183 s, the driver characterisation at nine corners 279 s and the six-cell sample 136 s. The spec stages of the two driver configurations' sign-off, which run the driver-net benches, took 22 and 88 s. The nominal, sensitivity and Monte Carlo benches, which signoff runs side by side with the nets bench in a spec stage of 584 s, took 166, 152 and 426 s, the nets bench 85 s, and the wire faults 59 s. At commit c3e55ff the same run took 1913 s. On 8 cores at commit e5583b3 (clean clone, `CI=true`, empty HOME) the whole took 323 s, with the unit tests at 64 s, the driver characterisation at 69 s, the nominal, sensitivity, Monte Carlo and nets benches at 54, 50, 119 and 31 s, and the wire faults at 27 s. At commit 534a766, which adds the six-cell sample, power and the side-state driver nets, the same run took 521 s: the unit tests 121 s, the three-cell characterisation at nine corners 81 s and the six-cell sample 41 s, the nominal, sensitivity, Monte Carlo and nets benches 75, 68, 166 and 43 s, and the wire faults 43 s.

Each bench prints its figures as `name = value` for signoff and writes a report under `build/reports/`.

| command | what it runs | report |
|---|---|---|
| `jiffy-wire bench nominal` | the ngspice reference on the bundled trees at 22, 32 and 45 nm, against the model's delay | `nominal.txt` |
| `jiffy-wire bench sensitivity` | W, T and H moved in turn to z = +1 and -1 in ngspice, each Galerkin d0j against the central difference, with the model's own difference beside it | `sensitivity.txt` |
| `jiffy-wire bench montecarlo` | 200 fixed draws of W, T and H on every bundled tree and technology in ngspice, the sample mean and sigma at every node against d00 and sigma with 95% bootstrap intervals, the skew and tails at each sink and the error histograms of the linear model | `montecarlo.txt`, and one PNG per tree and technology in `montecarlo/` |
| `jiffy-wire bench nets` | `write` on every bundled tree and technology and on `branch`, with INVx1_ASAP7_75t_R as driver and loads at tt_0p70v_25c | `nets.txt` |
| `jiffy-wire bench table2` | the columns of the paper's Table 2 on the bundled line, under both readings of equation (10); a study that gates nothing | `table2.txt` |

`jiffy-wire pending signoff/wires.toml` prints the open items and fails if an accuracy row stands among them.

The driver-plus-wire bench runs under signoff, one `[[bench]]` per driver cell in `signoff/drivers-corners.toml` (`python3 -m jiffywire bench driver-nets --cell CELL`, at the corner, header and netlist that signoff gives). Per cell and corner, CI runs one driver-dominated and one branched wire-dominated net at the first slew of the list, both input edges, each deck at a 1 ps step and at half of it, and OpenSTA with the project's Liberty of that corner (and with the kit's at its three corners). Each net is read at each corner as the read rule (`jiffywire/read_rule.py`, with its thresholds in `jiffywire/read_rule.toml`) chooses from the net's wire share, its driver and the corner: the pi Tcl form, or the detailed RC SPEF under `dmp_ceff_elmore` or `arnoldi`. The side-state cells drive the nets of `tests/cases/driver_nets_cells.json` from `signoff/drivers-cells.toml` (`--configuration signoff/drivers-cells.toml`), at tt_0p70v_25c. Each net runs once per side state of its path input, in CI the fastest and the slowest by the project's Liberty and in the full run every state, with the side inputs held in the deck and by `set_case_analysis` in OpenSTA. Its rows in `signoff/pending` are `driver_nets_cells:miss:CORNER/NET_STATE/SLEWps`. The read rule is set on INVx1, BUFx8 and NAND2x2 only, so these drivers are read by their net's class, with `arnoldi` never chosen. `jiffy-wire driver-nets check tests/cases/driver_nets.json` reads the list alone and prints its nets (`--configuration signoff/drivers-cells.toml` for the second list), and with `--corner NAME` also checks every slew and net load against its driver's index with the project's Liberty of that corner. Outside CI,

    jiffy-wire bench driver-nets --full

runs every net at both slews, an L = 0 run of each deck, and OpenSTA with every delay calculator beside the chosen one, at every corner, and rewrites `doc/reports/driver_nets.txt` (about 1 minute on 8 cores once the Liberty of every corner exists; it needs `jiffy-wire characterise --configuration signoff/drivers-corners.toml` first), and with `--configuration signoff/drivers-cells.toml` rewrites `doc/reports/driver_nets_cells.txt` for the side-state cells (about 15 s). The rule is set apart from the nets that it judges, on a list of its own, by

    jiffy-wire bench driver-nets --full --set-rule

which runs every net of `tests/cases/driver_nets_rule.json` in the same way, sets the threshold from which `arnoldi` reads a wire-dominated net for each driver and corner, and rewrites `jiffywire/read_rule.toml` and `doc/reports/driver_nets_rule.txt` (about 1.5 minutes on 8 cores). `jiffy-wire driver-nets check --rule` reads that list. Wire resistivity stays at the paper's values at every temperature.

Four tools serve the developers. `scripts/moments_scaling.py` times m1 and m2, nominal and as linear forms, on a 1 mm line of 10^4 to 10^6 sections, to show that the cost is linear. `python3 -m jiffywire.domain_sweep` sweeps the bundled trees across the edge of the statistical domain and rewrites `doc/reports/statistical_domain.txt`, from which the domain's factor k is set (about 4 minutes). `scripts/sensitivity_pair.py` reruns the sensitivity decks at twice the sections and half the time step and prints how far each ngspice difference moves (about 1 minute on 8 cores). `scripts/update_pending.py` rewrites the node, sensitivity and Monte Carlo rows of `signoff/pending` from the last nominal, sensitivity and Monte Carlo benches, whose `pending_list`, `sensitivity_pending` and `montecarlo_pending` rows fail until the list and the measurement agree.

## Releases

Release 1 holds the nominal chain: Table 1 geometry, the parasitic equations (8) to (13) with equation (10) read from the paper's Table 2, m1 and m2 at every node, and the delay of equation (21). Release 2 adds the statistical delay by the paper's Galerkin chain, each d0j held to the ngspice difference at z_j = +1 and -1 and the mean and sigma to a 200-sample ngspice Monte Carlo. Release 3 adds the drivers (six ASAP7 cells with their side-state arcs and power in the project's Liberty, three of them judged at nine corners in CI and all six at tt_0p70v_25c, and all six at nine corners by `jiffy-wire release`), the files for a timing flow, and the driver nets of `tests/cases/driver_nets.json` and `tests/cases/driver_nets_cells.json`, where OpenSTA's delay to each sink with the project's Liberty and the written parasitics is held to transistor-level ngspice within 5% or 2 ps when the net is timed alone in the read that the read rule chooses; a run of several nets uses `dmp_ceff_elmore`, which misses on some wire-dominated nets (`doc/nets.rst`, Read rule). The SDF writer (`jiffywire/writers/sdf.py`, proved whole in OpenSTA, with a format sample from `python3 scripts/sdf_sample.py` under `doc/samples/`) and the interconnect value with the driver's resistance (`jiffywire/interconnect.py`) are built and tested, but `write` does not write the SDF yet and its accuracy rows are not built. They and whole timed paths are still to come, and `signoff/pending` lists each of them with the driver nets and cells that miss.

## Tools

| tool | used for |
|---|---|
| ngspice | every reference figure, run in batch mode from the deck templates in `jiffywire/spice/templates` |
| signoff | the project's sign-off, configured in `signoff/wires.toml`, which includes the locked accuracy rows of `signoff/wires.limits.toml` (a copy of the project's lock, never edited), in `signoff/drivers-corners.toml`, which judges the driver Liberty of INVx1, BUFx8 and NAND2x2 at all nine corners and their driver nets, and includes the locked rows of `signoff/drivers-corners.limits.toml`, and in `signoff/drivers-cells.toml`, which judges the six cells at tt_0p70v_25c and the driver nets of the side-state cells with rows of its own (no lock holds them yet); `signoff/release/drivers.toml` is run by `jiffy-wire release` only |
| matplotlib | the Monte Carlo plots, written under `build/reports/` and never committed |
| OpenSTA | reads the written Liberty (in signoff's own check), and the written Verilog with the detailed RC SPEF or the pi Tcl form in the project's reading check (`jiffywire/sta/reading.tcl`) |
| Yosys | maps a design with every written Liberty, and proves the map by SAT |
| setpriv (util-linux) | starts every ngspice, OpenSTA and Yosys process with a parent-death signal |
| capsh (libcap2-bin) | the tests of unwritable folders, run by root without the capabilities that bypass the mode bits |
| ASAP7 | the cell netlists, BSIM-CMG models and OSDI file under `$PDK_ROOT/asap7`, and the platform's Liberty headers and LEF under `$FLOW_HOME/platforms/asap7` |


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
