# =============================================================================
# test_schematics.py  Generated schematics match their scripts
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"
SCRIPTS = {
    "draw_ring.py": ["ring", "ring_buffer"],
}


@pytest.fixture
def schematic(monkeypatch):
    monkeypatch.syspath_prepend(str(XSCHEM))
    import schematic
    return schematic


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_writes_committed_schematics(tmp_path, script):
    subprocess.run([sys.executable, str(XSCHEM / script), str(tmp_path)], check=True)
    cells = SCRIPTS[script]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(c + ".sch" for c in cells)
    for cell in cells:
        name = cell + ".sch"
        assert (tmp_path / name).read_bytes() == (XSCHEM / name).read_bytes(), name


@pytest.mark.parametrize("entry", [
    ("nfet_5v", "M1", "d g s b", "W=1 L=1", ""),
    ("nfet_01v8", "M1", "d g s", "W=1 L=1", ""),
    ("nfet_01v8", "M1", "d g s b", "W=1", ""),
    ("nfet_01v8", "M1", "d g s b", "W=1 L=1 MF=2", ""),
    ("capa", "Cw_x", "x vss", "value=", ""),
    ("res_high_po", "R1", "a b vss", "W=0.69 L=50"),
])
def test_garbled_entry_raises(schematic, entry):
    cell = schematic.Schematic("cell", "Test", "test", "a b")
    with pytest.raises(ValueError):
        cell.section("Devices", 1, [entry])


def test_repeated_name_raises(schematic):
    cell = schematic.Schematic("cell", "Test", "test", "a b")
    cell.section("Devices", 1, [("res_high_po", "R1", "a b vss", "W=0.69 L=50", "")])
    with pytest.raises(ValueError):
        cell.section("More", 1, [("res_high_po", "R1", "b a vss", "W=0.69 L=50", "")])
