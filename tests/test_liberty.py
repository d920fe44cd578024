"""Liberty writer, reader and pin function tests."""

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
