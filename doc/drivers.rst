Driver cells
============

Release 3 drives the wire trees from ASAP7 cells at automotive corners. The kit ships Liberty only at its own three conditions, so jiffy-wire characterises its driver cells itself with ngspice and writes one Liberty per corner under ``build/lib/CORNER/``. The cells are simulated from the kit's ``.sp`` netlists, the same extracted netlists that signoff simulates when it judges the written tables. No table, function, capacitance or area is taken from a shipped Liberty. Six cells are built.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arcs
     - Function found
   * - INVx1_ASAP7_75t_R
     - A to Y, negative unate
     - ``!A``
   * - BUFx8_ASAP7_75t_R
     - A to Y, positive unate
     - ``A``
   * - NAND2x2_ASAP7_75t_SL
     - A and B to Y, negative unate, the other input high
     - ``!(B * A)``
   * - AOI22xp5_ASAP7_75t_L
     - A1, A2, B1 and B2 to Y, negative unate, three side states each, with a default arc
     - ``!((A1 * A2) + (B2 * B1))``
   * - XOR2xp5_ASAP7_75t_R
     - A and B to Y, positive unate with the other input low and negative unate with it high
     - ``(!A * B) + (A * !B)``
   * - MAJx2_ASAP7_75t_SL
     - A, B and C to Y, positive unate, two side states each, with a default arc
     - ``(A * B) + (A * C) + (B * C)``

The characteriser runs by hand as

::

    jiffy-wire characterise INVx1_ASAP7_75t_R --corner tt_0p70v_m40c
    jiffy-wire characterise --configuration signoff/drivers-corners.toml

and prints its progress by count (points done of points asked). The second form takes the cells and corners that the sign-off configuration names, which is what CI runs.

Corners
-------

The corner table is ``signoff/corners/asap7.toml``. The characteriser, the sign-off configuration (which includes it) and the tests read that one file.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - Temperature
     - Role
   * - tt_0p70v_m40c, tt_0p70v_125c
     - 7nm_TT
     - 0.70 V
     - -40 C, 125 C
     - mission
   * - ss_0p63v_m40c, ss_0p63v_125c
     - 7nm_SS
     - 0.63 V
     - -40 C, 125 C
     - mission
   * - ff_0p77v_m40c, ff_0p77v_125c
     - 7nm_FF
     - 0.77 V
     - -40 C, 125 C
     - mission
   * - tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c
     - as above
     - as above
     - 25 C, 100 C, 0 C
     - kit comparison

A corner's role is not listed. It is a kit comparison corner where the kit Liberty header of its process names its voltage and temperature as ``nom_voltage`` and ``nom_temperature``, and a mission corner elsewhere.

Kit files
---------

The kit is found from ``PDK_ROOT`` (netlists, models, the OSDI file) and ``FLOW_HOME`` (the ORFS platform's Liberty and LEF). A missing kit, netlist, model file, Liberty, LEF or cell stops the run with one line that names it.

Netlists
  The cell's subcircuit and each ``PM_CELL%NET`` parasitic subcircuit that it instantiates are copied from ``netlist/asap7sc7p5t_28_{R,L,SL}.sp`` to ``build/kit/CELL.sp``. BSIM-CMG is loaded from ``models/osdi/bsimcmg.osdi`` through ``.spiceinit``, so each transistor instance is renamed to start with N and its ``W=`` is dropped (the model takes ``nfin``). Every other line is copied as it stands. The copy counts each change and stops on a line that it cannot read, for example a transistor without ``W=`` or ``nfin=``, an unknown element or an instance of a subcircuit that is not defined.

Header
  Units, the delay thresholds (50% in and out), the slew thresholds (10% and 90%), ``slew_derate_from_library`` and the index templates are read from the kit Liberty of the cell's own flavour and group (INVBUF RVT for INVx1 and BUFx8, SIMPLE SLVT for NAND2x2). The headers of every cell in one library must agree on units and thresholds, and a missing or garbled attribute stops the reader. The kit's dated file per group is the one that the platform's ``config.mk`` lists.

Area
  Width times height of the cell's ``SIZE`` in the kit LEF. Pin directions come from the same macro.

Function
  One DC deck per cell and corner steps through every input vector with ``op`` and reads the output. An output more than 10% of VDD from both rails stops the run. The truth table is minimised by Quine-McCluskey and written as the cheaper of a sum of products of the ones and the complement of one of the zeros. The sensitising side states of each input come from the same table. A pin with more than one side state would need arcs with ``when`` conditions, which the next drivers issue adds. Until then such a cell stops the characteriser with a message that says so.

Measurement
-----------

Each arc, input edge and grid point is one ngspice transient (``jiffywire/drivers/templates/transient.sp``):

- the kit netlist at the corner's models, VDD and temperature, with the side inputs held at their sensitising levels;
- the input a straight ramp whose 10 to 90% time is the index slew, so the full swing takes the slew divided by 0.8 (the derate is 1), starting at 10 ps;
- the load a capacitor of the index value on the output;
- ``cell_rise`` and ``cell_fall`` from the input's 50% crossing to the output's, and ``rise_transition`` and ``fall_transition`` between the output's 10% and 90% crossings, each by ``.measure``.

A behavioural source goes high once the ramp has ended and the output lies within 1% of its final rail, and ``stop when`` ends the run there. A run that reaches the 20 ns window without settling, a failed measure, a missing or garbled value, a transition that is not positive or an input charge of the wrong sign stops the characterisation and names the deck. No point gets a default or an interpolated value.

Every transient deck sets ``rshunt=1e12`` (1 Tohm from every node to ground), as the driver-net decks do, so that both reach the same operating point. The DC deck sets none, because the shunts at the extracted nodes would add their own current to the leakage (Power, below). The models' gate tunnelling left one driver-net deck without an operating point at ss_0p63v_m40c (Operating point in ``doc/nets.rst``). Characterised with and without the shunt, the three cells at the nine corners moved no delay or transition value by more than 3.1e-3 of the 5% or 2 ps bound, and no pin capacitance by more than 1.6e-4 of its value, since the input's charge now counts the shunt at the input node (``python3 doc/probes/operating_point/liberty_diff.py`` on the libraries before and after commit ac4019c).

The largest time step is 1/40 of the input's full swing, at least 0.05 ps and at most 1 ps. ``PYTHONPATH=. python3 doc/probes/drivers_step/step_pair.py`` at a527230 ran the three cells at the grid corners and centre with a fifth of that step. The largest move of a delay or a transition was 0.132% of the finer run. The decks run with ``reltol=1e-4`` and ``abstol=1e-10``. With the default abstol of 1 pA, the operating point of the SLVT NAND2x2 with A high and B low at tt_0p70v_m40c failed gmin and source stepping, and the transient operating point that ngspice then tried ran for minutes.

The measurement is tested against closed forms in ``tests/test_characterise.py``. A resistor from A to Y stands in for the cell, so the load sees a ramp through an RC, and the 50% delay and the 10 to 90% transition are solved from the ramp response of the RC. Both match within 0.2%, the falling edge mirrors the rising one, and the charge that the input source gives equals C times the output voltage at the end of the run. Cases just inside and just past the 1% settle share, a swapped output edge, a missing printed value and a run too short to settle must fail.

Side states
-----------

The function of each cell is found from a DC operating point at every input vector, and each input's sensitising side states from that truth table: the levels of the other inputs under which a change of the input changes the output. None is listed by hand. An input with one such state (INVx1, BUFx8, NAND2x2) gets one arc, with the other inputs held at that state and no condition. An input with several gets one arc per state, each characterised with the side inputs held there and written with ``when`` and ``sdf_cond`` naming the state (``when : "A2 & !B1 & !B2"``, ``sdf_cond : "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"``). AOI22xp5 has three states per input and MAJx2 two.

Where the states of an input share one sense, a default arc follows them, read by a tool where no ``when`` holds. At every grid point it carries the delay, transition and charge of the state whose delay is the largest there, because signoff holds a delay to the slowest side state that its condition allows, and a tie goes to the first state. Hold analysis reads the state arcs, since the fastest state can be 16 to 27% quicker (the A1 rise of AOI22xp5 in the design review's probe). The states of an XOR2 input differ in sense, so XOR2 has no default arc, and OpenSTA sees its pins as non-unate through the two conditional arcs. ``tests/test_side_state_arcs.py`` runs OpenSTA on a path through XOR2 and finds all four edge pairs, and with the other input held low by ``set_case_analysis`` only the two of the positive sense.

Pin capacitance
---------------

``rise_capacitance`` and ``fall_capacitance`` are the charge that the input source gives over its swing, divided by VDD, with the output loaded, taken as the largest over the grid points of that edge and of every arc from the pin. ``capacitance`` is the larger of the two, and ``rise_capacitance_range`` and ``fall_capacitance_range`` give the least and largest values seen. The charge is integrated from the start of the run until it stops, so it counts the Miller charge of the output's swing.

Index grid
----------

The grid starts from the kit's ``delay_template_7x7_x1``: input slew 5 to 320 ps, and load 0.72 to 46.08 fF scaled by the cell's drive strength (x1, x2, x8). It gains points where the error between points needs them. The rule is run by

::

    jiffy-wire characterise --configuration signoff/drivers-corners.toml --midpoints

which characterises the grid and then runs ngspice directly at every midpoint between grid points: the centre of every grid interval, and the midpoint along each axis on the other axis's grid points. Each table's bilinear value there is compared with the direct run. A midpoint misses where the table is more than 5% or 2 ps from ngspice, whichever is larger, as signoff's arcs check counts it. A missed axis midpoint adds its slew or load to the cell's grid, and a missed centre whose axis midpoints all pass adds both of its coordinates. The points added are kept in ``jiffywire/drivers/grids.toml``, which the characteriser reads.

At a79ff86 the rule ran 8640 midpoints at all nine corners (17280 delays and transitions) and found no miss, so no point was added to any cell (``doc/reports/drivers_midpoints.txt``). The nearest to its bound was the NAND2x2 B rise delay at 240 ps and 17.28 fF at tt_0p70v_125c, 3.97% low (0.79 of the bound). INVx1 reached 0.63 of its bound and BUFx8 0.34. For the side-state cells the rule ran at tt_0p70v_25c only (``jiffy-wire characterise AOI22xp5_ASAP7_75t_L XOR2xp5_ASAP7_75t_R MAJx2_ASAP7_75t_SL --corner tt_0p70v_25c --midpoints`` at 78dc6f4, ``doc/reports/drivers_midpoints_side_states.txt``): 5280 midpoints over every state's tables, no miss, and the nearest to its bound the AOI22xp5 B2 rise delay at 240 ps and 8.64 fF (-2.80%, 0.56 of the bound). At the other eight corners these cells rest on signoff's between-point checks of the release run alone. The interpolation is tested in ``tests/test_table.py`` on a table whose corners all differ, off the grid in both axes and in the last interval.

The written Liberty
-------------------

One library per corner, ``build/lib/CORNER/jiffywire_asap7_CORNER.lib``, is written by ``jiffywire/drivers/liberty.py``. It holds every cell characterised at that corner so far. A run of ``characterise`` keeps the cells that the corner's library already held and characterises them again beside the new ones, mostly from the run cache, so a library never loses a cell (Yosys's ``abc`` needs at least three cell classes to map a design). The library is read, characterised and written under a lock of its corner, ``build/locks/lib.CORNER.lock``, so two runs at one corner take turns, and it is written beside and renamed, so a reader never sees half of it. CI removes ``build/lib`` first, so its libraries hold exactly the configuration's three cells.

Each library carries the kit header's units and thresholds, the corner's ``voltage_map``, nominal conditions and ``operating_conditions``, one ``lu_table_template`` per grid, shared by the cells that have it and named by its size as the kit names ``delay_template_7x7_x1`` (``delay_template_7x7_1``, then ``delay_template_7x7_2`` for another 7 by 7 grid), and for each cell its ``area``, ``pg_pin`` groups for VDD and VSS as the kit has them, input pins with ``capacitance``, ``rise_capacitance``, ``fall_capacitance`` and ``max_transition`` (the last slew index), and the output pin with its ``function``, ``max_capacitance`` (the last load index) and one ``timing`` group per arc with ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition``. A table that is not the grid's size or holds a value that is not finite stops the writer. The library's ``comment`` attribute names the command that wrote the file and its ``revision`` the commit; a double quote, backslash or line break in either stops the writer. ``doc/samples/INVx1_ASAP7_75t_R_tt_0p70v_m40c.lib`` is a sample, written by ``jiffy-wire characterise INVx1_ASAP7_75t_R --corner tt_0p70v_m40c`` at 13a979f, whose tables are those of the earlier sample at a79ff86.

Power
-----

Each written arc has an ``internal_power`` group under the output pin, with the arc's ``related_pin``, its ``when`` where the arc is conditional (none for the default arc), ``related_pg_pin : VDD``, and ``rise_power`` and ``fall_power`` tables on the grid of its timing tables, each on a ``power_lut_template`` of the same indices. An entry is the internal energy of the transition that leaves the output rising or falling, defined as follows.

- The transient deck integrates the current of the VDD source over the whole run, and the energy drawn is VDD times that charge.
- Where the output rises, the energy that VDD gave the load is removed: C_load x VDD x V_end, where V_end is the output level at which the run stopped. C_load x VDD^2 is not used, because the run stops within 1% of the rail, and that term would remove up to 1% of C VDD^2 too much, which at the largest loads is as large as the internal energy itself (INVx1's rise_power at 46 fF fell from 0.24 to 0.034 fJ with it). A falling output takes nothing from VDD for its load.
- The leakage over the run is removed: the leakage power of the input state before the switch, from the start of the run to the input's threshold crossing, and that of the state after it, from there to the end of the run.

Energies are written in the library's energy unit, voltage_unit x current_unit x time_unit of the kit header (1 V x 1 mA x 1 ps = 1 fJ for ASAP7). A falling output's internal energy is often negative, because the rising input returns charge to VDD through the gates of the pull-up. Such entries are kept as measured, which Liberty allows. At tt_0p70v_25c, 46 of 49 fall_power entries of INVx1, 533 of 784 of AOI22xp5 and 94 of 196 of XOR2xp5 are negative, and no rise_power entry is (``jiffy-wire characterise INVx1_ASAP7_75t_R AOI22xp5_ASAP7_75t_L XOR2xp5_ASAP7_75t_R --corner tt_0p70v_25c`` at 78dc6f4 with the power change).

The leakage power of an input state is the power that the VDD source and the inputs held high give at the DC operating point of that state, because signoff counts every source. It is written in the header's ``leakage_power_unit`` (1 pW for ASAP7), in one ``leakage_power`` group per state whose ``when`` names every input. ``cell_leakage_power`` is the mean over all input states. The DC deck has no shunt, since the shunts of the extracted nodes drew up to 3.5 times the leakage at -40 C (BUFx8 at tt_0p70v_m40c: 85.9 pW with them, 24.8 pW without).

The measurement is tested in ``tests/test_power.py`` against hand calculations run through the project's own deck and conversion. A stand-in cell of two switches charges a load of C from VDD: the supply gives C VDD^2 within 0.1%, half of it is stored, and the internal energy is zero within the settle share. A falling output draws nothing from VDD, and the leakage of the stand-in is VDD^2 / R. signoff compares each pin's rise plus fall energy at one point and three leakage states per cell within a factor of 1.35. At tt_0p70v_25c the ratios were 0.97 to 1.01 for energy and within 1% for leakage, and at tt_0p70v_m40c BUFx8's energy was the furthest off, at 0.936.

Sign-off
--------

``signoff/drivers-corners.toml`` is kind ``models`` with kit asap7. It includes the corner table and names the three cells, so signoff judges each cell at all nine corners. CI characterises the libraries afresh and then runs ``signoff run`` on the configuration whole. signoff reads each library with OpenSTA and Yosys, checks pins, senses and functions against the transistors, runs each delay and slew table again in ngspice at one grid point and one point between grid points, compares pin capacitance, and compares the tables with the kit's at the corners where the kit has tables. No check of the project's own repeats these. Three cells are also the fewest with which Yosys's ``abc`` maps a design, which is why the corner sample holds all three.

The kit ships no Liberty at -40 C or 125 C, so signoff's reference check notes each mission corner as not compared ("the kit ships none of its cells at tt, 0.7 V, -40 C"), and the configuration says so in a comment. The mission corners are held by the arcs check alone.

``jiffy-wire report drivers-corners`` reads signoff's ``report.json`` and the kit comparison files and writes, per cell and corner, the delay or slew nearest its bound and the median error against the kit. ``doc/reports/drivers.txt`` is that report for ``signoff run signoff/drivers-corners.toml`` at a79ff86, which gave SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure, at a79ff86
     - Value
   * - Delays and slews run again by signoff
     - 288 (8 per cell and corner for INVx1 and BUFx8, 16 for NAND2x2)
   * - Nearest its bound
     - INVx1 A rise delay between grid points at ff_0p77v_0c, 41.16 against 42.36 ps (-2.82%, 0.56 of the bound)
   * - Kit median, tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c
     - 2.70%, 3.63%, 2.04% over 784 entries each (bound 25%)

On values of 10 ps or more, the tables were -1.6% to +1.5% from signoff's runs at grid points, where the two simulations differ only in their settings (signoff integrates by Gear with a looser tolerance), and -2.8% to +0.8% between grid points, where the bilinear interpolation on a grid whose points double adds its own error, as the midpoint run shows.

A cell, arc or corner that misses is left out of the written Liberty and listed in ``signoff/pending`` as ``drivers-corners:liberty:CELL/CORNER/present`` with its measured error. None is listed.

Samples and release library
---------------------------

A sign-off configuration's library must hold exactly its cells, so each configuration names a library folder of its own through its corners' ``lib`` globs. ``build/lib/CORNER/*.lib`` is the shared library that ``write``, the benches and ``ensure_library`` read, and ``signoff/drivers-corners.toml`` writes it with INVx1, BUFx8 and NAND2x2 at the nine corners. ``build/lib/SET/CORNER/*.lib`` is a library set, written as ``jiffywire_asap7_SET_CORNER.lib`` under a lock of its own. ``signoff/drivers-cells.toml`` writes the set ``cells``, the six cells at tt_0p70v_25c, so CI judges every cell and every arc type, and Yosys maps a design with it as with every other library. A fault common to a cell or to a corner is therefore caught in CI, while a fault confined to a side-state cell at a corner other than tt_0p70v_25c is seen only by the release run.

``jiffy-wire release`` builds the set ``release``, the six cells of ``signoff/release/drivers.toml`` at the nine corners, and judges it with ``signoff run --release``. It characterises each cell alone at each corner and takes the CPU time of its ngspice runs as that pair's cost, so the cost table is a true one only from a cold cache, which the report says. XOR2xp5 is left out at the three -40 C corners and listed in ``signoff/pending`` as ``drivers:liberty:XOR2xp5_ASAP7_75t_R/CORNER/present``, because the DC operating point of its state with A high and B low does not converge there without the 1 Tohm shunt, and with the shunt its current would be counted as leakage. The grid of every cell is taken from the TT file of its kit group, since the SIMPLE group's FF file (``asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407``) names its template ``delay_template_7x7`` with a load index twice the x1 one, and the TT and SS files give the same x1 template for every cell.

``doc/reports/release.txt`` is the report of one run, ``jiffy-wire release`` with ``JIFFY_JOBS=8`` on 8 cores from a cold cache, at 9ede5b7 (the report says 9ede5b7-dirty, because the working tree then also held a change to ``doc/nets.rst`` and a change to the Liberty writer that leaves its output the same, neither loaded by the run). signoff's verdict was SIGNOFF OPEN, with the liberty check open on XOR2xp5's absence at the three -40 C corners alone, which ``signoff/pending`` lists, and no release was cut, since the pending list holds rows.

.. list-table::
   :header-rows: 1

   * - Figure, release run
     - Value
   * - Worst arc error over its bound, per cell over the nine corners
     - INVx1 0.56, AOI22xp5 0.55, XOR2xp5 0.49, NAND2x2 0.38, MAJx2 0.32, BUFx8 0.28
   * - Kit median, tt_0p70v_25c, ss_0p63v_100c, ff_0p77v_0c
     - 2.09%, 3.02%, 1.57% over 6468 entries each (bound 25%)
   * - Cost
     - 3182 core-seconds for 51 cells and corners (21807 ngspice runs), about 8 minutes of wall time; per corner 3 to 5 core-seconds for INVx1, 24 to 41 for BUFx8, 29 to 45 for NAND2x2, 50 to 77 for XOR2xp5, 95 to 157 for AOI22xp5 and 100 to 145 for MAJx2

Yosys maps a design
-------------------

``python3 -m jiffywire.drivers.yosys_map build/lib --design tests/cases/parity4.v`` maps a 4-bit parity tree with ``abc -liberty`` once for every Liberty under ``build/lib``, checks that the mapped netlist uses only cells of that file and holds at least one, and proves it equal to the source with a SAT miter over the cells' Liberty functions (``read_liberty`` without ``-lib``). An undecided proof, a cell from elsewhere, an empty map or a Yosys error fails. CI runs it on the nine libraries. The tests show that a library without NAND2 fails and that a planted change to the source fails the proof.

Cost
----

The characterisation at nine corners is 3528 transients and 27 DC decks. On this machine with 8 workers it took 163 s of wall time and about 1050 core-seconds (BUFx8 and NAND2x2 at the largest loads and slews cost the most, up to about 1.3 s a run). In ``.ci/run`` pinned to 2 cores at a527230 it took 494 s, and signoff's judgement of the nine libraries about 20 s more. The midpoint rule at nine corners took about 2240 core-seconds and runs outside CI.

Limits
------

- Wire resistivity and the wire model are not involved here. The driver nets that join the two come in the nets issues.
- The input is a straight ramp, as signoff drives it by default. The kit's own tables were made with a pre-driver waveform, which is one reason the kit median is not zero.
- The characteriser sets no count limit on ngspice's own iterations. A deck whose operating point does not converge can run for minutes, and only CI's own time-out would stop it, as the NAND2x2 at -40 C did before the abstol was set.
- A fault confined to one cell at one corner is caught by signoff only at the grid and between-grid points that it picks. The midpoint run covers every interval, but outside CI.
