"""Tests of the latch-up and wide-metal rule measure."""

import glob
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "rules.py")
CASES = os.path.join(HERE, "cases")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def read_case(path):
    expect, shapes = None, []
    for line in open(path):
        if line.startswith("# expect"):
            expect = line.split()[2:]
        elif line.strip() and not line.startswith("#"):
            layer, datatype, *box = line.split()
            shapes.append((int(layer), int(datatype), [float(value) for value in box]))
    return expect, shapes


def write_gds(path, shapes):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(path)


def run(gds):
    result = subprocess.run([PYTHON, SCRIPT, gds], capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


# Drawn cases

@pytest.mark.parametrize("case", sorted(glob.glob(os.path.join(CASES, "rules_*.txt"))), ids=os.path.basename)
def test_drawn_case(case, tmp_path):
    expect, shapes = read_case(case)
    gds = str(tmp_path / "case.gds")
    write_gds(gds, shapes)
    result = run(gds)
    if expect[0] == "pass":
        assert result.returncode == 0
        assert "rules: PASS" in result.stdout
    else:
        assert result.returncode != 0
        flagged = [line.split(":")[0].strip() for line in result.stdout.splitlines() if line.startswith("  ")]
        assert expect[1] in flagged, "expected a %s violation" % expect[1]
        assert set(flagged) == {expect[1]}


# Files that can't be measured

def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "absent.gds"))
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = str(tmp_path / "garbled.gds")
    shutil.copy(os.path.join(CASES, "garbled_gds.txt"), gds)
    result = run(gds)
    assert result.returncode != 0
    assert "can't be read" in result.stderr


def test_empty_layout_has_no_top_cell(tmp_path):
    import klayout.db as db
    gds = str(tmp_path / "empty.gds")
    db.Layout().write(gds)
    result = run(gds)
    assert result.returncode != 0
