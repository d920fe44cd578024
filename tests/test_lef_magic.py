"""Magic LEF agreement tests."""

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from ecrow import build, cells, gds, lef

# Write with -pinonly, because plain lef write folds the rest of each pin's net (li1 under the rails, drain
# straps) into the pin, which is what this library keeps out of its pins.
MAGIC_LEF = """\
load {mag}
lef write {lef} -pinonly
quit -noprompt
"""
MAGIC_TIMEOUT = 120

# Magic ends with status 0 after these, so its log is read as well
MAGIC_FAULTS = re.compile(r"^Error|couldn't be read|Creating new cell")

# Statements that carry nothing compared here
HEADER_WORDS = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS"}
MACRO_WORDS = {"CLASS", "FOREIGN", "SYMMETRY", "SITE"}
PIN_WORDS = {"DIRECTION", "USE", "SHAPE"}


class LefMismatch(AssertionError):
    """A Magic LEF that cannot be read or disagrees with ecrow's."""


def tools():
    """The kit's Magic rc file, or a failed test that names what is missing."""
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH", pytrace=False)
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: Magic needs the kit's rc file", pytrace=False)
    try:
        return build.magicrc()
    except SystemExit as error:
        pytest.fail(str(error), pytrace=False)


def abstracts(name, folder):
    """(ecrow LEF, Magic LEF) of a row cell drawn into folder."""
    rc = tools()

    # Draw the GDS and let Magic save the .mag
    path = gds.write(cells.layout(name), folder / f"{name}.gds", name)
    build.save_mag(name, path, folder / "mag", folder / "work")

    # Write Magic's abstract from the saved .mag
    # Magic turns a GDS label (67/5, 68/5) into a port only where it lies on a pin-purpose shape (67/16, 68/16),
    # and grows the label to that shape. A label without a pin shape stays text and gets no PIN in the LEF.
    # Every cell draws both, so the script loads the saved .mag as a user would and makes no ports itself.
    magic_lef = write_magic_lef(name, folder / "mag", folder, rc)

    # Write ecrow's abstract from the same GDS
    return lef.write(name, path, folder / "ecrow"), magic_lef


def write_magic_lef(name, mag_dir, folder, rc):
    """Let Magic load mag_dir/NAME.mag and write folder/magic/NAME.lef."""
    magic_lef = folder / "magic" / f"{name}.lef"
    magic_lef.parent.mkdir(parents=True)
    script = folder / "work" / f"{name}_lef.tcl"
    script.parent.mkdir(exist_ok=True)
    script.write_text(MAGIC_LEF.format(mag=(mag_dir / name).resolve(), lef=magic_lef.with_suffix("").resolve()))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                             cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}: Magic did not finish lef write within {MAGIC_TIMEOUT} s", pytrace=False)
    log = folder / "work" / f"{name}_lef.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        pytest.fail(f"{name}: Magic ended with status {run.returncode} (see {log})", pytrace=False)
    faults = [line.strip() for line in (run.stdout + run.stderr).splitlines() if MAGIC_FAULTS.search(line)]
    if faults:
        pytest.fail(f"{name}: Magic reported {faults} (see {log})", pytrace=False)
    return magic_lef


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Both abstracts of a cell, drawn once per module."""
    made = {}

    def get(name):
        if name not in made:
            made[name] = abstracts(name, tmp_path_factory.mktemp(name))
        return made[name]
    return get


def nm(word, where):
    try:
        value = float(word) * 1000
    except ValueError:
        raise LefMismatch(f"{where}: '{word}' is no number") from None
    if abs(value - round(value)) > 1e-6:
        raise LefMismatch(f"{where}: {word} is off the 1 nm grid")
    return round(value)


def shape(words, where):
    """A klayout polygon in nm from a RECT or POLYGON statement."""
    if words[-1] != ";":
        raise LefMismatch(f"{where}: statement does not end in ';'")
    values = [nm(word, where) for word in words[1:-1]]
    if words[0] == "RECT" and len(values) == 4:
        return db.Polygon(db.Box(*values))
    if words[0] == "POLYGON" and len(values) >= 6 and len(values) % 2 == 0:
        return db.Polygon([db.Point(x, y) for x, y in zip(values[0::2], values[1::2])])
    raise LefMismatch(f"{where}: cannot read {' '.join(words)}")


def read_macro(path, name):
    """SIZE in nm and {pin: {layer: merged region}} of one macro of a LEF file.

    Every line must be understood, so a truncated or garbled file is refused.
    """
    if not path.is_file():
        raise LefMismatch(f"{name}: no LEF file at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefMismatch(f"{name}: cannot read {path}: {error}") from None
    size, origin, pins = None, (0, 0), {}
    state, pin, layer, found = "top", None, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{path.name} line {number}"
        if not words or words[0].startswith("#"):
            continue
        key = words[0]

        # Header and library end
        if state == "top":
            if key in HEADER_WORDS and words[-1] == ";":
                continue
            if key == "MACRO" and len(words) == 2:
                if words[1] != name or found:
                    raise LefMismatch(f"{where}: MACRO {words[1]} where only {name} is expected")
                state, found = "macro", True
            elif words == ["END", "LIBRARY"]:
                state = "end"
            else:
                raise LefMismatch(f"{where}: cannot read '{line.strip()}'")

        # Macro statements
        elif state == "macro":
            if key in MACRO_WORDS and words[-1] == ";":
                continue
            if key == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
                size = (nm(words[1], where), nm(words[3], where))
            elif key == "ORIGIN" and len(words) == 4 and words[3] == ";":
                origin = (nm(words[1], where), nm(words[2], where))
            elif key == "PIN" and len(words) == 2:
                if words[1] in pins:
                    raise LefMismatch(f"{where}: pin {words[1]} is written twice")
                state, pin = "pin", words[1]
                pins[pin] = {}
            elif key == "OBS" and len(words) == 1:
                state, layer = "obs", None
            elif words == ["END", name]:
                state = "top"
            else:
                raise LefMismatch(f"{where}: cannot read '{line.strip()}'")

        # Pin statements
        elif state == "pin":
            if (key in PIN_WORDS or key.startswith("ANTENNA")) and words[-1] == ";":
                continue
            if words == ["PORT"]:
                state, layer = "port", None
            elif words == ["END", pin]:
                state = "macro"
            else:
                raise LefMismatch(f"{where}: cannot read '{line.strip()}' in pin {pin}")

        # Port and obstruction shapes
        elif state in ("port", "obs"):
            if key == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif key in ("RECT", "POLYGON") and layer is not None:
                polygon = shape(words, where)
                if state == "port":
                    pins[pin].setdefault(layer, db.Region()).insert(polygon)
            elif words == ["END"]:
                state = "pin" if state == "port" else "macro"
            else:
                raise LefMismatch(f"{where}: cannot read '{line.strip()}'")
        else:
            raise LefMismatch(f"{where}: '{line.strip()}' after END LIBRARY")

    # Refuse a file that stops early or lacks the macro
    if not found:
        raise LefMismatch(f"{name}: {path} has no MACRO {name}")
    if state != "end":
        raise LefMismatch(f"{name}: {path} ends before END LIBRARY")
    if size is None:
        raise LefMismatch(f"{name}: {path} has no SIZE")
    shapes = {pin: {layer: region.moved(*origin).merged() for layer, region in layers.items()}
              for pin, layers in pins.items()}
    return size, shapes


def compare(name, ecrow_path, magic_path):
    """Raise LefMismatch unless SIZE, the pin set and every pin's shapes per layer agree."""
    ours_size, ours = read_macro(ecrow_path, name)
    magic_size, magic = read_macro(magic_path, name)
    problems = []

    # Compare the sizes
    print(f"{name}: SIZE {ours_size} nm (ecrow), {magic_size} nm (Magic)")
    if ours_size != magic_size:
        problems.append(f"SIZE {ours_size} nm (ecrow) against {magic_size} nm (Magic)")

    # Compare the pin sets
    print(f"{name}: pins {sorted(ours)} (ecrow), {sorted(magic)} (Magic)")
    if set(ours) != set(magic):
        problems.append(f"pins only in ecrow {sorted(set(ours) - set(magic))}, "
                        f"only in Magic {sorted(set(magic) - set(ours))}")

    # Compare the shapes of each pin on each layer
    for pin in sorted(set(ours) & set(magic)):
        for layer in sorted(set(ours[pin]) | set(magic[pin])):
            mine, theirs = ours[pin].get(layer, db.Region()), magic[pin].get(layer, db.Region())
            if (mine ^ theirs).is_empty():
                print(f"{name}: pin {pin} on {layer} equal ({mine.count()} polygon(s), {mine.area()} nm2)")
                continue
            print(f"{name}: pin {pin} on {layer} differs\n  ecrow: {mine.to_s() or '(none)'}\n"
                  f"  Magic: {theirs.to_s() or '(none)'}")
            problems.append(f"pin {pin} on {layer} differs")
    if problems:
        raise LefMismatch(f"{name}: " + "; ".join(problems))


# Row cells

# Misses measured with Magic 8.3.629
MAGIC_MISSES = {
    "ecrow__tap_1": "Magic's -pinonly LEF adds LAYER pwell RECT 0.050 -0.230 0.910 0.000 to VGND. The GDS draws "
                    "no pwell, and Magic grows it from the p-tap on reading (pwell 0.050 -0.230 0.910 0.385 in the .mag). "
                    "It also adds the nwell past VPWR (0.000 4.070 0.960 4.170) to VPWR",
}
CELLS = [pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=LefMismatch, reason=MAGIC_MISSES[name]))
         if name in MAGIC_MISSES else name for name in cells.NAMES]


@pytest.mark.parametrize("name", CELLS)
def test_magic_pinonly_lef_matches(name, drawn):
    ecrow_path, magic_path = drawn(name)
    compare(name, ecrow_path, magic_path)


# Comparison refusals

def replace(pattern, new):
    """An edit of the LEF text that must change it."""
    def edit(text):
        changed = re.sub(pattern, new, text, count=1, flags=re.MULTILINE | re.DOTALL)
        assert changed != text, f"the edit {pattern!r} found nothing to change"
        return changed
    return edit


BROKEN = {
    "empty": (lambda text: "", "has no MACRO"),
    "truncated": (lambda text: text[:len(text) // 2], "cannot read|ends before END LIBRARY"),
    "no END LIBRARY": (replace(r"^END LIBRARY\s*\Z", ""), "ends before END LIBRARY"),
    "unknown line in a port": (replace(r"^(\s*LAYER li1 ;)$", r"\1\n        VIA 0.720 2.000 mcon ;"),
                               "cannot read 'VIA"),
    "bad number": (replace(r"RECT 0\.635", "RECT 0.6x5"), "is no number"),
    "other macro": (replace(r"^MACRO ecrow__inv_1$", "MACRO ecrow__inv_2"), "MACRO ecrow__inv_2"),
    "no pin Y": (replace(r"^  PIN Y$.*?^  END Y\n", ""), r"only in ecrow \['Y'\]"),
    "extra pin": (replace(r"^(  PIN Y$.*?^  END Y\n)", lambda match: match.group(1) + match.group(1).replace(
        " Y\n", " Z\n")), r"only in Magic \['Z'\]"),
    "pin shape moved": (replace(r"RECT 1\.115 0\.470", "RECT 1.120 0.470"), "pin Y on li1 differs"),
    "pin on another layer": (replace(r"(PIN A$.*?LAYER) li1", r"\1 met1"), "pin A on li1 differs"),
    "size": (replace(r"SIZE 1\.440", "SIZE 1.920"), "SIZE"),
}


@pytest.mark.parametrize("kind", list(BROKEN))
def test_broken_magic_lef_fails(kind, drawn, tmp_path):
    ecrow_path, magic_path = drawn("ecrow__inv_1")
    edit, message = BROKEN[kind]
    broken = tmp_path / magic_path.name
    broken.write_text(edit(magic_path.read_text()))
    with pytest.raises(LefMismatch, match=message) as mismatch:
        compare("ecrow__inv_1", ecrow_path, broken)
    print(f"{kind}: {mismatch.value}")


def test_missing_magic_lef_fails(drawn, tmp_path):
    ecrow_path, _ = drawn("ecrow__inv_1")
    with pytest.raises(LefMismatch, match="no LEF file") as mismatch:
        compare("ecrow__inv_1", ecrow_path, tmp_path / "ecrow__inv_1.lef")
    print(f"missing: {mismatch.value}")


def test_mag_in_place_of_lef_fails(drawn, tmp_path):
    ecrow_path, magic_path = drawn("ecrow__inv_1")
    mag = magic_path.parent.parent / "mag" / "ecrow__inv_1.mag"
    with pytest.raises(LefMismatch, match="cannot read 'magic'") as mismatch:
        compare("ecrow__inv_1", ecrow_path, mag)
    print(f"mag: {mismatch.value}")


# Missing tools

@pytest.mark.parametrize("setting, message", [("no magic", "magic is not on PATH"),
                                              ("no PDK_ROOT", "PDK_ROOT is not set"),
                                              ("nokit", "no Magic rc file")])
def test_missing_tool_fails(setting, message, monkeypatch, tmp_path):
    if setting == "no magic":
        monkeypatch.setenv("PATH", str(tmp_path))
    elif setting == "no PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pytest.fail.Exception, match=message) as failure:
        abstracts("ecrow__inv_1", tmp_path)
    print(f"{setting}: {failure.value}")
    assert not list(tmp_path.iterdir())


def test_unread_mag_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="couldn't be read") as failure:
        write_magic_lef("ecrow__inv_1", tmp_path / "nothing", tmp_path, tools())
    print(f"no .mag: {failure.value}")
