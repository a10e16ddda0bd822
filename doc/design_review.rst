Design review findings
======================

The library plan was examined before any cell was drawn, and each fault found is recorded in *Design review of the library plan* as a finding from DR1 to DR11. The plan carries the fix of every finding. The table below gives, for each finding, the case that failed, its severity as the design review rated it, the fix, the test or run that covers it, and whether that test exists in the project yet.

Where a row says that a test exists, it names the run in which it passed. The signoff run meant is the one at the end of ``make test`` on 2026-12-19, on a clean clone of commit 23ce685, which ended in SIGNOFF PASS for INV_X1, TIE, TAP, C2_X1 and the chain block, with every handshake and power-up row of C2_X1 met.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 22 22 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - DR1
     - After power-up the second of two ASVHB_OR2 stages held both rails high with Lack low, a code that no handshake can clear.
     - high
     - Every ASVHB stage has an active-low RST_N that pulls both S nodes high and cuts hold 1. The Verilog UDPs start at x.
     - The power-up bench at every corner and voltage, which requires null rails and Lack high after reset. An Icarus block test that starts from reset with every UDP at x.
     - Yes for C2_X1 and ASVHB_OR2. The power-up bench of C2_X1 ramps VDD in 10 ns and in 100 us with agreeing inputs at tt 25 C, ss 125 C and ss −40 C, each at 1.2 V and 0.6 V, and C2_X1 settled to its inputs at every point. The power-up bench of ASVHB_OR2 ramps VDD in 10 ns and in 100 us with RST_N low at the same six points, and in the ``signoff sim`` runs of 2026-12-20 every rail was null and LACK high after reset and one handshake then passed at every point (*Benches of the state-holding cells*, section Power-up bench of ASVHB_OR2). The Verilog UDPs of C2_X1 and ASVHB_OR2 start at x, and the chain block test confirms that the rails of the stage read x until reset. The other ASVHB stages are not drawn yet.
   * - DR2
     - Magic's gencell with only w, l and nf drew each finger at the total width, put a second gate head in the ring, and added vias and labels that merged nets after flattening.
     - high
     - Gencell gets w = W/ng, nf = ng, one gate contact on the inner side, viasrc, viadrn and viagate at 0, doports 0 and the kit's magicrc.
     - signoff drc and lvs on INV_X1, TIE and TAP. A unit test that draws a two-finger device and measures the Activ of each finger.
     - Yes. signoff drc and lvs passed on INV_X1, TIE and TAP, and ``tests/test_devices.py`` draws an NMOS and a PMOS of two fingers and finds each finger's Activ W/ng wide. No library cell has a two-finger device yet, so signoff's lvs has not seen one.
   * - DR3
     - Two cells with different NMOS widths and their own stack split stepped their ring and NWell edges at the junction, and the kit's deck reported NW.f, NW.c, Act.b, pSD.c, pSD.d1 and LU.a.
     - high
     - Every ring, implant and NWell edge is a constant of the row template. The slots are fixed at 0.94 um and 1.55 um, and wider devices use fingers.
     - signoff abutment of every pair of row cells in every flip.
     - Yes. signoff abutment passed on every pair of INV_X1, TIE and TAP in every flip (21 junctions in 8 rows).
   * - DR4
     - A 99% yield row on 50 Monte Carlo samples fails a good cell on a single bad sample, and 50 passing samples show only 94.2% at 95% confidence.
     - high
     - CI runs a zero-failure screen of 50 samples at each point and names it so. The 99% figure comes from 299 samples at each release. Each cell, corner and voltage has its own fixed seed, and the harness prints continuous margins.
     - The Monte Carlo screen rows of signoff, and the report of the 299-sample run.
     - No. The Monte Carlo harness comes in release 1.
   * - DR5
     - At ss and 0.6 V a stressed hold-0 node of ASVHB_OR2 flipped at −40 C but held at 125 C, and the stage was four times slower cold, so benches timed at 125 C were too short.
     - medium
     - Benches also run at ss −40 C, which is the slow Monte Carlo point at 0.6 V. Phase lengths and hold widths are set from the cold case. The stress current is 10 nA.
     - Handshake bench rows at ss −40 C and 0.6 V. The Monte Carlo screen at the same point.
     - Partly. The handshake bench of C2_X1 runs at ss −40 C and 0.6 V, and its 20 ns phase was set from that point, where the worst delay is 7.5 ns. The handshake, reset and power-up benches of ASVHB_OR2 run there too, and their phase of 50 ns was set from that point, where the worst handshake delay of the stage with its storage capacitors is 32.85 ns. The Monte Carlo screen comes in release 1.
   * - DR6
     - A forked output that takes its Rack from one consumer only lets the fast consumer release the driver while the slow one waits, and the slow one then pairs old and new data.
     - medium
     - A forked output takes its Rack from a C-element of all its consumers' Lacks, and snugring/block.py refuses a netlist with an unjoined fork. AND2 is ASVHB_OR2 with its rails swapped.
     - Unit tests of the fork-join check with a joined and an unjoined fork. Icarus runs of the block with fixed random instance delays and with one consumer held back.
     - No. Both come with the release 1 block, the first that holds ASVHB stages.
   * - DR7
     - The first handshake bench never raised Rack again and started with pre-charge off, so it failed a correct cell on its second code and drove only one order of Rack against the validity inputs.
     - medium
     - The sink reacts to the output, the bench starts from reset, and each edge is run with the sink faster and slower than the source.
     - The handshake bench passes on a correct ASVHB_OR2 at every corner and voltage and fails with the hold-0 fault.
     - Partly. The handshake bench of C2_X1 has an environment that reacts to the cell's output, starts from all inputs null, and runs each edge with either input first, so every partial state is stalled under stress. Removing a hold path from a copy of the C2_X1 schematic takes the keeper droop to 39 % or more (``tests/test_benches.py``). The handshake bench of ASVHB_OR2 starts from reset, drives every code with a sink that reacts to the output, and runs each edge with the sink faster and slower than the sources. It passed every row at the six points on the stage with its storage capacitors in the ``signoff sim`` runs of 2026-12-20, and the planted fault ``tests/faults/hold0_removed.patch`` took its droop to 45 % to 110 % at every point (*Benches of the state-holding cells*, section Handshake bench of ASVHB_OR2). The Monte Carlo half of the fault comes with the Monte Carlo screen in release 1.
   * - DR8
     - A one-site TAP or FILL drawn with closed rings leaves a 0.18 um Activ notch between its vertical segments, below Act.b (0.21 um).
     - medium
     - One-site cells draw solid ptap1 and ntap1 regions, and the ring continuity rule counts a solid tie as a closed loop.
     - signoff drc on TAP. A test case of the ring rule with a solid tie.
     - Yes. signoff drc passed on TAP with its solid ties, and the ring rule reports 0 breaks for TAP. ``tests/test_rules.py`` holds a solid tie (0 breaks) and a cut across a solid tie (2 breaks).
   * - DR9
     - A block that fills its gaps only with TAP never uses FILL, so signoff's routed check fails as soon as FILL is drawn.
     - medium
     - Every block uses every row cell drawn by then. Once FILL exists, gaps are filled with FILL and TAP is placed by rule.
     - signoff routed.
     - Partly. The chain block uses every row cell drawn so far (INV_X1, TIE, TAP and C2_X1) and fills its gaps with TAP, and signoff routed passed on it. FILL and its use in blocks come with FILL in release 1.
   * - DR10
     - The measured cost of Monte Carlo samples and grid points puts CI on two cores at about 85 minutes for release 2, beyond the 60-minute limit.
     - medium
     - The budget is 120 CPU-minutes. Characterisation decks are split per output pin. Each change that adds cells measures ``make test`` under ``taskset -c 0,1`` and records every step.
     - The wall and CPU time of every step of ``make test``, measured for each release on two cores.
     - Yes, for INV_X1, TIE, TAP and the chain block (CI time budget, first section). Each later change that adds cells measures it again.
   * - DR11
     - An NMOS 0.31 um from the ptap1 ring has the ring's pSD 0.28 um from its gate, below pSD.j (0.30 um).
     - low
     - The NMOS Activ lies 0.33 um from the ring, and the ptap1 to NWell space drops to 0.24 um to keep the row at 5.46 um.
     - signoff drc on INV_X1 and on every cell.
     - Yes. signoff drc passed on INV_X1, TIE and TAP, alone and abutted.

Second review
-------------

A second review of the plan, a list of four failing cases raised against the plan after the first cells were drawn, is numbered R1 to R4 here in the order in which the cases were raised. Each case holds for the plan. The rule adopted for each is stated in *Cells*. Where its test is not built yet, the test stands on signoff/pending.

R1 and R3 concern the ASVHB stage, so each was run on a sketch of the true rail of ASVHB_OR2 taken from *snugring architecture*, section Circuits, at its first sizes (evaluate NMOS 0.5 um, pre-charge PMOS 1.0 um, hold devices at the kit's least width of 0.15 um, output inverter as INV_X1). LACK and RVALQ are formed as in the plan, with the false rail held null. The plan gives no width for the reset PMOS, so R1 was run with 0.15, 0.5 and 1.0 um. All runs used the kit's sg13_lv models at tt, 1.2 V and 25 C, with one ngspice thread each. The decks are in ``studies/review/``, and ``PYTHONPATH=. python3 studies/review/run.py`` runs them all in about 30 s of wall time and writes the figures to ``build/review/results.txt``. The figures below come from that command, run on 2026-12-19. The sketches are not library cells and were not extracted, so their figures are estimates. R2 and R4 follow from the circuit tables and the bench description of the plan and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 19 32 22 22

   * - id
     - case
     - what the run showed
     - rule adopted
     - test that will cover it
   * - R1
     - A stage that is reset while its source holds a valid code and its consumer, also in reset, holds RACK high keeps its evaluate network on, which fights the reset pull-up of S.
     - ``run.py reset_valid``, with A_T = B_T = 1 and both validity inputs and RACK high. With the plan's reset the sketch drew 46, 66 and 67 uA while reset was held, for a reset PMOS of 0.15, 0.5 and 1.0 um, and S_T settled at 0.27, 0.87 and 1.06 V. With the 0.15 um PMOS, Q_T stayed at 1.2 V and LACK at 0 V through the reset. With the wider ones both rails went null, so a bench that reads only levels would pass the fight. With the reset NMOS as a common foot of 1.0 um, the sketch drew 0.2 nA at each width, with S_T at 1.2 V, Q_T at 0 V and LACK at 1.2 V, and it evaluated the held code once reset was released. ``run.py foot_delay`` gives the cost of the foot. The delay from B_T to Q_T grows from 165 ps to 208, 186 and 174 ps with a foot of 0.5, 1.0 and 2.0 um.
     - The RST_N NMOS of each rail is a common foot under the evaluate network and hold 1. Reset stays at four transistors per stage.
     - The reset bench of ASVHB_OR2 (*Benches of the state-holding cells*, section Reset bench of ASVHB_OR2) holds each valid code with both validity inputs and RACK high through reset. In the ``signoff run signoff/snugring.toml`` of 2026-12-20, at the six points, both rails stayed null and LACK high in reset, the supply current of a stage in reset was at most 2411 pA at 1.2 V against the limit of 1 uA, and every stage evaluated its held code exactly once after the release.
   * - R2
     - Every ASVHB stage resets to null, so a loop that keeps state as a token (an XOR2 whose B returns from its output through further stages) starts empty and waits for ever.
     - Not simulated. No planned stage leaves reset with a valid code, and the input-complete MUX2 cannot inject a token, because it also waits for its unselected input, which is the empty loop. The planned blocks are feed-forward, so none of them would show it.
     - State loops hold a stage that resets to a chosen valid code. A join of LACKs that differ in reset uses a resettable C-element, and snugring/block.py refuses a C-element without reset that joins such LACKs.
     - A small state ring, placed, routed and simulated as a block from reset. The parts are on signoff/pending as ``brief:ASVHB_valid_reset``, ``brief:C2R_X1``, ``brief:join_reset_check`` and ``brief:block_state_ring``.
   * - R3
     - A stage does not acknowledge the rise of its validity inputs. When RVALQ of a producer is inverted from a loaded LACK net, RACK can fall first, and the stage then pre-charges with valid inputs and fires again on the same data.
     - ``run.py late_validity``, with A and B valid from 2 ns, RACK falling at 4 ns and rising at 8 ns. With LVALA and LVALB held low until 11 ns, S_T rose to 1.2 V and Q_T fell 0.20 ns after RACK, while A_T was still at 1.2 V. LACK returned to 1.2 V, and Q_T rose again 0.18 ns after RACK rose, a second token from the same data. With the validity rising at 2.5 ns, Q_T stayed at 1.2 V and LACK at 0 V.
     - RVALQ is driven by a separate NOR of the rails and an inverter, which adds four transistors per stage. Each routed stage is checked at all corners for its validity inputs rising before its RACK falls, with a margin.
     - A relative timing check of the routed blocks at all corners. It is on signoff/pending as ``brief:check_validity_race``. The handshake bench of ASVHB_OR2 raises each validity input with its data or 10 ns after it, always before RACK can fall, and the stage met every row so driven, which shows the rule holds for the stage alone.
   * - R4
     - The handshake bench raises and nulls a whole input code at once, so no partial state is stalled, and the weakest keeper states are not tested.
     - Not simulated. In the hold 0 network of ASVHB_OR2, A_T = 1 with B null and RACK high leaves a path of four series PMOS (B_T, B_F, A_F or B_T, and Q), against three with all inputs null. Once RACK has fallen, hold 1 rests on one validity input alone when the other producer nulls late. A MUX2 that fires before its unselected input arrives also passes such a bench.
     - The handshake and Monte Carlo benches raise and null each input separately in each order, with a stressed stall in every partial state in which the outputs must hold.
     - The handshake benches of C2_X1 and ASVHB_OR2 (*Benches of the state-holding cells*) follow the rule. The bench of ASVHB_OR2 stalls in 31 states, among them the weakest keeper state and the six states in which hold 1 rests on one validity input alone. For ASVHB_MUX2 and the Monte Carlo harness it is on signoff/pending as ``brief:bench_partial_arrival``.

Second round of the plan review
-------------------------------

The plan was changed after the first cells were drawn, and *Design review of the library plan*, section Second round, after the first cells, records five findings of the changed plan, N1 to N5. The table gives for each the test or run that is to cover it and whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 22 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - N1
     - A Monte Carlo runner of the project's own, run as a signoff bench, gets the nominal corner section and one fixed seed in every deck, so every sample is the nominal run and the screen passes anything.
     - high
     - The screen is made of signoff's own ``[[spec]]`` rows with ``samples = 50``. ``snugring/montecarlo.py`` only analyses what signoff wrote and calls ``signoff sim --samples`` for the release figure. signoff's one run per sample, against one session per corner, stands on signoff/pending as a 'tool:' row.
     - The screen rows, the hold-0 fault on the Monte Carlo row, and the analysis of one sample compared with that sample run alone.
     - No. The Monte Carlo work stands on signoff/pending as ``brief:montecarlo``.
   * - N2
     - ASVHB_OR2 is about 43 sites wide. Its inner ring segments carry no Cont, and their middle lies about 12.7 um of diffusion from the contacts under the rails, against 6 um in LU.d and LU.d1.
     - high
     - Cells wider than about 14 sites place tie columns strapped to their rail. The ring-contact rule measures the distance along the diffusion, as the kit's deck does.
     - signoff drc on ASVHB_OR2 and ASVHB_MUX2, and a case of the ring-contact rule with a ring of 16 sites.
     - Partly. The tie-contact rule measures the reach along the diffusion, and ``tests/test_rules.py`` holds rings of 16 sites with and without a tie column. With full rail contact rows a plain ring first falls out of reach at 17 sites, so the 16-site case without a column has its rail contacts near the ends removed (*Own layout rules*, section Tie contacts). ASVHB_OR2 is drawn at 53 sites with two tie columns, and signoff drc and its tie rows pass on it. ASVHB_MUX2 is not drawn yet.
   * - N3
     - Characterising the two ASVHB stages at the cost per arc edge of C2_X1 (about 22 CPU-seconds), with LACK and RVALQ repeating every edge, takes up to 180 CPU-minutes, more than the whole CI budget of 120.
     - high
     - One transient per input edge measures every output that moves on it, validity and reset pins get smaller tables, leakage states are grouped, and the characterisation is capped at 15 CPU-minutes for ASVHB_OR2 and 25 for ASVHB_MUX2, measured on ASVHB_OR2 first.
     - The characterisation time of each cell on two cores in *CI time budget*.
     - No. It comes with ASVHB_OR2.
   * - N4
     - The characteriser refuses an arc that moves its output one way only and an input that drives one edge, so no Liberty of ASVHB_OR2 can be written, where A_T only raises Q_T and LVALA only lets it fall.
     - medium
     - One-edge arcs and one-edge pin capacitance in the characteriser, with unit tests, tried through signoff's liberty and arcs checks on a small case before the stage.
     - Unit tests of the characteriser, and signoff liberty and arcs on ASVHB_OR2.
     - No. It comes with ASVHB_OR2.
   * - N5
     - The Monte Carlo work screened only C2_X1, ASVHB_OR2 and ASVHB_MUX2 and then cleared its pending row, while the plan asks for 50 samples of every cell with a handshake bench, INV_X1 and BUF_X2 among them.
     - medium
     - Every cell with a handshake bench is screened. TIE, TAP and FILL are named in the Monte Carlo reference as having no handshake.
     - The screen rows of every such cell.
     - No. It stands on signoff/pending as ``brief:montecarlo``.

Review of the first landing
---------------------------

The first landed library was examined on a clean clone, and faults were found by probing copies of the tree. The findings below concern the checks and benches. Each is fixed, and the table names the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - test that covers it
   * - L1
     - With both Cont rows of INV_X1 removed, the ring rule reported no break, and the kit's DRC and LVS both passed. A ring that touches no rail passed every check.
     - The rules bench also finds the Cont of each tie under its own rail's metal, by klayout.db's netlist extraction, and measures the reach of those contacts along the diffusion as LU.d and LU.d1 do. Rows ``tie_contacts_CELL`` (at least 1) and ``tie_unreached_CELL`` (at most 0) bound the figures, and wide cells place tie columns.
     - ``tests/test_rules.py``, with no Cont rows, one row removed in either ring, a ring strapped only to the wrong rail, rings of 16 sites with and without a tie column, the widest ring that its rail rows reach, and a missing or garbled GDS. The planted fault ``tests/faults/tie_contacts_removed.patch`` must fail ``tie_contacts_INV_X1``.
   * - L2
     - The extracted TAP holds only a capacitor, so its bench, which read the current between the rails, could only read 0 and stood in for logic and arcs of a TAP that could be broken.
     - TAP's stand-in is the rules bench, whose ring-break, tie-contact and reach rows fail when a tie loses its contact, its rail strap, its NWell or its pSD. The former bench was removed.
     - The solid-tie cases of ``tests/test_rules.py`` (a tie that loses its contact, a tie off its NWell, a tie cut off its NWell across its width).
   * - L3
     - The worst and least picks of the C2_X1 benches had no test in both orders and no case just past a limit, and a failed ``meas`` kept the value of the previous pass, so a missing edge could read as a pass.
     - The handshake and power-up benches mark every measure before it runs, and print no figure when any measure failed or a loop lost a cycle. Each pick is made over the figures of each partial state.
     - ``tests/test_benches.py``, with each pick made worst by cases in either loop and either edge, cases just past 20 ns, 10 % and 3 cycles, a stall just under 200 ns, a cell whose output never falls, and the planted faults ``tests/faults/lost_sag.patch`` and ``tests/faults/short_run.patch``, which signoff's faults check must also see fail.
   * - L4
     - A ring of 49 C2_X1 and INV_X1 stopped in detailed placement (DPL-0036) at 75 % utilisation, because Metal2 straps could not cross the inner Metal2 of C2_X1. TIE HI and LO and C2_X1 B and Y had one Via1 access point each, and the LEF had no antenna data.
     - The block's straps lie on Metal4. C2_X1 and TIE were redrawn so that every signal pin has two access points, and the LEF writer refuses a pin with fewer. ``snugring/access.py`` reports the access points and free Metal2 tracks from the LEF. The LEF carries ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs, found from the layout. The chain block runs at 84.8 % utilisation.
     - ``tests/test_lef.py`` and ``tests/test_access.py`` (a pin with one point fails, two pass, and INV_X1 A has the gate area 0.74 × 0.13 + 1.12 × 0.13 um2). signoff routed on the chain block at 84.8 %, in the signoff run of *CI time budget*, section Release 1, with the wider Liberty index.
   * - L5
     - The largest load index was 0.12 pF and the largest slew 1.2 ns, against 0.3 pF and 2.5 ns in the kit's Liberty, and interpolation at 0.2 ns and 0.06 pF overstated INV_X1 transitions by 7 to 9 %.
     - The index has ten slews from 0.01 to 2.5 ns and ten loads from 0.001 to 0.3 pF, closest where the nets of a block lie. *Views of state-holding cells* states that the input is a straight ramp.
     - ``test_interpolation_between_grid_points_in_ngspice`` in ``tests/test_characterise.py`` and the run of ``studies/inverter_edges.py`` in *Views of state-holding cells*, section Table index. Interpolation of the tables of INV_X1 is within 2 % only in the close part of the index, and the rest stands on signoff/pending as ``figure:liberty_interpolation``. The two-point tables of the control pins of ASVHB_OR2 are not within 2 % between their points.
   * - L6
     - Cell leakage included the power delivered through input pins held high without saying so, and INV_X1 had negative ``fall_power`` entries with no second figure of internal energy.
     - *Views of state-holding cells* states the leakage convention with the figures of C2_X1 in A&B&Y, and explains the negative entries as charge returned to VDD through the PMOS gate when A rises.
     - The hand calculation of one rise and one fall entry at each corner from the supply charge of a transient of ``studies/inverter_edges.py``, in *Views of state-holding cells*, section Internal energy.
   * - L7
     - After a 10 ns ramp at ss, −40 C and 0.6 V, TIE stayed near mid-supply for microseconds, and stages it fed, released 20 ns later, raised the wrong rail.
     - RST_N stays low 150 us after the ramp.
     - Rows ``powerup_tie_or2``.
