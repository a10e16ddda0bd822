Cells
=====

The cells of snugring are drawn on the row template in whole sites of 0.48 um by 5.46 um, and each has the supply pins VDD and VSS besides the pins listed here. All devices are sg13_lv_nmos or sg13_lv_pmos, and widths are given as the total width of a device, as in the kit. Every device has L = 0.13 um except the two storage capacitors of ASVHB_OR2.

Drawn cells
-----------

=========  ========================================  ===================  ===================  =====  ===========
cell       function                                  inputs               outputs              sites  transistors
=========  ========================================  ===================  ===================  =====  ===========
INV_X1     Y = !A                                    A                    Y                    4      2
TIE        HI = 1 and LO = 0                                              HI, LO               6      4
TAP        well and substrate ties                                                             1      0
C2_X1      C-element, Y follows A and B when equal   A, B                 Y                    10     12
ASVHB_OR2  dual-rail Q = A | B, half-buffer stage    A_T, A_F, B_T, B_F,  Q_T, Q_F, LACK,      53     54
                                                     LVALA, LVALB, RACK,  RVALQ
                                                     RST_N
=========  ========================================  ===================  ===================  =====  ===========

INV_X1 has the drive of the kit's unit inverter, with an NMOS of 0.74 um and a PMOS of 1.12 um.

TIE drives HI from a PMOS of 0.74 um and LO from an NMOS of 0.50 um. The gate of each output device is held by a diode-connected device of 0.30 um, so that no gate is tied straight to a rail. Its outputs settle slowly at 0.6 V. After a fast supply ramp the gates of the output devices start near mid-supply, and at the slow corner and −40 C the diodes restore them by subthreshold current alone, so HI and LO take tens of microseconds to reach their rails (*Benches of the state-holding cells*, section Power-up bench of ASVHB_OR2 fed by TIE).

TAP holds only the ptap1 and ntap1 ties and has no devices. A one-site cell has no room for two ring segments with a legal Activ notch between them, so both tie regions are drawn solid. Blocks place TAP in the gaps between cells.

C2_X1 is a two-input C-element with the storage node Z and Y = !Z. Z is pulled low through series NMOS of 0.5 um on A and B, and high through series PMOS of 1.0 um. A static hold section of 0.3 um devices keeps Z between transitions. It is made of parallel devices on A and B in series with a device gated by Y, in the NMOS and the PMOS network alike, so the hold does not fight a driver. The output inverter is sized as INV_X1. Y rises once A and B are both 1, falls once both are 0, and holds otherwise. C2_X1 has no reset pin, so it may only be used where its inputs agree while reset is held.

The gate strips of C2_X1, which join each NMOS gate to its PMOS gate across the middle of the cell, leave Metal1 no way between the hold section, the series section and the inverter. Six connections are therefore made in Metal2: n2 and p2 across the rail column of the hold section, A and B from the hold section to the series section, Z from its crossing to the inverter gate, and Y from the inverter output back to the hold section. A runs over the top of the NMOS devices, below the pin of B, and B runs along the top of the middle band, so that each input pin keeps two access points. Y is joined on the NMOS side of the output at x = 4.08 um, so no Metal2 comes within 0.31 um of the last vertical track (x = 4.56 um). The other nine tracks are blocked. Each of the three sections connects to both others, so in one row at least one connection must pass over a whole section, and the hold section needs n2 and p2 across its own rail column as well.

Pins and abstracts
------------------

Every signal pin is drawn in Metal1, and its LEF port is the Metal1 under its label. All other Metal1 and all Metal2 of a cell are OBS. ``snugring/lef.py`` writes the abstract from the layout and refuses a signal pin with fewer than two access points.

An access point is a crossing of a vertical and a horizontal track of the cell grid (x = 0.24 um plus a multiple of 0.48 um, y = 0.21 um plus a multiple of 0.42 um) where both of these hold:

- A Via1 centred on the crossing, with its Metal1 enclosure of 0.01 um on two opposite sides and 0.05 um on the other two (in either orientation), lies wholly inside the pin's Metal1.
- The Metal2 of that Via1 on a vertical track, 0.20 um wide and 0.29 um high, grown by the Metal2 space of 0.21 um on every side, does not overlap the cell's Metal2.

A vertical track is free when a Metal2 wire of 0.20 um centred on it keeps 0.21 um from all of the cell's Metal2 over the full height of the cell. Access points are counted by one function (``lef.access_points``), which the LEF writer applies to the layout and ``snugring/access.py`` to the written LEF. The growth by the Metal2 space has square corners, so it is slightly stricter near corners than the kit's deck.

The tables below were printed by ``python3 -m snugring.access lef/*.lef`` on 2026-12-20, on the LEF files of this release.

=========  =====  ======  =======================================================================================================
cell       pin    points  access points (x, y in um)
=========  =====  ======  =======================================================================================================
ASVHB_OR2  A_T    3       (0.72, 1.89) (0.72, 2.31) (0.72, 2.73)
ASVHB_OR2  A_F    2       (1.68, 1.89) (1.68, 2.31)
ASVHB_OR2  B_T    6       (2.16, 1.89) (2.16, 2.31) (2.16, 2.73) (2.64, 1.89) (2.64, 2.31) (2.64, 2.73)
ASVHB_OR2  B_F    3       (3.12, 1.89) (3.12, 2.31) (3.12, 2.73)
ASVHB_OR2  LVALA  2       (6.48, 1.89) (6.48, 2.31)
ASVHB_OR2  LVALB  2       (6.00, 1.89) (6.00, 2.31)
ASVHB_OR2  RACK   2       (3.60, 2.31) (3.60, 2.73)
ASVHB_OR2  RST_N  2       (6.96, 1.89) (6.96, 2.31)
ASVHB_OR2  Q_T    2       (5.04, 1.89) (5.04, 2.31)
ASVHB_OR2  Q_F    2       (14.16, 1.89) (14.16, 2.31)
ASVHB_OR2  LACK   2       (13.20, 1.89) (13.20, 2.31)
ASVHB_OR2  RVALQ  2       (15.60, 2.31) (15.60, 2.73)
C2_X1      A      2       (0.72, 2.31) (0.72, 2.73)
C2_X1      B      2       (1.20, 1.89) (1.20, 2.31)
C2_X1      Y      2       (4.08, 3.99) (4.08, 4.41)
INV_X1     A      3       (0.72, 1.89) (0.72, 2.31) (0.72, 2.73)
INV_X1     Y      8       (1.20, 1.05) (1.20, 1.47) (1.20, 1.89) (1.20, 2.31) (1.20, 2.73) (1.20, 3.15) (1.20, 3.57) (1.20, 3.99)
TIE        HI     2       (1.20, 3.99) (1.20, 4.41)
TIE        LO     2       (2.16, 0.63) (2.16, 1.05)
=========  =====  ======  =======================================================================================================

=========  ======  ====  ==========
cell       tracks  free  share free
=========  ======  ====  ==========
ASVHB_OR2  53      0     0 %
C2_X1      10      1     10 %
INV_X1     4       4     100 %
TAP        1       1     100 %
TIE        6       6     100 %
=========  ======  ====  ==========

Antenna data
~~~~~~~~~~~~

Each input pin carries ``ANTENNAGATEAREA`` and each output pin ``ANTENNADIFFAREA``, both in um2 on Metal1, in the form of the kit's LEF. The gate area is the GatPoly over Activ on the pin's net, and the diffusion area is the Activ outside GatPoly on that net. The nets are found by klayout.db's netlist extraction (LayoutToNetlist) through GatPoly, Cont, Metal1, Via1 and Metal2.

======  ===  ===============  ==========
cell    pin  statement        area (um2)
======  ===  ===============  ==========
INV_X1  A    ANTENNAGATEAREA  0.2418
INV_X1  Y    ANTENNADIFFAREA  0.6324
TIE     HI   ANTENNADIFFAREA  0.2516
TIE     LO   ANTENNADIFFAREA  0.17
C2_X1   A    ANTENNAGATEAREA  0.273
C2_X1   B    ANTENNAGATEAREA  0.273
C2_X1   Y    ANTENNADIFFAREA  0.6324
======  ===  ===============  ==========

The gate area of INV_X1 A follows from its devices as 0.74 um × 0.13 um + 1.12 um × 0.13 um = 0.2418 um2, which ``tests/test_lef.py`` compares with the committed LEF. Each drain of a one-finger device is 0.34 um long, so the diffusion of INV_X1 Y is 0.34 um × (0.74 um + 1.12 um) = 0.6324 um2.

State-holding cells
-------------------

Cells that hold state (the C-elements, the completion detector, the ASVHB stages, MUTEX and WCHB_OR2) are judged by a handshake bench that raises and nulls each input separately, in every order. The Monte Carlo bench, which is not built yet, is to drive them the same way. Of these cells C2_X1 and ASVHB_OR2 are drawn, and each has its handshake bench, described in *Benches of the state-holding cells*. The bench stalls in every partial state, with some inputs valid and the others null, and again with some inputs nulled and the others still valid. During each stall the bench's leakage stress is applied to each storage node, and the outputs and storage nodes must hold.

A bench that moves a whole input code at once cannot reach the weakest keeper states, and it passes a stage that fires before all its inputs have arrived (*Design review findings*, section Second review, case R4).

ASVHB stages
------------

ASVHB_OR2 is drawn, and its layout is described in the section ASVHB_OR2 below. The other stages are planned and not drawn yet.

==========  =========================================================  ============================
cell        inputs                                                     outputs
==========  =========================================================  ============================
ASVHB_OR2   A_T, A_F, B_T, B_F, LVALA, LVALB, RACK, RST_N              Q_T, Q_F, LACK, RVALQ
ASVHB_XOR2  A_T, A_F, B_T, B_F, LVALA, LVALB, RACK, RST_N              Q_T, Q_F, LACK, RVALQ
ASVHB_MUX2  A_T, A_F, B_T, B_F, S_T, S_F, LVALA, LVALB, LVALS, RACK,   Q_T, Q_F, LACK, RVALQ
            RST_N
ASVHB_AO21  A_T, A_F, B_T, B_F, C_T, C_F, LVALA, LVALB, LVALC, RACK,   Q_T, Q_F, LACK, RVALQ
            RST_N
==========  =========================================================  ============================

Each stage has a true and a false rail. Each rail holds a node S, set by its pre-charge, evaluate, hold 0 and hold 1 sections, and an inverter turns S into the output rail Q.

Reset
~~~~~

RST_N is active low. In each rail one PMOS pulls S high, and one NMOS gated by RST_N is a common foot under both the evaluate network and hold 1. While RST_N is low, no path can pull S low, so both rails go null and LACK is 1 whatever the inputs and RACK are. The reset costs four transistors per stage.

A reset NMOS in series with hold 1 alone is not enough. A stage that is reset while its source holds a valid code and its consumer, also in reset, holds RACK high keeps its evaluate network on, and the reset PMOS then fights it (*Design review findings*, section Second review, case R1). The foot makes the evaluate stack one device deeper, so it is drawn wider than an evaluate device.

After VDD reaches its level, RST_N must stay low for at least 150 us when a TIE drives an input of a stage. A stage released while a tied input is still near mid-supply sees both rails of that input high and can evaluate the wrong rail. The hold is set from the power-up bench of *Benches of the state-holding cells*, section Power-up bench of ASVHB_OR2 fed by TIE, with margin for mismatch at ss, −40 C and 0.6 V.

The handshake bench of each ASVHB stage asserts and releases reset while the inputs hold a valid code and RACK is high. While reset is held, both rails must be null, LACK must be 1, and the supply current of the stage must stay below 1 uA at 1.2 V. After reset is released, the stage must evaluate the held code once.

Validity output
~~~~~~~~~~~~~~~

LACK is the NOR of Q_T and Q_F and goes to the producers. RVALQ is driven by a separate NOR of Q_T and Q_F and an inverter, so that the load of the LACK net does not delay it. The stage of *Low power sub-threshold asynchronous quasi-delay-insensitive 32-bit arithmetic and logic unit based on autonomous signal-validity half-buffer*, Section 2.1, inverts LACK instead. The separate NOR adds four transistors to each stage.

A stage does not acknowledge the rise of a validity input. If RACK falls while the validity inputs are still low, the stage returns to null with valid data at its inputs and fires again on the same data when RACK rises (*Design review findings*, section Second review, case R3). Each routed block is therefore checked at all corners, and each validity input of a stage must rise before the RACK of that stage can fall, with a margin.

==========  ==========  ===================  =====
cell        plan count  with its RVALQ gate  reset
==========  ==========  ===================  =====
ASVHB_OR2   44          48                   4
ASVHB_XOR2  46          50                   4
ASVHB_AO21  58          62                   4
ASVHB_MUX2  66          70                   4
==========  ==========  ===================  =====

ASVHB_OR2
~~~~~~~~~

ASVHB_OR2 forms the dual-rail OR of A and B. While RACK is high, the true storage node S_T is pulled low through A_T (B_T | B_F) | A_F B_T and the false storage node S_F through A_F B_F, and the output rail of that node rises. Once LVALA, LVALB and RACK are all low, the pre-charge PMOS return both nodes high and both rails to null. In every other state each rail holds its value. RST_N low clears both rails as described under Reset. S_T and S_F are labelled in Metal1 in the top cell.

=======  =========  ==================================  ==============
pin      direction  meaning                             label (um)
=======  =========  ==================================  ==============
A_T      input      true rail of A                      (0.72, 2.31)
A_F      input      false rail of A                     (1.68, 2.31)
B_T      input      true rail of B                      (2.16, 2.31)
B_F      input      false rail of B                     (3.12, 2.31)
LVALA    input      validity of A                       (6.48, 2.31)
LVALB    input      validity of B                       (6.00, 2.31)
RACK     input      acknowledge from the consumer       (3.60, 2.31)
RST_N    input      reset, active low                   (6.96, 2.31)
Q_T      output     true rail of Q                      (5.04, 2.31)
Q_F      output     false rail of Q                     (14.16, 2.31)
LACK     output     acknowledge to the producers        (13.20, 2.31)
RVALQ    output     validity of Q                       (15.60, 2.31)
=======  =========  ==================================  ==============

Every pin is Metal1 on the track grid and has two or more access points (see Pins and abstracts). A pin strip that is widened onto a grid column and comes closer than 0.22 um to its neighbour is widened over two rows only, because M1.e asks for 0.22 um along a run of more than 1 um. A_F and RST_N are drawn this way.

The stage has 54 transistors. Table 2 of *Low power sub-threshold asynchronous quasi-delay-insensitive 32-bit arithmetic and logic unit based on autonomous signal-validity half-buffer* counts 44 for the same stage.

==========  =====  =========  ==========================================================
section     paper  ASVHB_OR2  content
==========  =====  =========  ==========================================================
true rail   22     25         pre-charge 3, evaluate 6, hold 0 7, hold 1 4, inverter 2,
                              the reset PMOS and foot, and the storage capacitor
false rail  16     19         pre-charge 3, evaluate 3, hold 0 4, hold 1 4, inverter 2,
                              the reset PMOS and foot, and the storage capacitor
LACK        4      4          NOR of Q_T and Q_F
RVALQ       2      6          own NOR of Q_T and Q_F and an inverter, where the paper
                              inverts LACK
total       44     54
==========  =====  =========  ==========================================================

The widths are those of the schematic. The evaluate NMOS are 0.5 um, the pre-charge PMOS 1.0 um, the hold devices and reset PMOS 0.3 um and the output inverters 0.74 and 1.12 um, as in INV_X1. The foot of each rail is 1.0 um and is drawn with two fingers of 0.5 um (``ng=2``), because one finger would not fit the NMOS slot of 0.94 um. Every hold device can be widened to 0.5 um without a change to the layout recipe. On 2026-12-20 a copy of the schematic with the 19 hold devices at ``w=0.5u`` was drawn with ``python3 -m snugring.devices ASVHB_OR2`` and ``python3 cells/ASVHB_OR2/layout.py`` of this recipe, with the storage capacitors. On it ``signoff run signoff/snugring.toml --only drc,lvs`` passed, with no violation from the kit's decks ``ihp-sg13g2.drc`` and ``sg13g2_maximal.drc`` and an extracted netlist that matched the schematic. ``python3 -m snugring.lef ASVHB_OR2`` wrote its LEF.

Each storage node carries an NMOS capacitor (XNT13 on S_T, XNF10 on S_F) with its gate on the node and its source, drain and body on VSS. It is 0.94 um wide, the height of the NMOS slot, and is in inversion while its node is high, which is when the node belongs to the null rail. In the handshake bench an input edge couples into the storage node of the null rail, through the Metal2 of B_F and LVALB beside both nodes and through the gate of the pre-charge PMOS on RACK, and without the capacitors the node stepped by up to 15 % of the supply (*Benches of the state-holding cells*, section Handshake bench of ASVHB_OR2). The capacitor of S_F is 1.03 um long. That of S_T is 0.90 um long, the most that fits between the true tie column and the LACK NOR at this cell width. S_F has the larger step at five of the six points of that bench, so it keeps the longer capacitor.

The cell is 53 sites (25.44 um) wide and has an area of 138.9 um². The capacitors take three sites on each side of the NORs. The plan estimated about 43 sites (20.64 um, 112.7 um²), so the drawn cell is 10 sites or 23 % wider. It places 1.02 transistors per site, against 1.2 for C2_X1 (12 transistors in 10 sites). The area is the figure ``ASVHB_OR2.area_um2`` of ``signoff run signoff/snugring.toml --only drc,lvs,abutment,lef,original,pex`` on 2026-12-20.

The devices stand in columns that share their diffusion, with the NMOS and PMOS of a column on one gate strip wherever both take the same input. From left to right the cell holds the following parts. The two true islands are placed so that the strips of their pins lie on grid columns.

=============================================  ================  ==============================
part                                           Activ x (um)      gate strips, left to right
=============================================  ================  ==============================
true evaluate and hold 0                       0.675 to 4.035    A_T, A_F, B_T, B_T, B_F, RACK
true hold 1, pre-charge, reset and foot        4.555 to 7.975    Q_T, RACK, LVALB, LVALA, RST_N
tie column                                     8.730 to 9.030
S_T capacitor and inverter                     9.240 to 11.360   S_T
LACK NOR, RVALQ NOR and RVALQ inverter         11.640 to 15.640  Q_T, Q_F, Q_T, Q_F, vn
tie column                                     15.930 to 16.230
S_F inverter and capacitor                     16.505 to 18.755  S_F
false hold 1, pre-charge, reset and foot       19.520 to 22.940  RST_N, LVALA, LVALB, RACK, Q_F
false evaluate and hold 0                      23.195 to 25.025  RACK, B_F, A_F
=============================================  ================  ==============================

The true and false parts lie on opposite sides of the NORs, so the storage nodes are far apart. The least spacing between source or drain Activ connected to S_T and that connected to S_F, through Cont, Metal1, Via1 and Metal2, is 12.565 um, and the least spacing between the whole Activ islands that hold them is 11.545 um. The library plan asks for at least 1.0 um. Both figures come from ``python3 -m studies.storage_spacing ASVHB_OR2``, run on 2026-12-20 on the layout of this recipe.

The inner ring segments carry no Cont, and at 25.44 um the cell is too wide for the rail contacts alone to reach them within the 6 um of LU.d and LU.d1. Two tie columns are placed with ``Cell.tie_column``, at x = 8.88 um and 16.08 um. The true column must lie within about 9.9 um of the left edge, because the reach from the left end of the ring ends at 3.84 um on the ntap1 inner segment. It therefore stands just after the S_T vertical, and S_T crosses it in Metal1 on the one free track of the column (y = 2.33 um to 2.49 um) to the gate strip of its inverter, which joins the capacitor at the NMOS gate head. The rules bench (``python3 -m snugring.rules ASVHB_OR2``, run on 2026-12-20) gave 0 ring breaks, 63 tie contacts on the tie with fewer and 0 unreached tie pieces.

Metal2 is used where Metal1 cannot make the connection. Because every gate is contacted between its slot and the inner ring segment, a diffusion node between two gates can be wired in Metal1 only below the NMOS or above the PMOS, and a rail contact between two such nodes cuts that wiring. The gate strips fill the band between the gate heads, so a net crosses the strip of another net only in Metal2. Metal2 therefore carries the following nets.

* The six inputs that both rails share (A_F, B_F, RACK, RST_N, LVALA and LVALB), from one rail across the NORs to the other.
* Q_T and Q_F from their hold gates to the inverter outputs, and on to the gates of the second NOR.
* The diffusion nets that pass a rail contact (nt1, ft and h0t of the true rail, ff and h0f of the false rail, and S_T and S_F in each row).
* The far NMOS ends of LACK and vn.

The Metal2 keeps off the pin rows. A Metal2 wire blocks the access points of a pin row when it comes within 0.355 um of the row, so the wires run in the rows of the following table. The rows at 3.185 um and 1.43 um lie just outside the pin band, and each of the three rows inside it blocks one or two of the three pin rows.

======  ===================================================  ===================================================
y (um)  place                                                nets
======  ===================================================  ===================================================
4.825   above the PMOS                                       A_F
4.415   above the PMOS                                       B_F, h0f
4.005   above the PMOS                                       LVALB, B_F on the false side, S_T
3.595   above the PMOS                                       LVALA, h0t, S_F
3.185   on the PMOS gate heads, with Via1 on the heads       short runs of A_F, B_F, LVALA, LVALB, Q_T and Q_F
2.775   in the pin band, blocks row 2.73                     Q_T, Q_F between the NORs, LVALA at its false strip
2.255   in the pin band, blocks rows 1.89 and 2.31           Q_F from its inverter to its hold gate
1.845   in the pin band, blocks row 1.89                     RST_N
1.43    below the NMOS gate heads, with Via1 on the heads    RACK, and RST_N across the NORs
1.02    below the NMOS                                       nt1, ft, ff and the far ends of LACK and vn
0.61    below the NMOS                                       S_T, S_F, and RACK across the NORs
======  ===================================================  ===================================================

A pin has at most one wire of the pin band over it, and only at 2.775 um. The rows at 2.255 um and 1.845 um are used only between the true hold 1 island and the NORs and over the false hold 1 island, where there are no pins. Q_F climbs from 2.775 um to 3.185 um beside the vn inverter, so that the RVALQ pin keeps its rows at 2.31 um and 2.73 um. A Via1 on an NMOS gate head blocks row 1.89 of its own strip, which is why RACK has its access points at 2.31 um and 2.73 um.

Metal2 wires cannot cross, so each shared input changes rows only where no other wire is in its way. The true islands hand the inputs up or down at their own strips, the gap between the S_T vertical and the LACK NOR sorts them for the NORs, and the gap between the S_F inverter and the S_F vertical sorts them for the false islands. The shared inputs run as follows.

======  =============================================  ==========  =============================================
input   true side                                      NORs (um)   false side
======  =============================================  ==========  =============================================
A_F     gate head, then up the left edge of the cell   4.825       down right of the false island to the head
B_F     gate head, then up after h0t                   4.415       4.005 after S_F, then the gate head
RACK    NMOS gate heads, 1.43                          0.61        1.43, NMOS gate heads
LVALB   gate head, 3.595                               4.005       gate head
LVALA   gate head, 3.185                               3.595       2.775 on the strip
RST_N   stub above the second head of the foot, 1.845  1.43        1.845 on the strip
======  =============================================  ==========  =============================================

The LEF covers all Metal2 with OBS. A_F crosses the whole cell at 4.825 um, so no vertical Metal2 track of ASVHB_OR2 is free, and a route that crosses the cell from row to row must use another layer there.

Stages that reset to a valid code
---------------------------------

These stages are planned and not drawn yet.

A loop that keeps state as a token, such as an ASVHB_XOR2 whose B input returns from its output through further stages, can only start if one of its stages leaves reset holding a valid code. The stages above reset to null, so each state loop holds at least one stage in a reset-to-valid form. Such a cell has the name of its stage with the suffix _R0 or _R1 for the code it resets to (for example ASVHB_XOR2_R0) and the same pins.

The rail that resets valid is the mirror image of the null reset. A PMOS gated by the inverse of RST_N is a common head over pre-charge and hold 0, and an NMOS pulls S low, so that no path fights the reset in any input state. The inverse of RST_N comes from an inverter inside the cell. The other rail resets to null as above. While RST_N is low the stage holds its valid code and its LACK is 0. Its consumer, reset to null, holds RACK high, so the token moves on as soon as reset is released.

Resettable C-element
--------------------

The resettable C-element is planned as C2R_X1 and not drawn yet. Its inputs are A, B and RST_N, and its output is Y.

A stage that resets to a valid code has LACK = 0 in reset while the stages reset to null have LACK = 1. A C-element that joins such LACKs sees inputs that disagree in reset and would keep whatever state it woke up in. Such a join uses C2R_X1, whose Y is forced low while RST_N is low, so that the producer waits until the consumer that holds a reset token has passed it on. snugring/block.py must refuse a block in which a C-element without reset joins LACKs that differ in reset. A small state ring with a reset-to-valid stage and such a join is placed, routed and simulated as a block from reset.

Other planned cells
-------------------

BUF_X2 and FILL come in release 1. C2P_X1, C3_X1, CD2, MUTEX and WCHB_OR2 come in release 2. Their functions and pins are those of *snugring architecture*, section Cells.
