"""Characteriser tests."""

import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from ecrow import characterise, liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "ecrow__tt_025C_3v30.lib"
SPEC = ROOT / "signoff" / "ecrow.limits.toml"


def grid_rules(**changes):
    section = {"slews": [0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.5],
               "loads": [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.066, 0.16],
               "capacitance_slew_index": 2, "settle": 1.0, "settle_per_pf": 60.0, "settled_fraction": 0.02,
               "lead": 0.1}
    section.update(changes)
    return SimpleNamespace(characterisation=SimpleNamespace(**section))


def leakage_job():
    cell = characterise.Cell("ecrow__inv_1", 5.8608, ["A"], {}, ["A", "Y", "VGND", "VPWR"], Path("dut.spice"))
    corner = characterise.Corner("tt_025C_3v30", "tt", 3.3, 25)
    return characterise.leakage_job(cell, corner)


def typical_cell(name):
    return liberty.parse(TYPICAL.read_text()).one("cell", name)


# Grid and corners

def test_grid_of_the_rule_table_is_read():
    from ecrow import rules
    grid = characterise.read_grid(rules.load())
    assert len(grid.slews) == 7 and len(grid.loads) == 7 and grid.slews[0] == 0.02 and grid.loads[-1] == 0.16


@pytest.mark.parametrize("changes, message", [
    ({"slews": [0.02, 0.05, 0.12, 0.3, 0.3, 1.5, 3.5]}, "not increasing"),
    ({"loads": [0.0005, 0.0013, 0.0035, 0.0094, 0.025, 0.066]}, "7 values"),
    ({"loads": [0.0, 0.0013, 0.0035, 0.0094, 0.025, 0.066, 0.16]}, "not positive"),
    ({"capacitance_slew_index": 7}, "off the grid"),
    ({"settled_fraction": 0.5}, "out of range"),
    ({"settle": "long"}, "cannot be read"),
])
def test_bad_grid_refused(changes, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_grid(grid_rules(**changes))


def test_grid_missing_refused():
    with pytest.raises(characterise.CharacteriseError, match="no \\[characterisation\\]"):
        characterise.read_grid(SimpleNamespace())


def test_corners_of_the_specification():
    corners = characterise.read_corners(SPEC)
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == [
        ("tt_025C_3v30", "tt", 3.3, 25.0), ("ss_125C_3v00", "ss", 3.0, 125.0)]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[corner]\nname = 1", "not a TOML"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "lacks"),
    ('[[corner]]\nname = "x"\nprocess = "nokit"\nvdd = 3.3\ntemp = 25\n', "process"),
    ('kind = "cells"\n', "no corner"),
])
def test_bad_corners_refused(text, message, tmp_path):
    path = tmp_path / "spec.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_corners(path)


# Picks

def test_slowest_side_state_in_both_orders():
    slow, fast = {"delay": 0.31, "slew": 0.2, "energy": 0.01}, {"delay": 0.30, "slew": 0.5, "energy": 0.02}
    assert characterise.slowest([slow, fast]) is slow
    assert characterise.slowest([fast, slow]) is slow


def test_slowest_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.slowest([])


LOADS = [0.001, 0.01, 0.1]


def test_load_limit_by_hand():
    # The slew reaches 3.5 ns a quarter of the way from 0.01 pF (3.0 ns) to 0.1 pF (5.0 ns): 0.0325 pF
    assert characterise.load_limit(LOADS, [[0.5, 3.0, 5.0]], 3.5) == pytest.approx(0.0325)


def test_load_limit_least_in_both_orders():
    early, late = [0.5, 3.0, 5.0], [0.5, 2.0, 4.0]
    assert characterise.load_limit(LOADS, [early, late], 3.5) == pytest.approx(0.0325)
    assert characterise.load_limit(LOADS, [late, early], 3.5) == pytest.approx(0.0325)


def test_load_limit_at_and_just_past_the_limit():
    assert characterise.load_limit(LOADS, [[0.5, 3.0, 3.5]], 3.5) == pytest.approx(0.1)
    assert characterise.load_limit(LOADS, [[0.5, 3.0, 3.5001]], 3.5) < 0.1


def test_load_limit_past_at_the_least_load_fails():
    with pytest.raises(characterise.CharacteriseError, match="least load"):
        characterise.load_limit(LOADS, [[3.6, 4.0, 5.0]], 3.5)


# ngspice output

def read_case(name):
    return (CASES / "characterise" / name).read_text()


def test_leakage_output_read():
    results = characterise.parse(leakage_job(), read_case("leakage_good.txt"))
    assert results == {"p_0": pytest.approx(3.90637e-11), "p_1": pytest.approx(1.05227e-16)}


@pytest.mark.parametrize("case, message", [
    ("leakage_missing.txt", "point 1 \\(A=1\\): no p_1; ngspice printed no value"),
    ("leakage_garbled.txt", "point 0 \\(A=0\\): p_0 reads '3.9o637e-11'"),
    ("leakage_twice.txt", "p_0 is printed twice"),
    ("leakage_nan.txt", "p_1 is nan"),
    ("leakage_aborted.txt", "ngspice reports 'Timestep too small'"),
    ("empty.txt", "no p_0"),
])
def test_bad_output_refused(case, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.parse(leakage_job(), read_case(case))


# Inputs and failed runs

def test_missing_netlist_refused(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="ecrow__inv_1: no extracted netlist"):
        characterise.describe("ecrow__inv_1", tmp_path, ROOT / "lef")


def test_netlist_without_the_cell_refused(tmp_path):
    (tmp_path / "ecrow__inv_1.spice").write_text(".subckt other A Y VGND VPWR\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match="no subcircuit ecrow__inv_1"):
        characterise.describe("ecrow__inv_1", tmp_path, ROOT / "lef")


def test_unknown_cell_refused_in_one_line(tmp_path, capsys):
    assert characterise.main(["--out", str(tmp_path), "ecrow__nand9_1"]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "ecrow__nand9_1" in error[0] and "ecrow__inv_1" in error[0]


def test_zero_jobs_refused(tmp_path, capsys):
    assert characterise.main(["--out", str(tmp_path), "--jobs", "0"]) == 1
    assert "--jobs 0" in capsys.readouterr().err


def test_missing_netlist_writes_no_library(tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir()
    (out / "ecrow__tt_025C_3v30.lib").write_text("stale")
    assert characterise.main(["--extracted", str(tmp_path / "none"), "--out", str(out), "ecrow__inv_1"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not list(out.glob("*.lib"))


def test_inverter_that_never_switches_fails_at_a_point(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "bench" / "stuck_inverter.cdl", extracted / "ecrow__inv_1.spice")
    code = characterise.main(["--extracted", str(extracted), "--lef", str(ROOT / "lef"), "--out", str(tmp_path / "lib"),
                              "--corner", "tt_025C_3v30", "--jobs", "2", "ecrow__inv_1"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "ecrow__inv_1 at tt_025C_3v30, job A_to_Y, point 0 (slew 0.02 ns, load 0.0005 pF): no d1_0" in error
    assert not (tmp_path / "lib" / "ecrow__tt_025C_3v30.lib").exists()


# Figures against a second simulation and by hand
# tests/cases/characterise/inv_1_point.sp is its own deck, with other edge windows, run through benches/run on
# the extracted inverter at tt. Its point is slew index 3 (0.3 ns) and load index 3 (9.4 fF) for the delays and the
# energy, and the capacitance point (slew 0.12 ns, load 0.5 fF) for the input charge.

@pytest.fixture(scope="module")
def second_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("point")
    netlist = EXTRACTED / "ecrow__inv_1.spice"
    assert netlist.is_file(), f"{netlist} is missing: run make first"
    run = subprocess.run(["bash", str(ROOT / "benches" / "run"), str(CASES / "characterise" / "inv_1_point.sp"),
                          str(netlist), str(folder)], capture_output=True, text=True, env=dict(os.environ),
                         stdin=subprocess.DEVNULL)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    return {name: float(value) for name, value in
            (line.split() for line in (folder / "results.txt").read_text().splitlines())}


def test_delays_agree_with_a_second_run(second_run):
    timing = typical_cell("ecrow__inv_1").one("pin", "Y").one("timing")
    rise = timing.table("cell_rise")[2][3][3]
    fall = timing.table("cell_fall")[2][3][3]
    print(f"cell_rise {rise:.5f} ns against {second_run['rise_delay'] * 1e9:.5f} ns (Y rising)")
    print(f"cell_fall {fall:.5f} ns against {second_run['fall_delay'] * 1e9:.5f} ns (Y falling)")
    assert rise == pytest.approx(second_run["rise_delay"] * 1e9, rel=0.01)
    assert fall == pytest.approx(second_run["fall_delay"] * 1e9, rel=0.01)
    assert abs(rise - fall) > 0.05 * rise


def test_internal_energy_agrees_with_a_second_run(second_run):
    # The load's C V^2 worked by hand: 9.4 fF x 3.3 V x 3.3 V = 0.102366 pJ, drawn from VPWR when Y rises
    load_energy = 0.102366
    power = typical_cell("ecrow__inv_1").one("pin", "Y").one("internal_power")
    rise = power.table("rise_power")[2][3][3]
    fall = power.table("fall_power")[2][3][3]
    supply_rise = -second_run["rise_charge"] * 3.3 * 1e12
    supply_fall = -second_run["fall_charge"] * 3.3 * 1e12
    print(f"rise_power {rise:.5f} pJ against {supply_rise:.5f} - {load_energy} pJ")
    print(f"fall_power {fall:.5f} pJ against {supply_fall:.5f} pJ")
    assert rise == pytest.approx(supply_rise - load_energy, rel=0.03)
    assert fall == pytest.approx(supply_fall, rel=0.05)
    assert rise > 0 > fall


def test_input_capacitance_agrees_with_a_second_run(second_run):
    pin = typical_cell("ecrow__inv_1").one("pin", "A")
    rise = float(pin.attributes["rise_capacitance"])
    fall = float(pin.attributes["fall_capacitance"])
    charge_rise = -second_run["input_rise_charge"] / 3.3 * 1e12
    charge_fall = second_run["input_fall_charge"] / 3.3 * 1e12
    print(f"capacitance {rise:.6f} / {fall:.6f} pF against {charge_rise:.6f} / {charge_fall:.6f} pF")
    assert rise == pytest.approx(charge_rise, rel=0.02)
    assert fall == pytest.approx(charge_fall, rel=0.02)


def test_output_limits_follow_their_rule():
    # max_transition is the greatest slew of the index. No transition of the inverter reaches it, so
    # max_capacitance is the greatest load of the index.
    pin = typical_cell("ecrow__inv_1").one("pin", "Y")
    timing = pin.one("timing")
    slews, loads, _ = timing.table("rise_transition")
    worst = max(value for kind in ("rise_transition", "fall_transition") for row in timing.table(kind)[2]
                for value in row)
    print(f"greatest output slew {worst:.4f} ns, max_transition {pin.attributes['max_transition']}")
    assert float(pin.attributes["max_transition"]) == slews[-1] == 3.5
    assert worst < 3.5
    assert float(pin.attributes["max_capacitance"]) == loads[-1] == 0.16


# A positive-unate arc

def test_buffer_output_follows_its_input(tmp_path):
    from ecrow import function
    grid = characterise.Grid([0.12], [0.0094], 0, 1.0, 60.0, 0.02, 0.1)
    cell = characterise.Cell("ecrow_test_buf", 1.0, ["A"], {"X": function.Function("A")}, ["A", "X", "VGND", "VPWR"],
                             CASES / "characterise" / "buffer.spice")
    corner = characterise.Corner("tt_025C_3v30", "tt", 3.3, 25)
    job = characterise.arc_job(cell, corner, grid, "X", "A", "positive_unate", [{}], 0.002)
    models = Path(os.environ["PDK_ROOT"]) / characterise.MODELS
    edges = characterise.edge_results(job, characterise.run(job, tmp_path, models))[0]
    print(edges)
    assert job.points[0]["edges"] == ("rise", "fall")
    assert 0.05 < edges["rise"]["delay"] < 1.0 and 0.05 < edges["fall"]["delay"] < 1.0
    assert edges["rise"]["energy"] > 0
