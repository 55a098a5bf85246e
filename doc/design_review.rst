Design review findings
======================

A design review of the plan found thirteen faults before any design work, and a second reading of the plan raised five further cases. Each finding is kept here with the case that fails, its severity, what was done, and the test or run that covers it. Where the part is not built yet, the release that adds it is named and the rule stands in ``signoff/pending``. Bench figures come from ``jiffy-wire bench nominal`` at the commit named in ``doc/reports/nominal.txt``.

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
     - Release 2; pending as ``unbuilt:wires:statistics/statistical_domain``.
   * - R4
     - high
     - A pi model from RLC admittance moments gets a negative capacitor on short inductive nets.
     - The pi model uses RC moments only and is checked non-negative, with R1 at most the net's R.
     - Release 3. The admittance moments y1 to y3 are computed now (``test_moments.py::test_two_node_tree_by_hand``); the pi model is pending.
   * - R5
     - high
     - ``*RC`` written as delay / ln 2 is read by OpenSTA as a single-pole time constant.
     - ``*RC`` carries the Elmore value -m1, and the equivalent-Elmore delay goes to the SDF.
     - Release 3; pending as ``unbuilt:nets:spef``.
   * - R6
     - high
     - A load without ``*RC`` gets zero wire delay in OpenSTA without a message.
     - The writer raises an error naming the net and load.
     - Release 3; the rule stands in ``unbuilt:nets:spef``.
   * - R7
     - medium
     - OpenSTA drops ``*INDUC`` silently, so a writer's inductance slip passes.
     - Playback of the detailed SPEF in ngspice, and a writer-side inductance fault.
     - Release 3; pending as ``unbuilt:nets:playback`` and ``unbuilt:nets:fault/spef_inductance``.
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
     - The nominal bench runs n = 64 and 2n = 128 per piece for the step, and AC at 2n. ``.ci/run`` prints its whole time. The Monte Carlo is Release 2.
   * - R11
     - high
     - CI had no budget for the driver-net bench or the Liberty it reads.
     - The plan ran a sample in CI. The second reading (case 4 below) asks for the whole driver configuration in CI.
     - Release 3; pending as ``unbuilt:drivers:ci_whole``.
   * - R12
     - high
     - Derivative-based linear forms bias sigma low, so a correct model fails the sigma row too often.
     - Gauss-Hermite projection, spacing held, one fixed set of 200 draws, and the false-fail chance printed.
     - Release 2; pending as ``unbuilt:wires:statistics/monte_carlo``.
   * - R13
     - medium
     - Trees of 1 mm load a cell far past the kit's last load index.
     - Driver nets are sized inside the load index, and the axis is extended only where a bench net needs it.
     - Release 3; pending under the driver cells.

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
     - Not built yet. Release 3, ``unbuilt:drivers:ci_whole``.
   * - S5
     - high
     - The projection of R onto z_W is -0.1042 against a central difference at z_W = +1 and -1 of -0.1010, 3.2% larger in magnitude. For the product RC at 22 nm with S held, the two are -0.0934 and -0.0913, 2.3% apart. A row that compares the projected d0j with the ngspice difference would fail correct nodes by that much on top of the 5.1% of the delay form.
     - The sensitivity row compares the model's own difference at z_j = +1 and -1 with the ngspice difference. The projected d0j serves mean and sigma, each checked against quadrature.
     - Held. Release 2, ``unbuilt:wires:statistics/sensitivity_rows``.

Probe commands, from ``doc/probes/second_review``: ``ngspice -b aoi22_a1_states.sp``, ``ngspice -b maj_a_states.sp``, ``ngspice -b rc_line_ramp.sp``, ``python3 single_pole.py`` and ``python3 projection.py``. The MAJx2 deck took 18 minutes of CPU for a 1.1 ns transient, against 6 s for AOI22xp5, so characterisation of that cell needs a shorter stop time. No output slew and no other corner was measured.
