import math

from snugring import draw, template

PITCH = 0.51
STEP = 0.03
HALF = 0.13

N_HEAD = (1.56, 1.72)
P_HEAD = (3.10, 3.26)
N_ROW = (1.19, 1.35)
P_ROW = (3.47, 3.63)
# wiring below the NMOS keeps 0.22 from the wide rail (M1.e), and above the PMOS it clears hold PMOS of 0.5 um
UNDER = (0.44, 0.60)
OVER = (4.10, 4.26)
# band of the pin rows 1.89 to 2.73, with room for a tall Via1 landing at each
PIN_BAND = (1.745, 2.875)

# metal2 rows; a landing on a pin row needs 0.21 from all Metal2 within 0.355 of the row, so wires run
# above the PMOS heads and below the NMOS heads, and over a pin at most one runs in the pin band
ABOVE_HEADS = 3.185
TOP = (3.595, 4.005, 4.415, 4.825)
HIGH = 2.775
MIDDLE = 2.255
LOW = 1.845
# a trunk under the NMOS gate heads takes its Via1 on the head itself
UNDER_HEADS = 1.43
N_HEAD_VIA = 1.64
BOTTOM = (1.02, 0.61)
# Activ length of each storage capacitor, its gate and a contact column at each end; the S_T capacitor
# is the shorter, because the true tie column stands in front of it and the NORs keep their place
CAPACITOR_TRUE = 0.90 + 0.68
CAPACITOR_FALSE = 1.03 + 0.68


def grid_at_or_after(x):
    count = math.ceil((x - template.TRACK_OFFSET_X) / template.TRACK_PITCH_X - 1e-9)
    return round(template.TRACK_OFFSET_X + count * template.TRACK_PITCH_X, 3)


# columns; the evaluate island and the hold 1 island each sit where their pin strips meet the track grid
gate = {}
x = 1.08
for name in ("c0", "c1", "c2", "c3", "c4", "c5"):
    gate[name] = x
    x += PITCH
gate["c6"] = gate["c5"] + 2 * PITCH + 0.31
gate["c7"] = gate["c6"] + PITCH + STEP
gate["c8"] = gate["c7"] + PITCH
gate["c9"] = gate["c8"] + PITCH
gate["c10"] = gate["c9"] + PITCH + STEP
gate["c11"] = gate["c10"] + PITCH
storage_true = round(gate["c11"] + 0.67, 3)

# the true tie column follows the S_T vertical, because the tie reach along the inner ring segments must
# meet the reach from the left edge; the capacitor of S_T and then the inverter follow the column
tie_true = grid_at_or_after(storage_true + 0.415)
capacitor_true = round(tie_true + 0.36, 3)
gate["c13"] = capacitor_true + CAPACITOR_TRUE - 0.27 + 0.405

# the LACK NOR sits as far left as the inverter output allows with its pin on a grid column
lack_column = grid_at_or_after(gate["c13"] + 2 * PITCH + 0.065 + PITCH + 0.645)
gate["m0"] = lack_column - 0.645 - PITCH
gate["m1"] = gate["m0"] + PITCH
gate["m3"] = gate["m1"] + 2 * PITCH + 0.065
gate["m4"] = gate["m3"] + PITCH
gate["m6"] = gate["m4"] + 2 * PITCH + 0.065
tie_false = grid_at_or_after(gate["m6"] + 0.83)
gate["finv"] = tie_false + 0.83
gate["f0"] = gate["finv"] + 1.305 + CAPACITOR_FALSE
gate["f1"] = gate["f0"] + PITCH
gate["f2"] = gate["f1"] + PITCH + STEP
gate["f3"] = gate["f2"] + PITCH
gate["f4"] = gate["f3"] + PITCH
gate["f5"] = gate["f4"] + PITCH + STEP
gate["g0"] = gate["f5"] + 2 * PITCH + 0.045
gate["g1"] = gate["g0"] + PITCH
gate["g2"] = gate["g1"] + PITCH
gate = {name: round(value, 3) for name, value in gate.items()}

sites = math.ceil((gate["g2"] + 0.405 + template.DEVICE_INSET) / template.SITE_WIDTH - 1e-9)
cell = draw.Cell("ASVHB_OR2", sites=sites)
cell.rails()
cell.wells()
cell.rings()
cell.tie_column(tie_true)
cell.tie_column(tie_false)

# devices by column; a two-finger foot also takes the next column
devices = [
    ("c0", "XNT1", "XPT9"), ("c1", "XNT4", "XPT7"), ("c2", "XNT5", "XPT8"),
    ("c3", "XNT2", "XPT10"), ("c4", "XNT3", "XPT11"), ("c5", "XNT6", "XPT6"),
    ("c6", "XNT8", "XPT5"), ("c7", "XNT11", "XPT3"), ("c8", "XNT10", "XPT2"),
    ("c9", "XNT9", "XPT1"), ("c10", "XNT7", "XPT4"), ("c13", "XNT12", "XPT12"),
    ("m0", "XNL1", "XPL1"), ("m1", "XNL2", "XPL2"), ("m3", "XNV1", "XPV1"),
    ("m4", "XNV2", "XPV2"), ("m6", "XNV3", "XPV3"),
    ("finv", "XNF9", "XPF9"), ("f0", "XNF4", None), ("f1", None, "XPF4"),
    ("f2", "XNF6", "XPF1"), ("f3", "XNF7", "XPF2"), ("f4", "XNF8", "XPF3"),
    ("f5", "XNF5", "XPF5"), ("g0", "XNF3", "XPF8"), ("g1", "XNF2", "XPF7"),
    ("g2", "XNF1", "XPF6"),
]
# where the width steps in either row, both rows step 0.03 and leave the shared contacts to the left device
stepped = {"c7", "c10", "f2", "f5"}
for name, nmos, pmos in devices:
    drop = "left" if name in stepped else None
    for device, slot in ((nmos, "n"), (pmos, "p")):
        if device:
            cell.place(device, gate[name] - 0.405, slot, drop="left" if device == "XNT12" else drop)

# storage capacitors beside the inverter NMOS; the inverter of S_T leaves its source to the capacitor
capacitor_false = round(gate["finv"] + 0.405 - 0.27, 3)
cell.place("XNT13", capacitor_true, "n")
cell.place("XNF10", capacitor_false, "n", drop="left")


def left(name):
    return round(gate[name] - 0.255, 3)


def right(name):
    return round(gate[name] + 0.255, 3)


def m1(x1, y1, x2, y2):
    cell.metal(x1, y1, x2, y2)


def column(x, y1, y2, half=HALF):
    m1(x - half, y1, x + half, y2)


def vss(x):
    column(x, 0.0, 1.20)


def vdd(x):
    column(x, 3.50, template.ROW_HEIGHT)


def via(x, y, wide=False):
    """A Via1 with its Metal1 landing and a Metal2 landing that takes its endcaps sideways."""
    half = template.VIA1_SIZE / 2
    cell.add("Via1", x - half, y - half, x + half, y + half)
    narrow = half + template.METAL1_VIA1_ENCLOSURE
    long = half + template.METAL1_VIA1_ENDCAP
    if wide:
        m1(x - long, y - narrow, x + long, y + narrow)
    else:
        m1(x - narrow, y - long, x + narrow, y + long)
    cap = half + template.METAL2_VIA1_ENDCAP
    cell.add("Metal2", x - cap, y - template.METAL2_WIDTH / 2, x + cap, y + template.METAL2_WIDTH / 2)


def metal2(points):
    """A Metal2 path 0.20 wide through the points."""
    half = template.METAL2_WIDTH / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        cell.add("Metal2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def n_via(x, y):
    """A Via1 below an NMOS contact column, which is carried down to it."""
    column(x, y - 0.145, 1.20)
    via(x, y)


def p_via(x, y):
    """A Via1 above a PMOS contact column, which is carried up to it and to the Metal1 area rule."""
    column(x, P_ROW[0], max(y, 3.84))
    via(x, y, wide=True)


def top_gate(name):
    """A Via1 on the PMOS gate head of a column."""
    via(gate[name], ABOVE_HEADS, wide=True)


def bottom_gate(name):
    """A Via1 on the NMOS gate head of a column, joined to the trunk under the heads."""
    x = gate[name]
    via(x, N_HEAD_VIA, wide=True)
    cap = template.VIA1_SIZE / 2 + template.METAL2_VIA1_ENDCAP
    cell.add("Metal2", x - cap, UNDER_HEADS - template.METAL2_WIDTH / 2, x + cap, N_HEAD_VIA)


def strip_gate(name, y):
    """A Via1 on the gate strip of a column, inside the pin band."""
    via(gate[name], y)


def bridge(x_from, x_to, row):
    """Metal1 along a contact row from one contact column to x_to."""
    m1(min(x_from, x_to) - HALF, row[0], max(x_from, x_to) + HALF, row[1])


def output(x_contact, x, half=0.105):
    """An output that joins the NMOS and PMOS contacts at x_contact through a vertical at x."""
    m1(min(x_contact - HALF, x - half), N_ROW[0], max(x_contact + HALF, x + half), N_ROW[1])
    m1(min(x_contact - HALF, x - half), P_ROW[0], max(x_contact + HALF, x + half), P_ROW[1])
    m1(x - half, N_ROW[0], x + half, P_ROW[1])


# contact columns of the true rail; the first island has the same columns in both rows
first = [left("c0")] + [right(name) for name in ("c0", "c1", "c2", "c3", "c4", "c5")]
second_nmos = [left("c6")] + [right(name) for name in ("c6", "c7", "c8", "c9", "c10", "c11")]
second_pmos = [left("c6")] + [right(name) for name in ("c6", "c7", "c8", "c9", "c10")]

# gate strips; the strip of the RVALQ inverter is narrow across the pin band to make room for the RVALQ pin
for name in ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7", "c8", "c9", "c10", "c13",
             "m0", "m1", "m3", "m4", "finv", "f1", "f2", "f3", "f4", "f5", "g0", "g1", "g2"):
    column(gate[name], N_HEAD[0], P_HEAD[1])
column(gate["m6"], N_HEAD[0], P_HEAD[1], half=0.08)
m1(gate["c10"], N_HEAD[0], gate["c11"], N_HEAD[1])
m1(gate["f0"], N_HEAD[0], gate["f1"], N_HEAD[1])

# rails
for x in (first[0], first[5], second_pmos[4], left("c13"), left("m0"), left("m3"), left("m6"),
          right("finv"), right("f1"), right("g0"), right("g2")):
    vdd(x)
capacitor_true_ends = (round(capacitor_true + 0.15, 3), round(capacitor_true + CAPACITOR_TRUE - 0.15, 3))
capacitor_false_end = round(capacitor_false + CAPACITOR_FALSE - 0.15, 3)
for x in (second_nmos[5], *capacitor_true_ends, right("m0"), right("m3"), left("m6"), right("finv"),
          capacitor_false_end, right("f0")):
    vss(x)

# et and h1t of the true rail, and h1f, below their NMOS
for a, b in ((first[3], first[5]), (second_nmos[1], second_nmos[3]), (right("f2"), right("f4"))):
    for x in (a, b):
        column(x, UNDER[0], 1.20)
    m1(a - HALF, UNDER[0], b + HALF, UNDER[1])

# pa above the hold PMOS
for x in (first[1], first[3]):
    column(x, 3.50, OVER[1])
m1(first[1] - HALF, OVER[0], first[3] + HALF, OVER[1])

# pb is lengthened to the Metal1 area rule
column(first[4], P_ROW[0], 3.84)

# h0t and h0f: across the corridors at the contact row, and in Metal2 past VDD
bridge(first[6], second_pmos[0], P_ROW)
bridge(right("f5"), left("g0"), P_ROW)
for a, b, y in ((first[2], first[6], TOP[0]), (left("g0"), right("g1"), TOP[2])):
    p_via(a, y)
    p_via(b, y)
    metal2([(a, y), (b, y)])

# nt1, ft and ff below the NMOS
for x in (first[0], first[4], first[6], second_nmos[2], second_nmos[4], second_nmos[6],
          left("f0"), right("f1"), right("f3"), left("g0")):
    n_via(x, BOTTOM[0])
metal2([(first[0], BOTTOM[0]), (first[4], BOTTOM[0])])
metal2([(first[6], BOTTOM[0]), (second_nmos[6], BOTTOM[0])])
metal2([(left("f0"), BOTTOM[0]), (left("g0"), BOTTOM[0])])

# S_T: a vertical after the second island joins both rows and the Metal2 of each row, and crosses the
# tie column on the one free Metal1 track to the inverter gate, which carries it on to the capacitor
m1(storage_true - 0.105, BOTTOM[1] - 0.145, storage_true + 0.105, P_ROW[1])
m1(second_pmos[5] - HALF, P_ROW[0], storage_true + 0.105, P_ROW[1])
via(storage_true, BOTTOM[1])
for x in (first[1], second_nmos[0]):
    n_via(x, BOTTOM[1])
metal2([(first[1], BOTTOM[1]), (storage_true, BOTTOM[1])])
p_via(second_pmos[1], TOP[1])
p_via(second_pmos[5], TOP[1])
metal2([(second_pmos[1], TOP[1]), (second_pmos[5], TOP[1])])
m1(storage_true, 2.33, gate["c13"], 2.49)
m1(round(capacitor_true + CAPACITOR_TRUE / 2, 3), N_HEAD[0], gate["c13"], N_HEAD[1])
cell.label("S_T", storage_true, 2.00)

# S_F, the same in mirror
storage_false = round(gate["f0"] - 0.67, 3)
m1(storage_false - 0.105, BOTTOM[1] - 0.145, storage_false + 0.105, P_ROW[1])
m1(storage_false - 0.105, P_ROW[0], left("f1") + HALF, P_ROW[1])
via(storage_false, BOTTOM[1])
for x in (right("f5"), right("g2")):
    n_via(x, BOTTOM[1])
metal2([(storage_false, BOTTOM[1]), (right("g2"), BOTTOM[1])])
p_via(left("f1"), TOP[0])
p_via(right("f4"), TOP[0])
metal2([(left("f1"), TOP[0]), (right("f4"), TOP[0])])
m1(gate["finv"], 2.24, storage_false, 2.40)
m1(round(capacitor_false + CAPACITOR_FALSE / 2, 3), N_HEAD[0], storage_false, N_HEAD[1])
cell.label("S_F", storage_false, 2.00)

# inverter outputs face the NORs
output_true = round(gate["c13"] + 0.415, 3)
output(right("c13"), output_true)
m1(output_true, 2.33, gate["m0"], 2.49)
output_false = round(gate["finv"] - 0.415, 3)
output(left("finv"), output_false)

# LACK: its vertical steps right onto a grid column across the pin band, and stays under 0.3 um wide there
lack = round(gate["m1"] + 0.415, 3)
lack_pin = round(lack + 0.23, 3)
m1(right("m1") - HALF, N_ROW[0], lack + 0.105, N_ROW[1])
m1(right("m1") - HALF, P_ROW[0], lack + 0.105, P_ROW[1])
m1(lack - 0.105, N_ROW[0], lack + 0.105, 1.53)
m1(lack - 0.105, 1.53, lack_pin + 0.105, PIN_BAND[0])
m1(lack - 0.105, PIN_BAND[1], lack_pin + 0.105, 3.29)
m1(lack - 0.105, 3.29, lack + 0.105, P_ROW[1])

# vn and RVALQ; the RVALQ vertical widens onto a grid column between the gate heads of its inverter
vn = round(gate["m4"] + 0.415, 3)
output(right("m4"), vn)
m1(vn, 2.24, gate["m6"], 2.40)
rvalq = round(gate["m6"] + 0.39, 3)
rvalq_pin = round(rvalq - 0.025, 3)
output(right("m6"), rvalq, half=0.08)

# the far NMOS end of each NOR output
for near, far in (("m1", "m0"), ("m4", "m3")):
    n_via(left(far), BOTTOM[0])
    n_via(right(near), BOTTOM[0])
    metal2([(left(far), BOTTOM[0]), (right(near), BOTTOM[0])])

# Q_T in the pin band from its hold gate to the inverter, and above the heads to the RVALQ NOR
strip_gate("c6", HIGH)
via(output_true, HIGH)
metal2([(gate["c6"], HIGH), (output_true, HIGH)])
top_gate("m0")
top_gate("m3")
metal2([(gate["m0"], ABOVE_HEADS), (gate["m3"], ABOVE_HEADS)])

# Q_F between the NORs, past the RVALQ pin and on to its hold gate; it climbs beside vn, because a
# landing on the m4 head would come too close to the vn vertical
climb_q_f = round(vn + 0.42, 3)
strip_gate("m1", HIGH)
strip_gate("m4", HIGH)
via(output_false, ABOVE_HEADS)
metal2([(gate["m1"], HIGH), (climb_q_f, HIGH), (climb_q_f, ABOVE_HEADS), (output_false, ABOVE_HEADS)])
via(output_false, MIDDLE)
strip_gate("f5", MIDDLE)
metal2([(output_false, MIDDLE), (gate["f5"], MIDDLE)])

# shared inputs; Metal2 cannot cross itself, so a trunk changes row only at its own strips, in the gap
# after the S_T vertical and in the gap before the S_F vertical
rise_b_f = round(first[6] + 0.455, 3)
a_f_edge = 0.30
a_f_end = round(right("g1") + 0.455, 3)
step_lvalb = round(second_pmos[5] + 0.455, 3)
step_lvala = round(step_lvalb + 0.41, 3)
drop_rack = round(storage_true + 0.455, 3)
drop_rst_n = round(drop_rack + 0.41, 3)
rise_rst_n = round(output_false + 0.045, 3)
rise_rack = round(rise_rst_n + 0.41, 3)
fall_lvala = round(output_false + 0.455, 3)
fall_lvalb = round(fall_lvala + 0.41, 3)
step_b_f = round(fall_lvalb + 0.48, 3)

# A_F over everything from the left edge to the right of the false island
top_gate("c1")
top_gate("g2")
metal2([(gate["c1"], ABOVE_HEADS), (a_f_edge, ABOVE_HEADS), (a_f_edge, TOP[3]), (a_f_end, TOP[3]),
        (a_f_end, ABOVE_HEADS), (gate["g2"], ABOVE_HEADS)])

# B_F rises past h0t and steps down past S_F
top_gate("c4")
top_gate("g1")
metal2([(gate["c4"], ABOVE_HEADS), (rise_b_f, ABOVE_HEADS), (rise_b_f, TOP[2]), (step_b_f, TOP[2]),
        (step_b_f, TOP[1]), (gate["g1"], TOP[1]), (gate["g1"], ABOVE_HEADS)])

# RACK under the NMOS heads, and below the far ends of the NOR outputs
for name in ("c5", "c7", "f4", "g0"):
    bottom_gate(name)
metal2([(gate["c5"], UNDER_HEADS), (drop_rack, UNDER_HEADS), (drop_rack, BOTTOM[1]), (rise_rack, BOTTOM[1]),
        (rise_rack, UNDER_HEADS), (gate["g0"], UNDER_HEADS)])

# LVALB and LVALA leave their true strips above the heads and reach their false strips from above
top_gate("c8")
top_gate("c9")
top_gate("f3")
strip_gate("f2", HIGH)
metal2([(gate["c8"], ABOVE_HEADS), (gate["c8"], TOP[0]), (step_lvalb, TOP[0]), (step_lvalb, TOP[1]),
        (fall_lvalb, TOP[1]), (fall_lvalb, ABOVE_HEADS), (gate["f3"], ABOVE_HEADS)])
metal2([(gate["c9"], ABOVE_HEADS), (step_lvala, ABOVE_HEADS), (step_lvala, TOP[0]), (fall_lvala, TOP[0]),
        (fall_lvala, HIGH), (gate["f2"], HIGH)])

# RST_N leaves the foot through a stub above its second head, which keeps its pin strip clear
rst_n_stub = gate["c11"]
m1(rst_n_stub - 0.105, N_HEAD[1] - 0.01, rst_n_stub + 0.105, LOW + 0.145)
via(rst_n_stub, LOW)
strip_gate("f1", LOW)
metal2([(rst_n_stub, LOW), (drop_rst_n, LOW), (drop_rst_n, UNDER_HEADS), (rise_rst_n, UNDER_HEADS),
        (rise_rst_n, LOW), (gate["f1"], LOW)])

# pins, each with two or more free grid points; a pad closer than 0.22 to its neighbour stays under
# 1 um tall (M1.e)
cell.pin("A_T", 0.72, 2.31, 0.615, PIN_BAND[0], gate["c0"] + HALF, PIN_BAND[1])
cell.pin("A_F", 1.68, 2.31, gate["c1"] - HALF, PIN_BAND[0], gate["c1"] + 0.195, 2.455)
cell.pin("B_T", 2.16, 2.31, gate["c2"] - HALF, N_HEAD[0], gate["c3"] + 0.135, P_HEAD[1])
cell.pin("B_F", 3.12, 2.31, gate["c4"] - HALF, PIN_BAND[0], gate["c4"] + HALF, PIN_BAND[1])
cell.pin("RACK", 3.60, 2.31, gate["c5"] - 0.135, PIN_BAND[0], gate["c5"] + HALF, PIN_BAND[1])
cell.pin("Q_T", 5.04, 2.31, gate["c6"] - HALF, PIN_BAND[0], gate["c6"] + 0.185, PIN_BAND[1])
cell.pin("LVALB", 6.00, 2.31, gate["c8"] - HALF, PIN_BAND[0], gate["c8"] + HALF, PIN_BAND[1])
cell.pin("LVALA", 6.48, 2.31, gate["c9"] - 0.145, PIN_BAND[0], gate["c9"] + HALF, PIN_BAND[1])
cell.pin("RST_N", 6.96, 2.31, gate["c10"] - 0.205, PIN_BAND[0], gate["c10"] + HALF, 2.455)
cell.pin("LACK", lack_pin, 2.31, lack_pin - 0.175, PIN_BAND[0], lack_pin + 0.105, PIN_BAND[1])
cell.pin("Q_F", 14.16, 2.31, gate["m4"] - HALF, PIN_BAND[0], gate["m4"] + 0.115, PIN_BAND[1])
cell.pin("RVALQ", rvalq_pin, 2.31, rvalq_pin - 0.105, 1.85, rvalq + 0.08, 2.97)

cell.write()
