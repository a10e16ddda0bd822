import shutil
import subprocess
from pathlib import Path

import pytest

from snugring import characterise, liberty, verilog

ROOT = Path(__file__).resolve().parent.parent
SLEWS = (0.01, 0.03, 0.24, 0.3, 1.0)
LOADS = (0.001, 0.003, 0.05, 0.07, 0.1)
MIDDLE = 0.1

# compiling and running the C2_X1 bench took 0.02 s on 2026-12-20, so 120 s means a hung tool
ICARUS_LIMIT_S = 120


def table(middle, low=0.005, high=0.5):
    """A 5 by 5 table with the given middle entry and extremes."""
    rows = [[(low + high) / 2] * 5 for _ in range(5)]
    rows[0][0], rows[4][4] = low, high
    rows[SLEWS.index(verilog.DELAY_SLEW)][LOADS.index(verilog.DELAY_LOAD)] = middle
    return rows


def library_text(corner, rise=MIDDLE, fall=MIDDLE, **ranges):
    tables = {"cell_rise": table(rise, **ranges), "cell_fall": table(fall, **ranges)}
    for kind in ("rise_transition", "fall_transition", "rise_power", "fall_power"):
        tables[kind] = table(MIDDLE)
    cell = liberty.Cell("INV_X1", 10.4832, [
        liberty.Pin("A", "input", capacitance=(0.0037, 0.0037)),
        liberty.Pin("Y", "output", function="!A", timings=[liberty.Timing("A", "negative_unate", tables)]),
    ], [("!A", 40.0), ("A", 50.0)])
    corner = characterise.CORNERS[corner]
    return liberty.write(liberty.Library(corner.library, corner.voltage, corner.temperature, SLEWS, LOADS,
                                         [cell], (50, 30, 70), "test"))


def library(corner, **changes):
    return liberty.parse(library_text(corner, **changes))


def project(tmp_path):
    """A project tree with the metadata and model of INV_X1."""
    cell = tmp_path / "cells" / "INV_X1"
    cell.mkdir(parents=True)
    for name in ("cell.toml", "model.v"):
        shutil.copy(ROOT / "cells" / "INV_X1" / name, cell)
    return tmp_path


# delays

def test_delays_come_from_the_typical_table():
    libraries = {"tt": library("tt", rise=0.12, fall=0.11), "ss": library("ss")}
    assert verilog.specify_delays(libraries, "INV_X1") == [("A", "Y", 0.12, 0.11)]


@pytest.mark.parametrize("low, fails", [(0.11, False), (0.1201, True)])
def test_delay_must_lie_in_every_corner_range(low, fails):
    libraries = {"tt": library("tt", rise=0.12, fall=0.12),
                 "ss": library("ss", rise=low, fall=low, low=low, high=0.9)}
    if fails:
        with pytest.raises(ValueError, match="outside the ss table"):
            verilog.specify_delays(libraries, "INV_X1")
    else:
        verilog.specify_delays(libraries, "INV_X1")


@pytest.mark.parametrize("high, fails", [(0.2, False), (0.1199, True)])
def test_delay_must_not_exceed_a_corner_range(high, fails):
    libraries = {"tt": library("tt", rise=0.12), "ss": library("ss", low=0.001, high=high)}
    if fails:
        with pytest.raises(ValueError, match="outside the ss table"):
            verilog.specify_delays(libraries, "INV_X1")
    else:
        verilog.specify_delays(libraries, "INV_X1")


@pytest.mark.parametrize("values", [[[0.3, 0.1]], [[0.1, 0.3]], [[0.3], [0.1]], [[0.1], [0.3]]])
def test_span_in_both_orders(values):
    assert verilog.span(values) == (0.1, 0.3)


def test_missing_arc_in_a_corner_fails():
    bare = liberty.parse(liberty.write(liberty.Library(
        "snugring_ss_1p08V_125C", 1.08, 125, SLEWS, LOADS,
        [liberty.Cell("INV_X1", 10.4832, [liberty.Pin("A", "input", capacitance=(0.0037, 0.0037)),
                                          liberty.Pin("Y", "output", function="!A")], [("!A", 1.0)])],
        (50, 30, 70), "test")))
    with pytest.raises(ValueError, match="no arc"):
        verilog.specify_delays({"tt": library("tt"), "ss": bare}, "INV_X1")


def test_missing_cell_fails():
    with pytest.raises(KeyError):
        verilog.specify_delays({"tt": library("tt"), "ss": library("ss")}, "BUF_X2")


# models

def test_model_is_checked_against_the_metadata():
    cell = characterise.read_cell("INV_X1")
    text = verilog.read_model(ROOT / "cells" / "INV_X1" / "model.v", cell)
    assert "not (Y, A);" in text


@pytest.mark.parametrize("model, message", [
    ("module INV (A, Y);\n  input A;\n  output Y;\nendmodule\n", "not INV_X1"),
    ("module INV_X1 (A, Y);\n  input A;\nendmodule\n", "outputs"),
    ("module INV_X1 (A, Y, B);\n  input A, B;\n  output Y;\nendmodule\n", "inputs"),
    ("module INV_X1 (A);\n  input A;\n  output Y;\nendmodule\n", "ports"),
    ("module INV_X1 (A, Y);\n  input A;\n  output Y;\n  specify\n  endspecify\nendmodule\n", "specify"),
    ("module INV_X1 (A, Y);\n  input A;\n  output Y;\n", "one module"),
    ("", "one module"),
])
def test_bad_model_fails(tmp_path, model, message):
    path = tmp_path / "model.v"
    path.write_text(model)
    with pytest.raises(ValueError, match=message):
        verilog.read_model(path, characterise.read_cell("INV_X1"))


def test_missing_model_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        verilog.read_model(tmp_path / "model.v", characterise.read_cell("INV_X1"))


def test_c_element_model_keeps_its_state_in_a_primitive():
    cell = characterise.read_cell("C2_X1")
    text = verilog.read_model(ROOT / "cells" / "C2_X1" / "model.v", cell)
    assert "primitive C2_X1_state" in text


ELEMENT = "module C2_X1 (A, B, Y);\n  input A;\n  input B;\n  output Y;\n  {body}\nendmodule\n"
PRIMITIVE = ("primitive {name} (q, a, b);\n  output q;\n  input a, b;\n  reg q;\n"
             "  table\n  0 0 : ? : 0;\n  1 1 : ? : 1;\n  endtable\n{end}\n")


@pytest.mark.parametrize("model, message", [
    (ELEMENT.format(body="assign Y = A & B;"), "user-defined primitive"),
    (ELEMENT.format(body="C2_state s (Y, A, B);") + PRIMITIVE.format(name="C2_state", end="endprimitive"),
     "must be named C2_X1_"),
    (ELEMENT.format(body="C2_X1_state s (Y, A, B);") + PRIMITIVE.format(name="C2_X1_state", end=""),
     "no endprimitive"),
])
def test_bad_c_element_model_fails(tmp_path, model, message):
    path = tmp_path / "model.v"
    path.write_text(model)
    with pytest.raises(ValueError, match=message):
        verilog.read_model(path, characterise.read_cell("C2_X1"))


# views

def test_view_puts_the_delays_before_endmodule():
    model = (ROOT / "cells" / "INV_X1" / "model.v").read_text()
    text = verilog.view(model, [("A", "Y", 0.12, 0.11)], "cells/INV_X1/model.v and x.lib")
    lines = text.splitlines()
    assert lines[0] == "// generated by snugring/verilog.py from cells/INV_X1/model.v and x.lib"
    assert lines[-3:] == ["  endspecify", "endmodule", "`endcelldefine"]
    assert "    (A => Y) = (0.120, 0.110);" in lines


def test_one_edge_arc_gives_one_delay():
    text = verilog.view("module X (A, B, Y);\nendmodule\n", [("A", "Y", 0.12, None), ("B", "Y", None, 0.09)], "x")
    assert "    (A => Y) = 0.120;" in text and "    (B => Y) = 0.090;" in text


def one_edge_library(corner, rise=MIDDLE):
    tables = {"cell_rise": table(rise), "rise_transition": table(MIDDLE), "rise_power": table(MIDDLE)}
    cell = liberty.Cell("INV_X1", 10.4832, [
        liberty.Pin("A", "input", capacitance=(0.0037, None)),
        liberty.Pin("Y", "output", function="A", timings=[liberty.Timing("A", "positive_unate", tables)]),
    ], [("!A", 40.0), ("A", 50.0)])
    corner = characterise.CORNERS[corner]
    return liberty.parse(liberty.write(liberty.Library(corner.library, corner.voltage, corner.temperature,
                                                       SLEWS, LOADS, [cell], (50, 30, 70), "test")))


@pytest.mark.parametrize("rise, fails", [(0.11, False), (0.1206, True)])
def test_one_edge_delay_must_lie_in_every_corner_range(rise, fails):
    libraries = {"tt": one_edge_library("tt", rise=rise), "ss": one_edge_library("ss", rise=0.12)}
    libraries["ss"].child("cell", "INV_X1").child("pin", "Y").children("timing")[0].children("cell_rise")[0] \
        .attributes["values"] = [", ".join(["0.11"] * 5)] * 4 + [", ".join(["0.12"] * 5)]
    if fails:
        with pytest.raises(ValueError, match="outside the ss table"):
            verilog.specify_delays(libraries, "INV_X1")
    else:
        assert verilog.specify_delays(libraries, "INV_X1") == [("A", "Y", rise, None)]


def test_one_edge_arc_that_another_corner_gives_the_other_way_fails():
    libraries = {"tt": one_edge_library("tt"), "ss": library("ss")}
    libraries["ss"].child("cell", "INV_X1").child("pin", "Y").children("timing")[0].groups = [
        group for group in libraries["ss"].child("cell", "INV_X1").child("pin", "Y").children("timing")[0].groups
        if group.kind not in ("cell_rise", "rise_transition")]
    with pytest.raises(ValueError, match="ss Liberty has no rise table from A to Y"):
        verilog.specify_delays(libraries, "INV_X1")


def test_arc_that_only_another_corner_gives_a_rise_table_fails():
    libraries = {"tt": library("tt"), "ss": one_edge_library("ss")}
    timing = libraries["tt"].child("cell", "INV_X1").child("pin", "Y").children("timing")[0]
    timing.groups = [group for group in timing.groups if group.kind not in ("cell_rise", "rise_transition")]
    with pytest.raises(ValueError, match="tt Liberty has no rise table from A to Y, which the ss"):
        verilog.specify_delays(libraries, "INV_X1")


def own_index_library(corner, slews, loads, rise=MIDDLE):
    rows = [[0.05 + 0.01 * (i + j) for j in range(len(loads))] for i in range(len(slews))]
    if 0.24 in slews and 0.05 in loads:
        rows[slews.index(0.24)][loads.index(0.05)] = rise
    tables = {"cell_rise": rows, "rise_transition": rows, "rise_power": rows}
    cell = liberty.Cell("INV_X1", 10.4832, [
        liberty.Pin("A", "input", capacitance=(0.0037, None)),
        liberty.Pin("Y", "output", function="A",
                    timings=[liberty.Timing("A", "positive_unate", tables, (slews, loads))]),
    ], [("!A", 40.0), ("A", 50.0)])
    corner = characterise.CORNERS[corner]
    return liberty.parse(liberty.write(liberty.Library(corner.library, corner.voltage, corner.temperature,
                                                       SLEWS, LOADS, [cell], (50, 30, 70), "test")))


def test_delay_is_read_at_the_point_of_a_table_with_its_own_index():
    slews, loads = (0.12, 0.24), (0.006, 0.013, 0.05)
    libraries = {corner: own_index_library(corner, slews, loads, rise=0.065) for corner in ("tt", "ss")}
    assert verilog.specify_delays(libraries, "INV_X1") == [("A", "Y", 0.065, None)]


def test_own_index_without_the_delay_point_fails():
    libraries = {corner: own_index_library(corner, (0.1, 0.3), (0.006, 0.05)) for corner in ("tt", "ss")}
    with pytest.raises(ValueError, match="no entry at 0.24 ns and 0.05 pF"):
        verilog.specify_delays(libraries, "INV_X1")


def test_arc_without_a_delay_table_fails():
    libraries = {"tt": one_edge_library("tt"), "ss": one_edge_library("ss")}
    timing = libraries["tt"].child("cell", "INV_X1").child("pin", "Y").children("timing")[0]
    timing.groups = [group for group in timing.groups if group.kind != "cell_rise"]
    with pytest.raises(ValueError, match="no cell_rise or cell_fall"):
        verilog.specify_delays(libraries, "INV_X1")


ONE_EDGE_BENCH = """`timescale 1ns / 1ps
module SETONLY (S, Q);
  input S;
  output Q;
  buf (Q, S);
  specify
    (S => Q) = 0.250;
  endspecify
endmodule

module bench;
  reg S;
  wire Q;
  SETONLY dut (.S(S), .Q(Q));
  always @(Q) $display("change %0.3f %b", $realtime, Q);
  initial begin
    S = 0;
    #1 S = 1;
    #1 S = 0;
    #1 $finish;
  end
endmodule
"""


def test_one_delay_path_runs_in_icarus(tmp_path):
    (tmp_path / "bench.v").write_text(ONE_EDGE_BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v")],
                   check=True, timeout=ICARUS_LIMIT_S)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], check=True, capture_output=True, text=True,
                            timeout=ICARUS_LIMIT_S)
    changes = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("change ")]
    assert changes == [["0.250", "0"], ["1.250", "1"], ["2.250", "0"]]


def test_view_without_arcs_has_no_specify():
    text = verilog.view("module TAP ();\nendmodule\n", [], "cells/TAP/model.v and x.lib")
    assert "specify" not in text
    assert text.splitlines()[-2:] == ["endmodule", "`endcelldefine"]


def test_views_are_written(tmp_path):
    root = project(tmp_path)
    (root / "lib").mkdir()
    for corner, rise in (("tt", 0.12), ("ss", 0.2)):
        path = root / "lib" / f"{characterise.CORNERS[corner].library}.lib"
        path.write_text(library_text(corner, rise=rise, fall=0.11))
    text = verilog.generate(["INV_X1"], lib="lib", out="out", root=root)[0].read_text()
    assert "(A => Y) = (0.120, 0.110);" in text
    assert text.startswith("// generated by snugring/verilog.py from cells/INV_X1/model.v and "
                           "snugring_tt_1p20V_25C.lib\n")
    assert verilog.generate(["INV_X1"], lib="lib", out="out", root=root)[0].read_text() == text


def test_view_keeps_the_primitive_out_of_the_module():
    model = (ROOT / "cells" / "C2_X1" / "model.v").read_text()
    text = verilog.view(model, [("A", "Y", 0.2, 0.19), ("B", "Y", 0.21, 0.2)], "x")
    assert text.index("endspecify") < text.index("endmodule") < text.index("primitive C2_X1_state")
    assert text.splitlines()[-2:] == ["endprimitive", "`endcelldefine"]


BENCH = """`timescale 1ns / 1ps
module bench;
  reg A, B;
  wire Y;
  C2_X1 dut (.A(A), .B(B), .Y(Y));
  always @(Y) $display("change %0.3f %b", $realtime, Y);
  initial begin
    A = 0; B = 1;
    #0.001 $display("at %0.3f %b", $realtime, Y);
    #0.999 $display("at %0.3f %b", $realtime, Y);
    #1 A = 1'bx;
    #1 $display("at %0.3f %b", $realtime, Y);
    #1 B = 1'bx;
    #1 $display("at %0.3f %b", $realtime, Y);
    #1 B = 1; A = 1;
    #1 $display("at %0.3f %b", $realtime, Y);
    #1 B = 0;
    #1 $display("at %0.3f %b", $realtime, Y);
    #1 A = 0;
    #1 $display("at %0.3f %b", $realtime, Y);
    #1 A = 1;
    #1 $display("at %0.3f %b", $realtime, Y);
    $finish;
  end
endmodule
"""


def test_c_element_view_leaves_x_only_when_the_inputs_agree(tmp_path):
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v"),
                    str(ROOT / "verilog" / "C2_X1.v")], check=True, timeout=ICARUS_LIMIT_S)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], check=True, capture_output=True, text=True,
                            timeout=ICARUS_LIMIT_S)
    samples = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("at ")]
    assert samples == [["0.001", "x"], ["1.000", "x"], ["3.000", "x"], ["5.000", "x"], ["7.000", "1"], ["9.000", "1"],
                       ["11.000", "0"], ["13.000", "0"]]
    changes = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("change ")]
    assert changes[0][1] == "1" and 6.0 < float(changes[0][0]) < 7.0
    assert [value for _, value in changes] == ["1", "0"]


def test_missing_liberty_fails(tmp_path):
    root = project(tmp_path)
    with pytest.raises(FileNotFoundError):
        verilog.generate(["INV_X1"], lib="lib", out="out", root=root)


@pytest.mark.parametrize("entry", [0.45072, 0.45049])
def test_entry_at_the_largest_point_of_a_table_is_judged_before_rounding(entry):
    libraries = {corner: one_edge_library(corner, rise=entry) for corner in ("tt", "ss")}
    for library in libraries.values():
        library.child("cell", "INV_X1").child("pin", "Y").children("timing")[0].children("cell_rise")[0] \
            .attributes["values"] = [", ".join(["0.3"] * 5)] * 2 + [", ".join(["0.3", "0.3", str(entry), "0.3", "0.3"])] \
            + [", ".join(["0.3"] * 5)] * 2
    assert verilog.specify_delays(libraries, "INV_X1") == [("A", "Y", round(entry, 3), None)]


def test_recovery_and_removal_give_no_delay():
    tables = {kind: table(MIDDLE) for kind in liberty.DELAY_TABLES + liberty.ENERGY_TABLES}
    constraint = liberty.Constraint("Y", "recovery_falling", "rise", [[0.2] * 5] * 5, (SLEWS, SLEWS))
    cell = liberty.Cell("INV_X1", 10.4832, [
        liberty.Pin("A", "input", capacitance=(0.0037, 0.0037), constraints=[constraint]),
        liberty.Pin("Y", "output", function="!A", timings=[liberty.Timing("A", "negative_unate", tables)]),
    ], [("!A", 40.0), ("A", 50.0)])
    libraries = {}
    for name in ("tt", "ss"):
        corner = characterise.CORNERS[name]
        libraries[name] = liberty.parse(liberty.write(liberty.Library(
            corner.library, corner.voltage, corner.temperature, SLEWS, LOADS, [cell], (50, 30, 70), "test")))
    assert verilog.specify_delays(libraries, "INV_X1") == [("A", "Y", MIDDLE, MIDDLE)]
