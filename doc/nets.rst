Nets
====

For each net jiffy-wire writes the files that a timing flow reads: a Verilog netlist of the driver, the net and its loads, a detailed SPEF of the discretised tree, a reduced SPEF with the driving-point pi model and one Elmore delay per load, and the pi model as a SPICE subcircuit. Every file is checked when it is written. ngspice plays each model back against the full tree, and OpenSTA must read each file that it is given with nothing left unannotated.

.. list-table::
   :header-rows: 1

   * - File under ``build/nets/MODULE/``
     - Contents
     - Read by
   * - ``MODULE.v``
     - the driver cell, the tree's net, one load cell per sink
     - OpenSTA, Yosys
   * - ``MODULE.detailed.spef``
     - ``*D_NET`` of the tree with ``*CAP``, ``*RES`` and ``*INDUC``, each inductor in series with its resistor
     - ngspice playback, and any tool that takes inductance
   * - ``MODULE.detailed_rc.spef``
     - the same ``*D_NET`` without inductors
     - OpenSTA
   * - ``MODULE.reduced.spef``
     - ``*R_NET`` with ``*C2_R1_C1`` and ``*RC`` at every load
     - OpenSTA
   * - ``MODULE_pi.sp``
     - the pi model as ``.subckt MODULE_pi drive``
     - ngspice

``MODULE`` is the tree's name and technology node, as ``line_22nm``. One tree is written by

::

    jiffy-wire write tests/cases/fork.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R

The driver's inputs become input ports named after its pins in lower case, and the first of them carries the path. Its output drives the net, which takes the tree's name. Each sink is the input of an instance ``load_SINK`` of the load cell, whose output drives the output port ``y_SINK``. A load cell must have one input. Pin names and directions come from the kit's LEF. The command prints each file with the result of its checks. It exits with 1 when the reduced model is withheld or a check fails, and with 2 on a bad tree file, an unknown technology or a cell that the kit does not hold.

Pi model
--------

The reduced model is the driving-point pi network of O'Brien and Savarino ("Modeling the driving-point characteristic of resistive interconnect for accurate delay estimation", ICCAD 1989), which matches the first three moments of the net's admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ...

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Place
   * - c1
     - y2^2 / y3
     - far end
   * - rpi
     - -y3^2 / y2^3
     - between the two capacitors
   * - c2
     - y1 - c1
     - driving point

The names are OpenSTA's (``set_pi_model drvr_pin c2 rpi c1``) and SPEF's ``*C2_R1_C1``, which both put the driving-point capacitor first. The moments are those of the RC tree, with the inductance left out. RLC admittance moments give negative elements on short inductive nets (c1 = -6.42 fF on a 50 um net at 45 nm in ``tests/test_reduce.py``), and OpenSTA reads such a model without a message. The sections per piece are doubled until y2 and y3 move less than 0.01%.

Each element must be finite and non-negative, and rpi must not exceed the net's total wire resistance. A net that fails gets no reduced SPEF and no pi subcircuit, is named by the command, and stands in ``signoff/pending`` under ``nets:pi_check``. For a uniform open RC line of total R and C, y1 = C, y2 = -RC^2/3 and y3 = 2R^2C^3/15, so c2 = C/6, rpi = 12R/25 and c1 = 5C/6. ``tests/test_reduce.py`` holds this hand calculation.

Detailed SPEF
-------------

The detailed SPEF is the ladder of the model itself: every piece of wire between two tree nodes is cut into the sections at which the moments converged (32 per piece on most bundled trees and 128 on ``stubs``), each a symmetric pi of C/2, R, L and C/2. Node 0 of the ladder is the driver's output pin and each sink is its load's input pin. Every other node is ``NET:K``. The coupling capacitance 2Cc to the two neighbours is written to ground, as the model counts it with quiet neighbours, and the file's header comment says so.

Every SPEF carries ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 KOHM`` and ``*L_UNIT 1 HENRY``. OpenSTA stops reading a file that lacks ``*L_UNIT``. Values are written with nine significant digits. A negative or non-finite element stops the writer with the net's name.

The two forms differ only in the inductors. In ``MODULE.detailed.spef`` each section's R runs to a node of its own and its L from there to the next ladder node, as IEEE 1481 reads a netlist of two-terminal elements. OpenSTA drops ``*INDUC`` without a message, and with it every series inductor, so the loads of that form hang off an open branch and OpenSTA reports the driver partly unannotated (``tests/test_annotation.py``). OpenSTA is therefore given ``MODULE.detailed_rc.spef``, the same tree with each R running straight to the next node. Inductance reaches OpenSTA only through the SDF.

A short excerpt of a detailed SPEF (``doc/samples/fork_45nm.detailed.spef`` holds the whole file, and ``fork_45nm.detailed_rc.spef`` its RC form):

::

    *D_NET fork 63.4814387
    *CONN
    *I drv:Y O
    *I load_far:A I
    *I load_near:A I
    *CAP
    1 drv:Y 0.240055252
    2 fork:1 0.480110503
    ...
    *RES
    1 drv:Y fork:2 0.00664437586
    ...
    *INDUC
    1 fork:2 fork:1 1.0535483e-11
    ...
    *END

The net takes its name from the tree. ``fork`` is a Verilog keyword, so the netlist writes it escaped (``\fork``) while the SPEF writes it plain, and OpenSTA joins the two.

Reduced SPEF
------------

The reduced SPEF holds one ``*R_NET`` per net: ``*DRIVER`` and ``*CELL`` name the driver, ``*C2_R1_C1`` gives the pi model in fF and kohm, and ``*LOADS`` gives one ``*RC`` per load in ps. ``*RC`` is the Elmore delay -m1 of the load's node at L = 0, because OpenSTA applies it as a single-pole time constant to the driver's ramp. A value of delay / ln 2 would be read as a different time constant. The equivalent-Elmore delay and its spread are meant for the SDF. A load without a value stops the writer with the net and load named, because OpenSTA gives a load without ``*RC`` zero wire delay and says nothing.

::

    *R_NET fork 63.4814387
    *DRIVER drv:Y
    *CELL INVx1_ASAP7_75t_R
    *C2_R1_C1 9.24424149 0.37023401 54.2371972
    *LOADS
    *RC load_far:A 24.6429018
    *RC load_near:A 20.9355727
    *END

``doc/samples/fork_45nm.reduced.spef`` holds the whole file, and ``fork_45nm_pi.sp`` and ``fork_45nm.v`` the pi subcircuit and the netlist of the same net. All five samples were written by ``jiffy-wire write tests/cases/fork.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R`` at commit 67b7aab.

Reading by OpenSTA
------------------

Each file that OpenSTA is given is proved whole by OpenSTA itself. The script ``jiffywire/sta/annotation.tcl`` reads the kit's TT Liberty of the driver and load cells, the written Verilog and one SPEF, and runs ``report_parasitic_annotation -report_unannotated`` between two marker lines. The log reader then requires:

- no warning, no error and no line that it cannot place, and both report sections present with counts that match the names listed;
- no partly annotated driver, and no driver of the written net named;
- the unannotated drivers named to be exactly those that carry no wire by design: each input port and each load cell's output.

OpenSTA's exit status must be 0. Each check runs in ``build/nets/MODULE/sta/``, which keeps its script and log. The kit's SIMPLE Liberty files (which hold NAND2x2, XOR2xp5 and MAJx2) make OpenSTA print warning 1212 for FAx1's arcs from an output port, so a net whose driver or load comes from one of them fails this check for now. The exception for exactly that warning from exactly those files comes with the driver nets, and ``signoff/pending`` holds it as ``unbuilt:nets:sta_kit_warning``.

Playback in ngspice
-------------------

The written models are played back against the full tree, driven from a linear 20 ps (10 to 90%) ramp behind 5 kohm, which is of the order of an x1 cell's output resistance (INVx1_ASAP7_75t_R rises about 3.7 ps per fF at TT). Delays are measured from the ramp's 50% to each node's 50%, and the slew is the 10 to 90% time at the driving point. The full tree is the reference deck with the parasitic equations evaluated by ngspice, at the same sections as the SPEF. The decks of one net share their time window and step, which come from the tree alone.

.. list-table::
   :header-rows: 1

   * - Model
     - Compared with
     - Where
     - Bound
   * - detailed SPEF, each form, read back by ``jiffywire/spef_reader.py``
     - the full tree with inductance (RLC form) or without it (RC form)
     - every sink
     - 0.1% or 0.01 ps, whichever is larger
   * - pi subcircuit
     - the full RLC tree
     - driving point, delay and slew
     - 5% or 2 ps, whichever is larger

The detailed SPEF and the full tree are the same network, so only the writing and reading lie between them. Its discretisation is judged by the nominal bench's pair of section counts. Every delay here exceeds 10 ps and every driving-point delay and slew exceeds 40 ps, so the percentage is the larger bound throughout, and the ``*_floor`` rows of ``signoff/wires.toml`` hold that. A net whose pi model misses keeps its detailed SPEF, gets no reduced SPEF or pi subcircuit, and stands in ``signoff/pending`` under ``nets:pi_miss`` with its figures.

The bench ``jiffy-wire bench nets`` writes and checks every bundled tree at each of its technology nodes, with INVx1_ASAP7_75t_R as driver and loads, and prints the figures that ``signoff/wires.toml`` holds. The fault ``tests/faults/spef_inductance_x1000.patch`` multiplies the writer's ``*INDUC`` values by 1000 and must fail the ``spef_playback_pct`` row.

Results
-------

The figures below are from ``jiffy-wire bench nets`` at commit 67b7aab (``doc/reports/nets.txt``). The rows of ``signoff/wires.toml`` judge the same figures in every CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Bound
   * - detailed SPEF against the full tree, both forms, 117 sinks of 15 nets
     - no difference in the 7 digits that ngspice's ``.measure`` prints
     - 0.1%
   * - pi delay at the driving point, 12 nets with a reduced model
     - 0.74% at worst (``line`` at 32 nm)
     - 5%
   * - pi slew at the driving point, the same 12 nets
     - 0.35% at worst (``line`` at 32 nm)
     - 5%
   * - files that OpenSTA read
     - 27 (15 detailed RC, 12 reduced), none with a warning or an unexpected unannotated driver
     - 0 failed
   * - ``spef_inductance_x1000`` fault, planted by signoff
     - the detailed playback moves by 91.2% (``signoff run signoff/wires.toml`` in ``.ci/run`` at commit 79e3381)
     - must fail ``spef_playback_pct``

The pi model misses on three nets at 22 nm, where the wire's resistance is three to six times the driver's 5 kohm (``line``, 14.8 kohm, -10.9%; ``balanced``, -19.0%; ``unbalanced``, -15.8%, all in delay). Their slews are within 0.3%, but the pi model's single far capacitor charges too late to hold the driving point's 50% crossing. These nets keep their detailed SPEF, get no reduced SPEF or pi subcircuit, and stand in ``signoff/pending`` with their figures. They are the wire-dominated nets that the driver-plus-wire comparison will time with the detailed SPEF and a multi-pole calculator. No net failed the element check.
