Benches of the state-holding cells
==================================

A state-holding cell is judged in a closed handshake loop. Behavioural ngspice sources stand in for the cells around it and react to its output after programmable delays, so the cell is never driven by a fixed time table. Every partial state of the inputs is held for a long stall while a leakage stress pulls the storage node towards the other rail, and the keeper must hold the node. A second bench ramps the supply with the inputs agreeing and requires the cell to settle to their value.

The benches run under signoff through ``[[bench]]`` and ``[[spec]]`` entries of the library's signoff configuration, on the netlist that ``signoff extract`` writes from the layout. signoff supplies the models, the temperature and the supply ``vdd`` of each point. Each run is one ngspice process with one thread.

Handshake environment
---------------------

``benches/handshake_env.sp`` holds the parts of the environment that every stateful cell shares. The responder ``hs_respond`` drives one cell input from the cell's output. It reads ``ack`` and ``go`` through an ``adc_bridge`` at half the supply, inverts ``ack``, gates it with ``go`` in a ``d_and`` that carries the programmed delays, and drives ``out`` through a ``dac_bridge`` with straight ramps from 0 to ``vdd``. Before ``go`` rises, ``out`` is low, so every cell starts from its all-null code and settles there by itself.

=========  ===============================================================
parameter  meaning
=========  ===============================================================
rise       delay from ``ack`` falling (with ``go`` high) to ``out`` rising
fall       delay from ``ack`` rising to ``out`` falling
ramp       rise and fall time of ``out``, 0 to ``vdd``
=========  ===============================================================

The dual-rail stages use three further parts of the same file. Each source drives one dual-rail input and its validity signal from the stage's LACK, the sink drives RACK from the stage's output rails, and a counter chooses the code that the sources drive in each cycle.

=========  ============================  =======================================================================
part       ports                         behaviour
=========  ============================  =======================================================================
hs_source  ack go code late t f valid    While ``go`` is high, the rail that ``code`` selects (``t`` for high, ``f`` for low) rises ``rise`` after ``ack`` rises and falls ``fall`` after ``ack`` falls. ``valid`` follows that rail at once, or ``lag`` later on both edges while ``late`` is high.
hs_sink    t f out                       ``out`` is the NOR of ``t`` and ``f`` after ``delay`` on both edges, so it is high from the start.
hs_code    ack a b odd even              ``a`` and ``b`` start at ``first`` and ``second`` and step through 00, 10, 11 and 01, ``step`` after each rise of ``ack``. ``odd`` is the XOR of ``a`` and ``b``, and ``even`` is its inverse.
=========  ============================  =======================================================================

The counter must not change ``code`` or ``late`` while a source holds its data or its delayed validity high. Its ``step`` is therefore longer than the ``lag`` of the sources and shorter than their shortest ``rise``. A first version changed them as LACK rose, while the delayed validity of a source was still high, and the source raised its validity again for 10 ns.

Handshake bench of C2_X1
------------------------

``benches/handshake_c2.sp`` closes two four-phase loops, each around its own C2_X1. In each loop both inputs follow the inverted output, one after a fast delay and the other after a slow one. The fast input therefore moves first on every edge, and the cell waits in a partial state until the slow input follows. The first loop has A fast and the second has B fast, so each input is raised and nulled separately, in each order, and the four partial states below are each held in a stall once per cycle.

======  ==========  ===========  ======================  ==========================
loop    first in    stall state  Z held by               stress on Z
======  ==========  ===========  ======================  ==========================
1       A           A=1 B=0 Y=0  XP3 and XP5 (hold 0)    10 nA drawn towards VSS
1       A           A=0 B=1 Y=1  XN3 and XN5 (hold 1)    10 nA driven towards VDD
2       B           A=0 B=1 Y=0  XP3 and XP4 (hold 0)    10 nA drawn towards VSS
2       B           A=1 B=0 Y=1  XN3 and XN4 (hold 1)    10 nA driven towards VDD
======  ==========  ===========  ======================  ==========================

The stress is a behavioural current source into Z, switched by the level of the slow input. During a stall the slow input still carries the old output, so Z must be its inverse, and the source always pulls Z towards the rail that it does not hold. The source stays on outside the stalls too, where 10 nA is small against the series stacks that drive Z.

The loop timing is set by parameters of the deck:

=========  =======  ================================================================
parameter  value    meaning
=========  =======  ================================================================
fast       20 ns    delay of the first input after the output
slow       250 ns   delay of the second input after the output
phase      20 ns    time allowed for one output transition
ramp       0.1 ns   input rise and fall time
cycles     3        cycles the run must complete
start      20 ns    time at which ``go`` rises
stress     10 nA    leakage stress into Z
cload      5 fF     load on Y
=========  =======  ================================================================

Each stall lasts slow − fast, which is 230 ns from the first input's edge to the second's. The run stops at start + cycles × 2 × (slow + phase), which is 1640 ns, so three cycles complete only if the transitions take no more than a phase each on average, and a fourth can never fit. The phase was set from the slowest point, ss at −40 C and 0.6 V, where the worst delay on the extracted netlist is 7.5 ns, so a transition there may take 2.6 times as long before the bench fails. Time steps are allowed to grow to 5 ns during the stalls, and reltol is 1e-4. With these settings the worst droop was within 1.1 % of a run with 10 ps steps.

Each loop holds two partial states, and every figure is first taken for each partial state over the cycles of the run. The states are named by their inputs and held output as in the table of stalls (for example ``a1b0_y0``), and a stall lasts while both inputs are within 0.1 % of opposite rails.

=====================  ====  =========================================================================
figure                 unit  definition
=====================  ====  =========================================================================
stall_STATE_ns         ns    shortest time from the fast input's edge that enters the state to the slow input's edge that ends it
delay_STATE_ns         ns    longest delay from the slow input's edge that ends the state to the edge of Y that follows, both at half the supply
droop_STATE_pct        %     largest departure of Z from its rail at any time in the state
held_STATE_pct         %     largest departure of Z from its rail 10 ns before the state ends
output_STATE_pct       %     largest departure of Y from its held level in the state, after the kick
=====================  ====  =========================================================================

The rows of the specification judge the worst of the four states, and the number of cycles:

==================  ====  ===========================================================  ==============
figure              unit  definition                                                   limit
==================  ====  ===========================================================  ==============
cycles                    falls of Y in the run, the lesser of the two loops               at least 3
delay_ns            ns    greatest ``delay_STATE_ns``                                   at most 20
stall_ns            ns    least ``stall_STATE_ns``                                      at least 200
droop_pct           %     greatest ``droop_STATE_pct``                                  at most 10
output_pct          %     greatest ``output_STATE_pct``                                 at most 10
held_pct            %     greatest ``held_STATE_pct``                                   none
==================  ====  ===========================================================  ==============

``droop_pct`` includes the step that charge sharing gives Z as the fast input changes. In the state A=1 B=0 Y=1, B turns XP2 on while XP1 is off, and the charge left on the node between them reaches Z. This step is the largest part of ``droop_pct`` at 1.2 V. ``held_pct`` is what the stress alone leaves once Z has settled, and it is the figure that the keeper check below compares. The fast input's edge couples into Y and kicks it away from its rail, by up to 6.8 % at ss, −40 C and 0.6 V, for less than a nanosecond. ``output_pct`` is therefore taken from 5 ns after that edge to 1 ns before the slow input's edge.

Failed and missing measures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The edges are found by their index in the run, so the bench first counts the falls of Y in each loop and prints ``cycles1``, ``cycles2`` and ``cycles``. The edges are measured only when both loops completed exactly the planned number of cycles. Otherwise no other figure is printed, and the log says that a loop ran other than the planned cycles. Every other row of that point then fails for want of a value.

In ngspice 45 a ``meas`` that finds nothing prints an error and leaves its vector as it was, which inside the loop of the bench is the value of an earlier edge. The run still ends with exit status 0. The bench therefore sets each of the five measured vectors to −1e30 before its ``meas``, counts the edges at which any of them kept that value, and prints no figure if the count is not zero. The log then says how many edges had a failed measure. The power-up bench checks its four measures in the same way. signoff voids such a run in any case, because the name of the failed measure is used by other lines of the deck.

The rows run at six points: tt at 25 C, ss at 125 C and ss at −40 C, each at 1.2 V and 0.6 V. At 0.6 V the cold slow point is the slowest and its keepers are the weakest, because of temperature inversion. Each figure has one row for tt and one for ss, because the ss rows add the temperatures of ``at``, which would also apply to tt.

Power-up bench of C2_X1
-----------------------

``benches/powerup_c2.sp`` ramps the supply from 0 V to ``vdd`` in 10 ns and in 100 us. Each ramp feeds one C2_X1 with both inputs at VSS and one whose inputs are tied to its ramping supply, so the inputs agree from the start. The transient starts from the operating point with the supply at 0 V, where every node is at 0 V.

Twenty nanoseconds after the end of each ramp, Y must have settled to the inputs' value. The bench prints the error of Y in percent of ``vdd`` for each of the four cells (``error_short_low_pct``, ``error_short_high_pct``, ``error_long_low_pct``, ``error_long_high_pct``) and the worst of them as ``error_pct``, which must be at most 10 %. The run uses Gear integration, because the trapezoidal rule rang by about 0.05 % of the supply after the short ramp.

Results
-------

The figures below come from ``signoff run --only spec`` on 2026-12-19, with a configuration that holds the two benches and a row for each limit above, on the extracted netlist of C2_X1 as drawn at commit 857ae6e. Every row passed. ``signoff run signoff/snugring.toml --only spec`` on 2026-12-20, with the benches that print no figure after a failed measure, gave the same figures to the digits shown, and every row passed again.

==============  ======  ========  ======  ======  =======  ========  ============
point           cycles  delay     stall   droop   held     output    power-up
==============  ======  ========  ======  ======  =======  ========  ============
tt 25 C 1.2 V   3       0.146 ns  230 ns  0.52 %  0.010 %  0.0012 %  0.0000047 %
tt 25 C 0.6 V   3       1.72 ns   230 ns  0.40 %  0.110 %  0.0015 %  0.000034 %
ss 125 C 1.2 V  3       0.182 ns  230 ns  0.60 %  0.013 %  0.0013 %  0.000050 %
ss 125 C 0.6 V  3       1.97 ns   230 ns  0.51 %  0.138 %  0.0021 %  0.00044 %
ss −40 C 1.2 V  3       0.175 ns  230 ns  0.45 %  0.010 %  0.0018 %  0.00000040 %
ss −40 C 0.6 V  3       7.54 ns   230 ns  0.46 %  0.355 %  0.0051 %  0.0000032 %
==============  ======  ========  ======  ======  =======  ========  ============

Each handshake run took 0.7 to 0.9 s of CPU time and each power-up run 0.5 to 0.8 s, measured by running the decks that signoff wrote again under ``/usr/bin/time``. The twelve runs of both benches take about 8 CPU-seconds.

Keeper droop check
------------------

No other signoff check simulates the keeper droop, so it was compared once with two estimates made by other means. Both use ``benches/keeper_c2.sp``, which holds four C2_X1 in the four partial states at a DC operating point, with Z set on its held rail by ``.nodeset`` and 10 nA drawn towards the other rail.

1. The operating-point droop is the departure of Z from its rail at that operating point.
2. The stack estimate is the stress times the small-signal resistance of the conducting hold stack, taken as 1/gds of its Y-gated device plus 1/gds of the device gated by the input at 0 (hold 0) or at 1 (hold 1). gds is read from each device at the operating point. The gm of the Y-gated device, whose source moves with the droop, is left out. It is below 2 % of its gds at this point.

The deck reads device parameters, so it runs on the schematic. The handshake figure compared is ``held_STATE_pct``, on the schematic and on the extracted netlist. On the schematic the three methods agree within 2 %. The extracted netlist's figure lies within 6 % of them. Its largest gap is at 1.2 V, where the droop of 120 uV is no larger than the transient's tolerance of reltol times the node voltage. The operating point of the extracted netlist, run with the gds probes taken out of the deck, gave the same droop as the schematic's to three digits at both points. Either gap is far smaller than the factor of two that the check has to catch.

At ss, −40 C and 0.6 V, in the state A=0 B=1 Y=0, the operating point gave gds = 9.28 uS for XP3 and 9.47 uS for XP4. That is 107.7 kOhm plus 105.6 kOhm, or 213.3 kOhm. Drawing 10 nA through it drops 2.13 mV, which is 0.355 % of 0.6 V.

==============  ===========  ==========  =========  =========  ==========  ==========
point           state        resistance  estimate   operating  handshake   handshake
                                                    point      schematic   extracted
==============  ===========  ==========  =========  =========  ==========  ==========
ss −40 C 0.6 V  A=1 B=0 Y=0  213.3 kOhm  0.3555 %   0.3522 %   0.3528 %    0.3532 %
ss −40 C 0.6 V  A=0 B=1 Y=0  213.3 kOhm  0.3555 %   0.3522 %   0.3559 %    0.3551 %
ss −40 C 0.6 V  A=1 B=0 Y=1  124.5 kOhm  0.2075 %   0.2063 %   0.2102 %    0.2092 %
ss −40 C 0.6 V  A=0 B=1 Y=1  124.5 kOhm  0.2075 %   0.2063 %   0.2077 %    0.2075 %
tt 25 C 1.2 V   A=1 B=0 Y=0  11.40 kOhm  0.00950 %  0.00955 %  0.00960 %   0.01002 %
==============  ===========  ==========  =========  =========  ==========  ==========

The runs were ``signoff sim CONFIG keeper_c2 --schematic`` and ``signoff sim CONFIG handshake_c2`` (once with ``--schematic`` and once without) at ``--corner ss --at vdd=0.6 --at temp=-40`` and at ``--corner tt --at vdd=1.2``, where CONFIG is the library's signoff configuration with the bench entries above. No row uses ``keeper_c2``, so ``signoff run`` leaves it out.

Broken keepers
--------------

The benches were run on copies of the C2_X1 schematic with part of the hold section removed. These copies are kept in ``tests/cases/benches/``, and ``tests/test_benches.py`` runs the benches on them with ngspice at tt, 25 C and 1.2 V. With the Y-gated hold device cut, the stress moves Z freely, and the droop passes the 10 % limit by far.

==========  ==============  ======================  ==================  =======================
case        device removed  stalls that fail        droop at tt 1.2 V   droop at ss −40 C 0.6 V
==========  ==============  ======================  ==================  =======================
no_hold0    XP3             both with Y=0           39.5 %              74.6 %
no_hold1    XN3             both with Y=1           43.8 %              76.3 %
no_hold0_a  XP4             A=0 B=1 Y=0             32.2 %              not run
no_hold0_b  XP5             A=1 B=0 Y=0             18.6 %              not run
no_hold1_a  XN4             A=1 B=0 Y=1             35.9 %              not run
no_hold1_b  XN5             A=0 B=1 Y=1             23.0 %              not run
==========  ==============  ======================  ==================  =======================

At ss, −40 C and 0.6 V the output of the two cut cases also left its held level, by 36 % (no_hold0) and 50 % (no_hold1). Each single-device case raises the droop of its own partial state alone, two from each loop, so the tests also show that ``droop_pct`` and ``held_pct`` take the worst state in either order. The tests further require a correct cell to pass, a slow delay of 219.9 ns to give a stall just under 200 ns, a phase of 0.05 ns to lose a cycle, a cell whose storage node is not named Z and a missing cell file to fail the run, and a cell with no path that pulls Z high (XP1 and XP3 removed) to fail the power-up limit.

Cases at the limits
-------------------

A second set of cases in ``tests/test_benches.py`` changes the loops of a correct C2_X1 schematic in one place, so that one partial state, loop or supply ramp gives the worst figure. Each pick is run in both orders, and one case of each figure lies just past the limit of its row. The changes are elements added to the deck, a deck parameter, or the delay of one responder edited in a copy of the deck. The figures below come from ``python3 -m pytest -q tests/test_benches.py`` and a script that ran the same cases and printed their figures, both on 2026-12-20 with ngspice at tt, 25 C and 1.2 V.

==========================================================  ===============================================================================
change                                                      result
==========================================================  ===============================================================================
B of loop 1 rises 5 ns early, A of loop 2 falls 2 ns early  ``stall_a1b0_y0_ns`` of 225 ns is the least, ``stall_a1b0_y1_ns`` is 228 ns
B of loop 1 rises 2 ns early, A of loop 2 falls 5 ns early  ``stall_a1b0_y1_ns`` of 225 ns is the least, ``stall_a1b0_y0_ns`` is 228 ns
6 pF on Y of loop 1, with 29 uA drawn from it               ``delay_a1b0_y0_ns`` of 20.07 ns (a rise) is the greatest, the next is 11.09 ns
3 pF on Y of loop 2, with 60 uA fed into it                 ``delay_a1b0_y1_ns`` of 9.88 ns (a fall) is the greatest, the next is 5.98 ns
10 kOhm from Y of loop 1 to VDD                             ``output_a1b0_y0_pct`` of 10.02 % is the greatest, the others are below 0.01 %
30 kOhm from Y of loop 2 to VSS                             ``output_a1b0_y1_pct`` of 5.65 % is the greatest, the others are below 0.01 %
stress of 9.5 uA                                            ``droop_pct`` of 10.05 %
7.4 pF on Y of loop 1                                       cycles 2, 3 and 2, and no other figure
7.4 pF on Y of loop 2                                       cycles 3, 2 and 2, and no other figure
==========================================================  ===============================================================================

The delay case passes 20 ns by 0.3 %, the output case passes 10 % by 0.2 %, and the droop case passes 10 % by 0.5 %. With 7.2 pF on Y of loop 1, in a run made while the load was chosen, the loop still completed three cycles with a delay of 19.99 ns. The stall case just past its limit is the slow delay of 219.9 ns above.

The power-up bench is run with 10 kOhm from one output to the rail that it does not settle to, and 30 kOhm from another. Four such cases make each of the four cells the worst once and the second worst once. The 10 kOhm resistor gives an error of 10.02 % on a cell that settles low and 16.79 % on one that settles high, and the 30 kOhm resistor gives 3.23 % and 5.65 %. The case with the low cell on the short ramp passes the 10 % limit by 0.2 %.

Three cases show that a missing edge or a failed measure fails the bench:

- ``C2_X1_no_fall.spice`` has no series PMOS on B (XP2). Its output starts high and never falls, so both loops count 0 cycles and nothing else is printed. ``signoff sim CONFIG handshake_c2 --schematic --corner tt --at vdd=1.2``, with a configuration whose schematic is this copy, printed ``cycles1=0, cycles2=0, cycles=0`` and no other figure.
- ``tests/faults/lost_sag.patch`` moves the sample of the held droop in the last cycle of the B-first loop past the end of the run, so that this measure fails on two edges after it passed on the edges before them. The bench prints the cycles and no other figure. ``signoff sim`` on the extracted netlist, with a configuration that runs the patched deck, reported that the measure ``sag`` found nothing and that other figures rest on it.
- ``tests/faults/short_run.patch`` ends the power-up run with the long ramp, so that its two measures fail and no figure is printed.

What was not run
----------------

The benches were not run at the ff corner, which the library's configuration does not define, nor over mismatch. No layout fault has been planted for the keeper, so signoff's own fault check does not yet cover the handshake rows. The single-device cases and the cases at the limits were run at tt, 25 C and 1.2 V only, on the schematic. The least stall and the greatest delay, output, droop and held figure over the cycles of one partial state have no case of their own, because the cycles of a loop differ only by a little.

Keeper bench of ASVHB_OR2
-------------------------

``benches/keeper_or2.sp`` measures the strength of the hold sections of ASVHB_OR2 in every state in which a rail holds its node. In such a state RST_N is high, and neither the pre-charge nor the evaluate network of the rail conducts, so S is held high by hold 0 (Q null) or low by hold 1 (Q valid). The states are found from the next-state functions of the cell metadata, with each input pair a dual-rail code (A_T and A_F are never both 1). The true rail holds in 51 input vectors and the false rail in 59, and each vector is taken with S high and with S low, which gives 220 hold states.

The critical current of a state is the DC current into S, towards the rail that S does not hold, at which S has moved 10 % of the supply. It is found by a DC sweep that starts at 2 uA pushing S onto its held rail and rises to 134 uA. A ``.nodeset`` places each node on its held rail, so the sweep starts on the held branch and follows it. The stress is 1 nA × sinh(x) for a swept x, in steps of 0.1, which gives steps of about 10 % in current. A plain operating point of a bistable state can land on the other branch, which was seen at ss, −40 C and 0.6 V.

Each storage node carries a clamp that stops it 20 % of the supply from its held rail. When a cell flips, ngspice cannot continue from the previous point and falls back to gmin stepping, which moves the other cells off their held branch. A first version of the bench had no clamp and one cell for each hold-0 state of the true rail. Run on 2026-12-20 at ss, −40 C and 0.6 V, it read every cell stronger than 108 nA as crossing between 110.9 and 111.4 nA, where the bench with the clamp gives 120.9 to 207.7 nA. The clamp is a smooth function of the node voltage and carries at most 1.3e-13 A at the 10 % point.

Keeper paths
~~~~~~~~~~~~

The bench holds one ASVHB_OR2 for each keeper path rather than for each state. A keeper path is the set of conducting devices that connect S to its held rail, found from the schematic for each state. The 220 states have 34 paths. The inputs that gate no device of the path only change the leakage of the off sections and the strength of the opposite hold section as Q moves. Each cell is given the member of its group that leaves the keeper the least help, so hold 0 takes both validity inputs high and hold 1 takes both inputs null. The cells are named by rail, held output, input codes, validity inputs and RACK (for example ``t0_atbn_v11_r1`` is the true rail holding Q_T = 0 with A_T = 1, B null, LVALA = LVALB = 1 and RACK = 1).

``python3 studies/asvhb_sizing.py states`` runs the same sweep with one cell for each of the 220 states at ss, 125 C and 0.6 V. On 2026-12-20 the chosen member was the weakest of its group in 33 groups. In the group ``t0_atbt_v11_r0`` another member was weaker by 0.0004 %.

The bench prints ``icrit_STATE_na`` for each cell and the least of them as ``icrit_na``. If any cell has no crossing, the bench prints no figure, and the log says how many cells had none. A crossing missed because the cell started on the wrong branch is lost in the same way, because S then never falls through 90 % of the supply (or rises through 10 % for hold 1).

=====================  ====  ==================================================================  ===============
figure                 unit  definition                                                          limit
=====================  ====  ==================================================================  ===============
icrit_na               nA    least critical current of any hold state of either rail             at least 50
=====================  ====  ==================================================================  ===============

The limit is five times the 10 nA stress of the handshake benches. The rows ``keeper_or2_icrit_tt`` and ``keeper_or2_icrit_ss`` run at the six points of the other benches.

Results
~~~~~~~

The figures below come from ``python3 studies/asvhb_sizing.py table`` on 2026-12-20, on the schematic of ASVHB_OR2 with every hold device at 0.3 um and with its storage capacitors. The run took about 14 minutes on four cores shared with other runs. The same keeper figures were given by ``signoff sim signoff/snugring.toml keeper_or2 --schematic`` at each point on the same day, with ASVHB_OR2 added to the library's cells in a working copy of the configuration.

==============  ==============  ================  ===============  ==============
point           critical        weakest state     forward latency  return latency
==============  ==============  ================  ===============  ==============
tt 25 C 1.2 V   5495 nA         t0_atbn_v11_r1    0.371 ns         0.287 ns
tt 25 C 0.6 V   402.6 nA        t0_atbn_v11_r1    4.932 ns         2.656 ns
ss 125 C 1.2 V  4230 nA         t0_atbn_v11_r1    0.460 ns         0.342 ns
ss 125 C 0.6 V  324.3 nA        t0_atbn_v11_r1    5.667 ns         2.956 ns
ss −40 C 1.2 V  5025 nA         t0_atbn_v11_r1    0.430 ns         0.331 ns
ss −40 C 0.6 V  92.18 nA        t0_atbn_v11_r1    19.96 ns         10.77 ns
==============  ==============  ================  ===============  ==============

The weakest state is the same at every point. It is hold 0 of the true rail with A_T = 1, B null and RACK = 1, where S_T is held through XPT5, the parallel pair XPT7 and XPT8, and XPT10 and XPT11 in series, the longest PMOS stack of the cell. At ss, −40 C and 0.6 V the weakest path of each section gave:

=====================  ==============================  ========
section                state and path                  critical
=====================  ==============================  ========
true rail, hold 0      t0_atbn_v11_r1, four in series  92.18 nA
true rail, hold 0      t0_afbf_v11_r1, XPT5 XPT8 XPT9  107.3 nA
true rail, hold 0      t0_atbt_v11_r0, XPT5 XPT6       160.1 nA
false rail, hold 0     f0_afbt_v11_r1, XPF5 XPF7       160.1 nA
either rail, hold 1    t1_anbn_v10_r0, XNT7 XNT8 XNT9  241.6 nA
=====================  ==============================  ========

The worst off-state leakage into a storage node at ss, 125 C and 1.2 V is 0.974 nA, in the state ``t1_atbt_v10_r0`` (S_T held low with A and B true, LVALA = 1 and RACK = 0). It was taken over all 220 states, with each node forced to its held rail by a voltage source whose current is the leakage. It is 1/4300 of the least critical current at that point.

The forward latency runs from the last data input at half the supply to Q at half the supply. LVALA and LVALB rise with that input, and a validity input does not gate the evaluate network, so the data edge is the one that completes the code. The return latency runs from RACK falling to Q falling, with the data null and both validity inputs already low. Every valid code was run with A last and with B last, with 5 fF on Q_T, Q_F, LACK and RVALQ and input ramps of 0.1 ns. The slowest forward case at every point is A = 1, B = 1 with B last, and the slowest return is A = 0, B = 0 with B last. The storage capacitors lengthened both latencies by 60 % to 71 % at every point. Without them the same study gave 0.217 ns and 0.177 ns at tt, 25 C and 1.2 V, and 12.12 ns and 6.726 ns at ss, −40 C and 0.6 V. The critical currents did not change, because no keeper path passes through a capacitor.

Hold device widths
~~~~~~~~~~~~~~~~~~

Every hold device of both rails stays at 0.3 um. The least critical current is 92.18 nA at ss, −40 C and 0.6 V, which is 1.84 times the limit of 50 nA, and every other point gives at least 324 nA. No state needs a wider device, so the schematic is unchanged. If the four-device stack of hold 0 of the true rail falls short after extraction, XPT10 and XPT11 are the devices to widen first, because they carry the current of the weakest state alone. The layout leaves room for hold devices of up to 0.5 um.

Hand check
~~~~~~~~~~

The critical current of ``t0_atbn_v11_r1`` at ss, −40 C and 0.6 V was compared with the current of its hold-0 stack alone. XPT5, XPT7, XPT8, XPT10 and XPT11 were taken from the schematic with their gates at VSS, as in that state, and S was held at 0.54 V, which is 10 % of the supply below VDD. The stack alone conducts 92.58 nA, against 92.18 nA from the bench, so the two agree within 0.5 %. The stack alone leaves out Q_T, which has risen a little above VSS at the 10 % point, the opposite hold section, and the leakage of the off sections. The run was part of ``python3 studies/asvhb_sizing.py table`` on 2026-12-20.

Tests
~~~~~

``tests/test_keeper_or2.py`` runs the bench with ngspice at ss, −40 C and 0.6 V, on the schematic and on copies in ``tests/cases/keeper_or2/`` that put a resistor in series with one hold device. To keep each run short, the tests use a bench written for five of the 34 paths. The tests also check that every hold state falls in exactly one group, and that the committed bench is the one that the study writes.

=================================  ================================  ========================
case                               least state                       icrit_na
=================================  ================================  ========================
schematic                          t0_atbn_v11_r1                    92.18 nA
300 kOhm at XPF7                   f0_afbt_v11_r1 (t0 second)        83.65 nA
1 MOhm at XNT9                     t1_anbn_v10_r0                    45.97 nA
510 kOhm at XPT10                  t0_atbn_v11_r1                    49.78 nA, just under 50
=================================  ================================  ========================

The figures of the copies come from a script that ran the same cases on 2026-12-20, and ``python3 -m pytest -q tests/test_keeper_or2.py`` passed on the same day. A sweep that stops at 27 nA loses every crossing and prints no figure, and a missing netlist, a netlist without ASVHB_OR2 and one whose ports are in another order each fail the run.

Not run
~~~~~~~

The extracted netlist of ASVHB_OR2 did not exist when these figures were taken, so ``python3 studies/asvhb_sizing.py table --extracted`` and the rows on the extracted netlist were not run, and every figure above is from the schematic. The hand check reads the schematic only. The bench was not run at the ff corner or over mismatch. The grouping of states was checked at ss, 125 C and 0.6 V only.

Handshake bench of ASVHB_OR2
----------------------------

``benches/handshake_or2.sp`` closes four four-phase loops, each around its own ASVHB_OR2. In each loop one source drives A with LVALA, a second source drives B with LVALB, and a sink drives RACK from Q_T and Q_F, all from the parts of the handshake environment. Each source reacts to the stage's LACK, so it returns its input to null once LACK falls and drives the next code once LACK rises. The sink lowers RACK once the output is valid and raises it once the output is null. The deck is written by ``python3 benches/handshake_or2.py``, which also checks the committed deck with ``--check``.

RST_N is low from the start and rises at 10 ns, and the sources start at 20 ns. Every loop therefore leaves reset with both inputs null and RACK high, and holds the null output by its hold-0 sections alone until the first code arrives. A counter in each loop steps the code after every return to null, through A, B = 00, 10, 11 and 01 and back to 00. Each loop runs five cycles, so every code is driven in every loop, and the loops of the slow sink also meet 00 with RACK low.

Loops
~~~~~

The two sources of a loop respond after different delays, so one input is raised first and also nulled first on every edge. The sink responds either before both sources or after both, so RACK moves before the validity inputs in two loops and after them in the other two.

================  ===========  ======  ======  ======  ================================
loop              first input  first   second  sink    validity after its data on codes
================  ===========  ======  ======  ======  ================================
afirst_sinkfast   A            middle  long    short   10, 01
bfirst_sinkfast   B            middle  long    short   00, 11
afirst_sinkslow   A            short   middle  long    10, 01
bfirst_sinkslow   B            short   middle  long    00, 11
================  ===========  ======  ======  ======  ================================

In the other cycles each validity input moves with its data. With the fast sink the validity of the last input rises 10 ns after its data at most, while RACK cannot fall earlier than 20 ns after the output is valid, so every validity input rises before RACK can fall, as the section Validity output of *Cells* requires.

Stalls
~~~~~~

Between two edges of the environment a loop rests in a stall, in which the stage must hold both storage nodes. Each stall is opened and closed by edges of the environment, never by the stage's own output.

====  ============  =====================  ====================  ======  ===========================  ======================  ============================================================
sink  stall         inputs                 RACK                  output  opened by                    closed by               storage nodes held by
====  ============  =====================  ====================  ======  ===========================  ======================  ============================================================
fast  idle          both null              1                     null    RACK rising, or RST_N        first input valid       hold 0 of both rails
fast  arriving      first valid            1                     null    first input valid            second input valid      hold 0 of both rails
fast  acknowledged  both valid             0                     valid   RACK falling                 first input null        hold 1 through LVALA or LVALB, and hold 0 through RACK
fast  leaving       second valid           0                     valid   first input null             second input null       hold 1 through the validity input of the second input alone
slow  arriving      first valid            1 in cycle 1, else 0  null    first input valid            second input valid      hold 0, through RACK where it is low
slow  waiting       both valid             0                     null    second input valid           RACK rising             hold 0 through RACK
slow  leaving       second valid           1                     valid   first input null             second input null       hold 1 through RACK and the validity input of the second input
slow  drained       both null              1                     valid   second input null            RACK falling            hold 1 through RACK alone
====  ============  =====================  ====================  ======  ===========================  ======================  ============================================================

A state is named by the codes of A and B, RACK and the output, for example ``atbn_r1_qn`` for A_T valid, B null, RACK high and both output rails low. The five cycles of the four loops stall in 31 states, which are all the states that any code, input order and sink give. They include the weakest keeper state of the keeper bench (``atbn_r1_qn``, with the true rail held by its four-device hold-0 stack) and the six states in which hold 1 rests on one validity input alone (the leaving stalls of the fast sink).

A behavioural current source into each of S_T and S_F applies the stress towards the rail that the node does not hold. It is 10 nA × tanh((VDD/2 − Q)/(VDD/20)), where Q is the output rail of the node, so it lies within 0.1 % of 10 nA while Q is within 30 % of the supply from its rail.

Loop timing
~~~~~~~~~~~

=========  =======  ====================================================================
parameter  value    meaning
=========  =======  ====================================================================
short      20 ns    delay of the fast sink, and of the first source with the slow sink
middle     250 ns   delay of the first source with the fast sink, and of the second with the slow sink
long       480 ns   delay of the second source with the fast sink, and of the slow sink
lag        10 ns    delay of a late validity input after its data, on both edges
step       15 ns    delay of the code counter after LACK rises
phase      50 ns    time allowed for one output transition
ramp       0.1 ns   rise and fall time of every input
release    10 ns    time at which RST_N rises
start      20 ns    time at which the sources start
stress     10 nA    leakage stress into S_T and S_F
cload      5 fF     load on Q_T, Q_F, LACK and RVALQ
=========  =======  ====================================================================

Every stall lasts middle − short or long − middle, which is 230 ns, except the first idle stall, which lasts from 10 ns to 270 ns. A stall between an edge of a source and an edge of the sink differs from 230 ns by the delay from the output rails to LACK, because the sink reads the rails and the sources read LACK. The run stops at start + 10 × (long + lag + phase), which is 5420 ns, so the five cycles of a loop complete only if its transitions take no more than a phase each on average, and a sixth can never fit. The phase was set from the slowest point, ss at −40 C and 0.6 V, where the worst delay on the extracted netlist was 25.0 ns before the storage capacitors were added. With them it is 32.85 ns, so a transition there may take 1.5 times as long before the bench fails. Time steps may grow to 5 ns in the stalls, and reltol is 1e-4, as in the bench of C2_X1.

Figures
~~~~~~~

An evaluation starts at the second input's data edge, or at RACK rising where the slow sink raises RACK after both inputs. A return to null starts at the last validity input falling with the fast sink, and at RACK falling with the slow sink. Each transition ends at the edges of Q_T or Q_F, LACK and RVALQ that follow, all at half the supply.

==================  ====  ==============================================================================================
figure              unit  definition
==================  ====  ==============================================================================================
stall_STATE_ns      ns    least time between the two edges of the environment that open and close the stall
droop_STATE_pct     %     largest departure of S_T or S_F from its rail towards the other rail, at any time in the stall
held_STATE_pct      %     larger departure of S_T and S_F from their rails 10 ns before the stall ends
output_STATE_pct    %     largest departure of Q_T, Q_F, LACK or RVALQ from its level, from 5 ns after the last edge that opens the stall to 1 ns before its end
cycles_LOOP               returns of the output to null, counted as falls of the greater of Q_T and Q_F
delay_LOOP_ns       ns    longest delay from the edge that starts a transition to the output edges that end it
errors_LOOP               stalls in which an output is more than half the supply from its level, and 1 more if Q_T and Q_F were both above half the supply at any time
==================  ====  ==============================================================================================

Each state figure is the worst over every loop and cycle that stalls in the state. A departure beyond the held rail is not counted, because it drives the node away from the other rail. The expected level of each output comes from the code of the cycle, so a wrong code is an error in each stall with a valid output, and an output that rises before the second input arrives is an error in the arriving stall. The rows of the specification judge the worst of all states and loops:

==========  ====  ===========================================================================  ================
figure      unit  definition                                                                   limit
==========  ====  ===========================================================================  ================
cycles            cycles of the loop that ran farthest from the plan, a short loop first       exactly 5
delay_ns    ns    greatest ``delay_LOOP_ns``                                                   at most 50
stall_ns    ns    least ``stall_STATE_ns``                                                     at least 200
droop_pct   %     greatest ``droop_STATE_pct``                                                 at most 10
output_pct  %     greatest ``output_STATE_pct``                                                at most 10
errors            sum of ``errors_LOOP``                                                       at most 0
held_pct    %     greatest ``held_STATE_pct``                                                  none
==========  ====  ===========================================================================  ================

The edges are found by their index in the run, so they are measured only when every loop ran exactly five cycles. Otherwise only the cycles are printed, and the log says that a loop ran other than the planned cycles. Every measure is first set to −1e30, and if any of them kept that value, no figure is printed and the log says how many measures failed, as in the bench of C2_X1.

``python3 benches/handshake_or2.py --stalls FOLDER`` lists every stall of a run of the committed bench, worst droop first, from the ``run.sp`` and ``run.log`` that signoff leaves in FOLDER. Each line gives the droop, the node, the state, the loop, the cycle, whether the validity inputs were late, the edge that opened the stall and the time of the peak after that edge.

Results
~~~~~~~

The figures below come from ``signoff sim signoff/snugring.toml handshake_or2 --corner C --at vdd=V --at temp=T``, run once for each point on 2026-12-20 on the extracted netlist of ASVHB_OR2 with its storage capacitors, as drawn at commit deda212, with the bench of commit 30b2b43. Every row passed at every point.

==============  ======  ========  =========  ========  ========  =========  ======
point           cycles  delay     stall      droop     held      output     errors
==============  ======  ========  =========  ========  ========  =========  ======
tt 25 C 1.2 V   5       0.589 ns  229.89 ns  6.79 %    0.018 %   0.00076 %  0
tt 25 C 0.6 V   5       7.93 ns   228.66 ns  7.23 %    0.192 %   0.0031 %   0
ss 125 C 1.2 V  5       0.742 ns  229.86 ns  7.08 %    0.023 %   0.00075 %  0
ss 125 C 0.6 V  5       9.07 ns   228.50 ns  7.65 %    0.243 %   0.0051 %   0
ss −40 C 1.2 V  5       0.694 ns  229.86 ns  6.25 %    0.018 %   0.00052 %  0
ss −40 C 0.6 V  5       32.85 ns  224.25 ns  7.01 %    0.637 %   0.026 %    0
==============  ======  ========  =========  ========  ========  =========  ======

The greatest held droop is in ``atbn_r1_qn`` at every point, the weakest keeper state of the keeper bench. The worst droop is a step of the storage node of the null rail at the fall of B_F with LVALB, in ``atbn_r0_qt`` on S_F at five points and in ``anbn_r1_qf`` on S_T at ss, −40 C and 0.6 V, where ``atbn_r0_qt`` follows with 6.98 %. The capacitors slow each evaluation, so the worst delay at ss, −40 C and 0.6 V is 32.85 ns, against 24.99 ns without them.

Each run of the stage without capacitors took 37.6 to 43.8 s of CPU time, measured by running the decks that signoff wrote again under ``/usr/bin/time``, two at a time, on 2026-12-20. The six points take about 4 CPU-minutes. The runs above took 31 s to 48 s of wall time each, two at a time, and were not timed under ``/usr/bin/time``.

With time steps of at most 0.2 ns and reltol at 1e-5, the run of the stage without capacitors at ss, −40 C and 0.6 V took 127 s and gave a worst droop of 15.20 %, against 15.16 % with the settings of the bench. The held droop of every state agreed within 0.0001 points, the delays within 0.02 ns and the stalls within 0.7 ns. The droop of the states with smaller steps differed by up to 1.4 points (``anbf_r0_qf``, 6.17 % against 7.53 %), because the peak of a short step at an input edge can fall between the time points of the bench. This comparison was not repeated with the capacitors.

Droop at the input edges
~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn stage had no storage capacitors and failed the droop rows at all six points, with a worst droop of 10.71 % (ss, −40 C, 1.2 V) to 15.16 % (ss, −40 C, 0.6 V) on the extracted netlist of commit e922151, while the held droop stayed below 0.64 %. The node of the null rail stepped towards the other rail for a moment when an input edge opened a stall, mostly at the fall of B_F with LVALB, whose Metal2 runs beside both storage nodes (0.41 fF to 0.59 fF of extracted coupling each), and at the fall of RACK with both validity inputs high, through the gate of the 1.0 um pre-charge PMOS on RACK (XPT3, XPF3).

Each storage node now carries an NMOS capacitor of 0.94 um width, 1.03 um long on S_F and 0.90 um long on S_T (*Cells*, section ASVHB_OR2). The table gives the worst droop at two points. The row of 0.70 um comes from a copy of the extracted netlist of the stage without capacitors, with the capacitors added in the netlist, run through the committed bench with ngspice on 2026-12-20. The drawn rows come from ``signoff sim`` on the extracted netlists of the drawn stages.

==========================================  ========  ===============
capacitors (width × length, um)             tt 1.2 V  ss −40 C 0.6 V
==========================================  ========  ===============
none (extracted netlist of commit e922151)  11.66 %   15.16 %
0.94 × 0.70 on both nodes                   7.86 %    8.33 %
0.94 × 1.03 on both nodes, drawn            6.79 %    6.98 %
0.94 × 0.90 on S_T and 1.03 on S_F, drawn   6.79 %    7.01 %
==========================================  ========  ===============

The stage with 1.03 um on both nodes is that of commit 899ba5f, in which the true tie column stood after the S_T capacitor and left part of the inner ring segments out of its reach. The drawn stage has 0.90 um on S_T, and its row is that of the results above.

Check against the keeper bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The held droop of the weakest keeper state was compared with the critical current of the keeper bench, which is the current into S at which the node moves 10 % of the supply. For a keeper that conducts in proportion to the droop, 10 nA would move the node by 10 % × 10 nA / I_crit. A second estimate is the droop at the operating point of the stage in the same state, with 10 nA drawn from S_T.

At ss, −40 C and 0.6 V the keeper bench gives 92.18 nA for ``t0_atbn_v11_r1`` on the schematic and on the extracted netlist. The proportional estimate is therefore 1.085 %.

==========================  =====================  =========
source                      netlist                droop
==========================  =====================  =========
proportional estimate       either                 1.085 %
operating point             schematic              0.6046 %
handshake, ``atbn_r1_qn``   schematic (one loop)   0.629 %
handshake, ``atbn_r1_qn``   extracted              0.637 %
==========================  =====================  =========

The held droop lies within 4 % of the operating point, and at 0.58 of the proportional estimate. The keeper stack conducts 10 nA at 3.63 mV, or 2.76 uS, but 92 nA at 60 mV, or 1.54 uS, because the current of its devices, which run near their threshold at this point, grows less than in proportion to the voltage across them. A bench that doubled or halved the stress would leave both bands. ``tests/test_handshake_or2.py`` runs the check at ss, −40 C and 0.6 V on the schematic with the loop ``afirst_sinkfast`` at code 10, the keeper bench cut to the one path and the operating point, and requires the held droop within 10 % of the operating point and between 0.5 and 1 times the proportional estimate. The figures of the schematic come from a script that ran the same three decks on 2026-12-20, the extracted figure from the results above, and the critical current of the extracted netlist from ``signoff sim signoff/snugring.toml keeper_or2 --corner ss --at vdd=0.6 --at temp=-40`` on the same day.

Hold-0 fault
~~~~~~~~~~~~

``tests/faults/hold0_removed.patch`` removes XPT5 and XPF5, the PMOS gated by Q_T and Q_F that join the hold-0 networks to S_T and S_F, from the schematic and from the layout recipe. XPT3 then draws the S_T contacts that it shared with XPT5, so that the layout still matches the schematic. In a copy with the patch applied, ``python3 -m snugring.devices ASVHB_OR2 && python3 cells/ASVHB_OR2/layout.py && signoff extract signoff/snugring.toml ASVHB_OR2`` succeeded on 2026-12-20.

The same ``signoff sim`` commands as above, run in that copy of commit deda212 on 2026-12-20, gave:

==============  ======  ========  ========  ======
point           cycles  droop     output    errors
==============  ======  ========  ========  ======
tt 25 C 1.2 V   5       45.11 %   4.63 %    0
tt 25 C 0.6 V   5       104.76 %  100.00 %  33
ss 125 C 1.2 V  5       45.37 %   5.41 %    0
ss 125 C 0.6 V  5       109.57 %  100.02 %  39
ss −40 C 1.2 V  5       44.77 %   1.23 %    0
ss −40 C 0.6 V  5       100.65 %  100.13 %  24
==============  ======  ========  ========  ======

The droop rows catch the fault at all six points and the errors rows at the three points of 0.6 V. At 1.2 V the storage capacitor slows the sag of the null node under the stress, so the node falls by about 45 % of the supply within a stall and the output stays below half the supply. At 0.6 V the nodes flip. Before the capacitors were added, the nodes also flipped at 1.2 V (34 to 36 errors), and at 0.6 V the stage returned to null and evaluated again on the same code, so that two or three loops ran extra cycles.

The ``[[fault]]`` entry names ``spec:handshake_or2_droop_tt``, which the correct stage with its storage capacitors meets and the stage without hold 0 fails at every point. Before the capacitors were added the droop rows failed on the correct stage, and signoff's fault check, which requires the named row to pass without the fault, then took ``handshake_or2_errors_tt`` instead. The errors rows fail with the fault at the 0.6 V points only.

Tests
~~~~~

``tests/test_handshake_or2.py`` runs short decks that ``benches/handshake_or2.py`` writes with fewer loops or codes, with ngspice at tt, 25 C and 1.2 V on the schematic, and on copies in ``tests/cases/handshake_or2/``. Each change below is a resistor, a capacitor or a current source added to the deck, or a source delay edited in its text. The figures come from ``python3 -m pytest -q tests/test_handshake_or2.py`` and a script that ran the same cases and printed their figures, both on 2026-12-20 with the storage capacitors in the schematic and in every copy.

===========================================================================  ==============================================================================
case                                                                         result
===========================================================================  ==============================================================================
loop ``bfirst_sinkfast`` through every code                                  5 cycles, no error, droop 5.80 %, within the limit
56 kOhm from S_F of ``afirst_sinkslow`` to VDD, 100 kOhm in the other        ``droop_anbn_r1_qf_pct`` 10.07 % from the first loop, just past the limit
100 kOhm in ``afirst_sinkslow``, 56 kOhm in ``bfirst_sinkslow``              ``droop_anbn_r1_qf_pct`` 10.07 % from the second loop
100 kOhm to VDD in ``afirst_sinkslow``, 100 kOhm to VSS in the other         ``droop_anbf_r1_qn_pct`` 11.26 % is the worst, the next is 5.60 %
second source of ``afirst_sinkslow`` 30.1 ns faster, of the other 25 ns      ``stall_afbn_r1_qn_ns`` 199.9 ns is the least, ``stall_anbf_r1_qn_ns`` 205 ns
the same, with the loops swapped                                             ``stall_anbf_r1_qn_ns`` 199.9 ns is the least
8.3 pF and 100 uA drawn from Q_F of ``afirst_sinkslow``, 3 pF on the other   ``delay_ns`` 50.54 ns from the evaluation of the first loop, the other 9.40 ns
5 pF and 100 uA fed into Q_F of ``bfirst_sinkslow``, 3 pF on the other       ``delay_ns`` 22.25 ns from the return of the second loop, the other 9.42 ns
9.9 kOhm from Q_T of ``afirst_sinkslow`` to VDD, 50 kOhm in the other        ``output_pct`` 10.13 %, the other loop's states 1.94 %
50 kOhm in ``afirst_sinkslow``, 20 kOhm in the other                         ``output_pct`` 4.87 % from the second loop, the first 1.94 %
10 pF and 200 uA drawn from Q_F of one slow-sink loop                        that loop 0 cycles, the other 1, ``cycles`` 0, in both orders
a 50 uA pulse of 10 ns from S_T of one fast-sink loop before the first code  that loop 2 cycles, the other 1, ``cycles`` 2, in both orders
time of one held sample moved past the end of the run                        1 failed measure, only the cycles printed
``ASVHB_OR2_no_hold0.spice`` (XPT5 and XPF5 removed)                         droop 41.5 %, held 39.7 %, no error, a listed miss (strict xfail)
the same at tt, 25 C and 0.6 V                                               droop 102.4 %, held 99.9 %, 6 errors
``ASVHB_OR2_early.spice`` (false rail evaluates on A_F alone)                1 error, ``output_afbn_r1_qn_pct`` 100.4 %
``ASVHB_OR2_no_storage.spice`` (S_T named otherwise), missing cell file      the run fails
===========================================================================  ==============================================================================

The tests further check that the committed bench is the one that the generator writes, that its 31 states are all those of every code, input order and sink, that every code runs with and without late validity for each sink, that the counter refuses a code out of its order, that the list of stalls puts the worst first in both orders and fails on an incomplete log, and the keeper droop check above. The whole file took 47 s on one core.

Not run
~~~~~~~

The bench was not run at the ff corner or over mismatch. Reset with valid inputs and the supply ramp are judged by the reset and power-up benches below. The test cases and the analysis of the steps were run at the points named above only.

Reset bench of ASVHB_OR2
------------------------

``benches/reset_or2.sp`` holds ten ASVHB_OR2. Six single stages are driven by fixed waveforms and show the stage in reset with each held code and with null inputs. Four more form two chains of two stages, driven by sources and sinks that react to the stages, and show the release of reset in both orders. Each stage has its own supply source, so that the supply current of a stage can be read alone.

Token sources and sinks
~~~~~~~~~~~~~~~~~~~~~~~

``benches/token_env.sp`` holds the behavioural parts that drive the dual-rail inputs and RACK of an ASVHB stage. Every output is a logic level times ``v(supply)``, so the environment follows a ramping supply. LACK, the bit and the validity signal are read at half of ``v(supply)``, and ``go`` at half of ``vdd``. A first version read LACK at half of ``vdd``, and on the 100 us ramp LACK, which follows the supply in reset, chattered across that threshold and spent the token before the release.

============  ======================================  ==============================================================
subcircuit    ports                                   behaviour
============  ======================================  ==============================================================
token_source  lack go bit supply out_t out_f valid    presents a token on ``out_t`` (bit high) or ``out_f`` while
                                                      ``lack`` and ``go`` are high, and returns it to null once
                                                      ``lack`` falls
token_toggle  valid supply bit                        inverts ``bit`` at every fall of ``valid``, while the source
                                                      is null
token_sink    valid go supply rack                    lowers ``rack`` once ``valid`` is high and raises it once
                                                      ``valid`` is low, and holds it high before ``go`` rises
============  ======================================  ==============================================================

==========  =======================================================================
parameter   meaning
==========  =======================================================================
tokens      tokens that a source sends, 1 or 2
rise        delay from ``lack`` rising to the token (source), or from ``valid``
            falling to ``rack`` rising (sink)
fall        delay from ``lack`` falling to null (source), or from ``valid`` rising
            to ``rack`` falling (sink)
lag         delay of ``valid`` after the data rail rises
ramp        rise and fall time of every output
first       first bit of ``token_toggle``
==========  =======================================================================

A source counts a token when LACK falls while the token is presented. A fall of LACK with no token presented, as during a supply ramp, counts nothing.

Single stages
~~~~~~~~~~~~~

The single stages share RST_N and RACK. RST_N is low from the start, is released after power-on, is asserted again once each stage holds a token, and is released after a hold of 1 us. RACK is high until the held codes have returned to null, then falls and rises once, so that each stage completes its handshake. The four stages named by their code hold that code, with both validity inputs high, from 5 ns to after the second release. The stages ``nullt`` and ``nullf`` take a token before the reset, see their inputs return to null with RACK still high, and so hold their token with null inputs when reset is asserted. After the release each is given a token of the other rail.

=======  ===========================  ==============================  ===============================
stage    inputs while reset is held   rail rising before the reset    rail rising after the release
=======  ===========================  ==============================  ===============================
a0b0     A=0, B=0, LVALA=LVALB=1      Q_F once                        Q_F once
a0b1     A=0, B=1, LVALA=LVALB=1      Q_T once                        Q_T once
a1b0     A=1, B=0, LVALA=LVALB=1      Q_T once                        Q_T once
a1b1     A=1, B=1, LVALA=LVALB=1      Q_T once                        Q_T once
nullt    null, LVALA=LVALB=0          Q_T once (A=1, B=1)             Q_F once (A=0, B=0)
nullf    null, LVALA=LVALB=0          Q_F once (A=0, B=0)             Q_T once (A=1, B=1)
=======  ===========================  ==============================  ===============================

The times follow from the parameters of the deck:

===============================================  =============================  ========
event                                            time                           value
===============================================  =============================  ========
held codes and first tokens rise                 start                          5 ns
RST_N released after power-on                    on = start + 2 × phase         105 ns
first tokens of nullt and nullf return to null   on + phase                     155 ns
RST_N asserted                                   assert = on + 2 × phase        205 ns
RST_N released                                   release = assert + hold        1205 ns
new tokens of nullt and nullf rise               release + phase                1255 ns
held codes and new tokens return to null         release + 2 × phase            1305 ns
RACK falls, and rises one phase later            release + 3 × phase            1355 ns
end of the run                                   release + drain                1505 ns
===============================================  =============================  ========

=========  =======  ==========================================================
parameter  value    meaning
=========  =======  ==========================================================
phase      50 ns    time allowed for one transition
hold       1 us     time for which reset is held after the assertion
skew       100 ns   time between the two releases of a chain
drain      300 ns   time from the release to the end of the run
ramp       0.1 ns   rise and fall time of every waveform
cload      5 fF     load on each output that no stage of the bench drives
=========  =======  ==========================================================

The phase was set from the slowest point, ss at −40 C and 0.6 V. There the extracted stage takes 20.0 ns from RST_N falling to LACK at half the supply and about 25 ns to LACK at the supply, and 22.1 ns from RST_N rising to LACK falling. A first version with a phase of 20 ns read LACK at 63 % of the supply at the start of its window at that point. The run uses reltol = 1e-3, which halves its time against 1e-4 and moved the judged levels by less than 0.1 % of the supply on the schematic at tt, 25 C and 1.2 V.

Chains
~~~~~~

Each chain holds two stages. The rails and RVALQ of stage 1 drive A_T, A_F and LVALA of stage 2, and the LACK of stage 2 is the RACK of stage 1. Sources that react to the LACK of stage 1 drive both of its inputs, a source that reacts to the LACK of stage 2 drives input B of stage 2, and a sink that reads the RVALQ of stage 2 drives its RACK. Every source sends two tokens. Input A of stage 1 is true and then false, and every input B is false, so each stage passes on the bit of A. The sources present their first tokens from 5 ns, while both stages are still in reset.

Reset is released to one stage at 105 ns and to the other at 205 ns. In the chain ``up`` stage 1 is released first. It takes its token and holds it, because its RACK is the LACK of stage 2, which stays high in reset, so stage 2 sits in reset for 100 ns with a valid code at input A and RACK high. In the chain ``down`` stage 2 is released first and waits with B valid and A null until stage 1 is released.

When the stage released first evaluates, its RACK gates couple into the LACK of the stage still held in reset and pull it down briefly. The bench prints the greatest such dip as ``lack_kick_pct``, which has no row. It lasts about 0.1 ns at tt, 25 C and 1.2 V, and its peak depends on the time step (9.2 % at that point with reltol = 1e-4 in a version of the bench with a 20 ns phase, against 4.6 % in the run below). The levels of a stage released second are therefore judged from one phase after the first release, and those of a stage released first from one phase after the start.

Figures
~~~~~~~

While reset is held, the levels of the single stages are judged from one phase after the start to the power-on release, and from one phase after the assertion to the second release. A rail is judged by its distance from VSS, so that a small undershoot cannot give a negative figure. The supply current is read in two ways. ``reset_current_ua`` comes from an operating point, run before the transient, at which every source is at its dc value. That value is the level of the source while reset is held. ``hold_current_ua`` is the transient current 1 ns before the second release.

=====================  ====  ======================================================================  ====================
figure                 unit  definition                                                              limit
=====================  ====  ======================================================================  ====================
reset_current_ua       uA    greatest supply current of a single stage at the operating point        at most 1, at 1.2 V
hold_current_ua        uA    greatest supply current of a single stage at the end of the hold        at most 1, at 1.2 V
rails_in_reset_pct     %     highest rail of any stage while its reset is held, in percent of VDD    at most 10
lack_in_reset_pct      %     lowest LACK of any stage while its reset is held, in percent of VDD     at least 90
evaluation_errors            rises of each rail of each single stage that differ from the table      at most 0
                             above, before the reset and after the release, and every rise while
                             reset is held
both_high                    times that both rails of any stage of the bench were high at once       at most 0
chain_errors                 tokens that differ, rail by rail, between source A and stage 1 and      at most 0
                             between the two stages, and between each source B and the stage it
                             feeds, over both chains
chain_tokens                 tokens delivered by stage 2, the lesser of the two chains               at least 2
=====================  ====  ======================================================================  ====================

The bench also prints each figure of each stage (for example ``reset_current_nullt_ua`` and ``rails_in_reset_up2_pct``), ``evaluations`` and ``evaluations_expected`` (rises after the release, counted and expected), ``reset_delay_ns`` (greatest delay from RST_N falling to LACK rising, both at half the supply), ``release_delay_ns`` (greatest delay from RST_N rising to LACK falling in the stages that hold a code) and ``lack_kick_pct``. These have no row.

The limit of 1 uA is given at 1.2 V, so the two current rows run at 1.2 V only. A failed measure leaves its vector as it was, so every measured vector is set to −1e30 first, as in the benches of C2_X1. If any measure failed, no figure is printed and the log says how many failed.

Reset current
~~~~~~~~~~~~~

The transient current at the end of the hold lies above the operating point, because the floating nodes of the evaluate stack (ft, et, nt1, nt2 and h1t of the true rail) were low when reset was asserted and still charge from S_T through the conducting evaluate devices. At ss, −40 C and 1.2 V the stages with a valid code drew 110 to 165 pA at the end of the hold against 26.8 to 27.5 pA at the operating point, while the stages with null inputs, whose evaluate stack is off, drew 40.9 and 44.8 pA against 41.1 pA. At ss, 125 C and 1.2 V the gap is 17 % at most. Both figures are judged.

Results
~~~~~~~

The figures below come from ``signoff run signoff/snugring.toml`` on 2026-12-20, on the netlist that signoff extracted from the layout of ASVHB_OR2 with its storage capacitors. Every row of both benches was met at every point. Before the capacitors, ``signoff sim signoff/snugring.toml reset_or2 powerup_or2`` at both corners had also met every row, and run again with ``-j 1`` it gave the same figures to every printed digit. Each single stage rose exactly once before the reset and once after the release, no stage had both rails high, and each chain delivered its two tokens with no error.

==============  =========  =========  ===========  ===========
point           current    current    rails in     LACK in
                operating  end of     reset        reset
                point      hold
==============  =========  =========  ===========  ===========
tt 25 C 1.2 V   1308 pA    1471 pA    0.0085 %     99.992 %
tt 25 C 0.6 V   145.7 pA   351.7 pA   0.00088 %    100.000 %
ss 125 C 1.2 V  2411 pA    2735 pA    0.0037 %     99.994 %
ss 125 C 0.6 V  1183 pA    1489 pA    0.0035 %     99.997 %
ss −40 C 1.2 V  186.5 pA   310.5 pA   0.0068 %     99.992 %
ss −40 C 0.6 V  5.952 pA   115.0 pA   0.0022 %     100.000 %
==============  =========  =========  ===========  ===========

The currents at 0.6 V are printed but not judged. At 1.2 V the storage capacitors, whose gates reset holds high, carry most of the current at 25 C and −40 C (see the hand check below). Before the capacitors the same bench gave 376.1 pA, 1951 pA and 41.10 pA at the operating point at 1.2 V at tt 25 C, ss 125 C and ss −40 C.

==============  ===========  ===========  ==========
point           reset        release      LACK kick
                delay        delay
==============  ===========  ===========  ==========
tt 25 C 1.2 V   0.529 ns     0.532 ns     4.2 %
tt 25 C 0.6 V   5.63 ns      7.25 ns      10.6 %
ss 125 C 1.2 V  0.668 ns     0.673 ns     5.0 %
ss 125 C 0.6 V  6.59 ns      8.30 ns      11.1 %
ss −40 C 1.2 V  0.637 ns     0.628 ns     5.5 %
ss −40 C 0.6 V  26.73 ns     30.44 ns     13.8 %
==============  ===========  ===========  ==========

Before the capacitors, the decks that signoff wrote were run again under ``/usr/bin/time`` on the same day, two at a time, while other jobs shared the machine. A reset run took 18.1 to 22.7 s of CPU time and a power-up run 12.8 to 15.4 s, so the twelve runs of both benches took about 210 CPU-seconds. They were not timed again with the capacitors.

Hand check of the reset current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No other check simulates the reset current, so it was compared with the currents of the stage's devices. ``PYTHONPATH=. python3 studies/reset_current.py`` takes the extracted netlist by default and works at 1.2 V at tt 25 C, ss 125 C and ss −40 C, for each held code and for null inputs. It makes three runs:

1. One stage in reset at the operating point, with the inputs of a bench stage. Its supply current is the bench's figure for that stage.
2. Every device of the stage alone, each terminal held by its own source at the voltage of its net in the first run. The current that a device draws from the nets fed by VDD (VDD and every inner net above half the supply) is the sum of its terminal currents on those nets. The sum over the devices is the second estimate. Each device is counted as on or off by its gate voltage.
3. A hand sum from single devices at rail biases. Every net is taken at its nearest rail. Each device of the stage is matched with a device of its width alone, off with VDD across its channel, on with VDD across its gate oxide, or off with both diffusions at the other rail from its gate. Each case contributes the current that the single device draws from VDD. An off device whose low end floats between off devices (above 10 % of the supply) is the upper device of an off stack and is left out.

On 2026-12-20 the study gave the following, in pA, on the extracted stage with its storage capacitors (``PYTHONPATH=. python3 studies/reset_current.py --codes a1b1 null``). The devices alone gave the stage's current to within 1e-7 in every row, so their column is left out.

==============  ======  ========  ==================  ==================  ==================  ================
point           code    stage     off devices         gates of on PMOS    gates of on NMOS    unit devices
==============  ======  ========  ==================  ==================  ==================  ================
tt 25 C 1.2 V   a1b1    1262.40   193.74 (15.3 %)     77.029 (6.1 %)      991.63 (78.6 %)     1284.38 (+1.7 %)
tt 25 C 1.2 V   null    1308.44   177.26 (13.5 %)     139.54 (10.7 %)     991.64 (75.8 %)     1334.72 (+2.0 %)
ss 125 C 1.2 V  a1b1    2405.10   1881.37 (78.2 %)    37.001 (1.5 %)      486.72 (20.2 %)     2521.56 (+4.8 %)
ss 125 C 1.2 V  null    2333.93   1783.36 (76.4 %)    66.838 (2.9 %)      483.74 (20.7 %)     2591.73 (+11.0 %)
ss −40 C 1.2 V  a1b1    172.94    0.932 (0.5 %)       16.836 (9.7 %)      155.18 (89.7 %)     176.24 (+1.9 %)
ss −40 C 1.2 V  null    186.54    0.860 (0.5 %)       30.480 (16.3 %)     155.19 (83.2 %)     190.81 (+2.3 %)
==============  ======  ========  ==================  ==================  ==================  ================

The unit-device sums lie 1.7 % to 11.0 % above the stage. The unit-device sum is high for two reasons. The foot of the true rail has less than 1.2 V across it (0.97 V at tt, 25 C on the schematic), and at ss, 125 C its two fingers draw less than a single device with 1.2 V. The kit's model also makes the gate current depend on the diffusion geometry, and a 1 um PMOS that shares a diffusion (pd = 1.38 um) tunnels 11 % less than one with the kit's default geometry (2.93 pA against 3.28 pA at ss, −40 C, a run of the stage before its capacitors).

The storage capacitors carry most of the current where the off devices leak little. Their gates sit on S_T and S_F, which reset holds high, and each tunnels about 0.45 nA at tt, 25 C, which is 73 % of the stage's current there and 90 % at ss, −40 C. Before the capacitors were added the stage drew 330 pA (a1b1) and 376 pA (null) at tt, 25 C, 1945 pA and 1873 pA at ss, 125 C, and 28 pA and 41 pA at ss, −40 C, all on the extracted stage, and an earlier comparison that summed only the leakage of the off devices agreed within 5 % at ss, 125 C alone. The on PMOS alone do not close the gap at the other points. They are the reset PMOS, the hold-0 and pre-charge devices whose gates are low, and the PMOS of the two NORs. The on NMOS are the storage capacitors, the NMOS of the two output inverters, gated by S_T and S_F, and the NMOS of the RVALQ inverter, gated by vn. A comparison with the transient current at the end of the hold, which still carries the charging of the evaluate stack, would miss by a factor of four to six at ss, −40 C on the stage without capacitors.

Tests
~~~~~

``tests/test_reset_or2.py`` runs both benches with ngspice at tt, 25 C and 1.2 V on the schematic, and on copies of it in ``tests/cases/reset_or2/``. Resistors added to the deck move one figure of one stage, and edits of a copy of the deck change one source or measure. Each pick of a worst stage is run in both orders, with the worst just past its limit.

======================================================================  =====================================================================
change                                                                  result
======================================================================  =====================================================================
1.2 MOhm on the supply of a1b1, 2.4 MOhm on that of nullt               ``reset_current_ua`` 1.00035 uA from a1b1, nullt second at 0.50040 uA
1.2 MOhm on the supply of nullt, 2.4 MOhm on that of a1b1               ``reset_current_ua`` 1.00040 uA from nullt, a1b1 second at 0.50035 uA
10 kOhm from Q_T of a0b1 to the bench's VDD, 60 kOhm from Q_F of nullf  ``rails_in_reset_pct`` 10.021 % from a0b1, nullf second at 1.61 %
10 kOhm from Q_F of nullf, 60 kOhm from Q_T of a0b1                     ``rails_in_reset_pct`` 10.021 % from nullf, a0b1 second at 1.61 %
37.2 kOhm from LACK of up1 to VSS, 135 kOhm from that of down2          ``lack_in_reset_pct`` 89.91 % from up1, down2 second at 97.16 %
37.2 kOhm from LACK of down2, 135 kOhm from that of up1                 ``lack_in_reset_pct`` 89.93 % from down2, up1 second at 97.14 %
source B of stage 2 sends one token, chain up                           ``chain_errors`` 1 and ``chain_tokens`` 1, from chain up
source B of stage 2 sends one token, chain down                         ``chain_errors`` 1 and ``chain_tokens`` 1, from chain down
B_T of a0b0 rises after the release                                     ``evaluation_errors`` 1 and ``both_high`` 1, from a0b0
nullt gets no token after the release                                   ``evaluation_errors`` 1, from nullt
no reset PMOS on the true rail (``ASVHB_OR2_no_reset_t``)               3 measures failed and no figure
time of the current sample past the end of the run                      6 measures failed and no figure
======================================================================  =====================================================================

The resistor cases of one order run in one deck, as do those of the other, and the hold current follows the operating point in each. Without its reset PMOS, S_T keeps the token through the reset, LACK never rises, and the three stages of a true code never evaluate after the release, so their release measures fail. A missing netlist, a netlist without ASVHB_OR2 and an edit that matches nothing in the deck each fail the run.

The study has its own tests. On the schematic at tt, 25 C and 1.2 V with code a1b1 the devices alone must add up to the stage within 1e-4 and the unit devices within 20 %, and the gates of the on PMOS and on NMOS must carry 20 to 35 % and 10 to 25 % of the current. A netlist with an unreadable device line, one whose ports are in another order and a missing netlist each fail.

``python3 -m pytest -q tests/test_reset_or2.py`` passed on 2026-12-20 with 31 tests and one listed miss (below). It took 151 s, and 186 s in a second run while other jobs shared the machine.

Power-up bench of ASVHB_OR2
---------------------------

``benches/powerup_or2.sp`` ramps the supply from 0 V to ``vdd`` in 10 ns and in 100 us with RST_N low, releases RST_N 20 ns after the end of each ramp, and then runs one four-phase handshake on each stage. The transient starts from the operating point with the supply at 0 V. Each ramp feeds three stages, each with its own sources and sink from ``benches/token_env.sp``.

==========  ====================================  ==================================  ===============
stage       inputs while reset is held            token after the release             rail that rises
==========  ====================================  ==================================  ===============
short_t     A=1, B=0, once the supply is at half  the held code                       Q_T
short_f     A=0, B=0, once the supply is at half  the held code                       Q_F
short_late  null                                  A=0, B=1, from 20 ns after release  Q_T
==========  ====================================  ==================================  ===============

The long ramp feeds the same three stages (``long_t``, ``long_f``, ``long_late``). The sources of the first two start when the supply passes half of ``vdd``, so their code is held through the rest of the ramp and the reset. The sink of each stage leaves reset with it and holds RACK at the supply until the release, as a consumer in reset would. Each source sends one token. The run uses Gear integration, because the trapezoidal rule left the rails ringing by 0.002 % of the supply after the short ramp.

=======================  ====  ===================================================================  ============
figure                   unit  definition                                                           limit
=======================  ====  ===================================================================  ============
rails_after_reset_pct    %     highest rail of any stage at its release, in percent of VDD           at most 10
lack_after_reset_pct     %     lowest LACK of any stage at its release, in percent of VDD            at least 90
handshake_errors               over all stages, rises of each rail after the release other than     at most 0
                               one on the right rail, falls and rises of RACK other than one
                               each, and a rail high or LACK low at the end of the run
both_high                      times that both rails of any stage were high at once                 at most 0
=======================  ====  ===================================================================  ============

The bench also prints the figures of each stage and ``cycle_ns``, the greatest time from the release to the last rise of RACK, which has no row. Six measures are checked for failure in the same way as in the reset bench.

Results
~~~~~~~

The runs are those of the reset bench above. Every row was met at every point. Every stage evaluated its token once on the right rail after the release and completed its handshake.

==============  ===============  ===============  ========
point           rails after      LACK after       cycle
                reset            reset
==============  ===============  ===============  ========
tt 25 C 1.2 V   0.000023 %       100.000 %        24.3 ns
tt 25 C 0.6 V   0.00017 %        100.000 %        36.2 ns
ss 125 C 1.2 V  0.000076 %       100.000 %        24.5 ns
ss 125 C 0.6 V  0.00050 %        100.000 %        37.8 ns
ss −40 C 1.2 V  0.0000095 %      100.000 %        24.5 ns
ss −40 C 0.6 V  0.019 %          100.000 %        78.5 ns
==============  ===============  ===============  ========

The cycle includes the 20 ns for which the late sources wait after the release.

Tests
~~~~~

The power-up tests in ``tests/test_reset_or2.py`` run the bench with ngspice on the schematic at tt, 25 C and 1.2 V unless stated.

===============================================================  =========================================================================
case                                                             result
===============================================================  =========================================================================
correct stage                                                    every figure met, no handshake error
10 kOhm from Q_T of short_t to VDD, 60 kOhm from Q_F of          ``rails_after_reset_pct`` 10.021 % from short_t, short_late second
short_late, 37.2 kOhm from LACK of short_f to VSS, 135 kOhm      at 1.61 %, ``lack_after_reset_pct`` 89.96 % from short_f, short_t
from LACK of short_t                                             second at 96.98 %
the same with the stages swapped                                 10.021 % from short_late, 89.86 % from short_t
foot of the true rail gated by VDD (``ASVHB_OR2_foot_on_t``)     3 handshake errors each on short_t and long_t
no reset PMOS on the true rail, at ss, −40 C and 0.6 V           ``rails_after_reset_pct`` 30.9 %, 6 handshake errors
no reset PMOS on the true rail, at tt, 25 C and 1.2 V            passes with 4.9 % on short_t, a listed miss
time of the LACK sample past the end of the run                  6 measures failed and no figure
===============================================================  =========================================================================

The resistors load stages of the short ramp only. On the long ramp, 37.2 kOhm on the LACK of ``long_t`` or 10 kOhm on the Q_F of ``long_f`` or ``long_late`` left that stage with no evaluation after the release, so those cases test the environment rather than the pick.

With its foot gated by VDD the true rail is not held by reset. Its rail rises far enough while reset is still low that LACK falls, the source returns its code to null, and nothing is left to evaluate after the release. Without the reset PMOS of the true rail, S_T floats in reset. At ss, −40 C and 0.6 V it reaches only 46 % of the supply by the release, so every stage of the short ramp shows its rails at 31 % and its LACK at 31 %. At tt, 25 C and 1.2 V, S_T rises far enough before the release that Q_T stays at 4.9 % and the stage passes. That test is kept as ``xfail`` with its reason. The reset bench caught the missing PMOS at tt, 25 C and 1.2 V, because a stage that holds a valid token can clear it only through that device.

What was not run
~~~~~~~~~~~~~~~~

The benches were not run at the ff corner or over mismatch. The pick and limit cases and the broken copies were run on the schematic at tt, 25 C and 1.2 V only, except the missing reset PMOS at ss, −40 C and 0.6 V. No planted fault of the layout exercises these rows, and the hold-0 fault of the handshake bench is not part of this work. The skew between the releases of a chain was run at 100 ns only, so releases that race the first evaluation are left to the recovery and removal tables of the Liberty. The hand check was run at 1.2 V only, where the limit applies. The LACK kick has no limit, and its peak was not compared with a run at a finer time step at every point.

Power-up bench of ASVHB_OR2 fed by TIE
--------------------------------------

``benches/powerup_tie_or2.sp`` ramps the supply from 0 V to ``vdd`` in 10 ns, with no initial condition, while one TIE drives the loads below. RST_N of both stages rises ``hold`` after the end of the ramp, 150 us in the deck, which is the hold that *Cells*, section Reset, requires. The run ends 5 us after the release.

=======================  =====================================
load                     connection
=======================  =====================================
two C2_X1                A = HI and B = LO, A = LO and B = HI
ASVHB_OR2 ``b0``         B tied to 0 (B_T = LO, B_F = HI)
ASVHB_OR2 ``b1``         B tied to 1 (B_T = HI, B_F = LO)
=======================  =====================================

LVALB of both stages is on LO, so that the constant input never blocks the pre-charge. A is 0 on both stages, with A_F and LVALA rising to the supply once it passes half its level and A_T at VSS. RACK is at VDD and every output carries 5 fF. After the release, ``b0`` must raise Q_F alone and ``b1`` Q_T alone. The run uses Gear integration with a time step of at most 50 ns. With at most 100 ns, 3 of 200 mismatch samples at ss, −40 C and 0.6 V stopped with a time step too small on HI a few hundred nanoseconds after the ramp.

=======================  ====  ===================================================================  ==========
figure                   unit  definition                                                           limit
=======================  ====  ===================================================================  ==========
tie_at_release_pct       %     the greater of the distance of HI from VDD and of LO from VSS at     at most 10
                               the release, in percent of VDD
evaluation_errors              over both stages, rises of the right rail after the release other    at most 0
                               than one, the wrong rail high at any time after it, and either
                               rail at the wrong level at the end of the run
=======================  ====  ===================================================================  ==========

The bench also prints the errors of each stage, ``wrong_rail_b0`` and ``wrong_rail_b1`` (1 where that stage's wrong rail was high after the release), and ``tie_settle_us``, the last time between the end of the ramp and the release at which HI was below 90 % or LO above 10 % of VDD. It has no row and is printed only when HI and LO met the limit at the release. The window ends at the release because the evaluating stages kick both outputs there. In a copy of the run at ss, −40 C and 0.6 V below with one measure added, HI fell to 92.8 % of VDD just after the release. A failed measure withholds every figure, as in the other power-up benches.

Results
~~~~~~~

``signoff sim signoff/snugring.toml powerup_tie_or2`` was run on 2026-12-20 on the extracted netlists of the library, at the six points and with the deck's hold of 150 us. Both rows were met at every point and both stages raised the right rail alone.

==============  ===================  ================
point           tie_at_release_pct   tie_settle_us
==============  ===================  ================
tt 25 C 1.2 V   0.000011 %           0
tt 25 C 0.6 V   0.000012 %           0.13
ss 125 C 1.2 V  0.0000070 %          0.00007
ss 125 C 0.6 V  0.0000082 %          0.060
ss −40 C 1.2 V  0.0000018 %          0.0030
ss −40 C 0.6 V  0.00031 %            27.5
==============  ===================  ================

Only ss, −40 C and 0.6 V needs a long hold. Run there with ``--at hold=20n``, so that RST_N rose 20 ns after the ramp, HI stood at 73.3 % and LO at 79.2 % of VDD at the release and ``tie_at_release_pct`` was 79.2 %. Both stages raised the wrong rail and later the right one as well, and ended the run with both rails high (``evaluation_errors`` 2 on each stage, ``wrong_rail`` 1 on each). A copy of that run extended to 60 us after the release put the wrong rail 1.22 and 1.27 us after the release and the right rail 3.78 and 3.69 us after it, for ``b0`` and ``b1``, and both rails stayed high to the end. Run with ``--at ramp=100u``, a ramp of 100 us, ``tie_settle_us`` was 18.0 and both rows were met.

The hold was set from the kit's mismatch models at the same point. ``signoff sim signoff/snugring.toml powerup_tie_or2 --corner ss --at temp=-40 --at vdd=0.6 --at hold=200u --samples 200`` gave ``tie_settle_us`` from 12.0 to 62.4 us, with a median of 28.3 us, and no evaluation error in any sample. A log-normal fit of the 200 values reaches 98 us at four standard deviations and 135 us at five. The hold of 150 us is 2.4 times the slowest sample. The same command at the deck's hold of 150 us (without ``--at hold``) met both rows in all 200 samples, with ``tie_at_release_pct`` at most 0.0022 %.

Tests
~~~~~

``tests/test_powerup_tie_or2.py`` runs the bench with ngspice on the schematic at tt, 25 C and 1.2 V unless stated. It passed on 2026-12-20 with 13 tests.

===============================================================  =========================================================================
case                                                             result
===============================================================  =========================================================================
release 20 ns after the ramp, at ss, −40 C and 0.6 V             ``tie_at_release_pct`` 62.1 %, no rail of either stage rose within 5 us (2 errors each), no settle time
deck's hold, at ss, −40 C and 0.6 V                              both rows met, ``tie_settle_us`` 13.6
release at 0.93 and 1.07 times ``tie_settle_us``, at ss, −40 C   the first fails the tie row, the second meets it and gives the same
and 0.6 V                                                        settle time within 1 %
27 kOhm from HI to VSS and 35 kOhm from LO to VDD                ``tie_at_release_pct`` 10.06 % from HI, LO at 4.48 %
16 kOhm from LO to VDD and 60 kOhm from HI to VSS                ``tie_at_release_pct`` 10.11 % from LO, HI at 4.53 %
1 mA for 50 ns out of Q_F of ``b0``, 200 ns after the release    one error, on ``b0``
1 mA for 50 ns out of Q_T of ``b1``, 200 ns after the release    one error, on ``b1``
1 mA for 50 ns into Q_T of ``b0``, 200 ns after the release      two errors and ``wrong_rail`` 1 on ``b0``, because the wrong rail latches through its hold 1
time of the LO sample past the end of the run                    the measure failed and no figure is printed
netlists without TIE, and an absent netlist                      ngspice error, and no run
===============================================================  =========================================================================

The second release case compares ``tie_settle_us`` with two further simulations, since no row judges that figure.

What was not run
~~~~~~~~~~~~~~~~

LVALB on HI was not run. The bench was not run at the ff corner. Mismatch was run at ss, −40 C and 0.6 V only, and it is not part of CI, because 200 samples at the deck's hold took 24 CPU-minutes. The 100 us ramp was run at ss, −40 C and 0.6 V only. The C2_X1 loads carry no check of their own in this bench.
