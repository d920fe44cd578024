"""Device test cell tests."""

import re
import tomllib
from pathlib import Path

import pytest
from laygo2.object.physical import Text

from ecrow import primitives

ROOT = Path(__file__).resolve().parents[1]


def ports_of(cdl):
    match = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", cdl.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, f"{cdl}: no .SUBCKT line"
    return match.group(1), set(match.group(2).split())


@pytest.mark.parametrize("name", primitives.NAMES)
def test_labels_match_the_schematic(name):
    design = primitives.layout(name)
    labels = {element.text for element in design.elements.values() if isinstance(element, Text)}
    subckt, ports = ports_of(ROOT / "primitives" / f"{name}.cdl")
    assert subckt == name
    assert labels == ports
    print(f"{name}: ports {' '.join(sorted(ports))}")


def test_configuration_lists_every_test_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == primitives.NAMES
    print(f"signoff/primitives.toml lists all {len(primitives.NAMES)} test cells")


def test_sizes_cover_one_and_four_fingers_least_and_wide():
    sizes = primitives.FETS.values()
    assert {fingers for _, _, _, fingers in sizes} >= {1, 4}
    assert any(w == 0.42 and l == 0.5 for _, w, l, _ in sizes)
    assert max(w for _, w, _, _ in sizes) >= 5.0


def test_unknown_test_cell_is_refused_in_one_line(capsys):
    assert primitives.main(["--no-mag", "ecrow_nfet_huge"]) == 1
    error = capsys.readouterr().err.strip()
    print(error)
    assert "\n" not in error and "ecrow_nfet_huge" in error and "ecrow_nfet_least" in error
    with pytest.raises(KeyError, match="no test cell named ecrow_nfet_huge"):
        primitives.layout("ecrow_nfet_huge")


def test_gds_is_written(tmp_path):
    assert primitives.main(["--no-mag", "--out", str(tmp_path), "ecrow_via_stack"]) == 0
    assert (tmp_path / "gds" / "ecrow_via_stack.gds").stat().st_size > 0
