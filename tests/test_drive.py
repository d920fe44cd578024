"""Device drive bench tests."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"
DECK = ROOT / "benches" / "primitives_drive.sp"


def simulate(config, status=0):
    """The drive figures of a schematic run at tt; signoff sim exits 1 when a row is missed."""
    run = subprocess.run(["signoff", "sim", config, "drive", "--schematic", "--corner", "tt_025C_3v30"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    print(run.stdout + run.stderr)
    assert run.returncode == status
    line = next(line for line in run.stdout.splitlines() if line.startswith("drive "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-\d.e+]+)", line)}


# Check the sense of the ratio on the schematics, which carry no wiring
def test_schematic_drives_exactly_its_reference():
    figures = simulate(CONFIG)
    assert len(figures) == 16
    assert all(abs(value - 1) < 1e-6 for value in figures.values()), figures


def test_reference_twice_as_wide_halves_the_figure():
    work = ROOT / "build" / "tests" / "drive"
    work.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    wide = deck.replace("XR_nfet_least r_nfet_least hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5",
                        "XR_nfet_least r_nfet_least hi lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=2")
    assert wide != deck
    (work / "drive.sp").write_text(wide)
    config = (ROOT / CONFIG).read_text().replace('deck = "benches/primitives_drive.sp"',
                                                 'deck = "build/tests/drive/drive.sp"')
    (work / "primitives.toml").write_text(config)
    figures = simulate("build/tests/drive/primitives.toml", status=1)
    assert abs(figures["nfet_least"] - 0.5) < 1e-3
    assert abs(figures["nfet_f4"] - 1) < 1e-6
