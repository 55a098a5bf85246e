Design review findings
======================

A design review of the plan found thirteen faults before any design work, and a second reading of the plan raised five further cases. A second review round after Release 1 found six more, D1 to D6, and a third round before Release 3 found E1 to E6. Building the nets found B1, later readings of the documents and benches found B2 and B3, and a fourth round at the review of Release 3's first landings found F1 to F5, and a fifth round at the review of the driver-plus-wire landing found G1 to G4. A newcomer's trial of Release 3 found N1 to N7, and a reliability probe of killed and concurrent runs found K1 to K5. The sixth round of the plan's review, on crosstalk, has no part built yet. Each round changed the plan where its findings fell. Each finding is kept here with the case that fails, its severity, what was done, and the test or run that covers it. Where the part is not built yet, the release that adds it is named and the rule stands in ``signoff/pending``. Bench figures come from ``jiffy-wire bench nominal`` and ``jiffy-wire bench table2`` at the commits named in ``doc/reports/nominal.txt`` and ``doc/reports/table2.txt``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The equivalent-Elmore form is about 5% high at the open end of any RC line, so a 5% bound would drop every far-end sink.
     - One class bound of 7.5% for the equivalent-Elmore delay figures, with the measured reason in ``doc/model.rst``. Inductive misses are listed, not covered. Reports count the nodes within 5%.
     - ``test_moments.py::test_distributed_rc_line_open_end`` (0.3981 RC against 0.3787 RC, 5.1%). Bench: +5.13%, +5.22% and +5.61% at the 1 mm line end at 22, 32 and 45 nm. The 300 um stub end at 45 nm is +9.68% and is listed as a miss.
   * - R2
     - high
     - b2 is negative over the first 55% of a step-driven RC line, so those taps have no omega_n.
     - No delay is given there. The node is reported with its ngspice delay and listed by name.
     - ``test_moments.py::test_rc_line_near_root_is_outside_the_domain``; the bench's ``pending_list`` row, which fails if an out-of-domain node is missing from ``signoff/pending``.
   * - R3
     - high
     - Near the domain edge the Galerkin chain takes the root of a negative number or explodes.
     - A statistical domain test with k set from a measured sweep.
     - The test with k = 4 from the sweep of ``python3 -m jiffywire.domain_sweep`` (``doc/reports/statistical_domain.txt``), ``test_statistics.py::test_domain_limit_on_each_side`` and ``test_node_past_the_domain_edge_gets_no_figures``. Nodes outside are listed under ``statistics:domain`` in ``signoff/pending``. The Monte Carlo bench prints their sample mean and sigma.
   * - R4
     - high
     - A pi model from RLC admittance moments gets a negative capacitor on short inductive nets.
     - The pi model uses RC moments only and is checked non-negative, with R1 at most the net's R.
     - ``jiffywire/reduce.py`` builds the pi model from ``rc_admittance`` and ``check_pi`` rejects a negative or non-finite element and rpi past the net's total resistance. ``test_reduce.py::test_rlc_pi_of_a_short_inductive_net_is_negative`` shows on a 50 um net at 45 nm that the RLC moments give c1 = -6.42 fF, which the check rejects, while the RC moments give C/6, 12R/25 and 5C/6. ``test_open_rc_line_closed_form`` and ``test_swapped_near_and_far_capacitors_fail_the_hand_comparison`` hold the hand calculation.
   * - R5
     - high
     - ``*RC`` written as delay / ln 2 is read by OpenSTA as a single-pole time constant.
     - ``*RC`` carries the Elmore value -m1, and the equivalent-Elmore delay goes to the SDF.
     - ``test_spef.py::test_reduced_spef_rc_is_the_elmore_value_of_the_line`` holds every ``*RC`` of the bundled line at 22 nm to RC(a - a^2/2), RC/2 at the open end, and shows that a value divided by ln 2 fails the same comparison. The run driven by the cell's own ramp comes with the driver-plus-wire bench.
   * - R6
     - high
     - A load without ``*RC`` gets zero wire delay in OpenSTA without a message.
     - The writer raises an error naming the net and load.
     - ``test_spef.py::test_reduced_spef_load_without_a_value_fails`` (a missing, None, nan, negative or infinite value names the net and load), and ``test_reading.py::test_reduced_spef_without_one_rc_line_fails``, in which OpenSTA reports the driver partly annotated and the reading check fails.
   * - R7
     - medium
     - OpenSTA drops ``*INDUC`` silently, so a writer's inductance slip passes.
     - Playback of the detailed SPEF in ngspice, and a writer-side inductance fault.
     - The ``spef_playback_pct`` row of ``signoff/wires.toml`` plays back both detailed forms of every bundled net against the full tree at every sink, and the fault ``spef_inductance_x1000`` (the writer's ``*INDUC`` times 1000) must fail it. ``test_playback.py::test_detailed_spef_plays_back_as_the_tree`` shows the same fault moving a sink by 11.6 to 20%. The playback found that OpenSTA does more than drop the inductors, see B1 below.
   * - R8
     - medium
     - Delays of a few ps pass the 2 ps floor without any inductance, and m2 crosses zero on inductive lines.
     - m2 is judged and converged on the scale of m1^2. The inductance faults must fail the m2 row. The ``stubs`` tree was added, because taps on one 400 um line are in the domain only past about 220 um and never reach zeta near 1.
     - The m2 row (worst 0.003% of m1^2); faults ``inductance_x1000`` and ``inductance_x0p001`` caught on it. Measured zeta is 1.02 at the 50 um stub end at 22 nm and 1.06 at the 300 um end at 45 nm. On ``short_line`` the 45 nm delays run from 0.7 to 41 ps, so the review's figure of under 3.3 ps holds only for stub ends up to 100 um (0.56 to 3.28 ps).
   * - R9
     - medium
     - The cache key left out init files, OSDI files and the parser, so stale numbers could be served.
     - The key covers the deck, the ngspice version line, the run folder's and HOME's ``.spiceinit``, the system ``spinit``, included and OSDI files, and the parser's version number and source text. HOME is the run folder.
     - ``test_runner.py::test_every_input_of_the_key_forces_a_fresh_run``
   * - R10
     - high
     - A Monte Carlo at 2n sections would take 17 to 22 minutes on 2 cores.
     - Only the nominal step run uses the n and 2n pair. Budgets are per tree.
     - The nominal bench runs 64 sections per piece for the step on the RC-dominated trees and the limit of 256 and 512 on the stubs, and AC at 128. The Monte Carlo runs the four RC-dominated trees at 16 sections and 1000 steps and the stubs at the limit of 64 and 128, and both benches settle every judged figure against twice the sections and steps (the model document, The ngspice reference). ``.ci/run`` prints the wall time of each bench and of the whole.
   * - R11
     - high
     - CI had no budget for the driver-net bench or the Liberty it reads.
     - The driver-net bench in CI runs at the corners of a covering sample (D5).
     - ``signoff/drivers-corners.toml`` (three cells at nine corners) and ``signoff/drivers-cells.toml`` (six cells at tt_0p70v_25c) are built and judged whole in CI, each with its driver-net benches; the full library is judged outside CI by ``jiffy-wire release``.
   * - R12
     - high
     - Derivative-based linear forms bias sigma low, so a correct model fails the sigma row too often.
     - Gauss-Hermite projection, spacing held, one fixed set of 200 draws, and the false-fail chance printed. D2 reversed the first of these: the linear forms are derivatives at the nominal point, and projection is reported beside them.
     - The Monte Carlo bench (``jiffy-wire bench montecarlo``) with one fixed set of 200 draws, the rows ``mean_pct`` and ``sigma_pct``, and the false-fail chance printed beside them. Projection is printed and gates nothing.
   * - R13
     - medium
     - Trees of 1 mm load a cell far past the kit's last load index.
     - Driver nets are sized inside the load index, and the axis is extended only where a bench net needs it.
     - ``check_grid`` in ``jiffywire/driver_nets.py`` stops the driver-net bench when a net's wire and sink pins lie outside its driver's load index, or a slew lies on or outside the slew index, at the corner it runs. ``test_driver_nets.py`` covers a total just past each end of the index. Every OpenSTA run of the bench reads ``report_check_types``, and any ``max_capacitance`` or ``max_transition`` violation stops the bench (``test_driver_nets_bench.py::test_a_limit_violation_stops_the_bench``); that check shortened ``inv_branch``, whose sinks slewed past 320 ps at SS with the 250 ps input. The bench's nets lie inside the kit's index at all nine corners, so no axis was extended.

Second reading
--------------

Five more cases were raised by reading the plan, without simulation. Each was run in the shortest probe that could show it, at TT 0.7 V and 25 C where a cell was needed. The decks and scripts are in ``doc/probes/second_review``, and each result below was measured there.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Case and measurement
     - Rule taken into the plan
     - Status
   * - S1
     - high
     - A Liberty arc that holds only the slowest side state is optimistic for hold. AOI22xp5, A1 falling with A2 = 1: with one B input low the Y rise is 16% to 27% slower than with both low (72.5 and 73.7 ps against 58.1 ps at 10 fF, 20 ps input slew). The Y fall differs by 1.2% to 3.7%. On MAJx2, A to Y, the two side states differ by 2% at most, so the case does not hold there.
     - Every side state of AOI22xp5 and MAJx2 is written as its own arc with ``when``, as for XOR2xp5, and each is judged against ngspice.
     - Held for AOI22xp5, not for MAJx2. Release 3, in the rows of both cells in ``signoff/pending``.
   * - S2
     - high
     - SDF wire delays for an ideal step are low behind a slow driver. A line with RC = 100 ps driven by a 320 ps ramp has a 49.7 ps delay at its end (Elmore is 50 ps), against the step figure of 37.9 ps. Behind a 2 kohm driver the wire part is 54.0 ps up to an 80 ps ramp and 50.2 ps at 320 ps.
     - INTERCONNECT delays are computed for the driver's own ramp at each corner, the SDF is read only with the SPEF, and that OpenSTA run is held to the driver-plus-wire row.
     - Held. Release 3, ``unbuilt:nets:sdf``.
   * - S3
     - high
     - One Elmore pole per sink is low on wire-dominated nets. At the end of a distributed RC line the single pole gives 0.3466 RC against 0.3787 RC from both ngspice and the series solution, 8.5% low. The error is still 8.1% for an 80 ps ramp on a 100 ps line and 0.9% for a 320 ps ramp.
     - Wire-dominated nets reach OpenSTA with at least two poles per sink (the detailed SPEF with a multi-pole calculator), and that run is held to the 5% row.
     - Held. Release 3, ``unbuilt:nets:spef_two_pole``.
   * - S4
     - high
     - CI would judge two cells at two corners of 54 cell-corner pairs, so a fault in any other pair lands.
     - CI runs ``drivers.toml`` whole on what it has just built. The budget for that is planned with the driver release.
     - Replaced by D5: CI runs a covering sample whole, and the release step runs the full library. Release 3, ``unbuilt:drivers:ci_sample`` and ``unbuilt:drivers:release_library``.
   * - S5
     - high
     - The projection of R onto z_W is -0.1042 against a central difference at z_W = +1 and -1 of -0.1010, 3.2% larger in magnitude. For the product RC at 22 nm with S held, the two are -0.0934 and -0.0913, 2.3% apart. A row that compares the projected d0j with the ngspice difference would fail correct nodes by that much on top of the 5.1% of the delay form.
     - The sensitivity row compares the model's own difference at z_j = +1 and -1 with the ngspice difference. The projected d0j serves mean and sigma, each checked against quadrature.
     - Replaced by D2, which compares the Galerkin d0j of derivative forms directly with the ngspice difference. The sensitivity bench does so, and the model's own difference is printed beside it.

Probe commands, from ``doc/probes/second_review``: ``ngspice -b aoi22_a1_states.sp``, ``ngspice -b maj_a_states.sp``, ``ngspice -b rc_line_ramp.sp``, ``python3 single_pole.py`` and ``python3 projection.py``. The MAJx2 deck took 18 minutes of CPU for a 1.1 ns transient, against 6 s for AOI22xp5, so characterisation of that cell needs a shorter stop time. No output slew and no other corner was measured.

Second review round
-------------------

After Release 1 the plan was read again by one reviewer with only the requirements and the plan, who worked cases through the changed parts by hand and with small numpy scripts. D1 started the round. Each finding is in the plan now, and the rows below say what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Equation (10) as printed, with 0.25724 on both factors of the fringe term, makes C 16 to 17% high (209.8 against 181.1 fF/mm at 22 nm). The model and the decks evaluate the same equation, so the error is in both and no ngspice comparison can see it. The paper's own Table 2 shows it: without the coupling term its delays drop by 80.9, 79.5 and 78.0%, while the printed exponent gives -83.75, -82.55 and -81.00% at the 1 mm line end.
     - 0.7571 on H/(H + 8.961S) is the reading of record, in the model and in the deck's ``.func``. The printed exponent stays a named reading (``equation_10="printed"``).
     - Issue 6. ``test_parasitics.py::test_table_2_drop_without_coupling`` holds 0.7571 within 0.5 points of Table 2 at every in-domain node of ``line`` (worst 0.28 points), and ``test_printed_reading_misses_table_2`` shows the printed reading more than 2 points off at each (2.85 to 3.05). The hand calculation was worked again (Cc = 73.53 fF/mm, C = 181.1 fF/mm). The Table 2 study, ``doc/reports/table2.txt``, gives the same drops in ngspice.
   * - D2
     - high
     - With projected linear forms, the Galerkin chain at the 22 nm, 1 mm line end gives dW, dT = -100.2, -37.1 ps against -92.3, -32.6 ps for the exact distributed RC line (+8.6%, +13.7%), so no row holds the published d0j to ngspice. A row on the model's own difference passes at 5.1% and would pass a flipped d0W. Derivative forms give sigma 101.9 ps against 101.4 ps exact, projected forms 106.9 ps, which reverses R12.
     - Derivative linear forms, as the paper prints them. Each Galerkin d0j is compared with the ngspice difference at z_j = +1 and -1. The algebra is held to the same Galerkin equations solved numerically. Projection is reported and gates nothing.
     - The chain with derivative forms and the numerical solver are built, with projection printed beside them by ``jiffy-wire run`` (``test_galerkin.py::test_closed_forms_agree_with_the_solver``, ``test_statistics.py::test_line_end_against_a_hand_calculation``). The sensitivity bench (``jiffy-wire bench sensitivity``) covers the finding: the rows ``dW_pct``, ``dW_ps``, ``dT_pct``, ``dT_ps`` and ``dH_ps`` hold every Galerkin d0j to the ngspice difference. At commit e804724 the 22 nm line end gave dW, dT = -95.68, -33.95 ps against -92.29, -32.60 ps from ngspice, and the worst nodes were 3.68%, 4.14% and 0.33 ps. The two dW sign faults (``w_form_sign``, ``d0w_sign``) fail both dW rows and leave the mean and sigma unchanged. The Monte Carlo bench prints the mean and sigma of both forms against 200 ngspice samples. On the projected forms the worst sigma error over the judged nodes is 15.4% against 9.9% on the derivative forms (commit cc851a9).
   * - D3
     - high
     - OpenSTA takes the first value of an SDF triple for min and the last for max and never reads the middle one. A (mean - 3 sigma : mean : mean + 3 sigma) triple against a transistor run at nominal geometry fails 5% once the wire is more than about 17% of the path.
     - A nominal SDF (mean : mean : mean) for the driver-plus-wire row, and a spread SDF whose min and max are compared with transistor runs at z = -3 d0/sigma and +3 d0/sigma.
     - ``tests/test_sdf_reading.py::test_opensta_reads_min_and_max_and_never_the_middle_value`` runs OpenSTA on a written SDF: min and max reach the arrivals and a change of the middle value alone leaves the log the same. The SDF rows stand in ``signoff/pending`` as ``unbuilt:nets:sdf``.
   * - D4
     - high
     - With one arc per side state and no case analysis, OpenSTA takes the slowest state for max and the fastest for min, while the transistor run holds one state. The AOI22xp5 A1 rise differs by 16 to 27% between states (S1), so min or max fails on driver-dominated nets.
     - OpenSTA runs once per state with ``set_case_analysis`` on the side inputs, against the ngspice run in the same state.
     - ``tests/cases/driver_nets_cells.json`` under ``signoff/drivers-cells.toml``: each net of AOI22xp5, XOR2xp5 and MAJx2 runs once per side state of its path input, the fastest and slowest by the project's Liberty in CI and every state in ``jiffy-wire bench driver-nets --full --configuration signoff/drivers-cells.toml``, with ``set_case_analysis`` in OpenSTA. ``tests/test_side_state_arcs.py`` shows that OpenSTA times through the conditional arc that the case analysis selects.
   * - D5
     - medium
     - The full driver library had two paths in the plan. If CI's loop over ``signoff/*.toml`` finds it, it fails for want of the library or builds it, about 33 minutes on 2 cores on top of the rest.
     - One path, ``signoff/release/drivers.toml``, outside CI's loop and run by the release step, and a covering sample, ``signoff/drivers-sample.toml``, judged whole in CI.
     - Issue 14 split the covering sample in two (E2 below). ``signoff/drivers-corners.toml`` and ``signoff/drivers-cells.toml`` are built and judged whole in CI, and ``signoff/release/drivers.toml`` is built and judged only by ``jiffy-wire release``, outside CI's loop. A fault confined to one unsampled cell at one unsampled corner (AOI22xp5, XOR2xp5 or MAJx2 at a corner other than tt_0p70v_25c) is therefore seen only by the release run. ``scripts/test.sh`` prints the configurations that it runs, and leaves out the locked ``*.limits.toml`` files, which their configurations include. The corner table, ``signoff/corners/asap7.toml``, sits in a folder of its own so that the loop does not take it for a configuration.
   * - D6
     - low
     - Figures quoted in the plan came from the printed exponent (210 to 240 fF for a 1 mm line, m2 crossing zero near 71 um at 45 nm, zeta 0.17 at the 20 um stub end).
     - The plan's figures are restated under 0.7571.
     - Issue 6 reran the nominal bench at caf6cd5 and relisted ``signoff/pending``. A 1 mm line is now 181.1, 199.1 and 204.8 fF at 22, 32 and 45 nm, m2 at the end of an open 45 nm line crosses zero between 76 and 78 um (``test_moments.py::test_m2_changes_sign_on_an_open_45nm_line``), and zeta at the 20 um stub end at 45 nm is 0.157. Every worst figure moved and is restated in ``doc/model.rst``. The 350 um tap of ``short_line`` at 45 nm moved from +7.35% to +7.77% and now stands in ``signoff/pending`` as a miss, with the bound unchanged. The dW figure waits for the sensitivity bench of issue 8.


Third review round
------------------

Before the Release 3 work was handed out, one reviewer with the requirements, the plan and the four work items worked cases through the drivers and nets with OpenSTA and Yosys probes. A fault found at the review of Release 2 started the round (E6). The rows below are those of the parts built so far. E5 belongs to the spread SDF and waits in ``signoff/pending`` under ``unbuilt:nets:sdf``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - ``report_parasitic_annotation -report_unannotated`` names the input port and each load cell's output even with a correct SPEF, because those nets carry no wire. Held at zero, the reading row would fail on every net.
     - The reading check requires that no driver of a written net is named, fully or partly, and that the drivers named are exactly the input ports and the load outputs (``Netlist.unwired_drivers``).
     - ``test_reading.py::test_extra_driver_in_the_netlist_fails`` adds a real second path from an input port through a cell to an output port, and the check fails on both of its drivers. ``test_expected_set_without_a_load_output_fails`` and the committed logs in ``tests/cases/sta/`` cover a missing driver, a written net's driver, a partly annotated driver, a warning, an error, an unread line and a cut report. The bench's ``spef_read`` row holds the count of failed files at 0.
   * - E2
     - high
     - Yosys's ``abc`` refuses a library of one cell class ("only 1 cell classes") and of two, so an INVx1-only library at nine corners, or a BUFx8 and NAND2x2 library, could not be mapped, against the rule that every written library is mapped.
     - The corner sample, ``signoff/drivers-corners.toml``, holds INVx1, BUFx8 and NAND2x2 at all nine corners, and each corner's library holds all three. The six-cell sample at one corner comes with the side-state cells. Every Liberty that CI writes is mapped.
     - ``jiffywire/drivers/yosys_map.py`` maps ``tests/cases/parity4.v`` with ``abc -liberty`` on each file under ``build/lib``, checks that only that file's cells are used, and proves the mapped netlist against the source with a SAT miter. ``scripts/test.sh`` runs it on the nine written libraries. ``test_yosys_map.py`` shows that a library without NAND2 fails, that a planted non-equivalence fails the proof, and that the check runs once for each of three files in a folder and fails on an empty one.
   * - E3
     - high
     - The kit's SIMPLE Liberty files (NAND2x2, XOR2xp5, MAJx2) make OpenSTA print warning 1212 ten times when they are read, for output-port arcs of FAx1 and HAxp5. A reader that fails on any warning fails every kit-Liberty run of a NAND2x2 net.
     - The reader accepts exactly warning 1212 with its exact text, before the first report, from the nine SIMPLE files that ``Kit.liberty`` names (``KIT_WARNINGS`` in ``jiffywire/sta/reading.py``, with the reason). Every accepted line is kept in the reading. The project's own files get no exception.
     - ``test_reading.py`` reads ten such lines from a committed log, and the same warning naming the project's Liberty, another kit file or another number fails. A live test reads each of the nine files and counts ten accepted lines. The driver-net bench reads the kit's SIMPLE file at its three corners in CI (``nand_files_failed``).
   * - E4
     - high
     - The driver-net bench as first planned is 544 decks, which at the probe's 5 to 20 ps steps does not fit the CI budget.
     - CI runs per cell and corner one driver-dominated and one branched wire-dominated net at one unseen slew and both edges, each at the 1 ps step and at half of it (216 decks, of which 108 are the half-step pair). The second slew, the L = 0 runs and a third net go into ``jiffy-wire bench driver-nets --full``.
     - The rows ``*_step_pair`` hold every sink's difference between the two steps to a tenth of the bound at every corner (at most 0.0066 of it in ``signoff run signoff/drivers-corners.toml`` at commit 4f1b184). ``doc/probes/driver_nets/deck_time.py`` at the same commit measured 0.44 s a deck on average on one core (72 CI decks at three corners), about 95 core-seconds for the 216. In the 2-core CI run at commit c3e55ff the three benches took 138 s at nine corners, and the README gives the whole run's time.
   * - E6
     - medium
     - signoff runs the nominal and sensitivity benches side by side in one checkout, and each bench's pool named its run folders ``build/runs/worker1`` to ``workerN``, so two ngspice processes could share a run folder. One cold sign-off run failed its spec and faults stages beside another checkout's CI and passed when run again.
     - Each pool takes a folder of its own under ``build/runs`` (``tempfile.mkdtemp`` with the process id in its prefix), and its workers number within it. The folder is removed after a pool succeeds and kept with its logs after a failure.
     - ``test_runner.py::test_two_processes_share_one_build_folder`` runs two processes at once on one build folder, each with twelve decks of one name and resistances that differ between the processes, and checks every delay. With the old folder names the same test failed on every one of three runs (a delay of 1.428 ns where 0.700 ns was due). ``test_failed_pool_keeps_its_run_folder`` covers the kept logs.

Fourth review round
-------------------

Two probes at the review of the drivers and nets issues ran the written files through OpenSTA as a user would, one of them against transistor-level ngspice on nets that the project had never seen. One reviewer with the requirements, the plan and the change then worked cases through it with OpenSTA probes. The figures in the failing cases are the review's. The repairs below were measured on the project's own runs, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - OpenSTA 3.1.0 keeps a reduced SPEF's pi model under the rising output edge at max only. On a 95 um net at 22 nm behind INVx1 at TT 25 C, ``A ^ -> Y v`` was loaded by 1.23 fF of pins, and none of 72 falling sink delays came within 5% of ngspice (30 to 99% low). OpenSTA printed nothing, its annotation report called each net annotated, and the reading check passed every reduced file.
     - The pi model reaches OpenSTA as ``sta::set_pi_model`` and ``sta::set_elmore`` in ``MODULE.CORNER.pi.tcl``, which set both edges at min and max. The reduced SPEF is still written, for tools that read ``*R_NET`` whole, and is no longer given to OpenSTA.
     - ``test_reading.py::test_opensta_reads_the_reduced_spef_at_rise_max_only`` runs OpenSTA on a written reduced SPEF and requires the reading check to fail on the falling edge; it fails, and says why, if a later OpenSTA reads both edges. ``test_reduced_spef_log_fails_at_the_pins_alone`` holds the same on the committed log. ``test_opensta_reads_the_written_form_whole[pi_tcl]`` and the ``spef_read`` and ``pi_tcl_pct`` rows cover the Tcl form.
   * - F2
     - high
     - OpenSTA takes a pi model as the driver's whole load and adds no pin capacitance. A wire-only pi made both sinks of the same net 6.1% early on both edges against the detailed RC SPEF.
     - The pi model and the Elmore values count each sink's pin capacitance from the corner's Liberty at its node, so the Tcl form and the reduced SPEF are written for one corner. The playback loads the full tree's sinks with the same pins.
     - ``test_reduce.py::test_pi_capacitance_is_the_wire_and_the_pins`` holds c2 + c1 to the wire plus the pins. The ``pi_tcl_pct`` row holds OpenSTA's arrivals with the Tcl form to those with the detailed RC SPEF within 1% on both edges at min and max (0.030% at worst on 14 nets, ``jiffy-wire bench nets`` at 9fa804f), and the fault ``pi_tcl_units`` (capacitances in pF where fF are written) must fail it.
   * - F3
     - medium
     - The reading check proved annotation, not use. ``report_dcalc`` prints nothing for a wire arc, and its Delay line under ``arnoldi`` is a table lookup at the full capacitance (83.62 ps) while the arrival timed at the driver was 73.29 ps.
     - Each reading run also prints ``report_dcalc`` of the driver's arc at min and at max, ``report_edges`` from the driver and the arrivals. Both output edges must show a pi model whose c2 + c1 is the wire and the pins, and every load must have a wire delay above zero on both edges. Delays are read from ``report_edges`` and ``report_arrival`` only.
     - Committed logs in ``tests/cases/sta/`` with an edge at the pins alone (``reduced.txt``), a load at 0.0000 (``zero_wire.txt``), an empty ``report_edges`` (``no_edges.txt``), a missing section (``no_dcalc_min.txt``) and a garbled line in every section, each of which must fail (``test_reading.py``).
   * - F4
     - medium
     - Switching from ``dmp_ceff_elmore`` to ``dmp_ceff_two_pole`` in one session reused the first reduction, and every load got zero wire delay. ``dmp_ceff_two_pole`` gives the Tcl form's loads zero wire delay and ``arnoldi`` ignores the Tcl form. Reading an arrival before any report crashed OpenSTA. On the detailed RC SPEF ``arnoldi`` missed 6 of 16 sink delays on the 22 nm net (up to +7.1%), where ``dmp_ceff_elmore`` held all.
     - One OpenSTA process per file and calculator, arrivals read after the reports, and the Tcl form under ``dmp_ceff_elmore`` only. The rules and the probe are in ``doc/nets.rst``. The calculator for the detailed SPEF in the driver-plus-wire row is chosen by measurement when that row is built.
     - ``doc/probes/opensta_runs/calculators.py`` shows the first three on ``branch`` at 22 nm (run at 9fa804f). ``jiffywire/sta/reading.py`` starts a fresh process for each file. The calculator choice stands in ``signoff/pending`` under ``unbuilt:nets:driver_plus_wire``.
   * - F5
     - medium
     - The README's example (``fork`` at 45 nm behind INVx1) loads 63.5 fF on a table that ends at 46.08 fF, and OpenSTA extrapolated without a message.
     - ``jiffy-wire write`` runs ``report_check_types -max_capacitance -max_slew -violators`` with the project's Liberty of its corner and prints each violation with its value and limit. The README's example is ``branch``, which passes, and the README shows a violation on ``fork``.
     - ``test_cli.py::test_write_prints_the_drivers_max_capacitance_violation`` and ``test_write_within_the_limits_prints_no_violation``. The nets bench reports the count (132 on the 15 bundled trees, none on ``branch``).

Fifth review round
------------------

The project's full driver-net bench was run at the review on nine nets that it had never seen. The rule that picks each net's read had been set on the judged nets and missed at four points, the bench stopped on two nets whose class changes at the SS corners, and one transistor deck failed its operating point. One reviewer with the requirements, the plan and the change then worked cases through it against the SDF and the timed paths still to come. G1 belongs to the SDF and waits in ``signoff/pending`` under ``unbuilt:nets:sdf``. The operating point is covered under Operating point in ``doc/nets.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - G2
     - high
     - OpenSTA has one delay calculator per process, and switching within a session reuses the first reduction. A mapped path through ``nand_branch`` (``arnoldi`` by the first rule), ``inv_fork`` (pi Tcl form) and ``inv_branch`` cannot be read by a per-net rule: under ``arnoldi`` the Tcl form is ignored (16.18 against 92.53 ps) and ``inv_branch`` misses by 2.26 times the bound.
     - The rule picks one calculator per OpenSTA run, and per net only a form valid under it. A run of more than one net is timed under ``dmp_ceff_elmore`` throughout, with each net's pi Tcl form or detailed RC SPEF, and says so (``read_rule.design_reads``).
     - ``test_read_rule.py::test_several_nets_name_one_calculator`` and ``test_a_lone_net_keeps_its_calculator``. The timed-paths row, which reads a design this way, is not built yet and stands in ``signoff/pending``.
   * - G3
     - high
     - A net's R, C and driver do not change with the corner, while ``arnoldi``'s error does: ``buf_branch`` at a share of 0.55 was 2.54 times the bound at ss_0p63v_m40c and 0.74 at ss_0p63v_125c. A rule of share, driver, R and C alone cannot make that split, and the first rule had been set on the nets that it judged.
     - The corner is an input of the rule. The threshold from which ``arnoldi`` reads a wire-dominated net is set per driver and corner on ``tests/cases/driver_nets_rule.json`` (15 nets) by ``jiffy-wire bench driver-nets --full --set-rule``, never on the judged list, and ``arnoldi`` is chosen only where that list shows it within the bound. A net's class is found at each corner, and a class that differs between corners no longer stops the bench.
     - The rule's result on its own list and on the judged list, per driver and corner, in ``doc/nets.rst`` (Results, runs at 103d1b6 and 6ea5fd9): ``buf_branch`` at ss_0p63v_m40c is now read under ``dmp_ceff_elmore`` (0.54 of the bound), and ``inv_rib`` is read by its class at every corner. ``test_read_rule.py`` covers each threshold from both sides and the setting of the rule, and ``test_driver_nets_orchestration.py`` runs the bench on stubbed results.
   * - G4
     - medium
     - A side-state driver's class depends on its state: an AOI22xp5 net at a share of 0.47 in its fastest A1 state is at 0.41 to 0.43 in the slowest, across the band where the calculators trade places.
     - The rule's list is to hold every driver in its fastest and slowest states, with the class set per state, and a net whose states disagree is read under one stated calculator in uncased runs and listed.
     - Not built: the side-state cells are not characterised yet, and ``unbuilt:nets:read_rule_side_states`` in ``signoff/pending`` holds it.

Newcomer trial
--------------

The project was tried as a new timing engineer would, from the README alone, on a 32 nm net with BUFx8 driving INVx1 loads at ss_0p63v_m40c and tt_0p70v_25c, and a fixed draw of 90 bad inputs (seed 20261222) was sent through 140 commands. 126 of those ended as promised, with exit 2 and one line naming the file, and no bad input left a file that looked checked. The rest, and what the newcomer could not do, follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - high
     - ``write`` named its output folder by tree and technology only, so writing the net at tt_0p70v_25c removed the files written at ss_0p63v_m40c, and writing it with NAND2x2 removed the BUFx8 files.
     - Each set goes to ``build/nets/MODULE/DRIVER/CORNER/``, complete in itself, and a write replaces only the set of its own driver and corner.
     - ``test_ready_script.py::test_two_corners_and_two_drivers_stand_side_by_side`` (three writes, then a fourth that leaves the other two sets byte for byte).
   * - N2
     - medium
     - The user's own script read every file without a warning, but ``report_checks -to load_far_end/A`` printed "No paths found.", because a load's input pin is no endpoint.
     - ``write`` hands over a ready script per corner in the read that the read rule chooses, with the input slew of ``--slew``, and runs it against the reading check's arrivals (``doc/nets.rst``, Ready script).
     - ``test_ready_script.py``; the ``ready_scripts`` and ``ready_scripts_run`` rows of ``signoff/wires.toml``, and the fault ``ready_script_slew``.
   * - N3
     - high
     - A JSON object with a key given twice was taken at its last value: a tree with ``length_um`` 45 then 4500 was written at 4500 um, after the earlier good output had been removed.
     - Every JSON file that the project reads goes through one loader (``jiffywire/json_file.py``) that refuses a repeated key with the file, line, key and object name.
     - ``test_bad_inputs_readers.py``, the repeated-key cases for trees, driver-net lists, the run cache, the signoff report, the Yosys listing and the domain sweep.
   * - N4
     - medium
     - A sink listed twice passed ``run``, and ``write`` then stopped with a message that named neither the file nor the record. A tree of 4,100 taps failed the ladder limit without naming its file.
     - The tree reader refuses a repeated sink and a first ladder past the limit, and every ladder-limit message names the file.
     - ``test_bad_inputs_readers.py::test_sink_listed_twice_fails`` and ``test_tree_past_the_ladder_limit_names_its_file``.
   * - N5
     - medium
     - The SPEF reader took a byte that is not UTF-8 as a traceback, and accepted a file without ``*DATE`` or ``*DESIGN``, an unescaped ``;`` in a pin, ``*C_UNIT 1e308 FF``, an id ``x1``, a direction ``Q``, and a net with a node cut off from its driver.
     - IEEE 1481's header lines are required once each and in order, names follow its escaping, each unit lies in ``UNIT_RANGE``, ids are positive integers, directions are I, O or B, and every node must reach the net's one driver pin through resistors or inductors.
     - ``test_bad_inputs_readers.py``, one case per fault, each built from a SPEF that the project writes with one line changed.
   * - N6
     - low
     - A configuration with ``corner = 5`` or not UTF-8, a pending path of 1,300 characters, a ``--build`` that names a plain file and ``--three-sigma -30,30,30`` ended in tracebacks, a late failure or argparse's usage. ``report nokit`` exited 1.
     - Each is found before any work and ends in one line and exit 2. ``report`` takes only a configuration name of ``signoff/`` whose run writes a Liberty. The README gives every exit status.
     - ``test_bad_inputs_cli.py``.
   * - N7
     - low
     - The README opened with release history, left the columns of ``run`` and its ``outside`` nodes unexplained, did not say that ``run``'s delay has no driver, and gave no way to run the Monte Carlo reference on a tree of one's own.
     - The README starts with what the package does and its set-up, gives the columns with their units, and ``jiffy-wire compare TREE --montecarlo`` runs the bench's draws on any tree.
     - ``test_compare_montecarlo.py``.

Reliability probe
-----------------

At main 8cd0f0e, ``write``, ``characterise`` and the nets bench were killed at chosen moments, run side by side in one checkout, and run on a damaged ngspice cache and on folders that could not be written. Every later normal run gave the clean run's figures, a killed run's staging folder was removed by the next write, no killed ngspice deck was cached, and a killed ``characterise`` left the library untouched. Five promises broke.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - K1
     - high
     - ``write`` sent SIGTERM or SIGKILL while its decks ran left its two pool workers alive, waiting forever under pid 1, and its ``build/runs/poolPID-*`` folder, which no later run removed. SIGINT printed a traceback.
     - ngspice, OpenSTA and Yosys are started through ``setpriv --pdeathsig KILL``, so each dies with the thread that started it, and the decks run from threads, with no worker processes of their own. SIGINT and SIGTERM kill every child and end in one line with status 130 or 143. A run removes the pool folders of processes that no longer exist.
     - ``test_killed_runs.py``. Before the repair, a pool killed by SIGKILL left two Python workers and two ngspice processes alive after 3 s.
   * - K2
     - high
     - Two writes of one module at once: one failed every time, because the write's clean-up removed every staging folder of its corner, the other run's live one among them. A write beside ``bench nets`` made the bench lose all 18 nets.
     - A staging folder carries its process id and is removed only when that process no longer exists. Writes of one module are serialised by a lock under ``build/locks``, and a run that waits says so in one line.
     - ``test_concurrent_runs.py::test_two_writes_of_one_module_started_together_both_end_well``, which failed before the repair, and ``test_a_write_waits_for_the_module_and_says_so``.
   * - K3
     - high
     - Two ``characterise`` runs of different cells at one corner both exited 0 and left one cell in the corner's library, because each read the library at its start and wrote the whole file at its end.
     - The library of a corner is read, characterised and written under the corner's lock, so the second run keeps the first run's cell, and the file is written beside and renamed.
     - ``test_concurrent_runs.py::test_two_characterise_runs_of_different_cells_at_one_corner_keep_both``, which failed before the repair with BUFx8 alone in the library.
   * - K4
     - high
     - A truncated cache entry, one of garbage or ``{}`` stopped every later run with a traceback that named no file. An entry changed by +0.045% and still valid JSON was read as a measurement, and ``write`` passed with a worst error of +0.0446% where a clean run gives +0.0000%.
     - Each entry holds its key and the SHA-256 of its values. An entry that fails either check is named in one line and its deck runs again.
     - ``test_cache_damage.py``, whose truncated, garbage and changed-value cases each run the deck again and give the clean value.
   * - K5
     - medium
     - With ``build/`` read-only, ``write`` and ``run`` ended in a traceback. With the output's parent read-only, the removal of the old output failed silently, every check ran, and the final rename failed, leaving a staging folder and no ``FAILED.txt``.
     - A folder that a command writes into or removes is tried at the command's start by writing a file in it, because root ignores the mode bits, and one that fails stops the command with one line and exit 2. No removal ignores an error.
     - ``test_unwritable_folders.py``, run by root through ``capsh`` without ``cap_dac_override``, ``cap_dac_read_search`` and ``cap_fowner``. The read-only ``build/`` case already passed before this repair, since the ``--build`` check of N6.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - A detailed SPEF with each inductor in series with its resistor, as IEEE 1481 reads two-terminal elements, is read by OpenSTA with ``*INDUC`` dropped and so with every series branch open. The loads then hang off an open branch and OpenSTA reports the driver partly unannotated. Finding R7 had assumed that only the inductance would be lost.
     - The detailed SPEF is written in two forms. ``MODULE.detailed.spef`` keeps the inductors in series and is played back in ngspice. ``MODULE.detailed_rc.spef`` is the same tree without them and is the form that OpenSTA reads. Inductance reaches OpenSTA only through the SDF, as the plan has it.
     - ``test_reading.py::test_detailed_rlc_spef_leaves_loads_on_an_open_branch``; the ``spef_playback_pct`` row covers both forms.
   * - B2
     - medium
     - The 5% or 2 ps of the driver nets read as holding in a run of several nets, but ``dmp_ceff_elmore`` misses ``buf_branch`` at three FF corners.
     - The README and ``doc/nets.rst`` limit it to a net timed alone.
     - ``doc/reports/driver_nets.txt``.
   * - B3
     - high
     - At stub ends the ladder's crossing converges as n^(-2/3) and the whole tree's step missed short fronts; ``stubs/45nm/e100``'s mean passed while 9.72% off.
     - Per-branch windows, the limit of each ladder pair in n, settle rows.
     - ``nominal_reference_settle``, ``montecarlo_reference_settle``.
