"""Cell build: GDS and .mag of every row cell."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from ecrow import cells, gds

MAGIC_SAVE = """\
gds read {gds}
load {name}
save {mag}
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set: Magic needs the kit's rc file")
    rc = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise SystemExit(f"no Magic rc file at {rc}")
    return rc


def save_mag(name, gds_path, mag_dir, work):
    """Let Magic read the GDS and save it as a .mag."""
    if not shutil.which("magic"):
        raise SystemExit("magic is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    mag_dir.mkdir(parents=True, exist_ok=True)
    script = work / f"{name}.tcl"
    script.write_text(MAGIC_SAVE.format(gds=gds_path.resolve(), name=name, mag=(mag_dir / name).resolve()))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())],
                         cwd=work, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (mag_dir / f"{name}.mag").is_file():
        raise SystemExit(f"{name}: Magic did not save a .mag (see {work / (name + '.log')})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the row cells as GDS and .mag")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--no-mag", action="store_true", help="write GDS only")
    parser.add_argument("names", nargs="*", help="cells (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if refused := cells.unknown(args.names):
        print(f"build: {refused}", file=sys.stderr)
        return 1
    draw(args.names or cells.NAMES, cells.layout, out, mag=not args.no_mag)
    return 0


def draw(names, layout, out, mag=True):
    """Write the GDS of each named layout under out, and the .mag that Magic saves from it."""
    for name in names:
        path = gds.write(layout(name), out / "gds" / f"{name}.gds", name)
        print(f"{name}: {path}")
        if mag:
            save_mag(name, path, out / "mag", out / "work" / "mag")
            print(f"{name}: {out / 'mag' / (name + '.mag')}")


if __name__ == "__main__":
    sys.exit(main())
