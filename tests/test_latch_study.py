"""Latch study bench tests."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "latch_study" / "study.py"
STUCK = ROOT / "tests" / "cases" / "characterise" / "dlxtp_1_stuck.spice"

sys.path.insert(0, str(STUDY.parent))
import study  # noqa: E402


def run(*arguments, folder):
    done = subprocess.run([sys.executable, str(STUDY), *map(str, arguments), "--folder", str(folder)],
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    print(done.stdout[-600:], done.stderr[-300:])
    return done


def test_netlists_of_one_name_get_their_own_folders(tmp_path):
    first = study.run_folder(tmp_path, 0, Path("build/extracted/ecrow__dlxtp_1.spice"))
    second = study.run_folder(tmp_path, 1, Path("other/ecrow__dlxtp_1.spice"))
    assert first != second


def test_missing_netlist_fails_in_one_line(tmp_path):
    done = run(tmp_path / "none.spice", folder=tmp_path)
    assert done.returncode != 0
    assert done.stderr.strip() == f"study: no netlist at {tmp_path / 'none.spice'}"


# Q never moves, so the hold search passes at once and the setup search never passes: both are undecided
def test_latch_that_never_switches_fails(tmp_path):
    done = run(STUCK, "--tests", "hold_rise", "setup_rise", folder=tmp_path)
    assert done.returncode == 1
    assert "Setup D rise / fall (ns)" in done.stdout
