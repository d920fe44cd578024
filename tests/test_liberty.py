"""Liberty writer, reader and pin function tests."""

import shutil
import subprocess

import pytest

from ecrow import characterise, function, liberty

SLEWS = [0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.5]
LOADS = [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.066, 0.16]
CORNER = characterise.Corner("tt_025C_3v30", "tt", 3.3, 25)


def table(value=0.1):
    return [[value + 0.01 * i + 0.001 * j for j in range(7)] for i in range(7)]


def inverter(**changes):
    arc = {"related_pin": "A", "sense": "negative_unate", "slews": SLEWS, "loads": LOADS,
           "cell_rise": table(), "rise_transition": table(), "cell_fall": table(), "fall_transition": table(),
           "rise_power": table(0.04), "fall_power": table(-0.01)}
    arc.update(changes)
    return {"name": "ecrow__inv_1", "area": 5.8608, "leakage": [("!A", 0.0118), ("A", 3.2e-05)],
            "pins": [{"name": "A", "direction": "input", "capacitance": 0.00456, "rise_capacitance": 0.00456,
                      "fall_capacitance": 0.00455},
                     {"name": "Y", "direction": "output", "function": "!A", "max_capacitance": 0.16,
                      "max_transition": 3.5, "arcs": [arc]}]}


# Writer limits

def test_library_reads_back():
    text = liberty.library("test", CORNER, SLEWS, LOADS, [inverter(), {"name": "ecrow__fill_1", "area": 1.9536}])
    top = liberty.parse(text)
    cell = top.one("cell", "ecrow__inv_1")
    timing = cell.one("pin", "Y").one("timing")
    index_1, index_2, values = timing.table("cell_rise")
    print(f"cell_rise index {index_1[:2]} ... values {values[0][:2]} ...")
    assert index_1 == SLEWS and index_2 == LOADS
    assert all(row == pytest.approx(expected) for row, expected in zip(values, table()))
    assert timing.attributes["timing_sense"] == "negative_unate"
    assert cell.one("pin", "Y").attributes["function"] == "!A"
    assert not top.one("cell", "ecrow__fill_1").find("pin")
    assert [group.name for group in top.one("cell", "ecrow__fill_1").find("pg_pin")] == ["VPWR", "VGND"]


@pytest.mark.parametrize("index, message", [
    ([0.02, 0.05, 0.05, 0.3, 0.7, 1.5, 3.5], "not increasing"),
    ([0.02, 0.05, 0.04, 0.3, 0.7, 1.5, 3.5], "not increasing"),
    ([-0.001, 0.05, 0.12, 0.3, 0.7, 1.5, 3.5], "not positive"),
    ([0.02, None, 0.12, 0.3, 0.7, 1.5, 3.5], "not a number"),
    ([], "empty"),
])
def test_bad_index_refused(index, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.library("test", CORNER, SLEWS, LOADS, [inverter(slews=index)])


def test_index_just_increasing_accepted():
    slews = [0.02, 0.020001, 0.12, 0.3, 0.7, 1.5, 3.5]
    liberty.library("test", CORNER, slews, LOADS, [inverter(slews=slews)])


@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
def test_negative_slew_refused(kind):
    values = table()
    values[3][4] = -0.0001
    with pytest.raises(liberty.LibertyError, match="negative"):
        liberty.library("test", CORNER, SLEWS, LOADS, [inverter(**{kind: values})])


def test_zero_slew_accepted():
    values = table()
    values[3][4] = 0.0
    liberty.library("test", CORNER, SLEWS, LOADS, [inverter(rise_transition=values)])


def test_negative_delay_accepted():
    # A slow input edge into a light load can cross 50 % at the output first
    values = table()
    values[6][0] = -0.12
    text = liberty.library("test", CORNER, SLEWS, LOADS, [inverter(cell_fall=values)])
    assert "-0.12" in text


@pytest.mark.parametrize("hole", [(0, 0), (6, 6), (3, 2)])
def test_missing_value_refused(hole):
    values = table()
    values[hole[0]][hole[1]] = None
    with pytest.raises(liberty.LibertyError, match="no value"):
        liberty.library("test", CORNER, SLEWS, LOADS, [inverter(cell_rise=values)])


def test_short_table_refused():
    with pytest.raises(liberty.LibertyError, match="not 7 by 7"):
        liberty.library("test", CORNER, SLEWS, LOADS, [inverter(cell_rise=table()[:6])])


@pytest.mark.parametrize("key, value", [("capacitance", -1e-6), ("capacitance", None), ("area", float("nan"))])
def test_bad_scalar_refused(key, value):
    cell = inverter()
    if key == "area":
        cell["area"] = value
    else:
        cell["pins"][0][key] = value
    with pytest.raises(liberty.LibertyError):
        liberty.library("test", CORNER, SLEWS, LOADS, [cell])


def test_negative_leakage_refused():
    cell = inverter()
    cell["leakage"] = [("!A", 0.0118), ("A", -1e-9)]
    with pytest.raises(liberty.LibertyError, match="leakage"):
        liberty.library("test", CORNER, SLEWS, LOADS, [cell])


# Reader

@pytest.mark.parametrize("text", [
    "library (x) {\n  cell (a) {\n    area : 1 ;\n",
    "library (x) {\n  cell (a) {\n    area 1 ;\n  }\n}\n",
    "",
])
def test_garbled_liberty_refused(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_unreadable_table_refused():
    top = liberty.parse('library (x) { cell (a) { pin (Y) { timing () { cell_rise (t) { index_1 ("0.1, x") ; '
                        'index_2 ("1") ; values ("1") ; } } } } }')
    with pytest.raises(liberty.LibertyError, match="cannot be read"):
        top.one("cell").one("pin").one("timing").table("cell_rise")


# Pin functions

@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, 1), ("!A", {"A": 1}, 0), ("A'", {"A": 1}, 0), ("1", {}, 1), ("0", {}, 0),
    ("A & !B", {"A": 1, "B": 0}, 1), ("A*B + C", {"A": 0, "B": 1, "C": 1}, 1), ("(A | B) ^ C", {"A": 1, "B": 0, "C": 1}, 0),
])
def test_function_values(text, state, value):
    assert function.Function(text).value(state) == value


@pytest.mark.parametrize("text", ["", "A &", "(A", "A ? B", "A B"])
def test_garbled_function_refused(text):
    with pytest.raises(function.FunctionError):
        function.Function(text)


@pytest.mark.parametrize("text, pin, sense, sides", [
    ("!A", "A", "negative_unate", 1), ("A & B", "A", "positive_unate", 1), ("A ^ B", "A", "non_unate", 2),
    ("!(A | B)", "B", "negative_unate", 1), ("A | 1", "A", None, 0),
])
def test_function_senses(text, pin, sense, sides):
    rule = function.Function(text)
    found, states = function.sense(rule, pin, [name for name in rule.inputs if name != pin])
    assert found == sense and len(states) == sides


# Latches

CONSTRAINT_SLEWS = [0.02, 0.3, 3.5]


def square(first, step=0.01):
    return [[first + step * (3 * i + j) for j in range(3)] for i in range(3)]


def latch(**changes):
    checks = [{"related_pin": "GATE", "type": "setup_falling", "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
               "rise_constraint": square(0.24), "fall_constraint": square(0.32)},
              {"related_pin": "GATE", "type": "hold_falling", "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
               "rise_constraint": square(-0.21), "fall_constraint": square(-0.31)}]
    width = {"related_pin": "GATE", "type": "min_pulse_width", "index_1": CONSTRAINT_SLEWS,
             "rise_constraint": [0.3176, 0.501, 5.8343]}
    data_arc = inverter()["pins"][1]["arcs"][0] | {"related_pin": "D", "sense": "positive_unate"}
    enable_arc = data_arc | {"related_pin": "GATE", "sense": "non_unate", "type": "rising_edge"}
    cell = {"name": "ecrow__dlxtp_1", "area": 33.2112,
            "leakage": [("!D&!GATE&!Q", 0.0254), ("!D&!GATE&Q", 0.0357), ("!D&GATE", 0.0114)],
            "latch": {"names": ("IQ", "IQ_N"), "enable": "GATE", "data_in": "D"},
            "pins": [{"name": "D", "direction": "input", "capacitance": 0.0015, "rise_capacitance": 0.0016,
                      "fall_capacitance": 0.0015, "constraints": checks},
                     {"name": "GATE", "direction": "input", "clock": True, "capacitance": 0.003,
                      "rise_capacitance": 0.003, "fall_capacitance": 0.003, "constraints": [width]},
                     {"name": "Q", "direction": "output", "function": "IQ", "max_capacitance": 0.16,
                      "max_transition": 3.5, "arcs": [data_arc, enable_arc]}]}
    for key, value in changes.items():
        pin, _, field = key.partition("__")
        cell["pins"][["D", "GATE", "Q"].index(pin)].update({field: value})
    return cell


def latch_library(cell=None):
    return liberty.library("test", CORNER, SLEWS, LOADS, [inverter(), cell or latch()], CONSTRAINT_SLEWS)


def test_latch_reads_back():
    top = liberty.parse(latch_library())
    cell = top.one("cell", "ecrow__dlxtp_1")
    group = cell.one("latch")
    print(group.names, group.attributes)
    assert group.names == ["IQ", "IQ_N"] and group.attributes == {"enable": "GATE", "data_in": "D"}
    assert cell.one("pin", "GATE").attributes["clock"] == "true"
    setup, hold = cell.one("pin", "D").find("timing")
    assert (setup.attributes["timing_type"], hold.attributes["timing_type"]) == ("setup_falling", "hold_falling")
    index_1, index_2, values = hold.table("fall_constraint")
    assert index_1 == index_2 == CONSTRAINT_SLEWS and values[2][1] == pytest.approx(-0.31 + 0.07)
    slews, widths = cell.one("pin", "GATE").one("timing").line_table("rise_constraint")
    assert slews == CONSTRAINT_SLEWS and widths == pytest.approx([0.3176, 0.501, 5.8343])
    enable = [timing for timing in cell.one("pin", "Q").find("timing") if timing.attributes["related_pin"] == "GATE"]
    assert enable[0].attributes["timing_type"] == "rising_edge" and enable[0].attributes["timing_sense"] == "non_unate"
    assert [group.name for group in top.find("lu_table_template")] == ["delay_7x7", "constraint_3x3", "width_3"]


def test_constraint_templates_only_with_constraints():
    text = liberty.library("test", CORNER, SLEWS, LOADS, [inverter()])
    assert "constraint_3x3" not in text and "width_3" not in text


@pytest.mark.parametrize("changes, message", [
    ({"D__constraints": [{"related_pin": "GATE", "type": "setup_falling", "index_1": CONSTRAINT_SLEWS,
                          "index_2": CONSTRAINT_SLEWS}]}, "no rise_constraint or fall_constraint"),
    ({"D__constraints": [{"related_pin": "GATE", "type": "setup_falling", "index_1": CONSTRAINT_SLEWS,
                          "index_2": CONSTRAINT_SLEWS, "rise_constraint": square(0.2)[:2]}]}, "not 3 by 3"),
    ({"GATE__constraints": [{"related_pin": "GATE", "type": "min_pulse_width", "index_1": CONSTRAINT_SLEWS,
                             "rise_constraint": [0.3, -0.001, 5.8]}]}, "negative"),
    ({"GATE__constraints": [{"related_pin": "GATE", "type": "min_pulse_width", "index_1": CONSTRAINT_SLEWS,
                             "rise_constraint": [0.3, 0.5]}]}, "not 1 by 3"),
    ({"GATE__constraints": [{"related_pin": "GATE", "type": "min_pulse_width", "index_1": [0.02, 0.3, 0.3],
                             "rise_constraint": [0.3, 0.5, 0.6]}]}, "not increasing"),
])
def test_bad_constraint_refused(changes, message):
    with pytest.raises(liberty.LibertyError, match=message):
        latch_library(latch(**changes))


def test_negative_setup_and_hold_accepted():
    changes = {"D__constraints": [{"related_pin": "GATE", "type": "hold_falling", "index_1": CONSTRAINT_SLEWS,
                                   "index_2": CONSTRAINT_SLEWS, "rise_constraint": square(-1.2),
                                   "fall_constraint": square(-0.001)}]}
    assert "-1.2, " in latch_library(latch(**changes))


@pytest.mark.parametrize("table, message", [
    ('index_1 ("0.02, x, 3.5") ; values ("1, 2, 3") ;', "cannot be read"),
    ('index_1 ("0.02, 0.3, 3.5") ; values ("1, 2, 3", "4, 5, 6") ;', "cannot be read"),
    ('values ("1, 2, 3") ;', "cannot be read"),
    ('index_1 ("0.02, 0.3, 3.5") ; values ("1, 2") ;', "2 values for 3 slews"),
])
def test_bad_line_table_refused(table, message):
    top = liberty.parse(f"library (x) {{ cell (a) {{ pin (GATE) {{ timing () {{ rise_constraint (width_3) {{ {table} }} "
                        "} } } }")
    with pytest.raises(liberty.LibertyError, match=message):
        top.one("cell").one("pin").one("timing").line_table("rise_constraint")


def read_by(command, script, tmp_path):
    """Output of a tool reading the written library, which must finish without a warning."""
    if not shutil.which(command[0]):
        pytest.fail(f"{command[0]} is not on PATH", pytrace=False)
    (tmp_path / "ecrow__tt_025C_3v30.lib").write_text(latch_library())
    run = subprocess.run([*command, script], capture_output=True, text=True, timeout=120, cwd=tmp_path,
                         stdin=subprocess.DEVNULL)
    text = run.stdout + run.stderr
    print(text[-600:])
    assert run.returncode == 0
    assert "warning" not in text.lower() and "error" not in text.lower()
    return text


def test_opensta_reads_the_latch(tmp_path):
    (tmp_path / "read.tcl").write_text("read_liberty ecrow__tt_025C_3v30.lib\n"
                                       "report_lib_cell ecrow__tt_025C_3v30/ecrow__dlxtp_1\n")
    text = read_by(["sta", "-no_init", "-no_splash", "-exit"], "read.tcl", tmp_path)
    assert "Latch D to Q" in text and "Latch En to Q" in text and "setup" in text and "width" in text


def test_yosys_reads_the_latch(tmp_path):
    text = read_by(["yosys", "-p"], "read_liberty -lib ecrow__tt_025C_3v30.lib", tmp_path)
    assert "Imported 2 cell types" in text


# Latch functions

@pytest.mark.parametrize("spec, message", [
    ("IQ", "not a table"),
    ({"state": "IQ", "enable": "GATE"}, "no data_in"),
    ({"state": "IQ", "enable": "CLK", "data_in": "D"}, "enable 'CLK' must name exactly one input"),
    ({"state": "IQ", "enable": "!GATE", "data_in": "D"}, "enable '!GATE'"),
    ({"state": "IQ", "enable": "GATE", "data_in": "GATE"}, "both GATE"),
    ({"state": "D", "enable": "GATE", "data_in": "D"}, "no input"),
    ({"state": "I Q", "enable": "GATE", "data_in": "D"}, "no input"),
])
def test_bad_latch_refused(spec, message):
    with pytest.raises(function.FunctionError, match=message):
        function.Latch(spec, ["D", "GATE"])


def test_latch_states_store_only_while_closed():
    latch = function.Latch({"state": "IQ", "enable": "GATE", "data_in": "D"}, ["D", "GATE"])
    states = latch.states(["D", "GATE"])
    print(states)
    assert len(states) == 6
    assert [stored for state, stored in states if state["GATE"]] == [None, None]
    assert sorted(stored for state, stored in states if not state["GATE"]) == [0, 0, 1, 1]


@pytest.mark.parametrize("text, sense", [("IQ", "positive_unate"), ("!IQ", "negative_unate"), ("IQ & D", None),
                                         ("D", None)])
def test_latch_output_senses(text, sense):
    latch = function.Latch({"state": "IQ", "enable": "GATE", "data_in": "D"}, ["D", "GATE"])
    if sense:
        assert latch.output_sense(function.Function(text)) == sense
    else:
        with pytest.raises(function.FunctionError, match="alone"):
            latch.output_sense(function.Function(text))
