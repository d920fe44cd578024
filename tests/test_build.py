"""Cell build command tests."""

import subprocess
import sys


def test_unknown_cell_ends_in_one_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "ecrow.build", "--out", str(tmp_path), "ecrow__nand9_1"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(run.stderr)
    lines = run.stderr.strip().splitlines()
    assert run.returncode == 1
    assert len(lines) == 1 and "ecrow__nand9_1" in lines[0] and "ecrow__inv_1" in lines[0]
    assert not list(tmp_path.iterdir())
