"""Technology LEF tests."""

import copy
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ecrow import rules as table
from ecrow import techlef

RULES = table.load()
COMMITTED = Path(__file__).resolve().parents[1] / "tech" / "ecrow.tlef"


def layer_block(text, name):
    found = re.search(rf"^LAYER {name}\n(.*?)^END {name}\n", text, re.M | re.S)
    assert found, f"no LAYER {name}"
    return found[1]


def via_block(text, name):
    found = re.search(rf"^VIA ecrow_{name} DEFAULT\n(.*?)^END ecrow_{name}\n", text, re.M | re.S)
    assert found, f"no VIA ecrow_{name}"
    return {layer: tuple(float(value) for value in rect.split())
            for layer, rect in re.findall(r"LAYER (\S+) ;\n\s+RECT ([^;]+);", found[1])}


# Layers and vias

def test_layers_in_order_with_table_values():
    text = techlef.text(RULES)
    order = re.findall(r"^LAYER (\S+)", text, re.M)
    print(f"layers: {order}")
    assert order == ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
    for name in table.ROUTING_LAYERS:
        track, block = getattr(RULES.tracks, name), layer_block(text, name)
        assert f"DIRECTION {track.direction.upper()} ;" in block
        assert f"PITCH {track.pitch:.3f} ;" in block and f"OFFSET {track.offset:.3f} ;" in block
        assert f"WIDTH {track.width:.3f} ;" in block


def test_met1_spacing_table_and_li1_plain_spacing():
    text = techlef.text(RULES)
    assert "WIDTH 0.000 0.140\n    WIDTH 3.000 0.280 ;" in layer_block(text, "met1")
    assert "SPACING 0.170 ;" in layer_block(text, "li1")
    assert "SPACINGTABLE" not in layer_block(text, "met5")


def test_mcon_pad_by_hand():
    # The met1 pad grows 0.06 um along the horizontal met1 track and 0.03 um across it: 0.29 by 0.23 um.
    shapes = via_block(techlef.text(RULES), "mcon")
    print(f"mcon: {shapes}")
    assert shapes["li1"] == (-0.085, -0.085, 0.085, 0.085)
    assert shapes["met1"] == (-0.145, -0.115, 0.145, 0.115)


def test_via_ends_follow_each_metal_direction():
    shapes = via_block(techlef.text(RULES), "via")
    print(f"via: {shapes}")
    assert shapes["met1"] == (-0.16, -0.13, 0.16, 0.13)
    assert shapes["met2"] == (-0.13, -0.16, 0.13, 0.16)


def test_generated_arrays_above_met1_only():
    rules_found = re.findall(r"^VIARULE (\S+) GENERATE", techlef.text(RULES), re.M)
    print(f"generated vias: {rules_found}")
    assert rules_found == [f"ecrow_{name}_array" for name in ("via", "via2", "via3", "via4")]


def test_text_follows_a_changed_table():
    rules = copy.deepcopy(RULES)
    rules.tracks.met2.spacing = 0.145
    assert "WIDTH 0.000 0.145" in layer_block(techlef.text(rules), "met2")


def test_committed_file_is_current():
    assert COMMITTED.read_text() == techlef.text(RULES)


# Reading and writing

def test_openroad_reads_it(tmp_path):
    if not shutil.which("openroad"):
        pytest.fail("openroad is not on PATH")
    path = techlef.write(tmp_path / "ecrow.tlef")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {path}\nputs \"layers [llength [[ord::get_db_tech] getLayers]]\"\n")
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path, stdin=subprocess.DEVNULL)
    print(run.stdout[-600:])
    assert run.returncode == 0
    assert "created 11 layers, 5 vias" in run.stdout
    assert "layers 11" in run.stdout
    assert "ERROR" not in run.stdout + run.stderr and "WARNING" not in run.stdout + run.stderr


def test_write_into_a_file_fails_and_leaves_nothing(tmp_path, capsys):
    blocker = tmp_path / "tech"
    blocker.write_text("a file where a folder should be\n")
    status = techlef.main(["--out", str(blocker / "ecrow.tlef")])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 1 and len(error.strip().splitlines()) == 1
    assert blocker.read_text() == "a file where a folder should be\n"


def test_command_writes_the_file(tmp_path):
    out = tmp_path / "tech" / "ecrow.tlef"
    assert techlef.main(["--out", str(out)]) == 0
    assert out.read_text() == techlef.text(RULES)
    assert not list(out.parent.glob(".*partial"))
