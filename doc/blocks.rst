Routed blocks
=============

A block is a structural Verilog netlist of library cells, kept in ``blocks/BLOCK/BLOCK.v`` with its floorplan in ``blocks/BLOCK/block.toml``. ``make block`` places and routes it with OpenROAD and writes its GDS with KLayout. signoff's routed check then requires that the block uses every row cell as now drawn and that its GDS passes the kit's DRC and LVS.

Flow
----

``snugring/block.py`` checks that the netlist uses only the cells listed in ``block.toml``, then runs ``snugring/block.tcl`` in OpenROAD with one thread. The script reads the kit's technology LEF, the site LEF, the committed cell LEFs and the typical Liberty, and builds the block in these steps:

1. Floorplan on ``snugring_site``, with the die and core areas of ``block.toml``, and routing tracks on the cell grid (columns 0.48 um apart at the site centres, rows 0.42 um apart).
2. Block pins on Metal2 and Metal3, at least 0.96 um apart.
3. Power grid with Metal1 follow-pins over the cell rails and vertical Metal4 straps, joined by stacks of Via1, Via2 and Via3 where they cross.
4. Global and detailed placement.
5. Filler placement with TAP. Every gap in a row is filled, because two NWells closer than NW.b (0.62 um) may not face each other across an open gap. A core with no gap left for TAP is refused, so that the filler step is always exercised.
6. Global and detailed routing on Metal2 to Metal5. Any routing violation left after detailed routing stops the flow.

The DEF and the OpenROAD database are written to ``build/block/BLOCK/``. KLayout reads the DEF through the kit's layer map and replaces each cell abstract with the cell's own GDS from ``build/gds/``, so the block GDS holds the drawn cells and the routing.

The block is placed and routed from the committed LEF and Liberty, as a user of the library would. signoff's rebuilt check confirms that these equal the views just built.

Chain block
-----------

The first block, ``chain``, holds three chains of eight INV_X1. Two chains start from the HI and LO outputs of one TIE, and the third from the input pin ``a``. Every inverter output is a block pin (``y_hi``, ``y_lo`` and ``y_a``, eight bits each). A C2_X1 joins the end of the third chain with the input pin ``b`` and drives the pin ``c``. An ASVHB_OR2 sits between block pins as a one-stage pipeline, with its data, validity, RACK and RST_N inputs and its rails, LACK and RVALQ outputs on pins of the same names in lower case. The core is four rows of 55 sites, so that the 53-site stage fits one row. The cells take 165 of the 220 sites, and placement leaves the rest as gaps for TAP.

The straps are kept off Metal2, as the kit's ORFS platform keeps its own straps on TopMetal1 and TopMetal2, because C2_X1 has inner Metal2 that no Metal2 strap may cross. The VDD and VSS straps are 0.84 um wide on Metal4, at a pitch of 7.68 um, with each VDD strap 3.84 um to the right of a VSS strap. Metal2 and Metal3 then carry signals and, over the rails, the landings of the via stacks.

The straps are 0.84 um wide so that each via stack holds two cuts side by side along the rail. With straps of 0.44 um each stack had one cut, and its Metal2 landing of 0.20 um by 0.29 um was extended along the strap to 0.72 um to meet the Metal2 minimum area. That extension reached 0.36 um from the rail centre and lay 0.15 um from the Metal2 rows of ASVHB_OR2 at 0.51 um from its rails, and the kit's deck reported M2.b at six places. The landing of a two-cut stack is 0.61 um wide and meets the minimum area without an extension, so it stays within 0.15 um of the rail centre.

The figures below come from ``python3 -m snugring.block chain`` on 2026-12-20, with the committed LEF of every cell and the 53-site ASVHB_OR2 that carries its storage capacitors. The block without the stage, at 33 sites a row, ran at 84.8 % with 20 TAP fillers and 425.29 um of wire, and with the 47-site stage in rows of 49 sites it ran at 81.1 % with 37 TAP fillers and 719.02 um of wire.

=======================  ===========
figure                   value
=======================  ===========
core area                576.58 um2
cell area, without TAP   432.43 um2
utilisation              75 %
instances, without TAP   27
TAP fillers              55
routed wire length       698.65 um
=======================  ===========

signoff's routed check (``signoff run signoff/snugring.toml --only routed``) passed on this block on the same day, with no DRC violation and every device matched in LVS. It does not check the block's timing, antennas or density.

Simulation
----------

``tests/test_chain_block.py`` compiles the block with the Verilog views of the cells in Icarus Verilog and steps ``a`` and ``b`` through ten codes, changing one input at a time as a handshake would. It compares every output bit with a Python reference of three inverter chains fed by 1, 0 and ``a`` and of a C-element of ``a`` and ``b``. The reference C-element starts at x and leaves it only when its inputs first agree, as the UDP of C2_X1 does, so the first code (``a`` low, ``b`` high) must give x on ``c``. The stage is held in reset meanwhile.

A second sequence drives the stage. It starts with reset released, where both rails must read x, asserts and releases RST_N, and then runs one four-phase cycle for each of the four codes of A and B, one pin per step. In each cycle a rail rises before its validity input, both inputs are valid before RACK falls, and each rail falls before its validity input. The sequence ends with a reset asserted and released while a code is valid and RACK is high, after which the stage must evaluate the held code once. Every step is compared with a Python reference in which each rail is set by its evaluate function with RACK high, cleared by pre-charge and RST_N, and held otherwise. The planted fault ``tests/faults/chain_rails_swapped.patch`` swaps the stage's rails at the block pins, and the stage sequence must then fail. The tests run with the unit tests of ``make test``.
