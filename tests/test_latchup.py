# Latch-up tie check
#
# Draws the core with make layout in a copy of layout/ and the Makefile, with the
# planted short tie, and checks that layout/latchup.py finds the far ends of the
# CMFB input fingers. The drawing as it stands is checked by make latchup.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "short_cmfb_tie.patch"
CHECK = ROOT / "layout" / "latchup.py"


def check(gds, cwd):
    return subprocess.run(["klayout", "-zz", "-rd", "gds=" + gds, "-r", str(CHECK)], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("planted")
    shutil.copytree(ROOT / "layout", copy / "layout")
    shutil.copy(ROOT / "Makefile", copy)
    print("latchup test: applying %s to a copy in %s" % (PATCH.name, copy))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    print("latchup test: drawing the planted core")
    drawn = subprocess.run(["make", "--no-print-directory", "layout"], cwd=copy,
                           capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return copy


def test_planted_short_tie_is_found(planted):
    print("latchup test: checking the planted core")
    checked = check("build/gds/rx_core.gds", cwd=planted)
    print(checked.stdout)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    # One far end for each input device of each mixer
    places = re.findall(r"out of reach at \(([\d.]+), ([\d.]+)\)", checked.stdout)
    assert len(places) == 4
    assert all(67 < float(y) < 73 for x, y in places)
    farthest = float(re.search(r"farthest N\+ Activ lies ([\d.]+) um", checked.stdout).group(1))
    assert farthest > 20.0


def test_missing_drawing_fails(tmp_path):
    checked = check("nothing.gds", cwd=tmp_path)
    assert checked.returncode == 2
    assert "no drawing" in checked.stdout
