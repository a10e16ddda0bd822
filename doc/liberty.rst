Views of state-holding cells
============================

A state-holding cell is modelled in Liberty with a ``statetable`` whose internal node is the output. C2_X1 is the first such cell. Its node IQ is set when A and B are both 1, cleared when both are 0, and kept otherwise, and the output Y carries IQ through its ``state_function``. The Verilog model keeps the same state in a user-defined primitive. Both views are written from the cell metadata and the characterisation runs, as for the combinational cells.

Liberty form
------------

The C2_X1 cell of ``snugring_tt_1p20V_25C`` opens as follows (leakage groups and tables left out).

.. code-block:: text

   cell (C2_X1) {
     area : 26.208;
     statetable ("A B", "IQ") {
       table : "L L : - : L, \
                L H : - : N, \
                H L : - : N, \
                H H : - : H";
     }
     pin (Y) {
       direction : "output";
       state_function : "IQ";
       max_capacitance : 0.3;
       timing () {
         related_pin : "A";
         timing_sense : positive_unate;
         timing_type : combinational;
         ...

A and B each have one combinational, positive unate arc to Y, with no ``when`` condition. The output moves only where the other input already agrees with the new level, so each edge of each arc has exactly one side state. It is measured in that state, which is also the slowest one its conditions allow.

=====  ===========  ===================================
arc    output edge  state before the input edge
=====  ===========  ===================================
A, Y   rise         A = 0, B = 1, Y = 0
A, Y   fall         A = 1, B = 0, Y = 1
B, Y   rise         A = 1, B = 0, Y = 0
B, Y   fall         A = 0, B = 1, Y = 1
=====  ===========  ===================================

Leakage is given for the six stable states. A held state is named by its inputs and its output, so the conditions are ``!A&!B&!Y``, ``!A&B&!Y``, ``!A&B&Y``, ``A&!B&!Y``, ``A&!B&Y`` and ``A&B&Y``. The cell figure is the mean of the six.

Cell metadata
-------------

The next-state function of every storage node is given in a ``[state]`` table of the cell's ``cell.toml``, in terms of the inputs and the node itself. The output functions may then name the node.

.. code-block:: toml

   [state]
   IQ = "A & B | IQ & (A | B)"

   [function]
   Y = "IQ"

A cell whose inputs may not take every combination gives the allowed ones in a ``legal`` key, a function of the inputs alone with the same meaning as signoff's key of that name. ASVHB_OR2 has ``legal = "!(A_T & A_F) & !(B_T & B_F)"``, so that each input pair carries a dual-rail code.

The ``storage`` key names the storage nodes of the netlist, one for each state node and in the same order, and the ``[index]`` table may give input pins a shorter index by name (see ASVHB_OR2). Both are optional.

From these functions ``snugring/characterise.py`` finds the stable states, the arcs with the side states of each output edge, and the rows of the statetable. An input row whose next value does not depend on IQ gives L or H, and a row that keeps IQ gives N. A node whose next value depends on another node and a state that never settles are refused. A cell without a ``[state]`` table is combinational and is characterised as before.

The stable states are those that legal input changes reach, one pin at a time, from power-up. A state counts as set at power-up only where the inputs set every node whatever it held, which is how signoff's logic and arcs checks start a cell, so the characteriser measures the states that signoff simulates and no other. An input edge that would make an illegal code is never taken.

An arc may move its output one way only. Its timing group then holds only ``cell_rise`` and ``rise_transition`` (or only the fall pair), and its ``internal_power`` group the matching table. An input whose edges move an output on one edge only gets ``capacitance`` and the ``rise_capacitance`` or ``fall_capacitance`` of that edge, and no figure for the other. A trial on a set-only latch made for the purpose (``tests/cases/characterise/cells/SETLATCH``, with a transistor netlist outside the project) was characterised at tt and ss on 2026-12-20 and judged by ``signoff run`` with a configuration of kind models (``--only liberty,logic,arcs``). OpenSTA and Yosys read the one-edge groups with no warning, the pins, senses and specify items passed, logic passed with 11 steps, and arcs passed 24 of 25 items. The item that failed was a delay halfway between grid points (S to Q rise at 800 ps and 8.5 fF, 273.6 ps in the table and 288 ps in ngspice), for which signoff asks for more index points. signoff did not simulate the energy of Q, because it compares a rise and a fall from one related pin and this cell has no such pair.

Characterisation runs
---------------------

Every input edge that moves an output is run as one transient per side state and grid point. The transient starts from the operating point of the side state, with every output loaded by the load of that grid point, and measures every output that the edge moves. A held state has two operating points. The operating point is therefore steered by a ``.nodeset`` on each output and on each storage node, and a transient starts from the same levels given by ``.ic``. The storage nodes are named by the ``storage`` key of the cell metadata, in the order of the ``[state]`` nodes, and each holds the complement of its node (Z of C2_X1 is the complement of IQ). The nodes are reached inside the instance as ``xdut.NAME``, which ngspice matches without regard to case, so the lower-case names of an extracted netlist serve as well. A ``.nodeset`` on the outputs alone let ASVHB_OR2 settle with Q_T at 1 in a state that holds it at 0.

Before and after each edge, every output that moves must lie within 1 % of its rail. Energy is the supply energy in the window, less the leakage of the state that the edge reaches and the load's CV2 on each rising output, and is shared equally among the outputs that move together. Pin capacitance is the input charge over the swing. Decks are split per cell, corner and input pin, with a leakage deck of their own, and each runs in its own folder with one thread.

Where an input edge has more than one side state, every side state is first run at one grid point, the middle entry of the pin's index. For each output that the edge moves, the side state of greatest delay there is kept, and only the kept side states are run over the whole grid. A table entry is the largest delay of the kept side states at that point, with the slew and energy of the same run.

Screening runs take three times the time step of a table run, and they are made at the first corner of the command only. The choice is used at every corner. Both shortcuts were tried on ASVHB_OR2 on 2026-12-20 against a run that screened at tt and ss with the table step. The coarser step moved no screened delay by more than 0.23 % and chose the same side states at tt. At ss, the side states chosen at tt were within 0.001 % of the slowest side state of every edge and output. The side states of one edge often differ by less than that only in inputs that are off the moving path, and the slowest ones differ by up to 20 % from the fastest.

A cell with more than 16 stable states gives its leakage by the levels of its outputs. Each group is measured in at most 16 of its states, spread evenly over the group in the order of the stable states, and the group's figure is the mean of those. A state that is not measured takes that mean wherever the characteriser needs its leakage, as in the energy of an edge that ends in it. A measured state whose outputs are not within 1 % of their levels fails the run.

ASVHB_OR2
---------

The stage is written as a statetable with the nodes IQT and IQF, whose rows come from the ``[state]`` table of its metadata. Q_T and Q_F carry IQT and IQF, LACK is ``!(IQT | IQF)`` and RVALQ is ``IQT | IQF``. RST_N is an input of the statetable, so RST_N low gives L for both nodes, and no ``clear`` attribute is written. Every arc is combinational and has no ``when`` condition.

The data inputs only raise a rail, and the validity inputs only let one fall. RACK and RST_N move the rails both ways. LACK and RVALQ move on every edge that moves a rail, and they are measured in the same transients as the rail.

=========  ===========  =========================  ===========================
input      Q_T          Q_F                        LACK and RVALQ
=========  ===========  =========================  ===========================
A_T, B_T   rise         none                       LACK fall, RVALQ rise
A_F, B_F   rise         rise                       LACK fall, RVALQ rise
LVALA      fall         fall                       LACK rise, RVALQ fall
LVALB      fall         fall                       LACK rise, RVALQ fall
RACK       rise, fall   rise, fall                 both edges
RST_N      rise, fall   rise, fall                 both edges
=========  ===========  =========================  ===========================

Side states
~~~~~~~~~~~

The side states of every arc are those that legal single-pin changes reach from power-up, with ``legal = "!(A_T & A_F) & !(B_T & B_F)"``. They include states with both rails high, which the four-phase protocol never makes, because the legal key limits only the inputs. The characteriser keeps them, and each table is that of the slowest side state it reaches.

The table below gives the side state that was measured for each edge, as the inputs and nodes that are high before the edge. Every other input is low. The count is the number of side states of that edge and output that were screened. It comes from the screening of the run below.

==============  ===========  =====  ================================
input edge      output edge  count  high before the edge
==============  ===========  =====  ================================
A_T rise        Q_T rise     16     B_F, RACK, RST_N, IQF
A_T rise        LACK, RVALQ  8      B_F, RACK, RST_N
A_F rise        Q_T rise     8      B_T, RACK, RST_N, IQF
A_F rise        Q_F rise     8      B_F, LVALA, RACK, RST_N
A_F rise        LACK, RVALQ  8      B_T, RACK, RST_N
B_T rise        Q_T rise     16     A_T, RACK, RST_N, IQF
B_T rise        LACK, RVALQ  8      A_T, RACK, RST_N
B_F rise        Q_T rise     8      A_T, RACK, RST_N, IQF
B_F rise        Q_F rise     8      A_F, LVALA, RACK, RST_N
B_F rise        LACK, RVALQ  8      A_T, RACK, RST_N
LVALA fall      Q_T fall     18     A_T, B_T, RST_N, IQT
LVALA fall      Q_F fall     18     A_F, B_F, RST_N, IQF
LVALA fall      LACK, RVALQ  27     A_F, B_T, RST_N, IQT, IQF
LVALB fall      Q_T fall     18     A_T, B_T, RST_N, IQT
LVALB fall      Q_F fall     18     A_F, B_F, RST_N, IQF
LVALB fall      LACK, RVALQ  27     A_F, B_T, RST_N, IQT, IQF
RACK rise       Q_T rise     21     A_T, B_T, LVALB, RST_N, IQF
RACK rise       Q_F rise     7      A_F, B_F, LVALB, RST_N
RACK rise       LACK, RVALQ  16     A_T, B_T, LVALB, RST_N
RACK fall       Q_T fall     17     A_T, B_T, RST_N, IQT
RACK fall       Q_F fall     15     A_F, B_F, RST_N, IQF
RACK fall       LACK rise    23     A_F, B_T, RST_N, IQT, IQF
RACK fall       RVALQ fall   23     A_T, B_T, RST_N, IQT
RST_N rise      Q_T rise     12     A_T, B_T, LVALA, LVALB, RACK
RST_N rise      Q_F rise     4      A_F, B_F, LVALA, LVALB, RACK
RST_N rise      LACK, RVALQ  16     A_T, B_T, LVALA, LVALB, RACK
RST_N fall      Q_T fall     122    A_T, B_T, LVALA, IQT
RST_N fall      Q_F fall     114    A_F, B_F, LVALA, IQF
RST_N fall      LACK, RVALQ  173    A_F, B_T, LVALA, IQT, IQF
==============  ===========  =====  ================================

A rail rises slowest with the other rail already high and falls slowest with both rails high, because the LACK and RVALQ gates then see both inputs change. Between the fastest and the slowest side state of one edge the delay differs by up to 20 % (RST_N falling to LACK rising, 772 ps against 900 ps at tt, 0.24 ns and 0.04 pF).

Index and leakage
~~~~~~~~~~~~~~~~~

The ``[index]`` table of the stage's metadata gives its pins shorter indices than the library's. The data pins take the ``data`` index and the validity, acknowledge and reset pins the ``control`` index, both defined in ``INDICES`` of ``snugring/characterise.py``. A table of either index names the library template and gives its own ``index_1`` and ``index_2``. OpenSTA and Yosys read these tables with no warning in signoff's liberty check. The ``max_transition`` of each input and the ``max_capacitance`` of each output are the last points of the shortest index of their arcs.

=======  ==========================  ==============================
index    input slew (ns)             load (pF)
=======  ==========================  ==============================
data     0.01, 0.12, 0.24, 0.5       0.001, 0.013, 0.025, 0.05
control  0.01, 0.24                  0.001, 0.05
=======  ==========================  ==============================

Each index holds 0.24 ns and 0.05 pF, where the Verilog delays are read, and starts below that point, so that every slow-corner table reaches below the typical delay of the Verilog view. The outputs of the stage therefore have a ``max_capacitance`` of 0.05 pF, which lies within the 40 fF to 60 fF of a block net with eight inputs.

The stage has 301 stable states. Its leakage is given by the levels of its outputs, in four groups, each measured in 16 of its states. The figures below come from ``make library`` on 2026-12-20, on the extracted netlist of the stage with its storage capacitors. The gate current of the capacitor of each null rail is most of the leakage at tt, so the all-null group leaks most there.

============================  ===========  ===========
condition                     tt (pW)      ss (pW)
============================  ===========  ===========
``!Q_T&!Q_F&LACK&!RVALQ``     1598.7       2117
``!Q_T&Q_F&!LACK&RVALQ``      1076.5       2506.3
``Q_T&!Q_F&!LACK&RVALQ``      1109.2       2696.4
``Q_T&Q_F&!LACK&RVALQ``       485.02       2106.8
``cell_leakage_power``        1067.3       2356.6
============================  ===========  ===========

Cost
~~~~

The characterisation of ASVHB_OR2 at both corners is capped at 15 CPU-minutes on two cores. Its cost is set by the number of side states and grid points, because every side state of an edge is screened once at the middle of the arc's index and only the slowest is run over the whole index. Screening is made at the first corner only, with three times the time step of a table run. A run on the schematic that screened at both corners with the table step took 1313 s of CPU time, and the two shortcuts moved no screened delay by more than 0.23 %. On the extracted netlist, before the recovery and removal runs were added, it took 13.8 CPU-minutes on two cores, as recorded in *CI time budget*. With them, ``taskset -c 0,1 python3 -m snugring.characterise --cells ASVHB_OR2 --corners tt ss -j 2`` took 714.5 s of CPU time (11.9 CPU-minutes) and 369 s of wall time in a later run on 2026-12-20, on another machine of 8 cores whose other six cores ran short jobs meanwhile. The two figures come from different machines, so the drop from one to the other is not the method's. After the storage capacitors were added and the control index moved to 0.01 ns, the same command took 786.8 s of CPU time (13.1 CPU-minutes) and 412 s of wall time on 2026-12-20, on cores 2 and 3 of a machine whose other cores ran the sizing study, the unit tests and ``make sidestates`` meanwhile.

Checks
~~~~~~

``signoff run signoff/snugring.toml`` was run on 2026-12-20 on the extracted netlist of the stage with its storage capacitors, with the Liberty written by ``make library`` and the legal key of the stage in its ``[[cell]]`` entry. The liberty check passed 57 of 57 items and the logic check 34 of 34. The arcs check passed 231 of 234 items, the recovery and removal items among them. The three that failed are arcs of the falling RST_N, simulated at the 10 ps slew of the control index.

==========  ======  ===============  ===========  ===============  ===========================================
corner      arc     output edge      table        signoff          side state that signoff took as the slowest
==========  ======  ===============  ===========  ===============  ===========================================
tt          RST_N   LACK rise        1057 ps      1005 ps          A_T, B_T, LVALA, LVALB, RACK high
tt          RST_N   RVALQ fall       889.9 ps     841.3 ps         the same
ss          RST_N   RVALQ fall       1442 ps      1366 ps          the same
==========  ======  ===============  ===========  ===============  ===========================================

Each table holds the slowest of every side state that legal single-pin changes reach from power-up, and the arcs check compares it with the slowest of the side states that it simulates itself, which did not hold the slower ones. An earlier run of the same checks on the schematic, before the storage capacitors, showed the same for 17 items of the same edge, and the characteriser's decks gave 428.4 ps for signoff's slowest state of RST_N to Q_T falling at tt against 424.1 ps in signoff, so the two simulations agree on a state that both run. These items stand on signoff/pending as a 'tool:' row.

``python3 -m snugring.sidestates`` stands in for them. It runs every side state of one input edge at one point of the arc's index in a single deck, and fails when the table entry lies more than 5 % or 2 ps from the slowest of them. ``make sidestates`` runs it for the falling RST_N at 0.01 ns and 0.05 pF, the point that signoff's arcs check takes, against the committed Liberty of each corner, in every ``make test``. On 2026-12-20 it gave the following at tt.

======  ===========  ===========  ==========  ===========  ======================
corner  output edge  side states  table       slowest      result
======  ===========  ===========  ==========  ===========  ======================
tt      Q_T fall     122          583.7 ps    583.7 ps     pass
tt      Q_F fall     114          567.0 ps    567.0 ps     pass
tt      LACK rise    173          1057.2 ps   1057.2 ps    pass
tt      RVALQ fall   173          889.9 ps    889.9 ps     pass
======  ===========  ===========  ==========  ===========  ======================

The Verilog view reads each delay from the tt table at 0.24 ns and 0.05 pF. The project's Verilog writer requires that entry to lie within the table of every corner. With the shorter indices as first drawn, starting at 0.04 ns and 0.006 pF, and with the delay point then at 0.12 ns and 0.013 pF, it refused the stage, because its ss tables started above the tt delays (A_F to Q_F rising was 0.239 ns at tt, with a smallest ss entry of 0.271 ns). The entry itself is judged, and its rounding to the 1 ps of the view is only written, because an entry at the corner of the two-point control index rounds past that index's own largest entry. With the storage capacitors the control index first ran from 0.12 ns, and the writer refused the stage again, because the ss tables of RACK and RST_N to the rising rails started above the tt delays (RACK to Q_F rising was 0.699 ns at tt, with a smallest ss entry of 0.748 ns). The control index therefore starts at 0.01 ns.

Recovery and removal
~~~~~~~~~~~~~~~~~~~~

RST_N clears both rails, and its release races the falling edge of RACK, which closes the stage. With a valid code and RACK high, a rail that RST_N releases early enough evaluates and is held once RACK falls, and one released later stays clear. The release is therefore constrained by ``recovery_falling`` and ``removal_falling`` groups in pin RST_N, related to RACK, each with a ``rise_constraint`` table. There is no such edge relative to RACK rising, because the stage evaluates on the release of RST_N whenever RACK is high. Earlier scalar trials of ``recovery_rising`` and ``removal_rising`` were refused by signoff's arcs check for that reason ("by the function it is the other edge of RACK that stores").

The pair is named in the metadata of the stage.

.. code-block:: toml

   [recovery]
   RST_N = { related = "RACK", edge = "fall" }

The side states are found from the functions of the cell. They are the stable states with RACK high from which releasing RST_N before the fall of RACK leaves other outputs than releasing it after. For ASVHB_OR2 these are the four valid codes, each held once RACK falls by LVALA, by LVALB or by both, which makes 12 states. With both validity inputs low the rail is cleared by pre-charge either way.

From each side state, the characteriser bisects the offset from the middle of RST_N's rise to the middle of RACK's fall over 0 ns to 1 ns in eight runs, to a bracket of 3.9 ps. A run counts as moved when any output that the early release changes passes the middle of its swing at any time, so an output that glitches and falls back also counts. All eight runs of a side state are made in one ngspice session by a loop of its control language, with a time step of at most 20 ps. Recovery is the upper end of the bracket plus a 10 ps guard, and removal is the guard less the lower end. Each table entry is the worst over the side states run, the greatest recovery and the greatest removal.

The tables are indexed by the slew of RACK (``index_1``, ``related_pin_transition``) and the slew of RST_N (``index_2``, ``constrained_pin_transition``), over the control index of both pins. As for the delays, all 12 side states are first run at the middle entry of that index (0.24 ns for both pins) at the first corner. The side state that moves latest, which sets recovery, and the one that stands earliest, which sets removal, are kept and are run over the whole table at every corner. At tt in the ``make library`` run of 2026-12-20 these were the true rail with A_T, B_F and LVALA high (moved between 476.6 ps and 480.5 ps) and the true rail with A_F, B_T and LVALB high (stood up to 460.9 ps). The codes and validity inputs moved the bracket by up to 16 ps.

=======  ==========  =========  ====================  ===================
corner   RACK slew   RST_N      recovery_falling      removal_falling
                     slew
=======  ==========  =========  ====================  ===================
tt       0.01 ns     0.01 ns    314.7 ps              -271.3 ps
tt       0.24 ns     0.24 ns    490.5 ps              -450.9 ps
ss       0.01 ns     0.01 ns    510.0 ps              -450.9 ps
ss       0.24 ns     0.24 ns    709.2 ps              -654.1 ps
=======  ==========  =========  ====================  ===================

These come from ``make library`` on 2026-12-20, on the stage with its storage capacitors, which slow the evaluation that the release must finish before RACK falls. signoff's arcs check simulates the stage again at one grid point of each table, where it must work at the value and be disturbed 30 % short of it. In the ``signoff run signoff/snugring.toml`` of 2026-12-20 it took the point of 10 ps slews on both pins, and all four items passed. At tt recovery worked at 330.6 ps and was disturbed at 220.3 ps, and removal worked at −255.3 ps and was disturbed at −352.6 ps. At ss recovery worked at 536.1 ps and was disturbed at 357 ps, and removal worked at −424.8 ps and was disturbed at −586.2 ps. The release decks took 68 s of CPU time in a trial on the stage before its storage capacitors (29 s for the screen and 19 s to 20 s for each corner).

Table index
-----------

The library templates hold an index of ten input slews and ten loads, and every table of INV_X1 and C2_X1 uses it. A cell may give some of its pins a shorter index in its metadata, as ASVHB_OR2 does.

=============================  ==============================================================
index                          points
=============================  ==============================================================
input slew (ns, 30 % to 70 %)  0.01, 0.02, 0.04, 0.07, 0.12, 0.17, 0.24, 0.5, 1.2, 2.5
load (pF)                      0.001, 0.0025, 0.006, 0.013, 0.025, 0.04, 0.05, 0.07, 0.15, 0.3
=============================  ==============================================================

The index covers the range of the kit's sg13g2_stdcell Liberty, whose tables run from 0.0186 ns to 2.5074 ns of input slew, measured from 20 % to 80 %, and from 0.001 pF to 0.3 pF. The ``max_capacitance`` of every output and the ``max_transition`` of every input are the last points of the index. The points lie closest between 0.12 ns and 0.24 ns and between 0.025 pF and 0.07 pF, where the nets of a block lie. A net of eight C2_X1 inputs and 100 um of wire is 40 fF to 60 fF. The points 0.12 ns and 0.013 pF are kept, because the Verilog delays and the kit studies are read there.

Five points on each axis are not enough for this range. With the earlier index of five slews up to 1.2 ns and five loads up to 0.12 pF, bilinear interpolation at 0.2 ns and 0.06 pF already gave transitions 7 % to 9 % above the simulation, and over the kit's range the cells of a five-point grid are wider still. With ten points, ``make characterise JOBS=2`` took 544 s of CPU time on 2026-12-20, against 144 s for the five-point index on the same day. After the runs were split into one transient for each side state and grid point, ``taskset -c 0,1 make characterise verilog JOBS=2`` took 414 s of CPU time for the characterise step (402 s user and 12 s system) on the same day, and each C2_X1 deck took about 95 s of wall time.

Interpolation was checked at 0.2 ns and 0.06 pF, which lies inside a grid cell. ``studies/inverter_edges.py`` simulates INV_X1 there in an ngspice deck of its own, on the extracted netlist, and reads delays and slews from the waveforms. Its results below come from ``PYTHONPATH=. python3 studies/inverter_edges.py``, run on 2026-12-20 against the committed Liberty of this index. The difference is that of the interpolated table against the simulation.

======  ==================  ==========  =========  ==========
corner  figure              simulation  Liberty    difference
======  ==================  ==========  =========  ==========
tt      delay, Y rising     307.63 ps   307.63 ps  0.00 %
tt      delay, Y falling    278.58 ps   278.42 ps  -0.06 %
tt      slew, Y rising      159.53 ps   161.25 ps  +1.08 %
tt      slew, Y falling     122.80 ps   124.56 ps  +1.43 %
ss      delay, Y rising     414.68 ps   414.66 ps  0.00 %
ss      delay, Y falling    377.25 ps   377.25 ps  0.00 %
ss      slew, Y rising      246.35 ps   246.39 ps  +0.02 %
ss      slew, Y falling     199.69 ps   199.82 ps  +0.07 %
======  ==================  ==========  =========  ==========

The same run against the Liberty of commit e9d906c, with the five-point index, gave +7.24 % and +8.78 % for the tt slews and -2.55 % for the tt falling delay. The unit test ``test_interpolation_between_grid_points_in_ngspice`` repeats the check with the characteriser's own decks on the schematic netlist of INV_X1 at both corners, and fails beyond 2 %.

Interpolation is not within 2 % over the whole index. A sweep of INV_X1 at 25 slews by 25 loads, made while the index was chosen with a script that is not part of the project, was read at nine points inside every grid cell (the script of that sweep was not kept, so these figures cannot be made again as they stand). Between 0.12 ns and 0.24 ns and between 0.025 pF and 0.07 pF it found at most 2.0 %. Between 0.07 ns and 0.5 ns and between 0.013 pF and 0.07 pF it found up to 4.0 %. The largest errors lie in the wide cells of slow inputs, with transitions up to 5.9 % (tt, near 0.85 ns and 0.23 pF) and 6.5 % (ss, near 0.71 ns and 0.11 pF) above the simulation and delays up to 4.2 % below it (near 0.85 ns). The transition is overstated where it changes from following the input to following the load, which runs diagonally through the table. Holding 2 % everywhere would take about 15 points on each axis. C2_X1 was not swept.

Input waveform
--------------

The input of every characterisation run is a straight ramp from rail to rail, and the index slew is its time from 30 % to 70 % of the swing. The kit's tables were made with a shaped input edge, and the kit's Liberty gives no driver waveform. At slow slews the two libraries therefore see different input edges for the same index value, and their figures at slow slews are not comparable.

Leakage
-------

The leakage of a state is the power that VDD delivers plus the power that every input held at 1 delivers into the cell. The second part is gate tunnelling of the input devices, which the driving cell supplies. A driving cell is characterised with its output open, so its own figure does not contain this current, and it is counted once, at the cell that receives it. An input held at 0 carries gate current out of the cell, and that power is already in the VDD figure. signoff's arcs check also takes the leakage from all sources.

The figures of C2_X1 in state A&B&Y at tt show the split. They come from the leakage operating points (``leak5``) of the C2_X1 deck in ``make characterise`` on 2026-12-20.

==================  ==========  =========
source              current     power
==================  ==========  =========
VDD                 52.877 pA   63.45 pW
A, held at 1.2 V    16.681 pA   20.02 pW
B, held at 1.2 V    17.238 pA   20.69 pW
leakage in Liberty              104.15 pW
==================  ==========  =========

Gate tunnelling is 39 % of that figure.

Internal energy
---------------

Each ``rise_power`` and ``fall_power`` entry is the energy that VDD delivers in the window of the edge, from the start of the input ramp to the start of the next step. The leakage of the state reached, taken from VDD alone, is subtracted over the window, and on a rising output the load's CV2 is subtracted too. The energy that charges the input pin is left to the net that drives it.

Because of this split, INV_X1 has negative ``fall_power`` entries at every load for input slews up to 0.24 ns, and at the larger loads for 0.5 ns, at both corners. The lowest is -0.78 fJ at tt. When A rises, the charge that it drives into the gate of the PMOS flows on through the gate's capacitance to the source and the n-well, which are on VDD, so VDD takes charge back in the window of the falling output. The same charge is drawn from VDD again when A falls, in the window of the rising output. At 1.2 ns and 2.5 ns the short-circuit current of the slow input outweighs it, and every entry is positive. The sum of one rise and one fall entry is the energy of a full cycle and is always positive. signoff's arcs check compares that sum (4.141 fJ against 4.13 fJ in ngspice at tt, 0.01 ns and 0.001 pF).

The entries at 0.01 ns and 0.001 pF were worked out again from the supply current of a transient of the study deck above, run in the same command. The supply charge is the integral of the VDD current over each window, and the energy is that charge times VDD, less the window's leakage and, for the rising output, less the load's CV2 (1.44 fJ at tt and 1.166 fJ at ss). The leakage term is at most 0.001 fJ. A second run of the same deck holds Y at VDD with a source in place of the load, so that only the charge coupled from A into VDD remains.

======  ===========  =============  ===========  ===========  =====================
corner  output edge  supply charge  energy       Liberty      supply charge, Y held
======  ===========  =============  ===========  ===========  =====================
tt      rise         5.1279 fC      4.7135 fJ    4.7125 fJ    0.7982 fC
tt      fall         -0.47602 fC    -0.57127 fJ  -0.57168 fJ  -0.79808 fC
ss      rise         4.6623 fC      3.8687 fJ    3.8681 fJ    0.68985 fC
ss      fall         -0.2475 fC     -0.26826 fJ  -0.26847 fJ  -0.68989 fC
======  ===========  =============  ===========  ===========  =====================

With Y held, a rising A returns 0.798 fC to VDD at tt. The loaded edge returns 0.476 fC, so about 0.32 fC is drawn through the PMOS while it turns off. The kit's Liberty splits the energy otherwise. Its sg13g2_inv_1 has positive and nearly equal entries for both edges (1.518 fJ rising and 1.549 fJ falling at 0.0186 ns and 0.001 pF, tt), so only the sum of the two edges can be compared between the libraries.

Verilog model
-------------

``cells/C2_X1/model.v`` instantiates the primitive ``C2_X1_state``, which starts at x. Inputs that agree set the state, inputs that disagree keep it, and an x state stays x until the inputs agree. An unknown input keeps a known state only where both of its levels would keep it. ``snugring/verilog.py`` adds the specify delays from the tt Liberty, as for the other cells. A primitive's name must begin with its cell's name, so that the views of every cell can be compiled together, and the model of a state-holding cell must hold a primitive. A unit test runs the committed view in Icarus and expects x at time 0 and while the inputs disagree, and a known value only after A and B agree.

Forms tried
-----------

Two forms were written for C2_X1 with the same characterised tables, leakage and capacitance. The first is the statetable above. The second replaces the statetable with ``latch (IQ, IQN)`` whose ``enable`` is ``!(A^B)`` and whose ``data_in`` is A, and gives Y the ``function`` IQ. Each form was put into a copy of the project and read by the following tools on 19 December 2026:

* OpenSTA 3.1.0, with ``read_liberty`` of the tt library and a timing run of C2_X1 driving INV_X1 (input slew 0.12 ns, load 0.013 pF, ``report_checks -unconstrained`` from each input port and ``report_edges`` of C2_X1),
* Yosys 0.69+post (git sha1 v0.69), with ``read_liberty -lib`` and with ``read_liberty``,
* signoff 1.6c, with ``signoff run signoff/snugring.toml --only liberty,logic,arcs -v``.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - tool
     - statetable with IQ as the output
     - latch with enable A XNOR B and data A
   * - OpenSTA, ``read_liberty``
     - no warning
     - ``Warning 1121: cell snugring_tt_1p20V_25C/C2_X1 no latch enable found for A -> Y.``
   * - OpenSTA, timing run
     - A to Y and B to Y are combinational arcs. The path from A is timed with 0.1818 ns through C2_X1 and the path from B with 0.1875 ns.
     - A to Y becomes a latch D to Q arc with no enable and a delay of 0.00, and no path from A is found. B to Y is timed as before.
   * - Yosys, ``read_liberty -lib``
     - reads four cell types
     - reads four cell types
   * - Yosys, ``read_liberty``
     - ``ERROR: Missing function on output Y of cell C2_X1.``
     - reads four cell types
   * - signoff liberty
     - passes, 46 of 46 items
     - fails at tt and ss with the OpenSTA warning above
   * - signoff logic
     - passes, 19 steps agree with the Liberty and with the Verilog at tt and ss
     - passes, as for the statetable
   * - signoff arcs
     - passes, 107 of 107 items, with every delay and slew within 1 % of its own ngspice run
     - passes, 107 of 107 items

The statetable form is the one that every check accepts, so it is used. Yosys builds no model from a statetable, so a flow that maps logic onto snugring cells must read the library with ``read_liberty -lib``. An earlier trial of the statetable form with placeholder tables was read by the same three checks, and only the arcs check failed, on the numbers. The latch form was not taken further, and no form with a reset pin has been tried yet.

Leakage of TIE
--------------

signoff's arcs check simulates no arc of TIE, because TIE has no input, so its leakage was simulated a second time apart from the characteriser. The bench ``benches/tie_leakage.sp`` holds TIE with both outputs unloaded and prints the supply current and the leakage power at the operating point. It was run on 2026-12-20 on the extracted netlist of commit 838935a, with ``signoff sim signoff/snugring.toml tie_leakage`` at each corner of the library.

=====================  ==============  ================  ===================
point                  supply current  leakage, bench    leakage, Liberty
=====================  ==============  ================  ===================
tt, 1.20 V, 25 C       17.033 pA       20.44 pW          20.44 pW
ss, 1.08 V, 125 C      5.1328 pA       5.5434 pW         5.54 pW
ss, 1.08 V, 25 C       2.3084 pA       2.493 pW          not characterised
=====================  ==============  ================  ===================

The two figures agree to the four digits that the Liberty keeps.

TIE leaks less at the slow corner than at the typical one because its whole supply current is gate tunnelling, not subthreshold conduction. XP0 and XN1 are fully on, and the current through their gate oxide flows out through the diode-connected devices XN0 and XP1 that hold their gates. ``benches/tie_gate_current.sp`` reads the gate current of each output device and the drain current of each diode by its schematic name, so it runs with ``signoff sim ... --schematic``. The runs below were made on 2026-12-20 on the schematic of TIE.

=====================  ==============  ===========  ===========  ==========================
point                  supply current  gate of XP0  gate of XN1  share of the supply current
=====================  ==============  ===========  ===========  ==========================
tt, 1.20 V, 25 C       18.441 pA       8.9753 pA    9.466 pA     100 %
tt, 1.08 V, 25 C       11.312 pA       6.2735 pA    5.0382 pA    100 %
ss, 1.08 V, 25 C       2.5331 pA       1.5678 pA    0.96532 pA   100 %
ss, 1.08 V, 125 C      5.7669 pA       3.5165 pA    2.2505 pA    100 %
=====================  ==============  ===========  ===========  ==========================

Tunnelling falls steeply with the oxide field. The lower supply of the slow corner takes the current to 0.61 of its typical value, and the slow process, whose oxide the kit's ``mos_ss`` section makes 4 % thicker (``toxo`` of 1.04), takes it to 0.22 of that. The rise from 25 C to 125 C only multiplies it by 2.3, so the slow hot corner leaks less than the typical one. The schematic draws 8 % more than the extracted netlist, because the extracted devices carry the drawn diffusion areas in place of the model's defaults.
