Own layout rules
================

The kit's DRC deck checks widths, spaces and enclosures, but it cannot tell whether a guard ring is closed or whether its ties reach a rail. ``snugring/rules.py`` adds the library's own rules. It reads the drawn GDS and the ``cell.toml`` of each cell with klayout.db and prints one figure per cell and rule. signoff runs it as the bench ``rules``, with no corners because the rules read only geometry, and a ``[[spec]]`` row per cell bounds each figure.

=================================  ==========================================================================  ================================
figure                             meaning                                                                     limit (specification)
=================================  ==========================================================================  ================================
``rules.CELL_ring_breaks``         breaks in the ptap1 and ntap1 rings of CELL, added up                       at most 0
``rules.CELL_tie_contacts``        Cont on the ptap1 tie under VSS metal or on the ntap1 tie under VDD metal,   at least 1
                                   whichever is fewer
``rules.CELL_tie_unreached``       pieces of tie Activ of CELL farther than 6 um of diffusion from a Cont of   at most 0 (6 um from LU.d and
                                   their own rail, both ties added up                                          LU.d1 of the kit's rules)
``rules.CELL_storage_spacing_um``  least distance in um between the source and drain Activ of the two nodes    at least 1.0 (library plan)
                                   of a storage pair, edge to edge, over every pair of CELL
=================================  ==========================================================================  ================================

signoff reads one word before the value, so the figure is printed as ``CELL_ring_breaks`` rather than ``CELL.ring_breaks``.

Ring continuity
---------------

Tie Activ is Activ with GatPoly removed, because a gate across a ring cuts it. The ptap1 tie is the part under pSD and outside NWell, and the ntap1 tie is the part inside NWell and not under pSD. Each ring is examined only inside its band of the row template, which is the box from x = -0.15 to the cell width plus 0.15 between the ring's outer edges, less the device slot inside it. Device Activ in the slot never counts.

A ring is closed when its tie Activ in the band separates the slot from the outside, so a notch that leaves any Activ across the ring's width is no break. A ring that is open has as many breaks as its tie Activ has separate pieces in the band, so one cut gives 1 and two cuts give 2. Pieces that touch only at a corner count as separate. A one-site cell, whose tie regions are solid (Design review of the library plan, finding DR8), covers the whole band and so has no break.

A cell whose GDS is missing or unreadable, whose top cell or prBoundary is missing, which has no Activ, pSD or NWell, or which has no tie Activ in a ring's band gets no figure, and the bench fails.

The planted fault ``tests/faults/guard_ring_cut.patch`` cuts the inner ptap1 segment of INV_X1 across its width. In the signoff run of the CI time budget it was caught by the ring-breaks row of INV_X1 (1 break against a limit of 0). The kit's DRC and LVS both pass on the cut layout, so this rule is the only check that sees the fault.

Tie contacts
------------

A closed ring that touches no rail is no guard ring, and neither the kit's DRC nor its LVS notices one. LVS takes ptap1 and ntap1 as wires, and LU.d and LU.d1 of the kit's deck only flag tie Activ next to a part that some Cont reaches, so a tie with no Cont at all passes both. The contact rule therefore looks for the contacts of each tie to its own rail.

The tie regions are those of the ring rule, taken over the whole cell, so that tie columns count with the rings. The rails are found by klayout.db's netlist extraction (LayoutToNetlist) of Cont, Metal1, Via1 and Metal2, with the labels on Metal1 and Metal2. The extraction is run once per cell and is shared with the storage pair rule. Activ is left out of it, because through the tie diffusion a Cont with no strap of its own would take the rail's name. All nets that carry a label are taken together, so two metal islands with the same label count as one node. A net that carries two different labels shorts two nodes and is refused. A rail contact of the ptap1 tie is a Cont that lies wholly on ptap1 Activ and belongs to the net labelled VSS, and a rail contact of the ntap1 tie lies on ntap1 Activ and belongs to VDD. A Cont strapped to the other rail is reported but not counted. ``CELL_tie_contacts`` is the count of the tie that has fewer.

The reach of the rail contacts is measured along the diffusion, as the kit's deck measures it for LU.d and LU.d1. The contacts are sized in steps of 0.21 um with square corners, and after every step the grown shape is cut back to the tie Activ of the same type. The reach therefore follows the tie around corners and never crosses a gap, while within one step it may cut a corner by up to 0.21 um. The deck rounds 6 um to 29 whole steps and so reaches 6.09 um. Here the last step is shortened to 0.12 um, so that the reach is exactly 6.00 um (28 steps and one of 0.12 um). The deck also grows through any Activ that no GatPoly covers, and here only the tie of the same type is grown through. Tie Activ left outside the reach, merged into pieces, gives ``CELL_tie_unreached``. A tie with no rail contact is unreached in full, so it counts as at least one piece.

With full rail rows and no tie column, the ntap1 inner segment of a ring of 16 sites lies within reach, and that of 17 sites does not. The ptap1 inner segment first falls out of reach at 19 sites, because it is closer to its rail. On 2026-12-20 the kit's deck (``sg13g2_maximal.drc`` with ``klayout -b``) agreed on the 16 and 17 site rings, with no LU.d error on the first and one on the second. A wider cell places tie columns with ``Cell.tie_column(x)`` in ``snugring/draw.py``. Each column is a 0.30 um ptap1 Activ from the outer to the inner ptap1 segment and a 0.30 um ntap1 Activ from the inner to the outer ntap1 segment, with Cont along each at no less than the Cont pitch. Each column is strapped in Metal1 to its rail, and the PMOS pSD is cut back 0.03 um from the ntap1 column (pSD.d1). x must be a pin column, so that the column's end contacts coincide with the rail rows. A 16-site scratch cell with rings and one column at x = 3.60 um gave no violation in the kit's ``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc`` on 2026-12-20.

A cell whose Metal1 or Metal2 carries no VSS or no VDD label, or whose VSS or VDD net carries another label as well, gets no figure, and the bench fails. A cell with no Cont gets a contact count of 0 and fails its row.

TAP has no logic and no devices, so its ``[[cell]]`` entry names the bench ``rules`` as its stand-in for logic and arcs. Its three rows fail when a tie region is cut, when a tie loses its last Cont to its rail (or its strap, or its rail label), and when tie Activ lies beyond 6 um of a rail contact. A TAP whose NWell or pSD is gone, or whose tie Activ lies wholly outside it, has no tie region of that type in its band, so the bench fails for TAP. A tie that loses its NWell or pSD across its width counts as a break. The former bench ``tap``, which printed the current between the rails through the extracted TAP, was removed, because that netlist holds only a capacitor and the bench could read nothing but 0.

Storage pair spacing
--------------------

A particle strike that upsets both nodes of a storage pair gives an illegal code, so the Activ of one node must lie at least 1.0 um from the Activ of the other. The pairs of a cell are listed under ``pairs`` in its ``cell.toml``, as ``pairs = [["S_T", "S_F"]]`` for ASVHB_OR2, and each node of a pair must be labelled on Metal1 or Metal2 in the top cell. ``CELL_storage_spacing_um`` is the least distance over every pair of the cell.

The nodes are found as nets of the shared extraction of the tie contact rule, so a node is connected through Cont, Metal1, Via1 and Metal2. The Activ of a node is its source and drain diffusion. GatPoly is removed from Activ first, because a channel separates the source of a transistor from its drain, and the rest is split into separate pieces. Each piece that a Cont of the node overlaps belongs to the node, and Activ with no Cont of the node is not counted. Connection is not followed through Activ. A piece that carries a Cont of the node and one of another metal net still belongs to the node, but the other pieces of that other net do not.

The distance is measured between the outlines of the two nodes' Activ, edge to edge and corner to corner, and is rounded down to whole database units (1 nm). A diagonal spacing just below 1.0 um is therefore printed as 0.999 and not as 1.0. Activ that touches or overlaps gives 0. When a cell has more than one pair, each pair's distance is written to standard error. The row ``storage_spacing_ASVHB_OR2`` bounds the figure of ASVHB_OR2, which is 12.565 um in the drawn cell, because the NOR gates, both output inverters, both storage capacitors and both tie columns lie between S_T and S_F.

The storage-pair fault is planted by ``tests/faults/storage_pair_close.patch``, which changes only the layout recipe of ASVHB_OR2. signoff extracts a cell, and requires its layout to match its schematic, before it runs any bench of the cell, the rules bench included. In the drawn ASVHB_OR2 the metal of S_T covers the only free Activ next to the Activ of S_T, and the metal of S_F does the same beside S_F, so a patch that only moves Activ breaks the match. Two such patches were tried on 2026-12-20 in a copy of the project and brought the two nodes 0.9 um apart, but signoff could not extract the first (ports Q_F, LACK and RVALQ had lost their labels) and found that the second did not match the schematic (the cut routes of A_F, B_F, LVALA and LVALB). The fault therefore draws a second floorplan of the stage. The false half is placed at the left edge and the true half after it, so that the S_F drain of XNF1 faces the S_T drain of XNT1 and XNT4 across one Activ space. The shared inputs are rerouted between the two islands, Q_F runs over the top of the cell to the NORs, and RST_N runs over the VSS rail. The patched cell is 54 sites wide. In a copy of the project with the patch applied, on 2026-12-20, ``signoff extract signoff/snugring.toml ASVHB_OR2`` matched the layout with its schematic, and ``python3 -m snugring.rules ASVHB_OR2`` printed ``ASVHB_OR2_storage_spacing_um = 0.68``. The gates of XNF1 and XNT1 lie 1.02 um apart, the Activ of XNF1 ends 0.405 um past its gate and the S_T drain begins 0.065 um past the gate of XNT1, which gives the same 0.68 um. ``python3 -m studies.storage_spacing ASVHB_OR2`` printed 0.680 um on the same layout. The kit's DRC deck (``run_drc.py`` of the kit, density checks left out) found no violation on it. In ``signoff run signoff/snugring.toml --only faults`` on 2026-12-20 the row ``storage_spacing_ASVHB_OR2`` failed on the patched copy with 0.68 um, and the faults check passed. The tie column of the false half stands at the left edge in this floorplan, so the rules bench also reports ``ASVHB_OR2_tie_unreached = 2`` (the inner ring segments from x = 6.8 um to 12.4 um).

A cell with no ``pairs`` (INV_X1, TIE, TAP and C2_X1) prints no spacing figure, and the bench reports on standard error that the cell has no storage pairs. An empty list is read the same way.

The bench fails for a cell, with no figure, in these cases:

- its ``cell.toml`` is missing or unreadable, or lacks the keys that the LEF writer requires
- ``pairs`` is not a list of pairs of two different node names
- a node of a pair has no label on Metal1 or Metal2
- the net of a node carries another label as well, which includes the two nodes of a pair shorted in metal
- no Cont of a node lies on source or drain Activ
