# Latch-up tie check
#
# Draws the core from a copy of layout/ with the planted short tie and checks that
# layout/latchup.py finds the far ends of the CMFB input fingers. The drawing as it
# stands is checked by make latchup.

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "short_cmfb_tie.patch"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def klayout(*arguments, cwd):
    # The kit's PCell library writes fixed file names in the temporary folder,
    # so each run gets a folder of its own.
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, TMPDIR=scratch,
                           KLAYOUT_PATH=os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout"))
        return subprocess.run(["klayout", "-zz", *arguments], cwd=cwd, env=environment,
                              capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    copy = tmp_path_factory.mktemp("planted")
    shutil.copytree(ROOT / "layout", copy / "layout")
    print("latchup test: applying %s to a copy in %s" % (PATCH.name, copy))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    print("latchup test: drawing the planted core")
    drawn = klayout("-r", "layout/rx_core.py", cwd=copy)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    return copy


def test_planted_short_tie_is_found(planted):
    print("latchup test: checking the planted core")
    checked = klayout("-rd", "gds=build/gds/rx_core.gds", "-r", str(ROOT / "layout" / "latchup.py"), cwd=planted)
    print(checked.stdout)
    assert checked.returncode == 1, checked.stdout + checked.stderr
    # One far end for each input device of each mixer
    places = re.findall(r"out of reach at \(([\d.]+), ([\d.]+)\)", checked.stdout)
    assert len(places) == 4
    assert all(67 < float(y) < 73 for x, y in places)
    farthest = float(re.search(r"farthest N\+ Activ lies ([\d.]+) um", checked.stdout).group(1))
    assert farthest > 20.0


def test_missing_drawing_fails(tmp_path):
    checked = klayout("-rd", "gds=nothing.gds", "-r", str(ROOT / "layout" / "latchup.py"), cwd=tmp_path)
    assert checked.returncode == 2
    assert "no drawing" in checked.stdout
