CI time budget
==============

CI must finish within 60 minutes on a machine of two cores, so ``make test`` has 120 CPU-minutes in all. Every change that adds cells measures ``make test`` twice, once as CI runs it on the machine at hand and once restricted to two cores with ``taskset -c 0,1``, and records each step below. The CPU time of a step is its user plus system time, children included, as bash's ``time`` reports it.

Release 1, first cells (INV_X1, TIE, TAP) and the chain block
----------------------------------------------------------------

Both runs were made on 2026-12-19 from a clean clone of commit dbe8bc1, with ``bash .ci/run`` under an empty HOME. The first run had the machine's 8 cores, the second ran under ``taskset -c 0,1``.

================  ==============  ==============  ==============  ==============
step              wall, 8 cores   CPU, 8 cores    wall, 2 cores   CPU, 2 cores
================  ==============  ==============  ==============  ==============
Python packages   1.3 s                           1.7 s
unit              6.2 s           6.9 s           6.8 s           7.3 s
devices           1.3 s           1.3 s           1.4 s           1.4 s
gds               1.0 s           1.0 s           1.4 s           1.4 s
lef               0.4 s           0.4 s           0.5 s           0.5 s
extract           1.5 s           3.3 s           2.3 s           2.9 s
characterise      5.2 s           10.5 s          6.5 s           12.2 s
verilog           0.4 s           0.4 s           0.5 s           0.5 s
block             1.6 s           1.6 s           1.6 s           1.6 s
signoff           18.4 s          76.7 s          51.2 s          90.4 s
whole run         37.4 s          103 s           74.0 s          120 s
================  ==============  ==============  ==============  ==============

The whole run used 1.7 CPU-minutes on 8 cores and 2.0 on two cores, of the 120 allowed. The signoff run is the largest step, and its DRC and abutment decks run in parallel, which is why it gains most from more cores. The Monte Carlo screen and the stateful benches are not built yet, and the plan's estimate for them dominates the release 1 budget.

Release 1, with C2_X1 and its benches
-------------------------------------

Both runs were made on 2026-12-19 from a clean clone of commit 23ce685, with ``bash .ci/run`` under an empty HOME, once with the machine's 8 cores and once under ``taskset -c 0,1``. The library then held INV_X1, TIE, TAP and C2_X1, the chain block held C2_X1, and the signoff run included the handshake and power-up benches of C2_X1 at six points and the ring rule of every cell.

================  ==============  ==============  ==============  ==============
step              wall, 8 cores   CPU, 8 cores    wall, 2 cores   CPU, 2 cores
================  ==============  ==============  ==============  ==============
Python packages   1.6 s                           1.5 s
unit              42.8 s          44.8 s          40.3 s          42.2 s
devices           2.8 s           2.7 s           2.8 s           2.7 s
gds               1.6 s           1.6 s           1.7 s           1.7 s
lef               0.5 s           0.5 s           0.5 s           0.5 s
extract           1.9 s           4.6 s           2.6 s           3.9 s
characterise      51.5 s          108.5 s         54.5 s          99.9 s
verilog           0.5 s           0.5 s           0.4 s           0.4 s
block             1.8 s           1.7 s           1.7 s           1.7 s
signoff           26.1 s          111.1 s         52.3 s          96.2 s
whole run         131.1 s         277.7 s         158.4 s         250.7 s
================  ==============  ==============  ==============  ==============

The whole run used 4.6 CPU-minutes on 8 cores and 4.2 on two cores, of the 120 allowed. C2_X1 is most of the growth. Its two characterisation decks (one output pin at two corners) take about 45 s of wall time each and set the wall time of the characterise step, because they cannot be split further by output pin. The unit step grew because its tests now run small ngspice decks of the characteriser, the benches and the kit comparison. The layout rules run inside the signoff step, as the bench ``rules``, and take about a second.

Release 1, with the wider Liberty index
---------------------------------------

Both runs were made on 2026-12-20 from a clean clone of commit b7aa4d1, with ``bash .ci/run`` under an empty HOME, once under ``taskset -c 0,1`` and once with the machine's 8 cores. The library held INV_X1, TIE, TAP and C2_X1 with the redrawn TIE and C2_X1, the Liberty index had ten slews and ten loads, and the chain block ran at 84.8 % utilisation with its straps on Metal4. Other jobs shared the machine during both runs, so the wall times may be longer than on an idle machine, and the CPU times are the figures to compare.

================  ==============  ==============  ==============  ==============
step              wall, 8 cores   CPU, 8 cores    wall, 2 cores   CPU, 2 cores
================  ==============  ==============  ==============  ==============
Python packages   2.0 s                           1.8 s
unit              96.7 s          93.9 s          94.5 s          90.9 s
devices           3.0 s           2.8 s           2.8 s           2.7 s
gds               2.6 s           2.2 s           1.9 s           1.8 s
lef               0.9 s           0.7 s           0.6 s           0.6 s
extract           3.2 s           4.6 s           3.0 s           4.3 s
characterise      292.0 s         583.8 s         312.6 s         568.4 s
verilog           0.8 s           0.7 s           0.5 s           0.5 s
block             2.8 s           2.6 s           2.7 s           2.6 s
signoff           53.7 s          173.5 s         79.0 s          152.6 s
whole run         455.7 s         865 s           497.7 s         824 s
================  ==============  ==============  ==============  ==============

The whole run used 14.4 CPU-minutes on 8 cores and 13.7 on two cores, of the 120 allowed, and 8.3 minutes of wall time on two cores. The wider index quadrupled the grid points, and the characterise step grew from 1.7 to 9.5 CPU-minutes. Its two C2_X1 decks (one for each corner) take about 260 s each and set the step's wall time on any number of cores.

Release 1, with ASVHB_OR2
-------------------------

Both runs were made on 2026-12-20 from clean clones of commit 25d4f58, with ``bash .ci/run`` under an empty HOME, at the same time, one under ``taskset -c 0,1`` and one under ``taskset -c 2-7``, so that neither shared a core with the other. The library held INV_X1, TIE, TAP, C2_X1 and ASVHB_OR2, the chain block held the stage, and the signoff run judged the stage's Liberty, its keeper bench at six points and its own layout rules. ``make test`` now also runs ``make sidestates``, which runs every side state of the falling RST_N of the stage at each corner.

================  ==============  ==============  ==============  ==============
step              wall, 6 cores   CPU, 6 cores    wall, 2 cores   CPU, 2 cores
================  ==============  ==============  ==============  ==============
Python packages   2.1 s                           1.8 s
unit              116.9 s         131.4 s         116.4 s         130.1 s
devices           4.8 s           4.7 s           5.1 s           5.1 s
gds               2.6 s           2.6 s           2.3 s           2.3 s
lef               0.9 s           0.9 s           1.0 s           1.0 s
extract           2.3 s           5.7 s           3.2 s           4.5 s
characterise      354.4 s         1553.5 s        756.6 s         1431.0 s
verilog           0.8 s           0.7 s           0.6 s           0.6 s
block             7.4 s           7.2 s           11.1 s          11.1 s
sidestates        234.1 s         234.5 s         226.5 s         226.8 s
signoff           241.2 s         982.2 s         401.6 s         791.0 s
whole run         965.4 s         2923 s          1524.5 s        2604 s
================  ==============  ==============  ==============  ==============

The whole run used 43.4 CPU-minutes and 25.4 minutes of wall time on two cores, of the 120 CPU-minutes and 60 minutes allowed. ASVHB_OR2 is most of the growth. Its characterisation at both corners is most of the characterise step, and the signoff run spends most of its time in the arcs check, which simulates the stage's arcs again, and in the keeper bench of the stage at six points.

The characterisation of ASVHB_OR2 alone at both corners, ``taskset -c 0,1 python3 -m snugring.characterise --cells ASVHB_OR2 --corners tt ss -j 2`` on the same commit and day with nothing else running, took 447 s of wall time and 13.8 CPU-minutes (819.8 s user and 8.4 s system), within its cap of 15 CPU-minutes. Measured while other runs shared the machine, the same command took up to 21 CPU-minutes, so the margin depends on the load of the machine. INV_X1, TIE, TAP and C2_X1 together took 414 s of CPU time in a run of the same scheme.

Recovery and removal of ASVHB_OR2
---------------------------------

The run was made on 2026-12-20 from a clean clone of commit e922151, with ``bash .ci/run`` under an empty HOME and ``taskset -c 0,1``, on a machine of 8 cores whose other cores ran short simulations at the same time. The characterisation now also bisects the release of RST_N against the falling RACK of ASVHB_OR2. The signoff run ended in the same SIGNOFF OPEN line as before, with 793 unit tests passed. Only the two-core run was made.

================  ==============  ==============
step              wall, 2 cores   CPU, 2 cores
================  ==============  ==============
Python packages   1.4 s
unit              78.4 s          87.3 s
devices           3.4 s           3.3 s
gds               1.9 s           1.8 s
lef               0.7 s           0.7 s
extract           2.6 s           3.5 s
characterise      587.4 s         1136.9 s
verilog           0.6 s           0.6 s
block             5.2 s           4.9 s
sidestates        186.5 s         186.7 s
signoff           327.4 s         622.2 s
whole run         1194.1 s        2048 s
================  ==============  ==============

The whole run used 34.1 CPU-minutes and 19.9 minutes of wall time. Every step took less CPU time than in the run of commit 25d4f58 above, although the characterisation does more, so this machine is faster than the one of that run and the two tables are not to be compared step by step.

Storage capacitors and the benches of ASVHB_OR2
-----------------------------------------------

Both runs were made on 2026-12-20 from clean clones of commit d98e09d, with ``bash .ci/run`` under an empty HOME, at the same time, one under ``taskset -c 0,1`` and one under ``taskset -c 2-7``. ASVHB_OR2 now carries its storage capacitors and is 53 sites wide, the chain block has rows of 55 sites, and the signoff run judges the handshake, reset and power-up benches of the stage at six points and its recovery and removal. Both runs ended in SIGNOFF OPEN with only the 'tool:' row of the RST_N arcs open, and 855 unit tests passed with two listed misses.

================  ==============  ==============  ==============  ==============
step              wall, 6 cores   CPU, 6 cores    wall, 2 cores   CPU, 2 cores
================  ==============  ==============  ==============  ==============
Python packages   1.1 s                           1.0 s
unit              239.7 s         246.9 s         242.5 s         248.6 s
devices           2.8 s           2.7 s           3.7 s           3.6 s
gds               1.5 s           1.5 s           1.5 s           1.5 s
lef               0.5 s           0.5 s           0.4 s           0.4 s
extract           1.4 s           3.3 s           1.6 s           2.4 s
characterise      242.7 s         1086.8 s        521.5 s         1007.8 s
verilog           0.5 s           0.5 s           0.4 s           0.4 s
block             4.3 s           4.3 s           3.6 s           3.6 s
sidestates        480.1 s         480.6 s         503.1 s         503.6 s
signoff           230.7 s         958.5 s         621.7 s         1143.3 s
whole run         1204.4 s        2786 s          1900.0 s        2915 s
================  ==============  ==============  ==============  ==============

The whole run used 48.6 CPU-minutes and 31.7 minutes of wall time on two cores, of the 120 CPU-minutes and 60 minutes allowed. The unit step grew by the tests of the three new benches, which run short decks in ngspice, and the signoff step by the three benches at six points. ``make sidestates`` grew from 187 s to 504 s, because the RST_N edge is now run at the 0.01 ns slew of the control index, where the characteriser's time step is a tenth of the 0.025 ns ramp. The commit that followed, fd311d6, adds the planted storage-pair fault, which takes signoff's faults check one more rebuild of the stage. It was run through ``.ci/run`` on six cores only, from a clean clone under an empty HOME on the same day, where ``make test`` took 1500.4 s of wall time and signoff's faults check passed 7 of 7 faults, with the same SIGNOFF OPEN line.

The characterisation of ASVHB_OR2 alone at both corners, ``taskset -c 2,3 python3 -m snugring.characterise --cells ASVHB_OR2 --corners tt ss -j 2`` on the same day, took 412 s of wall time and 786.8 s of CPU time (13.1 CPU-minutes), within its cap of 15 CPU-minutes, while the other cores of the machine ran the sizing study, the unit tests and ``make sidestates``.

