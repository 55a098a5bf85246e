The wire model
==============

jiffy-wire follows "A statistical RCL interconnect delay model taking account of process variations" (Chinese Physics B, 2011). Release 1 builds the nominal chain of that paper: the global-wire geometry of its Table 1, the parasitic equations (8) to (13), the moments of equation (16) at every node of a tree, and the equivalent-Elmore delay of equations (21) to (23). Release 2 adds the statistical delay of its sections 3 and 4, equations (14) to (35). The paper leaves some quantities open and has slips in others, so each reading below is derived again and named with the test that covers it. Figures of the nominal chain come from ``jiffy-wire bench nominal`` at commit 5e0e6a0 and ``jiffy-wire bench table2`` at commit caf6cd5, whose tables are committed as ``doc/reports/nominal.txt`` and ``doc/reports/table2.txt``. The section on the statistical delay names its own runs.

Geometry and parasitics
-----------------------

Table 1 gives width W, thickness T, dielectric height H, resistivity and a range of permittivity for the 45, 32 and 22 nm nodes. The readings used are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Reading
     - Reason
     - Test
   * - Spacing S
     - S = W
     - Table 1 has no spacing. Equal line and space is the usual global-wire rule.
     - ``test_parasitics.py::test_22nm_1mm_against_hand_calculation``
   * - Permittivity
     - midpoint of the range (2.3, 2.6, 2.75)
     - Table 1 gives only a range. Both ends can be selected with ``technology(node, "low")`` and ``"high"``. The sweep over them is not built yet and is listed in ``signoff/pending``.
     - ``test_parasitics.py::test_permittivity_readings``
   * - S in equation (12)
     - the edge spacing S, as printed
     - The paper defines S as line spacing. The axis distance W + S would lower Lmut by about 7% (1.864 against 2.002 nH/mm at 22 nm) and is printed beside it in the ``jiffy-wire run`` report.
     - ``jiffy-wire run`` technology table
   * - Length l in equations (11) and (12)
     - the length of the straight segment, not of a pi section
     - The partial inductances per unit length depend on the whole wire's length. A section length would make L shrink with every refinement.
     - ``test_parasitics.py::test_inductance_follows_segment_length``
   * - Exponent of H/(H + 8.961S) in equation (10)
     - 0.7571, with the printed 0.25724 kept on W/(W + 0.3078S)
     - The paper prints 0.25724 on both factors. Its own Table 2 settles the H factor. Leaving out the coupling capacitance lowers its delays by 80.9, 79.5 and 78.0% at 22, 32 and 45 nm, and on an RC-dominated line that drop is close to Cg/(Cg + 2Cc) - 1, so it measures the coupling term directly. At the end of the bundled 1 mm line the model gives -81.18, -79.72 and -77.85% with 0.7571, and -83.75, -82.55 and -81.00% with the printed exponent, which makes C 16 to 17% high (209.8 against 181.1 fF/mm at 22 nm). No ngspice comparison can see that error, because the decks evaluate the same equation. The printed value stays selectable as ``technology(node, equation_10="printed")``.
     - ``test_parasitics.py::test_table_2_drop_without_coupling`` (within 0.5 points at every in-domain node of ``line``), ``test_printed_reading_misses_table_2`` (more than 2 points off at each), and the Table 2 study below
   * - Totals, equation (13)
     - C = Cg + 2Cc and L = Lself + 2Lmut
     - one neighbour on each side
     - hand calculation at 22 nm

The hand calculation in ``tests/test_parasitics.py`` works every term of a 1 mm, 22 nm segment on paper: R = 14.834 kohm/mm, Cg = 34.05 fF/mm, Cc = 73.53 fF/mm, C = 181.1 fF/mm, Lself = 2.046 nH/mm, Lmut = 2.002 nH/mm and L = 6.051 nH/mm. The test holds each within 0.02%, so a factor of 2 in any term fails it. The ngspice decks evaluate the same equations in ``.func`` expressions of their own, and ``tests/test_decks.py`` compares the values that ngspice computes with the Python ones at 22 and 45 nm, under both readings of equation (10) and with each Table 2 column, to 1e-9. A second test works the printed reading by hand (Cc = 87.86 fF/mm, C = 209.8 fF/mm), and a third holds the drop without coupling at the 22 nm line end to Cg/C - 1 from the hand values (-81.20%, and -83.77% printed) within 0.05 points.

Trees and moments
-----------------

A tree file names a root (the driving point), segments from a parent node to a child node with taps along them, and sinks. Every piece of wire between two tree nodes is cut into n equal symmetric pi sections (C/2, R, L, C/2). For node i, equation (16) gives

    m1(i) = -sum_k C_k R_ik
    m2(i) = sum_k C_k R_ik (sum_j C_j R_kj) - sum_k C_k L_ik

where R_ik and L_ik are the resistance and inductance of the path shared by the routes from the root to i and to k. Expanding V_i(s) = 1 - sum_k (R_ik + s L_ik) s C_k V_k(s) in powers of s gives the same two lines, so the paper's form is used as printed. Both moments are computed in two passes each: the capacitance (or the C_k m1(k) product) downstream of every branch, accumulated from the leaves, then the path sums from the root. Each pass is one sparse triangular solve over the ladder, so the cost is linear in the number of sections. ``PYTHONPATH=. python3 scripts/moments_scaling.py`` at commit 74e0d3d measured 0.76 us per section at 10^6 sections (0.75 s), and 0.78 to 1.04 us from 10^4 up.

The section count starts at 8 per piece and is doubled until, at every tree node, m1 moves by less than 0.01% of m1 and b2 = m1^2 - m2 moves by less than 0.01% of m1^2. m2 crosses zero on inductive lines, so it is never its own scale. A tree that is still moving at 65536 sections per piece stops with an error. The bundled trees settle at 32 sections per piece, and ``stubs`` at 128.

The driving-point admittance moments y1 = sum C_k, y2 = sum C_k m1(k) and y3 = sum C_k m2(k) are computed in the same passes for the pi model of Release 3.

.. list-table::
   :header-rows: 1

   * - Check
     - Test
   * - one RLC node: m1 = -RC, m2 = (RC)^2 - LC, omega_n = 1/sqrt(LC), zeta = (R/2) sqrt(C/L)
     - ``test_moments.py::test_single_rlc_node_closed_form``
   * - open end of a distributed RC line: m1 = -RC/2, m2 = 5(RC)^2/24
     - ``test_moments.py::test_distributed_rc_line_open_end``
   * - a two-node RLC chain worked by hand
     - ``test_moments.py::test_two_node_tree_by_hand``
   * - doubling converges, and the count limit stops it
     - ``test_moments.py::test_section_doubling_converges_and_count_limit_stops_it``

Equivalent-Elmore delay
-----------------------

The two-pole form H(s) = 1 / (1 + b1 s + b2 s^2) has the moments m1 = -b1 and m2 = b1^2 - b2. With b1 = 2 zeta / omega_n and b2 = 1 / omega_n^2,

    omega_n = 1 / sqrt(m1^2 - m2)
    zeta = -m1 / (2 sqrt(m1^2 - m2))
    d = (1.047 exp(-zeta/0.85) + 1.39 zeta) / omega_n

Three readings differ from the printed equations.

* Equation (22) prints zeta = -m2 / (2 M1). That has the unit of time, while zeta is dimensionless. The match above gives -m1 / (2 M1).
* Equation (21) prints exp(+zeta/0.85). For zeta = 0 (a lossless node) the 50% point of 1 - cos(omega_n t) is at omega_n t = pi/3 = 1.047, which either sign gives. For a large zeta the delay must tend to ln 2 times b1 = 1.39 zeta / omega_n, so the exponential term has to vanish, which needs exp(-zeta/0.85). This is the form of the equivalent Elmore model of Ismail, Friedman and Neves.
* Equation (23) uses M1 = sqrt(m1^2 - m2), as printed.

A node with b2 = m1^2 - m2 <= 0 has no real omega_n. It lies outside the model's domain and gets no delay. On a step-driven RC line b2 = tau^2 (5a^2 - 1)(a^2 - 1) / 24 with a = 1 - x/l, which is negative over the first 55% of the line (``test_moments.py::test_rc_line_near_root_is_outside_the_domain``). The bench lists every such node with its ngspice delay, and ``signoff/pending`` holds each by name (48 nodes of the bundled trees).

At the open end of a distributed RC line zeta = sqrt(24)/4 = 1.2247 and d = 0.3981 RC. The exact 50% delay of that node, from the series solution of the diffusion equation, is 0.3787 RC, so the form is 5.1% high there (``test_distributed_rc_line_open_end`` computes both).

The ngspice reference
---------------------

The decks in ``jiffywire/spice/templates`` carry the geometry as ``.param`` lines and evaluate equations (8) to (13) in ngspice, so they share no parasitic code with the model. The time window and AC frequencies are sized from a bound written in the deck code, never from the model. Each run has its own folder with HOME set to it, one ngspice thread, and a cache keyed as the design review asks (deck, ngspice version, every init file, included and OSDI files, parser version). A failed run raises an error that names the deck and is never cached. Each cache entry holds its key and the SHA-256 of its parsed values, and an entry that fails either check is named on stderr and run again, never read. The decks of one call run from a thread pool, each thread with a run folder of its own, and each ngspice is started through ``setpriv --pdeathsig KILL`` so that it ends with the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - Reading
   * - step delay
     - ``step.sp``: a 1 fs ramp at the root, Gear integration, reltol 1e-4
     - first 50% crossing at each node. Each branch of the root runs in a deck of its own, with the time step at most a given share of its own window. The RC-dominated trees run 64 sections per piece at 1/2000. The stubs run 256 and 512 sections at 1/16000 (64 and 128 at 1/8000 in the Monte Carlo), and the reference is the limit extrapolated from the pair (below). Every reference is settled against the ladder of twice the sections and steps
   * - m1 and m2
     - ``moments.sp``: AC points on twelve octaves, printed with 15 digits
     - m1 = Im(H)/omega, m2 = (1 - Re(H))/omega^2, extrapolated to zero frequency from the pair (omega, 2 omega) at which omega abs(m1) is nearest 2e-3

The trapezoidal rule left numerical ringing on the inductive nodes, where the 64 and 128 section runs differed by up to 40%, and Gear integration removed it. A single AC pair for the whole tree lost the m2 of 20 um stubs in the solver's rounding (16% of m1^2), which is why each node takes its own octave.

A stub end whose wave front reaches it at more than half the step switches on the front, and on the distributed line its 50% delay is the time of flight l sqrt(LC). A pi ladder spreads the front over about n^(1/3) sections, so its crossing falls towards the time of flight only as n^(-2/3). A lone 100 um stub at 45 nm gives 3.018, 2.994, 2.979, 2.969 and 2.963 ps at 64, 128, 256, 512 and 1024 sections with 32000 steps of its window, against a flight of 2.951 ps (``python3 doc/probes/stub_reference/lone_stubs.py --nm 45 --lengths 100 --sections 64 128 256 512 1024 --steps 32000`` at cc851a9), so a pair of n and 2n understates the ladder's error by 1.7 times. The time step must also resolve the front. The ideal step holds the root, so the branches that leave it do not load one another, and each runs alone in its own window. Each stub therefore takes its step from its own window, not from the window of the tree's slowest stub.

The stubs' reference is the limit of a pair of ladders, n and 2n sections with one step, (2^(2/3) d_2n - d_n) / (2^(2/3) - 1) (``jiffywire/spice/reference.py``). Both ladders were chosen on lone stubs that no bundled tree holds. The Monte Carlo's, 64 and 128 sections at 8000 steps of the stub's own window, was chosen on lone stubs of 25, 60, 120 and 250 um at the three nodes (``doc/probes/stub_reference/setting.txt``, the probe as committed at 07d92c1). There its limit lies within 0.18% of the time of flight at each end whose front passes half the step, and within 0.21% of the 512-section run at the other ends. On 33 lone stubs of 25 to 250 um it did not settle at every end: at 180 um and 45 nm, where the front stops at 0.37 of the step and the crossing falls in the ladder's ringing behind the front, it moved by 0.140 of the 2 ps bound to the finer ladder. The nominal bench's, 256 and 512 sections at 16000 steps, moved by 0.075 at most there (``doc/probes/stub_reference/settle_setting.txt`` from ``settle_ladders.py`` at 3db8f50). On the bundled stubs the nominal reference lies within 0.18% of the time of flight at all nine ends whose front passes half the step (``doc/probes/stub_reference/time_of_flight.txt``, a hand calculation from the parasitic equations, at 5e0e6a0). Elsewhere the limit moves the delay from the 2n run by 1.70 times the pair's difference, and where the ladder rings behind the front the pair need not agree, which the settle rows below find. The RC-dominated trees keep one run at 64 sections and 2000 steps.

Each bench settles every figure that it judges against the ladder of twice the sections and steps, and the rows ``nominal_reference_settle`` and ``montecarlo_reference_settle`` of ``signoff/wires.toml`` allow a move of a tenth of the figure's bound. The worst judged move is 0.008 of its bound in the nominal bench at 5e0e6a0 (the 200 um stub end at 45 nm, which a lone stub settles at 8.888 ps only from 512 sections on: ``lone_stubs.py --nm 45 --lengths 200 --sections 64 128 256 512 1024 --steps 500 1000 2000 4000`` at cc851a9), and 0.051 in the Monte Carlo at cc851a9. One figure does not settle: the Monte Carlo sigma of the 150 um end at 45 nm moves from 0.480 to 0.543 ps over the first ten draws (0.78 of 15%). Its front stops at 0.48 of the step, so the draws cross either on the front or just behind it. It is listed in ``signoff/pending`` as unsettled, is not judged, and is left out of the written models. Nodes outside the domain are not settled. The ringing taps of ``short_line`` move by up to 1.7% there. The sensitivity bench still runs each whole tree at 64 sections and 2000 steps of its window, without a settle row, and ``signoff/pending`` says so.

Accuracy and the class bound
----------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Worst measured
   * - m1 at every node
     - 1%
     - 8e-5%
   * - m2 at every node, on the scale of m1^2
     - 1%
     - 0.004%
   * - delay, in-domain nodes where 7.5% of the ngspice delay is at least 2 ps
     - 7.5%
     - 6.41% (stubs, 32 nm, 300 um end)
   * - delay, the other in-domain nodes
     - 2 ps
     - 1.72 ps (stubs, 45 nm, 150 um end)

The specification's delay bound is 5% or 2 ps. The equivalent-Elmore form is a whole class held at 7.5%, 1.5 times that bound, for a measured reason. It is 5.1% high at the open end of a distributed RC line by its own closed form, and the bench measured +5.13%, +5.24% and +5.70% at the end of the 1 mm line at 22, 32 and 45 nm under the 0.7571 reading (+5.13%, +5.22% and +5.61% under the printed one), so the measured reason stands. Every report also counts the nodes within 5% (71 of 102 in-domain nodes). The paper's 3.5% is not used as a pass mark.

Inductive nodes near a line end miss 7.5% for another reason, and the class bound does not cover them. At 45 nm the 300 um tap of ``short_line`` is +6.24%, where the sum of C_k L_ik is 25% of b2. Three nodes miss and are left out of the written models, each listed in ``signoff/pending``: the 350 um tap of ``short_line`` at 45 nm (+7.77%, zeta 1.13, C_k L_ik 20% of b2), its 400 um end (+8.28%, zeta 1.10) and the 300 um stub end at 45 nm (+10.41%, 2.08 ps, zeta 1.04). The 350 um tap passed at +7.35% under the printed exponent. The lower C of the 0.7571 reading raises the inductive share of b2 there and moves it past the bound, so it is listed and the bound stays.

The 2 ps floor passes stub ends with large relative errors (the 45 nm, 150 um end is 38% high, 1.72 ps, and the 32 nm, 75 um end 46% high, 1.01 ps). The m2 row is what holds the inductance there: at 45 nm the sum of C_k L_ik is 28% of b2 at the 300 um stub end and 98% at the 20 um end, so dropping or scaling the inductance moves m2 by far more than 1% of m1^2. The planted faults show it (inductance times 1000 and times 0.001 both fail the m2 row).

The Table 2 study
-----------------

Table 2 of the paper lists the HSPICE delay of its Fig. 3 tree with the full model, without the mutual capacitance and without the mutual inductance. ``jiffy-wire bench table2`` reruns each column on the bundled ``line`` at 22, 32 and 45 nm, in the model and in ngspice (128 pi sections per piece), under both readings of equation (10). A column leaves 2Cc or 2Lmut out of equation (13) in the model and in the deck alike (``technology.without_neighbours``). The study compares drops, never absolute delays, because the tree of Fig. 3 is not given in the paper's text. It gates nothing, and CI runs it so that a failed run fails.

.. list-table:: Drop at the 1 mm line end, in %
   :header-rows: 1

   * - Column
     - Technology
     - Model, 0.7571
     - ngspice, 0.7571
     - Model, printed
     - ngspice, printed
     - Table 2
   * - without 2Cc
     - 22 nm
     - -81.18
     - -81.20
     - -83.75
     - -83.77
     - -80.9
   * - without 2Cc
     - 32 nm
     - -79.72
     - -79.82
     - -82.55
     - -82.65
     - -79.5
   * - without 2Cc
     - 45 nm
     - -77.85
     - -78.27
     - -81.00
     - -81.38
     - -78.0
   * - without 2Lmut
     - 22 nm
     - -0.02
     - -0.00
     - -0.02
     - -0.00
     - -10.5
   * - without 2Lmut
     - 32 nm
     - -0.10
     - -0.01
     - -0.08
     - -0.01
     - -11.3
   * - without 2Lmut
     - 45 nm
     - -0.42
     - -0.05
     - -0.36
     - -0.04
     - -10.7

The column without coupling is reproduced within 0.32 points under the 0.7571 reading, in the model and in ngspice, and missed by 2.85 to 3.38 points under the printed one. The column without mutual inductance is not reproduced. At the line end zeta is 1.20 to 1.22 and the sum of C_k L_ik is 0.2 to 3.9% of b2, so leaving out 2Lmut moves the 50% delay by under 0.5% in the model and under 0.1% in ngspice. A drop of 10 to 11% needs a node much nearer zeta = 1 than any node of a 1 mm line with these parasitics, and the paper's tree is not known, so the cause of its figure is not identified.

Statistical delay
-----------------

W, T and H vary as independent normals whose 3 sigma is 30% of nominal, as in the paper. Each is scaled to z_j = dX_j / sigma_j, so every coefficient below is per unit of z_j, and the edge spacing S stays at its nominal value because equation (15) has no spacing term. R, C and L per unit length of each piece become linear forms X0 + sum Xj zj (equation (14)). The forms travel through the two passes of the moments with four numbers per quantity in place of one, every product of two forms taken by the Galerkin product rule, which gives m1 and m2 as forms at every node (equation (20)). The chain of section 4 then turns them into the forms of M2, K = M2 - m2, M1, zeta, omega_n, d2, d1 and the delay d = d00 + sum d0j zj. The mean is d00 and sigma is the root sum of squares of the d0j (equations (34) and (35)). ``jiffy-wire run`` prints d00, dW, dT, dH and sigma for every node, with the other reading of the linear forms and the quadrature figures described below beside them. ``--linear-forms`` picks the reading and ``--three-sigma W,T,H`` the variation in percent.

Linear forms
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Paper
     - Reading
     - Test
   * - Coefficients of equation (15)
     - partial derivatives at the nominal point
     - as printed. The derivatives of equations (8) to (13) are taken analytically and each is scaled by sigma_j = 0.1 X_nom. A segment with its own width varies by 10% of that width.
     - ``test_statistics.py::test_derivatives_against_central_differences`` (each of R, C and L in W, T and H at all three nodes, both readings of equation (10) and without coupling, to 1e-7), ``test_derivative_forms_scale_by_sigma``
   * - b2 of equation (15)
     - (dC/dT) dT
     - dC/dT times sigma_T. The printed dT is a slip, because z already carries the variation.
     - ``test_derivative_forms_scale_by_sigma``
   * - L in H, and c3
     - c3 = 0
     - as printed. Lmut depends only on S and the segment length, so L moves with W and T through equation (11) alone, and its coefficients in W and T are equal.
     - ``test_derivatives_against_central_differences``
   * - Second reading
     - none
     - the Gauss-Hermite projection of R, C and L at the varied geometry onto (1, z), 10 nodes per axis. It keeps the curvature of R = rho/(WT), whose mean is 2.07% above the nominal R.
     - ``test_projected_forms_have_settled`` (14 nodes agree to 1e-9), ``test_projected_resistance_carries_the_curvature`` (E[1/(WT)] against its series by hand)

The derivative reading is the reading of record, as finding D2 of the design review measured. Projection adds the model's own curvature to the two-pole form's 5% error, so its sensitivities sit further from an exact line.

The Galerkin chain
~~~~~~~~~~~~~~~~~~

Each step is the Galerkin solution of a simple equation. The residual is made orthogonal to 1, z1, z2 and z3 under the standard normal, and E[zj zk] = delta_jk with every odd moment zero.

* Product, equations (17) to (19). For F = F1 F2 the projection gives F30 = F10 F20 + sum F1j F2j and F3j = F10 F2j + F20 F1j, as printed.
* Moments, equations (16) and (20). The passes take every product as soon as it is formed, in the order m1 = -sum r_s D_s over the path (D_s is the capacitance below section s, a sum of forms and so exact), then C_k times -m1(k), summed below each section, then r_s times that sum and l_s times D_s along the path. The Galerkin product is not associative in its z terms (the constant terms agree, the slopes do not), so this order is part of the reading. It is the order of the two passes, which the paper's recursive method implies.
* M2 = m1 m1, equation (24). M20 = m10^2 + sum over j = 1..3 of m1j^2 and M2j = 2 m10 m1j. The paper prints M20 as the sum of m1j^2 from j = 0, which holds the term m10^2 once and so is the same number. The plan of the project listed it as a slip, but ``test_galerkin.py::test_printed_m20_from_j_0_is_the_reading`` shows the two agree to 1e-12, and that counting m10^2 twice is what would disagree with the solver.
* M1 M1 = K, equation (25). M10^2 + sum M1j^2 = K0 and 2 M10 M1j = Kj, so x = M10^2 solves x^2 - K0 x + sum Kj^2 / 4 = 0 and x = (K0 +- sqrt(K0^2 - sum Kj^2)) / 2, with M1j = Kj / (2 M10). The paper prints the smaller root, which also solves the system but tends to zero as the variation vanishes. The larger root tends to sqrt(K0), the nominal 1/omega_n, and is the reading (``test_printed_smaller_root_is_not_the_solver_root``).
* M1 zeta = -m1/2, equation (27), under the reading of equation (22). zeta0 = (1/2)(M10 m10 - sum M1j m1j) / (sum M1j^2 - M10^2) and zetaj = -(1/2) m1j / M10 - (M1j / M10) zeta0. The printed m2 in place of m1 is not dimensionless (``test_printed_equation_22_disagrees``).
* omega_n M1 = 1, equation (28). omega_n0 = -M10 / (sum M1j^2 - M10^2) and omega_nj = -(M1j / M10) omega_n0. The paper prints M11 in the numerator, which gives a different number (``test_printed_m11_in_omega_n0_disagrees``). A planted fault, ``tests/faults/omega_n0_m11.patch``, puts the printed form into the code, and the solver test must then fail.
* d2 = exp(-zeta/0.85), equation (29), with the sign of equation (21). For a = -zeta0/0.85 and b_j = -zetaj/0.85, E[exp(a + b.z)] = exp(a + sum b_j^2 / 2) and E[zj exp(a + b.z)] = b_j exp(a + sum b_j^2 / 2). So d20 = exp(-zeta0/0.85 + sum (zetaj/0.85)^2 / 2) and d2j = -(zetaj/0.85) d20. The paper prints /4 in the exponent and a factor 1/2 on d2j (``test_printed_equation_29_disagrees``). At the bundled nodes the zetaj are small, so /4 moves d20 by under 1e-6, which is still a thousand times the solver's agreement.
* d1 = 1.047 d2 + 1.39 zeta, equation (30), as printed.
* d omega_n = d1, equation (32). d00 = (sum d1j omega_nj - d10 omega_n0) / (sum omega_nj^2 - omega_n0^2), as printed, and d0j = d1j / omega_n0 - (omega_nj / omega_n0) d00 for j = 1..3. The paper lets j start at 0, but its second line at j = 0 gives d10/omega_n0 - d00, which is not d00 (``test_printed_d0j_with_j_0_disagrees``).

With no variation the chain returns the nominal delay and zero sensitivities at every node (``test_statistics.py::test_no_variation_gives_the_nominal_delay``).

The second computation
~~~~~~~~~~~~~~~~~~~~~~

``jiffywire/quadrature.py`` forms each of those Galerkin systems numerically and shares no algebra with the closed forms of ``jiffywire/galerkin.py``. A tensor Gauss-Hermite rule in the three variables gives E[A Gamma_a Gamma_b] and E[B Gamma_a], and a 4 by 4 linear solve gives the form X of A X = B. The square root is found by Newton's method from (sqrt(K0), 0, 0, 0) within 60 steps, and the exponential is projected by quadrature. The moments are carried again through node-by-node tree sums with each product projected by quadrature, in the order given above. Three nodes per axis make every product of up to four linear forms exact, and the exponential takes twelve.

``test_galerkin.py::test_closed_forms_agree_with_the_solver`` holds every intermediate (m1, m2, M2, K, M1, zeta, omega_n, d2, d1 and d, every coefficient of each) to 1e-9 relative at every node in the statistical domain of the five bundled trees at 22, 32 and 45 nm. ``jiffy-wire run`` at commit 74e0d3d reported the worst disagreement as 1.6e-11 (d1 at the 22 nm line end) over 102 nodes.

Beside the chain, the model's own nonlinear delay is projected onto (1, z) by a 7-node rule per axis. At each rule node the geometry is varied, equations (8) to (13) are evaluated exactly and the equivalent-Elmore delay is computed, so the projection carries no truncation. A node where some rule node has b2 <= 0 gets no quadrature figure. The Galerkin truncation is part of the paper's method, so its distance from this projection is a figure, not a gate. In the same run the Galerkin mean lay 0.17 to 2.06% below the projection (worst at the 45 nm t2 node of ``unbalanced``), and sigma lay between 5.59% below (45 nm, 100 um stub end) and 0.80% above. The single coefficients spread further where they are small. At the 45 nm, 100 um stub end dT is 37% below the projection and dH 21% above, on a sigma of 0.14 ps.

.. list-table:: The 22 nm, 1 mm line end, in ps (``jiffy-wire run`` at commit 74e0d3d)
   :header-rows: 1

   * - Figure
     - d00
     - dW
     - dT
     - dH
     - sigma
   * - Galerkin, derivative forms
     - 1061.38
     - -95.68
     - -33.95
     - +3.29
     - 101.58
   * - Galerkin, projected forms
     - 1083.50
     - -99.87
     - -37.10
     - +3.18
     - 106.59
   * - projection of the model's delay
     - 1083.47
     - -99.19
     - -35.35
     - +3.16
     - 105.35
   * - design review, finding D2
     - 
     - -96.0
     - -33.9
     - 
     - 101.9

The derivative figures lie within 0.4% of those that finding D2 quoted, and the projected ones within 0.4% of its -100.2, -37.1 and 106.9 ps. D2's exact distributed RC line (-92.3 and -32.6 ps, sigma 101.4 ps) was not computed again here. The ngspice differences that judge each coefficient follow under Sensitivities against ngspice. A hand check holds the ratios: an RC line end scales as R C, so d0j / d00 is close to a_j/a0 + b_j/b0, and ``test_line_end_against_a_hand_calculation`` holds each of the three within 2%.

The moments of the statistical pass settle by the rule of the nominal ones, with every coefficient of m1 and of K held to 0.01% of m10 and m10^2 against half as many sections. The bundled trees settle at the nominal counts. On a 1 mm, 22 nm line, ``PYTHONPATH=. python3 scripts/moments_scaling.py`` at commit 74e0d3d took 1.96 s for the statistical pass on 10^6 sections (2.0 us per section, against 0.75 s for the nominal pass), and 2.3 and 1.7 us per section at 10^4 and 10^5.

The statistical domain
~~~~~~~~~~~~~~~~~~~~~~

Equation (25) needs K0 > 0 and sqrt(sum Kj^2) <= K0. Near that edge the chain explodes. A node is in the statistical domain when it is in the nominal domain (b2 > 0), K0 > 0 and q = sqrt(sum Kj^2) / K0 <= 1/k. A node outside gets no mean and no sigma. ``jiffy-wire run`` marks it ``out-nominal`` or ``out-K``, and ``signoff/pending`` lists it under ``statistics:domain`` with its b2, K0 and sqrt(sum Kj^2). The nominal bench checks that list against the model (figure ``pending_mismatches``).

On an RC line b2 scales as (RC)^2, so the Kj follow b2 and q stays near 2 sigma_RC / RC, about 0.19, however small b2 becomes. Where inductance enters, the Kj stay finite as b2 tends to zero, and q grows without bound. ``python3 -m jiffywire.domain_sweep`` measured the edge. It finds every sign change of b2 along a segment of the bundled trees (33 of them, at 22, 32 and 45 nm), places about 520 taps at 1e-4 to 30 um on either side, and compares the Galerkin d00 and sigma at each tap with the projection of the model's delay. Near the edge the 7-node rule reaches z where b2 <= 0, so the finest of the 7, 3 and 2-node rules that is defined is used there. A tap is past the bound where the mean leaves the projection by more than 7.5% or sigma by more than 15% (the Monte Carlo bounds), or where no rule is defined. The report is ``doc/reports/statistical_domain.txt``.

The sweep at commit aac44e2 gives the following. At 30 of the 33 crossings the first tap past a bound lies at q = 0.38 to 0.63, where sigma first drops away from the projection, and beyond it d00 and sigma grow without bound as q nears 1 (at the 22 nm line, q = 0.41 has sigma 34% low and q = 0.47 has d00 above 0.1 us). At the other three, the 35 um stub at 22 nm, the 75 um stub at 32 nm and the 150 um stub at 45 nm, the chain does not explode at first. There sigma is only 0.04 to 0.1 ps on a delay of 0.9 to 3.5 ps, the Galerkin sigma is 11 to 16% below the projection for q from 0.2 to 0.34, and it falls further below beyond. The smallest q past a bound is 0.274 (the 75 um stub at 32 nm, sigma 0.061 ps against 0.072 ps, 15.4% low), so 1/q = 3.65.

k is therefore 4. The measured 1/q was rounded up to a whole number to leave room for the reference's own error, because near the edge only the coarser rules are defined, and the two finest rules defined at a tap within the bound differed by up to 6.6%. Every in-domain node of the bundled trees has q of 0.189 or less, so none of them leaves the statistical domain. The 48 nodes outside the nominal domain are outside this one too.

Sensitivities against ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A flipped or scaled d0j can leave sigma, or the mean, where it was, so each coefficient is held to ngspice on its own. ``jiffy-wire bench sensitivity`` moves W, T and H in turn to z_j = +1 and -1 (10% of nominal, since 3 sigma is 30%) with the other two and S at nominal, and runs the step deck of the nominal bench at each of the six geometries. The deck takes the relative changes as ``.param dwidth``, ``dthick`` and ``dheight`` and evaluates equations (8) to (13) itself, so the reference shares no parasitic or derivative code with the model. A segment with its own width moves by the same fraction (``test_decks.py::test_ngspice_evaluates_the_moved_geometry``). The window and the largest time step are those of the nominal geometry, so the six runs of a tree share their time grid bound. The decks use n = 64 sections per piece.

The reference is the central difference (d+ - d-) / 2 at every node. Beside it the bench prints the Galerkin d0j under derivative forms, the nominal model's own central difference at the same two geometries, and the ratio of each to ngspice. The second shows how much of the error is the equivalent-Elmore form's and how much the chain's. A run that fails, a measure that fails or a node without a delay stops the whole bench.

Each coefficient has two rows in ``signoff/wires.toml``, one per class of the equivalent-Elmore figures, as for the nominal delay. The bound is 7.5% of the ngspice difference where that is at least 2 ps, and 2 ps below it. The class rests on findings R1 and D2 of the design review, and this run measures it again. The model's own difference inherits the form's error, so at the 1 mm line ends it is 5.08, 4.96 and 4.46% larger in size than the ngspice difference at 22, 32 and 45 nm, as the delay itself is about 5% high there (R1). The Galerkin d0j lands 1.4 points nearer, because the derivative forms leave out the curvature of 1/(WT) that the exact geometry carries. dH never reaches the 7.5% class on the bundled trees (that needs a dH of 26.7 ps or more), so dH has only its 2 ps row, and a row ``dH_percent_class`` fails if a node ever reaches it. A coefficient past its bound is left out of every written model and listed in ``signoff/pending`` as ``sensitivity:miss-dX:TREE/NODEnm/NODE`` with its error, which the bench checks (figure ``pending_mismatches``). Nodes outside the statistical domain get no figure, and the bench names and counts them.

``python3 scripts/sensitivity_pair.py`` at commit e804724 ran the same differences at 2n sections and half the time step. Over the judged nodes they moved by 0.001% at most in the 7.5% class, and by 0.063, 0.096 and 0.002 ps at most in the 2 ps class of dW, dT and dH, the largest at ringing stub ends. The ngspice reference therefore carries under a twentieth of either bound.

``jiffy-wire bench sensitivity`` at commit e804724 (``doc/reports/sensitivity.txt``) judged 102 nodes in the statistical domain on 90 step runs. Every coefficient is within its bound, and none is listed as a miss.

.. list-table:: Sensitivity rows, ``jiffy-wire bench sensitivity`` at commit e804724
   :header-rows: 1

   * - Coefficient
     - Worst in the 7.5% class
     - Worst in the 2 ps class
     - Nodes (7.5% / 2 ps class)
     - Within 5%
   * - dW
     - 3.68% (line, 22 nm, n1000)
     - 0.60 ps (line, 45 nm, n1000)
     - 64 / 38
     - 88 of 102
   * - dT
     - 4.14% (line, 22 nm, n1000)
     - 0.59 ps (line, 32 nm, n1000)
     - 25 / 77
     - 82 of 102
   * - dH
     - none in the class
     - 0.33 ps (unbalanced, 22 nm, l3)
     - 0 / 102
     - 46 of 102

The coefficients at the sink of each tree and technology with the largest dW follow, in ps, from the same run. An error is (Galerkin - ngspice) / abs(ngspice), so a negative error on a negative coefficient is one that is too large in size. The 5% count is low for dH because its ngspice difference is a few tenths of a picosecond at most nodes, where the two-pole form's 5% and the chain's truncation are of the size of the coefficient's own error. At the 300 um stub end at 45 nm, a nominal miss that is left out of the models, dT is 11% high on 0.67 ps.

======================== ==== ======== ======== ======== ======== ========
Node                     Coef Galerkin model    ngspice  Galerkin model
                                                         error %  error %
======================== ==== ======== ======== ======== ======== ========
line/22nm/n1000          dW    -95.684  -96.976  -92.291    -3.68    -5.08
line/22nm/n1000          dT    -33.948  -34.236  -32.597    -4.14    -5.03
line/22nm/n1000          dH      3.286    3.252    3.095    +6.17    +5.07
line/32nm/n1000          dW    -42.967  -43.542  -41.486    -3.57    -4.96
line/32nm/n1000          dT    -15.945  -16.081  -15.358    -3.82    -4.71
line/32nm/n1000          dH      1.069    1.047    0.996    +7.33    +5.12
line/45nm/n1000          dW    -20.220  -20.491  -19.617    -3.07    -4.46
line/45nm/n1000          dT     -7.818   -7.889   -7.625    -2.53    -3.46
line/45nm/n1000          dH      0.283    0.269    0.256   +10.55    +5.08
short_line/22nm/n400     dW    -15.287  -15.494  -14.764    -3.54    -4.94
short_line/22nm/n400     dT     -5.409   -5.456   -5.213    -3.76    -4.66
short_line/22nm/n400     dH      0.526    0.520    0.495    +6.26    +5.05
short_line/32nm/n400     dW     -6.822   -6.915   -6.631    -2.88    -4.28
short_line/32nm/n400     dT     -2.499   -2.522   -2.451    -1.96    -2.90
short_line/32nm/n400     dH      0.171    0.167    0.159    +7.55    +5.03
short_line/45nm/n400     dW     -3.129   -3.175   -3.113    -0.51    -1.99
short_line/45nm/n400     dT     -1.146   -1.159   -1.197    +4.26    +3.17
short_line/45nm/n400     dH      0.045    0.043    0.041    +9.76    +4.88
stubs/22nm/e300          dW     -8.587   -8.704   -8.303    -3.42    -4.83
stubs/22nm/e300          dT     -3.032   -3.058   -2.931    -3.45    -4.33
stubs/22nm/e300          dH      0.296    0.293    0.278    +6.47    +5.40
stubs/32nm/e300          dW     -3.812   -3.865   -3.726    -2.31    -3.73
stubs/32nm/e300          dT     -1.380   -1.394   -1.375    -0.36    -1.38
stubs/32nm/e300          dH      0.096    0.094    0.090    +6.67    +4.44
stubs/45nm/e300          dW     -1.712   -1.738   -1.751    +2.23    +0.74
stubs/45nm/e300          dT     -0.596   -0.604   -0.671   +11.18    +9.99
stubs/45nm/e300          dH      0.026    0.024    0.023   +13.04    +4.35
balanced/22nm/s000       dW   -137.217 -139.139 -137.809    +0.43    -0.97
balanced/22nm/s000       dT    -48.740  -49.133  -48.673    -0.14    -0.95
balanced/22nm/s000       dH      4.709    4.665    4.620    +1.93    +0.97
balanced/32nm/s000       dW    -61.656  -62.509  -61.941    +0.46    -0.92
balanced/32nm/s000       dT    -22.927  -23.114  -22.926    -0.00    -0.82
balanced/32nm/s000       dH      1.531    1.502    1.487    +2.96    +1.01
balanced/45nm/s000       dW    -29.087  -29.488  -29.277    +0.65    -0.72
balanced/45nm/s000       dT    -11.311  -11.408  -11.371    +0.53    -0.33
balanced/45nm/s000       dH      0.406    0.386    0.383    +6.01    +0.78
unbalanced/22nm/l3       dW   -193.336 -195.919 -188.058    -2.81    -4.18
unbalanced/22nm/l3       dT    -68.604  -69.188  -66.425    -3.28    -4.16
unbalanced/22nm/l3       dH      6.638    6.569    6.305    +5.28    +4.19
unbalanced/32nm/l3       dW    -86.884  -88.034  -84.539    -2.77    -4.13
unbalanced/32nm/l3       dT    -32.287  -32.564  -31.300    -3.15    -4.04
unbalanced/32nm/l3       dH      2.159    2.115    2.029    +6.41    +4.24
unbalanced/45nm/l3       dW    -41.022  -41.561  -39.985    -2.59    -3.94
unbalanced/45nm/l3       dT    -15.963  -16.103  -15.550    -2.66    -3.56
unbalanced/45nm/l3       dH      0.572    0.544    0.522    +9.58    +4.21
======================== ==== ======== ======== ======== ======== ========

At the 22 nm line end the Galerkin dW and dT of -95.68 and -33.95 ps and the ngspice -92.29 and -32.60 ps are the figures that finding D2 predicted (-96.0 and -33.9 against about -92.3 and -32.6), which D2 took from an exact distributed RC line.

Two planted faults show that these rows catch a sign. ``tests/faults/w_form_sign.patch`` flips the W coefficient of the linear forms of R, L and C, and ``tests/faults/d0w_sign.patch`` flips d0W where the chain hands it on. Each is a ``[[fault]]`` on ``dW_pct`` and on ``dW_ps``. Under either, d00, dT, dH, the mean and sigma stay as they were to 1e-12 at every node, and d0W changes sign (``test_faults.py::test_sign_faults_leave_mean_sigma_dt_and_dh``), so no other row can see them. Under 1 ps the 2 ps floor hides a flipped sign (0.9 ps against -0.9 ps is 1.8 ps apart), so the larger nodes are the ones that catch it.

Monte Carlo against ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mean d00 and the sigma of equation (35) are held to a 200-sample Monte Carlo in ngspice. ``jiffy-wire bench montecarlo`` draws 200 independent standard normals (zW, zT, zH) from a numpy generator with the fixed seed 20110118. One set of draws serves every bundled tree at 22, 32 and 45 nm, so the rows rest on one draw and not on fifteen. Each sample is the step reference at the drawn geometry (W, T and H moved by z_j times 10% of nominal, S held), so ngspice evaluates equations (8) to (13) itself at the exact geometry. A failed run or measure, or a node without a delay, fails the whole bench. No sample is dropped or drawn again. Each of the 12000 decks is cached by its own key.

The sample mean and the sample sigma (n - 1 in the denominator) are the reference at every node in the statistical domain.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - ``mean_pct``
     - d00 against the sample mean, worst judged node
     - 7.5% of the sample mean, the class bound of the equivalent-Elmore figures (finding R1), with no 2 ps floor
   * - ``sigma_pct``
     - sigma against the sample sigma, worst judged node
     - 15% of the sample sigma
   * - ``montecarlo_pending``
     - rows of ``signoff/pending`` that disagree with the measured misses
     - 0

A mean or sigma past its bound is left out of every written model and listed in ``signoff/pending`` as ``montecarlo:miss-mean:TREE/NODEnm/NODE`` or ``montecarlo:miss-sigma:...`` with its error, the model and sample values, and the bootstrap interval. The bench checks that list against what it measures.

Ladders
^^^^^^^

The four RC-dominated trees (``line``, ``short_line``, ``balanced``, ``unbalanced``) run at 16 sections a piece and 1000 steps of the window, a quarter of the nominal bench's sections and half its steps. The stubs run each stub in its own window at 64 and 128 sections with 8000 steps, extrapolated (The ngspice reference). The first ten draws also run on the ladder of twice the sections and steps, and ``montecarlo_reference_settle`` holds every judged sample mean and sigma of those draws to a tenth of its bound. At cc851a9 the RC-dominated trees moved by 0.000 of the bound at most and the stubs by 0.051 (the sigma of the 300 um end at 45 nm), and the sigma of the 150 um end at 45 nm, which moved by 0.78, is listed as unsettled. The stubs' 9600 decks take most of the bench, which took 1574 s of the 2367 s of ``.ci/run`` on a clean clone at 0e18ddf on 8 cores, with a cold cache.

Results beside the paper's Table 3
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The paper ran 10,000 HSPICE samples on its own tree (its Fig. 3) and reports in Table 3 errors within 3.5% of mean and sigma. That tree is not one of the bundled trees, so its errors are printed beside the project's and never used as a pass mark.

.. list-table:: Release 2 results, ``jiffy-wire bench montecarlo`` at commit cc851a9 (``doc/reports/montecarlo.txt``), beside the paper's Table 3
   :header-rows: 1

   * - Tree
     - nm
     - Nodes judged (mean / sigma)
     - Worst mean error %
     - Worst sigma error %
     - Model inside the 95% interval (mean / sigma)
     - Table 3 mean / sigma error %
   * - line
     - 22
     - 2 / 2
     - +3.24
     - +5.71
     - 0 / 2
     - +1.24 / -3.35
   * - line
     - 32
     - 2 / 2
     - +3.34
     - +5.73
     - 0 / 2
     - -2.94 / -2.38
   * - line
     - 45
     - 2 / 2
     - +3.79
     - +5.28
     - 0 / 2
     - -3.01 / -3.44
   * - short_line
     - 22
     - 4 / 4
     - +3.37
     - +5.54
     - 1 / 4
     - +1.24 / -3.35
   * - short_line
     - 32
     - 4 / 4
     - +3.98
     - +4.87
     - 1 / 4
     - -2.94 / -2.38
   * - short_line
     - 45
     - 4 / 4
     - +6.42
     - +1.98
     - 0 / 4
     - -3.01 / -3.44
   * - stubs
     - 22
     - 5 / 6
     - +6.56
     - +5.40
     - 0 / 6
     - +1.24 / -3.35
   * - stubs
     - 32
     - 3 / 4
     - +5.96
     - +9.90
     - 0 / 3
     - -2.94 / -2.38
   * - stubs
     - 45
     - 1 / 2
     - -2.49
     - +5.38
     - 0 / 2
     - -3.01 / -3.44
   * - balanced
     - 22
     - 14 / 14
     - -1.81
     - +1.54
     - 12 / 14
     - +1.24 / -3.35
   * - balanced
     - 32
     - 14 / 14
     - -1.84
     - +1.65
     - 12 / 14
     - -2.94 / -2.38
   * - balanced
     - 45
     - 14 / 14
     - -1.90
     - +1.56
     - 12 / 14
     - -3.01 / -3.44
   * - unbalanced
     - 22
     - 6 / 6
     - +2.33
     - +4.83
     - 5 / 6
     - +1.24 / -3.35
   * - unbalanced
     - 32
     - 6 / 6
     - +2.36
     - +4.94
     - 5 / 6
     - -2.94 / -2.38
   * - unbalanced
     - 45
     - 6 / 6
     - +2.53
     - +4.87
     - 5 / 6
     - -3.01 / -3.44

On the RC-dominated trees every mean is within 6.42% and every sigma within 5.73%, which is further from ngspice than the paper's 3.5% and well inside both rows. At the line ends the two-pole form's own error (R1), less the 2% by which the derivative forms sit below the projected mean, leaves the mean 3.2 to 3.8% high, and the sigma lies 5.3 to 5.7% high. The balanced tree's sinks lie within 1.9% on the mean and 1.7% on the sigma. The worst judged figures are 6.56% (mean, ``stubs/22nm/e75``) and 9.90% (sigma, ``stubs/32nm/e35``), both on stub ends that pass.

Misses
^^^^^^

Fifteen stub ends miss, 15 on the mean and 11 on the sigma, and stand in ``signoff/pending``. They lie in the inductive range, with delays of 0.5 to 20 ps, where the two-pole form is 7.8 to 33% from the sample mean. The nominal row passes them only under its 2 ps floor, and the mean row has no floor. Among them is the mean of the 100 um end at 45 nm, +9.72% (model 3.243 ps, sample 2.955 ps): its front passes half the step, and its nominal reference lies 0.13% above its time of flight. The sigma misses reach -46% to +83% on sigmas of 0.015 to 1.1 ps. The reference settles within a tenth of the bound at every judged figure, and the one figure whose reference does not settle (the sigma of the 150 um end at 45 nm) is listed apart as unsettled. No RC-dominated node misses.

A tree of one's own
^^^^^^^^^^^^^^^^^^^

``jiffy-wire compare TREE.json --montecarlo`` runs the bench's draws on any tree, at 16 sections a piece and 1000 steps for a tree that is not bundled, and judges nothing. On ``tests/cases/branch.json`` at 45 nm (a 45 um trunk with branches of 30 and 20 um, zeta 0.58, delays near 2 ps) the model misses by the inductive-range margins of the stub ends. At 256 sections and 4000 steps the mean is 19% and 29% high at the two sinks and the sigma 57 to 62% high, and the finer ladders move the sample away from the model rather than toward it (``JIFFY_JOBS=3 python3 doc/probes/montecarlo_ladder/branch_ladders.py`` at commit 9250067). The bench's ladder carries its own 4.3 to 4.6% on the mean and 5.7 to 6.5% on the sigma there, more than a tenth of either bound, because the rule that set it holds for the bundled trees only. At the branch point the wavefront peaks at about 0.5 V above a plateau of 0.41 to 0.47 V, so about half the draws cross 50% on the front near 1.3 ps and the rest on the reflections near 2.3 ps (``python3 doc/probes/montecarlo_ladder/split_front.py``). The sample sigma there (0.38 to 0.47 ps) is the gap between those two clusters and does not settle as the ladder is refined, while the node is still shown as judged. ``tests/test_compare_montecarlo.py`` holds the two clusters and lists the mean and sigma misses as expected failures.

Bootstrap intervals and the chance of a false fail
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

2000 resamples with the fixed seed 20110119, drawn once for all nodes of a tree and technology, give the 95% percentile interval of the sample mean and sigma at every node. The report marks a model outside its interval with ``!``. The interval of the mean reaches about 1.3% either side of the sample mean at the 22 nm line end, less than the form's own bias there, so only 53 of the 87 judged means lie inside it although all are within 7.5%. 89 of the 90 judged sigmas lie inside their interval, which reaches about 10% either side. ``test_montecarlo.py::test_bootstrap_intervals_against_normal_theory`` holds both widths on a normal sample of known sigma to 10% and 15% of the closed forms 2 x 1.96 s / sqrt(n) and 2 x 1.96 s / sqrt(2(n - 1)), which a factor of 2 fails.

Beside the sigma row the bench prints the chance that a model equal to the true sigma fails 15% on a draw of 200. It is the share of resamples in which the sigma of some judged node lies more than 15% from the sample's, taken as the truth. At commit cc851a9 it is 1.3% over the 90 judged nodes together. The row stays at the specification's 15%. A miss on this one draw is listed, never redrawn.

Skew and tails
^^^^^^^^^^^^^^

The delay goes as 1/(WT) at RC nodes, so its distribution is skewed. At the RC sinks in the domain the sample skew is +0.57 to +0.60. There the normal model's 5% point lies -4.8 to +4.0% from the sample's and its 95% point -0.8 to +5.9%, so a normal tail is good to about 6% of the delay at these sinks. At stub ends the skew runs from -0.59 to +2.54, and the model's tails lie up to 42% from the sample's.

Error histograms
^^^^^^^^^^^^^^^^

For every node in the domain the bench takes the error of the linear model d00 + sum d0j z_jk against the ngspice delay of sample k. The report and the bench log print each as a twelve-bin text histogram with its mean, sigma and worst value. One PNG for each tree and technology goes to ``build/reports/montecarlo/``, with the per-node histograms and, at the sink of largest sigma, the sample histogram of the delay under the model's normal density, as the paper's Figs. 4 to 6 show. The PNGs and the sample values are not committed.

The projected reading of the linear forms gives worst errors of 8.62% on the mean and 15.41% on the sigma over the judged nodes, both at stub ends (it is printed, never gated). That is what finding D2 predicted: projection keeps the form's own curvature, and the two-pole form's error then adds to it.

Bundled trees
-------------

.. list-table::
   :header-rows: 1

   * - Tree
     - Shape
     - Nodes in the domain, of all, at 22/32/45 nm
   * - line
     - 1 mm with taps at 250, 500 and 750 um
     - 2 of 4 at each node
   * - short_line
     - 400 um with taps at 20, 40, 60, 80, 100, 150, 200, 250, 300 and 350 um
     - 4 of 11 at each node
   * - stubs
     - open lines of 20, 35, 50, 75, 100, 150, 200 and 300 um from one root
     - 8 of 8 at each node
   * - balanced
     - H-tree of depth 3: a 300 um trunk, then branches of 200, 150 and 100 um, eight sinks
     - 14 of 15 at each node
   * - unbalanced
     - a 750 um trunk in three segments with stubs of 25 to 60 um and long branches of 350 to 500 um at several depths
     - 6 of 12 at each node

Taps on one long line are inside the domain only beyond about 55% of its length, so ``short_line`` never reaches the inductive range (its zeta stays at 1.10 or more). The stub ends do: zeta is 1.00 at the 50 um end at 22 nm and 1.04 at the 300 um end at 45 nm, and falls to 0.16 at the 20 um end at 45 nm. Each stub is driven by the ideal source alone, so its moments are those of a lone line of its length (``test_moments.py::test_branch_moments_see_only_the_shared_path``).
