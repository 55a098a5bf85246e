Nets
====

For each net jiffy-wire writes the files that a timing flow reads: a Verilog netlist of the driver, the net and its loads, a detailed SPEF of the discretised tree, the driving-point pi model with one Elmore delay per load (as OpenSTA commands, as a reduced SPEF and as a SPICE subcircuit), and a summary of the checks. Every file is checked when it is written. ngspice plays each model back against the full tree, and OpenSTA must read each file that it is given whole, use it on both output edges at min and at max, and time it.

.. list-table::
   :header-rows: 1

   * - File under ``build/nets/MODULE/DRIVER/CORNER/`` (or ``CORNER.failed/``)
     - Contents
     - Read by
   * - ``MODULE.v``
     - the driver cell, the tree's net, one load cell per sink
     - OpenSTA, Yosys
   * - ``MODULE.detailed_rc.spef``
     - ``*D_NET`` of the tree with ``*CAP`` and ``*RES``, without inductors
     - OpenSTA, under any delay calculator
   * - ``MODULE.CORNER.pi.tcl``
     - ``sta::set_pi_model`` and ``sta::set_elmore`` for every load, with the pins of the corner's Liberty counted
     - OpenSTA under ``dmp_ceff_elmore`` only
   * - ``MODULE.detailed.spef``
     - the same ``*D_NET`` with ``*INDUC``, each inductor in series with its resistor
     - ngspice playback, and tools that take inductance; not OpenSTA
   * - ``MODULE.reduced.spef``
     - ``*R_NET`` with ``*C2_R1_C1`` and ``*RC`` at every load, for the corner named in its header
     - tools that read ``*R_NET`` whole; not OpenSTA
   * - ``MODULE_pi.sp``
     - the pi model as ``.subckt MODULE_pi drive``
     - ngspice
   * - ``MODULE.CORNER.sta.tcl``
     - the ready script: reads the files beside it in the form and under the calculator that the read rule chooses, sets the input slew and reports every sink's arrival
     - OpenSTA (``sta -no_init -exit MODULE.CORNER.sta.tcl``, from any folder)
   * - ``jiffywire_asap7_CORNER.lib``
     - a copy of the project's Liberty of the corner that every check of the set read
     - the ready script
   * - ``MODULE.summary.txt``
     - the lines that ``jiffy-wire write`` prints
     - the user

``MODULE`` is the tree's name and technology node, as ``branch_45nm``, ``DRIVER`` the driver cell and ``CORNER`` a corner of ``signoff/corners/asap7.toml``. Each set is complete in its folder, and the sets of other drivers and corners of the same module stand beside it. A user gives OpenSTA the Verilog with either the detailed RC SPEF or the pi Tcl form, or runs the ready script, which does so in the read that the read rule chooses. The detailed RC SPEF is the main input, because OpenSTA reduces it for every delay calculator and both analyses. The Tcl form is the reduced model for OpenSTA, and holds only for the corner whose Liberty it was computed with. The reduced SPEF is not given to OpenSTA, which keeps its pi model for one output edge only (see below). One tree is written by

::

    jiffy-wire write tests/cases/branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R

The driver's inputs become input ports named after its pins in lower case, and the first of them carries the path. Its output drives the net, which takes the tree's name. Each sink is the input of an instance ``load_SINK`` of the load cell, whose output drives the output port ``y_SINK``. A load cell must have one input. Pin names and directions come from the kit's LEF. ``--corner`` names the project's Liberty that OpenSTA reads and whose pin capacitances the pi model counts (tt_0p70v_25c by default). ``--slew`` sets the input slew in ps of every OpenSTA run and of the ready script (30 ps by default), and must lie inside the driver's slew index at the corner (5 to 320 ps for the kit's cells), where OpenSTA interpolates its tables. Where ``build/lib/CORNER/`` lacks that Liberty, or the Liberty lacks the driver or the load, the cells are characterised at that corner first, together with those that the file already holds. The command prints each file with the result of its checks and writes the same lines to ``MODULE.summary.txt``. It exits with 1 when the reduced model is withheld or a check fails, and with 2 on a bad tree file, technology, corner, cell or slew.

The files are written into a staging folder, ``build/nets/MODULE/DRIVER/CORNER.partial.PID.*`` with the id of the writing process, and are renamed to ``build/nets/MODULE/DRIVER/CORNER/`` only when every check of the set has passed, so a folder under the corner's own name always holds checked files. Before anything is written, the earlier set of the same module, driver and corner is removed, whether good or failed, together with the staging folders of processes that no longer exist. A folder that can't be written or removed stops the write with exit 2 before any of this. Writes of one module take turns by a lock, ``build/locks/nets.MODULE.lock``, so two writes of one net, or a write beside the nets bench, never touch each other's files. Sets of other drivers and corners are left as they are. A write with another load cell replaces the set of its driver and corner, and its summary names the load. A set whose reduced model is withheld, or whose playback, OpenSTA or ready-script check fails, is renamed to ``CORNER.failed/`` instead, with ``FAILED.txt`` listing the failed checks. A run stopped by an error or a signal (an ngspice time-out, SIGINT, SIGTERM) does the same for every net that it had begun, with the reason in ``FAILED.txt``. The OpenSTA scripts under ``sta/`` name the Verilog and the parasitics by paths relative to ``sta/``, so a kept script runs again after its folder has been renamed. The bench writes its nets the same way, so the three nets at 22 nm whose pi model misses stand under ``MODULE.failed``.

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

OpenSTA takes a pi model as the driver's whole load and adds no pin capacitance to it. Each sink's input-pin capacitance (the Liberty's ``capacitance`` of the load cell's pin at the chosen corner) is therefore placed at its node before the moments are taken, for the pi model and for each load's Elmore delay alike, so c2 + c1 is the wire capacitance plus the pins. A wire-only pi made both sinks of a 95 um net at 22 nm about 6% early against the detailed SPEF (finding F2 of ``doc/design_review.rst``). The reduced models are therefore written for one corner, which their headers name.

Each element must be finite and non-negative, and rpi must not exceed the net's total wire resistance. A net that fails gets no reduced model in any form, is named by the command, and stands in ``signoff/pending`` under ``nets:pi_check``. For a uniform open RC line of total R and C, y1 = C, y2 = -RC^2/3 and y3 = 2R^2C^3/15, so c2 = C/6, rpi = 12R/25 and c1 = 5C/6. ``tests/test_reduce.py`` holds this hand calculation.

Pi model in Tcl
---------------

``MODULE.CORNER.pi.tcl`` gives the pi model to OpenSTA as commands, to be sourced after ``link_design``:

::

    set_cmd_units -time ps -capacitance fF -resistance kohm
    sta::set_pi_model drv/Y 2.74391158 0.111153855 17.9463435
    sta::set_elmore drv/Y load_east_end/A 2.36513301
    sta::set_elmore drv/Y load_west_end/A 2.20251933

Both commands exist in OpenSTA 3.1.0 only with the ``sta::`` prefix. Each sets the rising and the falling edge, and without ``-min`` or ``-max`` both analyses. ``set_pi_model`` comes first, because a ``set_elmore`` before it is dropped and the driver then shows as partly unannotated. The file states its own units, so that it means the same after any Liberty, and ``set_cmd_units`` holds for the rest of the session. Pins are named as OpenSTA names them, with brackets, ``*``, ``?`` and ``/`` within a name escaped and the whole braced (``{load\[1\]/A}``). The elements and the Elmore values are those of the reduced SPEF, with nine significant digits. The form is timed under ``dmp_ceff_elmore`` only (see OpenSTA runs).

Detailed SPEF
-------------

The detailed SPEF is the ladder of the model itself: every piece of wire between two tree nodes is cut into the sections at which the moments converged (32 per piece on most bundled trees, 64 on ``branch`` and 128 on ``stubs``), each a symmetric pi of C/2, R, L and C/2. Node 0 of the ladder is the driver's output pin and each sink is its load's input pin. Every other node is ``NET:K``. The coupling capacitance 2Cc to the two neighbours is written to ground, as the model counts it with quiet neighbours, and a comment after the file's header says so. The pins are not in the detailed SPEF, because OpenSTA adds them from the Liberty.

Every SPEF carries ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 KOHM`` and ``*L_UNIT 1 HENRY``. OpenSTA stops reading a file that lacks ``*L_UNIT``. Values are written with nine significant digits. A negative or non-finite element stops the writer with the net's name.

The two forms differ only in the inductors. In ``MODULE.detailed.spef`` each section's R runs to a node of its own and its L from there to the next ladder node, as IEEE 1481 reads a netlist of two-terminal elements. OpenSTA drops ``*INDUC`` without a message, and with it every series inductor, so the loads of that form hang off an open branch and OpenSTA reports the driver partly unannotated (``tests/test_reading.py``). OpenSTA is therefore given ``MODULE.detailed_rc.spef``, the same tree with each R running straight to the next node. Inductance reaches OpenSTA only through the SDF.

A short excerpt of a detailed SPEF (``doc/samples/branch_45nm.detailed.spef`` holds the whole file, and ``branch_45nm.detailed_rc.spef`` its RC form):

::

    *D_NET branch 19.4604791
    *CONN
    *I drv:Y O
    *I load_east_end:A I
    *I load_west_end:A I
    *CAP
    1 drv:Y 0.0720165755
    2 branch:1 0.144033151
    ...
    *INDUC
    1 branch:2 branch:1 2.65312638e-12
    ...
    *END

The net takes its name from the tree. A tree named as a Verilog keyword (``fork``) is written escaped in the netlist (``\fork``) and plain in the SPEF, and OpenSTA joins the two.

Reduced SPEF
------------

The reduced SPEF holds one ``*R_NET`` per net: ``*DRIVER`` and ``*CELL`` name the driver, ``*C2_R1_C1`` gives the pi model in fF and kohm, and ``*LOADS`` gives one ``*RC`` per load in ps. ``*RC`` is the Elmore delay -m1 of the load's node at L = 0, because OpenSTA applies it as a single-pole time constant to the driver's ramp. A value of delay / ln 2 would be read as a different time constant. The equivalent-Elmore delay and its spread are meant for the SDF. A load without a value stops the writer with the net and load named, because OpenSTA gives a load without ``*RC`` zero wire delay and says nothing.

::

    *R_NET branch 20.6902551
    *DRIVER drv:Y
    *CELL INVx1_ASAP7_75t_R
    *C2_R1_C1 2.74391158 0.111153855 17.9463435
    *LOADS
    *RC load_east_end:A 2.36513301
    *RC load_west_end:A 2.20251933
    *END

OpenSTA 3.1.0 keeps the pi model of an ``*R_NET`` under the rising output edge at max only (its SPEF reader's source says "Only one parasitic, save it under rise transition"). A falling output and every min analysis then see the pins alone: on ``fork`` at 45 nm, ``report_dcalc`` of ``A ^ -> Y v`` shows 1.23 fF of load where the net holds 64.7 fF, and ``report_edges`` gives both loads 0.000 ps of wire on the falling edge, while ``report_parasitic_annotation`` calls the net annotated and nothing is printed. ``arnoldi`` ignores the reduced net and ``dmp_ceff_two_pole`` gives its loads no wire delay (finding F1). The reduced SPEF is therefore written for tools that read ``*R_NET`` whole, and its header says which file to give OpenSTA instead. ``tests/test_reading.py`` runs OpenSTA on a written reduced SPEF and requires the reading check to fail on the falling edge. If a later OpenSTA reads both edges, that test fails and says so.

The samples in ``doc/samples/`` (``branch_45nm.v``, both detailed forms, ``branch_45nm.reduced.spef``, ``branch_45nm_pi.sp`` and ``branch_45nm.tt_0p70v_25c.pi.tcl``) were written by the command above at the commit that each names, in ``*VERSION`` for a SPEF and in the first line of every other file.

Reading by OpenSTA
------------------

Each file that OpenSTA is given is proved by OpenSTA itself, in a process of its own. The script ``jiffywire/sta/reading.tcl`` reads the project's Liberty of the corner, the written Verilog and one file (``read_spef`` for the detailed RC SPEF, ``source`` for the Tcl form), selects the run's delay calculator (``dmp_ceff_elmore`` unless a bench names another), sets any side input with ``set_case_analysis``, sets the input slew on every input, and prints six marked sections. The log reader in ``jiffywire/sta/reading.py`` fails a file on any of the following.

.. list-table::
   :header-rows: 1

   * - Section
     - Report
     - Fails on
   * - annotation
     - ``report_parasitic_annotation -report_unannotated``
     - a partly annotated driver, a driver of the written net named, or a set of unannotated drivers other than the input ports and each load cell's output, which carry no wire by design
   * - dcalc max, dcalc min
     - ``report_dcalc`` of the driver's arc from the path input, ``-max`` and ``-min``
     - an output edge missing, or, under ``dmp_ceff_elmore`` and ``dmp_ceff_two_pole``, shown without a pi model or with c2 + c1 off the wire capacitance plus the sinks' pins. Under ``arnoldi`` and ``prima`` no pi model is shown, and one that is shown fails, because another calculator then ran
   * - edges
     - ``report_edges -from`` the driver's output
     - a load without a wire edge, or with 0.000 (or less) on either edge at min or max, or an edge to a pin that is not a load
   * - limits
     - ``report_check_types -max_capacitance -max_slew -violators``
     - nothing; violations are recorded (see Driver limits)
   * - arrivals
     - ``report_arrival`` of the driver's output and of every load
     - a pin without its rise and fall arrivals at min and max

Beyond these, every warning, error or line that the reader cannot place fails, with one exception. The kit's SIMPLE Liberty files print warning 1212 ("timing group from output port") ten times each, for output-port arcs of FAx1 and HAxp5, and the reader accepts exactly that warning, with its exact text and ahead of the first section, from the nine SIMPLE files that the project reads (``KIT_WARNINGS`` in ``jiffywire/sta/reading.py``). It keeps each accepted line. The same warning from any other file, the project's own Liberty included, fails. So does a missing or repeated section, a log cut short before its end line and a non-zero exit of OpenSTA. Each run keeps its script and log in ``sta/`` beside the files.

c2 + c1 may lie from the wire capacitance plus the least of each pin's Liberty values (``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and their ranges) to the wire plus the greatest, widened by one unit in the fourth decimal for the rounding of c2 and c1 in the report. OpenSTA counts a pin's rise or fall value by edge, and the low end of its range under ``-min``. A dropped edge shows the pins alone, about 1.2 fF against tens of fF, which this catches by orders of magnitude. Delays are read from ``report_edges`` and ``report_arrival`` only. ``report_dcalc`` prints nothing for a wire arc, and its Delay line under ``arnoldi`` is a table lookup at the full capacitance rather than the delay timed.

OpenSTA runs
------------

The rules below hold for every OpenSTA run of the project. ``doc/probes/opensta_runs/calculators.py`` shows each on ``branch`` at 22 nm behind INVx1 with the project's Liberty at tt_0p70v_25c (``python3 doc/probes/opensta_runs/calculators.py`` at commit 9fa804f; arrivals below are at max, rising at the load).

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason, as the probe shows it
   * - One OpenSTA process per delay calculator.
     - After ``dmp_ceff_elmore`` in one session, ``dmp_ceff_two_pole`` reused the first reduction and gave both loads 0.000 ps of wire (arrival 81.61 ps at a load against 92.68 ps from a fresh process), without a message.
   * - Arrivals are read only after a report has updated the timing.
     - ``get_property`` of a pin's arrival before any report ended OpenSTA with a segmentation fault.
   * - The pi Tcl form is timed under ``dmp_ceff_elmore`` only.
     - Under ``dmp_ceff_two_pole`` its loads got 0.000 ps of wire, and ``arnoldi`` ignored the pi model and timed the pins alone (16.18 ps at a load against 92.53 ps), both without a message.
   * - The calculator for the detailed RC SPEF is chosen per driver and corner by a rule set on nets of its own, and the rule is written with its run.
     - On this net ``arnoldi`` gave arrivals of 86.99 ps (rise) and 82.99 ps (fall) at a load, against 92.53 and 79.45 ps from ``dmp_ceff_elmore`` and 92.68 and 79.67 ps from ``dmp_ceff_two_pole``. A review probe on a 95 um net at 22 and 45 nm found ``dmp_ceff_elmore`` and ``dmp_ceff_two_pole`` within 5% or 2 ps of transistor-level ngspice at all 64 sink delays, and ``arnoldi`` past it at 6 of 16 (up to +7.1%). The driver-plus-wire bench measured the choice again on nets inside the Liberty's index (Read rule below). ``jiffy-wire write`` and the nets bench check both forms under ``dmp_ceff_elmore``, and then the read that the rule chooses, in a run of its own where it is ``arnoldi``.
   * - A run of more than one net names one calculator, ``dmp_ceff_elmore``, and says so.
     - ``sta::set_delay_calculator`` takes only the algorithm. In review, a mapped path through ``nand_branch`` (``arnoldi`` by the first rule), ``inv_fork`` (pi Tcl form) and ``inv_branch`` could not be read by the per-net rule: under ``arnoldi`` the Tcl form was ignored (16.18 against 92.53 ps) and ``inv_branch`` missed by 2.26 times the bound. ``read_rule.design_reads`` gives such a run ``dmp_ceff_elmore`` and each net a form valid under it (``tests/test_read_rule.py``). Nets that the rule reads under ``arnoldi`` lose its accuracy there (Read rule).

The Tcl form against the detailed SPEF
--------------------------------------

OpenSTA reduces a detailed SPEF under ``dmp_ceff_elmore`` by the same three admittance moments, with the pins of its Liberty at the sinks, so the Tcl form must time a net as its detailed RC SPEF does. Each net that has a reduced model is timed twice, once with each form, each in a fresh OpenSTA process with the same Liberty, driver and input slew. The arrival of the driver's output pin (which is the driver's delay, since the input arrives at 0) and of every load, on both edges at min and at max, must agree within 1%. ``jiffy-wire write`` prints the worst, and the ``pi_tcl_pct`` row of ``signoff/wires.toml`` holds it over the bench nets. The fault ``tests/faults/pi_tcl_units.patch`` states the Tcl form's capacitances in pF while they are written in fF, and must fail that row.

Ready script
------------

``jiffy-wire write`` hands the user one OpenSTA script per written corner, ``MODULE.CORNER.sta.tcl``. It reads the copy of the corner's Liberty beside it, the Verilog, and the parasitics in the form that the read rule (Read rule, under Driver nets) chooses for the net's driver and corner, under the rule's calculator. It then sets the input slew of ``--slew`` on every input and prints the arrival of the driver's output and of every sink on both edges, at min and at max, in ps. Paths are taken relative to the script's own folder (``[info script]``), so the script runs from any folder and after the set has been moved. For ``branch`` at 45 nm behind INVx1 at tt_0p70v_25c (wire share 0.028) the rule reads the pi Tcl form, and the script prints (``jiffy-wire write tests/cases/branch.json --technology 45 --driver INVx1_ASAP7_75t_R --load INVx1_ASAP7_75t_R`` at commit 938dbc3, then ``sta -no_init -no_splash -exit`` on the script)

::

    arrivals in ps at tt_0p70v_25c, dmp_ceff_elmore on branch_45nm.tt_0p70v_25c.pi.tcl, 30 ps input slew: rise (r) and fall (f), each min:max
    driver drv/Y
     r 94.9087:94.9087 f 80.9270:80.9270
    sink east_end load_east_end/A
     r 97.2695:97.2695 f 83.2857:83.2857
    sink west_end load_west_end/A
     r 97.1075:97.1075 f 83.1240:83.1240
    end of arrivals

The choice is made from the reading check of the detailed RC SPEF under ``dmp_ceff_elmore`` at the write's slew: the wire share is the largest share of a sink's arrival that lies after the driver's output pin, over sinks, edges, min and max. Where the rule picks ``arnoldi``, the detailed RC SPEF is read again under it by the reading check, in a process of its own (its script and log under ``sta/arnoldi/``). A driver or corner that the rule's list does not hold is read by its class alone, never under ``arnoldi``, and the summary says so. A load input pin is no endpoint in OpenSTA, so ``report_checks -to load/A`` finds no path, while ``report_arrival`` and ``report_checks -unconstrained -through load/A`` give the arrival.

Every script is run by ``write`` in a fresh OpenSTA process started in the build folder, not its own. The run fails the set on a non-zero exit, any line other than the title, the pin headings, their arrivals and the end line (a warning among them), a pin missing or given twice, or any arrival that differs from the reading check's of the same files by more than 1e-4 ps, the rounding of the four decimals that both print. The ``ready_scripts`` row of ``signoff/wires.toml`` holds every bench net to this, and ``ready_scripts_run`` counts the scripts that ran clean. The fault ``tests/faults/ready_script_slew.patch`` drops the input slew from the script, and must fail the first.

Driver limits
-------------

A net loaded past its driver's ``max_capacitance``, or with a sink slew past its load's ``max_transition``, is timed by OpenSTA by extrapolating the Liberty's tables, without a message. The reading run of the detailed RC SPEF therefore includes ``report_check_types -max_capacitance -max_slew -violators``, and ``jiffy-wire write`` prints each violation with its value and limit:

::

    limits at tt_0p70v_25c: 3 violated, so OpenSTA times this net by extrapolating the Liberty's tables:
      load_far/A slew 627.83 ps past its max_transition of 320 ps
      load_near/A slew 626.94 ps past its max_transition of 320 ps
      drv/Y capacitance 64.71 fF past its max_capacitance of 46.08 fF

This is ``fork`` at 45 nm behind INVx1 at tt_0p70v_25c, whose 63.5 fF of wire is past the last load index of INVx1 (46.08 fF). A violation does not change the exit status, because the written files still describe the net exactly. It says that the driver is too weak for the net, and that OpenSTA's delays for it rest on extrapolation. ``branch`` passes at both of its nodes.

Playback in ngspice
-------------------

The written models are played back against the full tree, driven from a linear 20 ps (10 to 90%) ramp behind 5 kohm, which is of the order of an x1 cell's output resistance (INVx1_ASAP7_75t_R rises about 3.7 ps per fF at TT). Every sink is loaded by its pin capacitance at the chosen corner on both sides, so that the pi model, which counts the pins, and the full tree stay one network. Delays are measured from the ramp's 50% to each node's 50%, and the slew is the 10 to 90% time at the driving point. The full tree is the reference deck with the parasitic equations evaluated by ngspice, at the same sections as the SPEF. The decks of one net share their time window and step, which come from the tree and its loads alone.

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

The detailed SPEF and the full tree are the same network, so only the writing and reading lie between them. Its discretisation is judged by the nominal bench's pair of section counts. Every delay here exceeds 10 ps and every driving-point delay and slew exceeds 40 ps, so the percentage is the larger bound throughout, and the ``*_floor`` rows of ``signoff/wires.limits.toml`` hold that. A net whose pi model misses keeps its detailed SPEF, gets no reduced model in any form, and stands in ``signoff/pending`` under ``nets:pi_miss`` with its figures.

The reader stops, with the file, the line number and the reason, on anything that it cannot trust. The file must be UTF-8, and IEEE 1481's fourteen header lines (``*SPEF`` to ``*BUS_DELIMITER`` and the four unit lines) must each come once and in the standard's order. A unit must be one of IEEE 1481's (``NS`` or ``PS``, ``PF`` or ``FF``, ``OHM`` or ``KOHM``, ``HENRY``, ``MH`` or ``UH``) with a multiplier from 1e-3 to 1e3 (``UNIT_RANGE``). A name may hold letters, digits, ``_`` and the divider, delimiter and bus characters that the header declares, and any other character must be escaped. Element ids must be positive integers and ``*CONN`` directions I, O or B, with exactly one O pin, the driver, and every node must reach that pin through resistors or inductors. Every element value must be finite and positive. A zero element is refused like a negative one, because the writer never emits one, a zero resistance or inductance would join two nodes into one, and a zero capacitance can only come from a damaged file. Every node of a ``*D_NET`` must be a pin of its ``*CONN``, which comes first, or a numbered node ``NET:N`` of that net, and every pin and element id must be unique within its section. A resistor or inductor must join two different nodes, each net must hold ``*CAP`` and ``*RES`` lines, and every header line must come once, ahead of the first net, so that one set of units holds for the whole file. A ``*RES`` line repeated under its own id moved the played-back delay by only -0.053%, inside the 0.1% bound, which is why the reader refuses it rather than leaving it to the playback. ``tests/test_spef_reader.py`` and ``tests/test_bad_inputs_readers.py`` hold one damaged sample per rule, and the committed samples, which must be read.

The bench ``jiffy-wire bench nets`` writes and checks every bundled tree at each of its technology nodes, and ``branch`` at 22 and 45 nm, with INVx1_ASAP7_75t_R as driver and loads and the project's Liberty at tt_0p70v_25c, and prints the figures that ``signoff/wires.toml`` holds. Every bundled tree loads INVx1 past its ``max_capacitance``, so there OpenSTA compares the two forms on extrapolated tables; ``branch`` lies inside them. The fault ``tests/faults/spef_inductance_x1000.patch`` multiplies the writer's ``*INDUC`` values by 1000 and must fail the ``spef_playback_pct`` row.

Results
-------

The figures below are from ``jiffy-wire bench nets`` at commit 9fa804f (``doc/reports/nets.txt``). The rows of ``signoff/wires.toml`` and ``signoff/wires.limits.toml`` judge the same figures in every CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Bound
   * - detailed SPEF against the full tree, both forms, 121 sinks of 17 nets
     - no difference in the 7 digits that ngspice's ``.measure`` prints
     - 0.1%
   * - pi delay at the driving point, 14 nets with a reduced model
     - 0.75% at worst (``line`` at 32 nm)
     - 5%
   * - pi slew at the driving point, the same 14 nets
     - 0.35% at worst (``line`` at 32 nm)
     - 5%
   * - OpenSTA arrivals, pi Tcl form against the detailed RC SPEF, the same 14 nets
     - 0.030% at worst (``short_line`` at 22 nm, the driver's output falling, min)
     - 1%
   * - files that OpenSTA read
     - 31 (17 detailed RC SPEF, 14 Tcl forms), each whole and used on both edges at min and max
     - 0 failed
   * - limit violations
     - 132 on the 15 bundled nets, none on ``branch``
     - reported only
   * - ``pi_tcl_units`` fault, planted by signoff
     - the Tcl form's arrivals move by 99191% (``signoff run signoff/wires.toml`` in ``.ci/run`` at commit 1909153)
     - must fail ``pi_tcl_pct``
   * - ``spef_inductance_x1000`` fault, planted by signoff
     - the detailed playback moves by 91.2% (the same run)
     - must fail ``spef_playback_pct``

The pi model misses on three nets at 22 nm, where the wire's resistance is three to six times the driver's 5 kohm (``line``, 14.8 kohm, -10.8%; ``balanced``, -19.0%; ``unbalanced``, -15.8%, all in delay). Their slews are within 0.3%, but the pi model's single far capacitor charges too late to hold the driving point's 50% crossing. These nets keep their detailed SPEF, get no reduced model, and stand in ``signoff/pending`` with their figures. They load INVx1 past its index, so the driver-plus-wire bench below uses wire-dominated nets of its own, sized inside it. No net failed the element check.

SDF
---

The SDF carries the wire's delay with its spread to a timing tool, since neither SPEF nor SDF holds a sigma. ``jiffywire/writers/sdf.py`` writes two files per net and corner, ``MODULE.CORNER.nominal.sdf`` (mean:mean:mean of the interconnect delay) and ``MODULE.CORNER.spread.sdf`` (mean - 3 sigma : mean : mean + 3 sigma), with one ``INTERCONNECT`` per net arc of the netlist inside a single ``CELL`` of the module's type and a rise and a fall triple each. The zero-length arcs from the input ports and to the output ports are written as zero, because OpenSTA keeps its own wire delay for an arc that the file does not name and says nothing. Names are escaped as in SPEF, and a bare SDF keyword or a name with a leading digit is escaped too, because OpenSTA's lexer rejects it otherwise. A missing, non-finite or negative value, or a min above its max, stops the writer and names the net, the sink and the edge. ``doc/samples/branch_45nm.tt_0p70v_25c.nominal.sdf`` and ``.spread.sdf`` show the format with placeholder values (``python3 scripts/sdf_sample.py``).

The reading check reads the SDF after the parasitics, and ``report_annotated_delay -cell -net -from_in_ports -to_out_ports -report_annotated -report_unannotated`` must list every net arc as annotated and no cell arc. OpenSTA reads the min of a triple for min analysis and the max for max analysis and never the middle value: in ``tests/test_sdf_reading.py`` the sink arrival less the pin's equals the triple's min and max within 1e-4 ps, and a change of the middle value alone leaves the log byte for byte the same.

The interconnect value of a sink (``jiffywire/interconnect.py``) is its delay less the driver pin's, both from the threshold crossing of a Thevenin driver at the tree's root: a linear ramp behind a resistance Rd, fitted so that, driving the net's total load (c1 + c2 of the pi model), it gives the project's Liberty transition at that load and the same growth of the transition between 0.75 and 1.25 times it, with the ramp's start putting the delay on the Liberty's. A sink's moments from the source are m1' = m1 - Rd y1 and m2' = m2 - Rd y1 m1 + Rd^2 y1^2 - Rd y2, and its delay is the 50% crossing of the ramp response of 1/(1 + b1 s + b2 s^2). The pin's b2' is Rd y2 < 0, so its delay comes from the exact ramp response of Rd into the pi model. The mean and sigma are the Gauss-Hermite projection of the value under 3 sigma of W, T and H at 30% of nominal, with the driver held at its nominal fit. Against ideal ramps behind Rd on the read rule's RC ladders (``doc/probes/interconnect/readings.py`` at ef09138) the pin was within 5.14% (1.06 ps) and the pin-to-sink time within 3.78% (1.92 ps), slow at 267 of 288 points. Against transistor runs of the same nets (``doc/probes/interconnect/driver_fit.py``), the fitted driver left 9 of 144 pin-to-sink points past 5% or 2 ps at tt_0p70v_25c and 23 at ss_0p63v_m40c, worst +12.6%, because the cell behaves more like a current source than a resistance, so no single Rd matches the Liberty's slope of delay and of slew with load. ``write`` does not write the SDF yet, and the rows that would hold it to transistor runs stand in ``signoff/pending`` as ``unbuilt:nets:sdf``.

Driver nets
-----------

The driver-plus-wire bench holds OpenSTA's delay from a driver cell's input to every sink against a transistor-level ngspice run of the same net. ``tests/cases/driver_nets.json`` lists the nets: for each of INVx1_ASAP7_75t_R, BUFx8_ASAP7_75t_R and NAND2x2_ASAP7_75t_SL a short driver-dominated fork and a branched wire-dominated tree, for INVx1 a tapped line and a line with a rib at 22 nm, and for BUFx8 a tapped 220 um line at 32 nm, every sink the input of an INVx1_ASAP7_75t_R. The last two are the nets of the operating point below. Each net names the class that it was sized for, which picks CI's subset, and the bench finds its class again at every corner. The input slews (30 and 250 ps) lie between the Liberty's index points, the second in its last interval. At each corner the bench stops when a net's wire and sink pins lie outside its driver's load index, or a slew on or outside the slew index, and when any of its OpenSTA runs reports a ``max_capacitance`` or ``max_transition`` violation, so no table is extrapolated. The nets fit the kit's index at all nine corners, and no axis was extended. The slew limit set the size of ``inv_branch``: at 100 um its sinks slewed up to 343 ps at SS 100 and 125 C with the 250 ps input, past INVx1's 320 ps, so it was cut to 85 um. A bad entry in the list (an unknown cell, a sink that is not in the tree, a class or key that is wrong) stops ``jiffy-wire driver-nets check`` and the bench with one line and exit status 2.

The reference deck (``jiffywire/spice/templates/driver_net.sp``) includes the corner's header and the driver's netlist as signoff gives them to a ``[[bench]]`` with ``cell``, and the project's copy of the INVx1 netlist for the sinks of the other two drivers. The tree is the full RLC ladder at the nominal bench's sections. The input is a straight ramp whose 10 to 90% time is the slew, the side input of NAND2x2 is held at the level that the cell's own DC runs find sensitising (B high), and OpenSTA gets the same level by ``set_case_analysis``. The delay to a sink runs from the input's 50% to the sink's 50%, by the Liberty's thresholds. Each deck runs at a 1 ps largest step and at 0.5 ps, and the two delays must agree at every sink within a tenth of the bound. Wire resistivity stays at the paper's values at every temperature.

Side-state drivers
~~~~~~~~~~~~~~~~~~

AOI22xp5_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R and MAJx2_ASAP7_75t_SL drive the nets of ``tests/cases/driver_nets_cells.json``, a list of their own because a list holds the cells of one sign-off configuration, and the bench runs them from ``signoff/drivers-cells.toml`` at tt_0p70v_25c. Each cell has a driver-dominated fork and a branched net listed as wire-dominated. At the 22 nm node's least width of 16.5 nm, AOI22xp5 and XOR2xp5 cannot reach a wire share of 0.15 within their slew index: a 110 um branched net of 18.8 fF already slewed to 331 ps at its sinks with a 30 ps input, past the 320 ps limit. Their branched nets are therefore 43 um long and driver-dominated at the corner (shares of 0.08 to 0.10), which the bench reports beside the listed class. MAJx2's branched net is wire-dominated (0.36).

A net whose driver's path input has several side states runs once per state. The deck holds the side inputs at the state's levels, and OpenSTA gets the same levels by ``set_case_analysis``, under which it times the net through the conditional arc of that state alone. report_dcalc still shows every arc from the input, one per state and the default, and the reading check counts them against the Liberty's timing groups from that pin. In CI the bench runs the fastest and the slowest state of the path input, ranked by the mean of each state's ``cell_rise`` and ``cell_fall`` tables in the project's Liberty, and ``jiffy-wire bench driver-nets --full --configuration signoff/drivers-cells.toml`` runs every state at both slews and writes ``doc/reports/driver_nets_cells.txt``. A state's run is named by its net and the levels of the side inputs (``aoi_fork_A2H_B1L_B2L``), and its miss rows are ``driver_nets_cells:miss:CORNER/NET_STATE/SLEWps``. The read rule holds none of these drivers yet (``unbuilt:nets:read_rule_side_states``), so each net is read by its class: the pi Tcl form where it passes and the detailed RC SPEF under ``dmp_ceff_elmore`` otherwise.

The full run at commit 48873b9 (``doc/reports/driver_nets_cells.txt``) gave the following, over every state of the path input, both slews, both edges, min and max, with the kit's Liberty beside the project's on the same reads.

=========  =====================  ===========  ============  ==================================
Cell       States of the input    Worst/bound  Kit median %  Left out
=========  =====================  ===========  ============  ==================================
AOI22xp5   3 (A1)                 0.937        2.25          -
XOR2xp5    2 (A)                  0.796        1.69          ``xor_fork_BH`` at 30 ps (+5.11%)
MAJx2      2 (A)                  0.486        1.93          -
=========  =====================  ===========  ============  ==================================

``xor_fork`` with B high misses by +5.11% (+2.26 ps at a fall of the output with the 30 ps input), where the kit's Liberty is +4.6% off on the same read, so the miss lies in the NLDM table's ramp against the cell's real waveform on a nearly unloaded fork. It is left out and listed in ``signoff/pending``. The two states of each MAJx2 input lie within 2% of each other, and the fastest and slowest states of AOI22xp5's A1 differ by about 10% in the Liberty's mean delay.

Operating point
~~~~~~~~~~~~~~~

Every transistor deck, the driver-net decks and the characteriser's alike, sets ``rshunt=1e12``, which places 1 Tohm from every node to ground. Without it, ``buf_taps`` (BUFx8 into a 220 um line at 32 nm, tapped at 70 and 150 um) fails at ss_0p63v_m40c with a rising input at either slew: ngspice's gmin and source stepping fail and the run stops with "Timestep too small; initial timepoint: trouble with node xdrv.n_m0_d", the output of BUFx8's first stage. Every node of the converted cell has a path through a resistor or a channel to a port, so no node floats by topology. The fault lies in the models' gate-to-channel tunnelling (``igcmod=1`` in the kit's model files): with a copy of the SS models whose ``igcmod`` is 0, the same deck converges without the shunt. A higher DC iteration limit (``itl1=500``) converges too, but onto a false point that no supply feeds: 11 uA runs along the wire while the supplies deliver 50 pA, the net stands 15 mV off its rail, and every sink is 0.26 ps early. The shunt, the shunt at 1e14 and the model copy without tunnelling give the same delays within 0.0001 ps. ``doc/probes/operating_point/shunt.py`` runs each of these means (``PYTHONPATH=. python3 doc/probes/operating_point/shunt.py`` at commit 8affef8).

The same probe ran every deck of the judged list (nine nets, nine corners, both slews and edges, RLC at the 1 ps step, 324 decks) with and without the shunt. The shunt moved no delay by more than 7.1e-4 of its bound, and only the two ``buf_taps`` decks failed without it. On the rule's list (15 nets, 540 decks, ``--rule tests/cases/driver_nets_rule.json`` at commit 85692d5) it moved no delay by more than 1.1e-3 of its bound, at a driver pin, which no row judges, and every deck converged without it. The characteriser's decks carry the same shunt. Characterised with and without it (``python3 doc/probes/operating_point/liberty_diff.py`` on the Liberty of the three cells at nine corners before and after commit ac4019c), no delay or transition value moved by more than 3.1e-3 of its bound (a NAND2x2 fall transition at ss_0p63v_m40c, 29.4969 against 29.5031 ps), and no pin capacitance by more than 1.6e-4 of its value, because the input's charge now counts the shunt at the input node as well. ``tests/test_operating_point.py`` runs the ``buf_taps`` deck and the ``inv_rib`` deck (INVx1 into a 55 um line at 22 nm, 18 nm wide, with a 14 um rib at 25 um, at ff_0p77v_0c, falling input at 45 ps, RC), and holds every sink to the same deck without the shunt on the model copy without tunnelling, within a hundredth of the bound. A search over 229 tapped BUFx8 lines at 32 nm (180 to 260 um, taps moved by 5 to 20 um, three corners) found no other deck that fails without the shunt, so the test keeps the geometry of the review's deck. The ``inv_rib`` deck converged without the shunt and with ``itl1=500`` here, unlike the review's run, and stands as a second net of its kind. A deck that still fails stops the bench with the deck named and is never given a value.

Read rule
~~~~~~~~~

OpenSTA reads the project's Liberty of the corner, built in the same CI run, with the net's Verilog and parasitics, each read in a process of its own and proved whole as above. How a net is read at a corner follows from what is known before any transistor run: the share of a sink's arrival that lies after the driver's output pin, in OpenSTA under ``dmp_ceff_elmore`` on the detailed RC SPEF at the first slew (the largest over sinks, edges, min and max), the driver cell, and the corner. The corner is needed because a net's R and C do not change with it, while the calculators' errors do. The rule lives in ``jiffywire/read_rule.py``, apart from the bench, so that ``jiffy-wire write`` and the SDF can use it too.

.. list-table::
   :header-rows: 1

   * - Share of the arrival in the wire
     - Class
     - Read as
   * - under 15%
     - driver-dominated
     - the pi Tcl form under ``dmp_ceff_elmore`` (the detailed RC SPEF where the net has no pi model)
   * - 15% up to the driver's and corner's threshold
     - wire-dominated
     - the detailed RC SPEF under ``dmp_ceff_elmore``
   * - from the threshold
     - wire-dominated
     - the detailed RC SPEF under ``arnoldi``

The class boundary chooses a form, not an accuracy: on every net of both lists the pi Tcl form and the detailed RC SPEF under ``dmp_ceff_elmore`` lie within 0.003 of the bound of each other (both reports). A net whose class differs between corners is read by its class at each corner. ``inv_rib`` is wire-dominated at six corners and driver-dominated at the three SS corners (share 0.11 to 0.12).

The threshold is set per driver and corner on a list of its own, ``tests/cases/driver_nets_rule.json``, by ``jiffy-wire bench driver-nets --full --set-rule``, which runs that list as the full run runs the judged one and writes ``jiffywire/read_rule.toml`` (with the command and commit in its first line) and ``doc/reports/driver_nets_rule.txt``. The judged list never sets it. The rule's list holds 15 nets, five per driver, at 22, 32 and 45 nm: stars and forks, branched trees, an H-tree, tapped lines and a hook, with shares from 0.01 to 0.75 and nets on both sides of 0.15 and of every threshold that it set. Its nets were sized with OpenSTA alone (``doc/probes/driver_nets/shares.py``, which checks the limits under ``dmp_ceff_elmore`` at both slews), and the full run's own limit check, under every calculator, then cut ``inv_narrow``'s trunk from 52 to 46 um, whose sinks slewed 324 ps at ss_0p63v_125c with the 250 ps input against INVx1's 320 ps. For each driver and corner, its wire-dominated nets are taken in order of share. The threshold is the share of one of them such that ``arnoldi`` holds every net from it up within the bound, or there is none. Of those choices the one with the fewest nets past the bound wins, then the one with the least worst error over the bound, and a tie goes to ``dmp_ceff_elmore``. Each threshold is written rounded down to four decimals. ``arnoldi`` is therefore chosen only where the rule's list shows it within the bound there.

OpenSTA keeps one delay calculator per process (``sta::set_delay_calculator`` takes only the algorithm, and a switch within a session reuses the first reduction), so the rule picks one calculator per run. A run of one net takes its own read. A design, a path or a script with more than one net is timed under ``dmp_ceff_elmore`` throughout, with each net's pi Tcl form or detailed RC SPEF (``read_rule.design_reads``), and says so. Such a run does not hold 5% or 2 ps on a wire-dominated net that the rule reads under ``arnoldi``. Under ``dmp_ceff_elmore`` ``buf_branch`` misses the bound by 1.05 to 1.14 times at the three FF corners (``doc/reports/driver_nets.txt``), and ``fork`` at 22 nm behind BUFx8_ASAP7_75t_R fails at the TT and FF corners, early in every case. The rule covers INVx1, BUFx8 and NAND2x2. The side-state cells join its list in their fastest and slowest states when they are characterised, and ``signoff/pending`` says so.

Results
~~~~~~~

The table below gives, per driver and corner, the threshold that the rule set, and the worst error of the chosen reads over the bound (5% or 2 ps, whichever is larger) on the rule's list (``jiffy-wire bench driver-nets --full --set-rule`` at commit 103d1b6, ``doc/reports/driver_nets_rule.txt``) and on the judged list (``jiffy-wire bench driver-nets --full`` at commit 6ea5fd9, ``doc/reports/driver_nets.txt``), over both slews, both edges, min and max and the nets kept. The kit median is over the same reads of the judged list with the kit's Liberty at its three corners. A dash in the first column means that ``arnoldi`` is never chosen there.

=======  =============  ============  ===========  =======================================  ===========  ============  ====================
Cell     Corner         arnoldi from  Rule's list  Left out                                 Judged list  Kit median %  Left out
=======  =============  ============  ===========  =======================================  ===========  ============  ====================
INVx1    tt_0p70v_m40c  -             0.882        -                                        0.633        -             -
INVx1    tt_0p70v_125c  -             0.875        -                                        0.643        -             -
INVx1    ss_0p63v_m40c  -             0.832        inv_star (+5.78%)                        0.860        -             -
INVx1    ss_0p63v_125c  -             0.793        inv_star (+5.39%)                        0.810        -             -
INVx1    ff_0p77v_m40c  -             0.569        inv_taps (+5.09%)                        0.633        -             -
INVx1    ff_0p77v_125c  -             0.944        -                                        0.586        -             -
INVx1    tt_0p70v_25c   -             0.897        -                                        0.653        1.52          -
INVx1    ss_0p63v_100c  -             0.804        inv_star (+5.49%)                        0.823        2.48          -
INVx1    ff_0p77v_0c    -             0.970        -                                        0.630        1.93          -
BUFx8    tt_0p70v_m40c  0.1582        0.761        -                                        0.766        -             -
BUFx8    tt_0p70v_125c  0.4475        0.655        -                                        0.705        -             -
BUFx8    ss_0p63v_m40c  -             0.701        -                                        0.541        -             -
BUFx8    ss_0p63v_125c  0.3566        0.818        -                                        0.739        -             -
BUFx8    ff_0p77v_m40c  0.1998        0.534        -                                        0.515        -             -
BUFx8    ff_0p77v_125c  0.1836        0.457        -                                        0.448        -             -
BUFx8    tt_0p70v_25c   0.1507        0.730        -                                        0.731        1.64          -
BUFx8    ss_0p63v_100c  0.3588        0.853        -                                        0.773        3.43          -
BUFx8    ff_0p77v_0c    0.1947        0.521        -                                        0.506        1.90          -
NAND2x2  tt_0p70v_m40c  -             0.842        nand_hook (+5.22%)                       0.253        -             nand_branch (+5.28%)
NAND2x2  tt_0p70v_125c  0.1576        0.801        -                                        0.722        -             -
NAND2x2  ss_0p63v_m40c  -             0.879        -                                        0.760        -             -
NAND2x2  ss_0p63v_125c  0.1824        0.561        -                                        0.441        -             -
NAND2x2  ff_0p77v_m40c  -             0.768        nand_hook (+8.50%), nand_reach (-6.35%)  0.205        -             nand_branch (+7.04%)
NAND2x2  ff_0p77v_125c  -             0.638        nand_hook (+7.82%), nand_reach (-6.68%)  0.180        -             nand_branch (+7.28%)
NAND2x2  tt_0p70v_25c   -             0.967        nand_hook (+5.38%)                       0.282        6.43          nand_branch (+5.52%)
NAND2x2  ss_0p63v_100c  0.1839        0.603        -                                        0.441        5.17          -
NAND2x2  ff_0p77v_0c    -             0.737        nand_hook (+8.37%), nand_reach (-6.38%)  0.201        6.20          nand_branch (+7.19%)
=======  =============  ============  ===========  =======================================  ===========  ============  ====================

``arnoldi`` is never chosen for INVx1: on the rule's list it misses INVx1's wire-dominated nets by 1.7 to 2.9 times the bound at every corner, and by 1.8 to 3.1 times on the judged list. For BUFx8 it is chosen from a share of 0.15 to 0.45 at every corner but ss_0p63v_m40c, where it misses by 2.6 times the bound on both lists, and for NAND2x2 from 0.16 to 0.18 at tt_0p70v_125c, ss_0p63v_125c and ss_0p63v_100c. At tt_0p70v_m40c and tt_0p70v_25c it would hold ``nand_hook`` (share 0.42 to 0.43) but misses ``nand_reach`` (0.61 to 0.63), so no threshold serves both, ``dmp_ceff_elmore`` is kept, and ``nand_hook`` stays a miss there, as does ``nand_branch`` of the judged list (share 0.51 to 0.53), which ``arnoldi`` would have held.

On the judged list five net and corner pairs miss, all ``nand_branch`` at 250 ps: +5.3 to +5.5% at tt_0p70v_m40c and tt_0p70v_25c, and +7.0 to +7.3% at the three FF corners, where every calculator misses (``dmp_ceff_elmore`` 1.41 to 1.46 and ``arnoldi`` 1.31 to 1.38 times the bound). The rule's own list misses at twelve pairs: ``nand_reach`` at 30 ps at the three FF corners, which no calculator holds; ``nand_hook`` at 250 ps at the three FF corners, tt_0p70v_m40c and tt_0p70v_25c, which ``arnoldi`` holds at four of those five but only from a threshold under which ``nand_reach`` misses; ``inv_taps`` at ff_0p77v_m40c (+5.09% under ``dmp_ceff_elmore``, ``arnoldi`` 2.85 times the bound); and ``inv_star``, a driver-dominated INVx1 star at 32 nm whose pi Tcl form is 5.4 to 5.8% late at the three SS corners with the 30 ps input, an error in the driver's own delay (the wire takes 1% of the arrival) rather than in the wire. Each stands in ``signoff/pending``, under ``driver_nets:miss`` for the judged list and ``driver_nets_rule:miss`` for the rule's list, which writes no model, and the full run of each list reports every row and miss that disagree. No miss is inductive: the L = 0 runs move no sink delay by more than 0.34%. Inductance reaches OpenSTA only through the SDF, which is still to come.

With the kit's Liberty at its three corners, OpenSTA times the same reads, and their median error over the nets kept is the kit row (25%, the bound for plain netlists). On a driver-dominated net the kit's Liberty gets the same pi Tcl form, whose pin capacitances are the project's, because that form carries the whole load. On the detailed RC SPEF OpenSTA adds the kit's own pin capacitances.

CI runs the bench through signoff at each of the nine corners, one ``[[bench]]`` per driver cell, with one driver-dominated and one wire-dominated net per cell at 30 ps and both edges (216 decks with the step pair), the same subset as before the rule was set apart. A deck took 0.18 to 0.51 s on one core at the 1 ps step and 0.29 to 0.87 s at 0.5 ps, 32 s for the 72 CI decks of three corners (``PYTHONPATH=. taskset -c 7 python3 doc/probes/driver_nets/deck_time.py ss_0p63v_m40c tt_0p70v_25c ff_0p77v_125c`` at commit 4f1b184, before the shunt), so the 216 decks cost about 95 core-seconds. Its rows in ``signoff/drivers-corners.limits.toml``, the locked copy that ``signoff/drivers-corners.toml`` includes, are the worst error as a share of its bound (``*_driver_plus_wire``, at most 1), the kit median at the kit's corners (``*_kit_median``, 25%), the step pair (``*_step_pair``, a tenth), the files that failed the reading check (``*_files_failed``) and the agreement of ``signoff/pending`` with the misses (``*_pending``). A net that misses at a corner and slew is left out of the written models there, stands in ``signoff/pending`` as ``driver_nets:miss:CORNER/NET/SLEWps`` with its error, and leaves the figure, which covers the nets kept. A row at the second slew can only be checked by the full run. ``tests/test_driver_nets_orchestration.py`` runs the CI bench and both full runs on stubbed ngspice and OpenSTA results, and checks the decks per slew, the reads and the report's tables.
