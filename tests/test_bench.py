"""Delay bench tests."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "run"
DECK = ROOT / "benches" / "inv_1_delay.sp"
SCHEMATIC = ROOT / "cells" / "ecrow__inv_1" / "ecrow__inv_1.cdl"
CASES = Path(__file__).parent / "cases" / "bench"


def bench(*args, env=None):
    run = subprocess.run(["bash", str(RUN), *map(str, args)], capture_output=True, text=True,
                         env=env or dict(os.environ), stdin=subprocess.DEVNULL)
    print(run.stdout + run.stderr)
    return run


def results(folder):
    return {name: float(value) for name, value in
            (line.split() for line in (folder / "results.txt").read_text().splitlines())}


# Inputs

def test_wrong_arguments_fail():
    run = bench(DECK)
    assert run.returncode == 2 and "usage" in run.stderr


def test_missing_netlist_fails(tmp_path):
    run = bench(DECK, tmp_path / "absent.spice", tmp_path / "run")
    assert run.returncode == 1 and "no netlist" in run.stderr


def test_missing_kit_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = bench(DECK, SCHEMATIC, tmp_path / "run", env=env)
    assert run.returncode == 1 and "PDK_ROOT" in run.stderr


# Runs

def test_inverter_that_never_switches_fails(tmp_path):
    run = bench(DECK, CASES / "stuck_inverter.cdl", tmp_path / "run")
    assert run.returncode == 1 and "measurements" in run.stderr
    assert not (tmp_path / "run" / "results.txt").exists()


def test_garbled_netlist_fails(tmp_path):
    run = bench(DECK, CASES / "garbled.cdl", tmp_path / "run")
    assert run.returncode == 1
    assert not (tmp_path / "run" / "results.txt").exists()


# Hold the schematic's edges apart: a swapped edge or a doubled delay falls outside these bands
def test_schematic_delays(tmp_path):
    run = bench(DECK, SCHEMATIC, tmp_path / "run")
    assert run.returncode == 0
    found = results(tmp_path / "run")
    assert len(found) == sum(1 for line in DECK.read_text().splitlines() if line.lower().startswith(".meas"))
    assert found["input_slew"] == pytest.approx(72e-12, abs=1e-12)
    assert 100e-12 < found["rise_delay"] < 150e-12
    assert 80e-12 < found["fall_delay"] < 125e-12
    assert found["rise_delay"] > found["fall_delay"]
    assert found["y_high"] > 3.2 and found["y_low"] < 0.1
