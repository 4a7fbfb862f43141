"""The latch-up check of the drawn core (layout/latchup.drc) on copies of the layout script: the
script as it is, and with its planted slip in the sink rows."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIP = ROOT / "tests/faults/sink_ties_at_ends.patch"


def build(folder, patch=None, pcells=None):
    """Write the core's GDS in folder from a copy of layout/, patched if asked; returns the GDS."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    if patch:
        subprocess.run(["git", "apply", "-p1", str(patch)], cwd=folder, check=True)
    if pcells:
        shutil.copytree(pcells, folder / "build/gds/pcells")
    subprocess.run([sys.executable, "layout/core.py"], cwd=folder, check=True)
    return folder / "build/gds/waidrive_core.gds"


def latchup(gds, report, cell="waidrive_core"):
    """Run the check; returns its exit status and the marker count of each rule that it printed."""
    run = subprocess.run(["klayout", "-b", "-r", str(ROOT / "layout/latchup.drc"), "-rd", f"gds={gds}",
                          "-rd", f"cell={cell}", "-rd", f"report={report}"], capture_output=True, text=True)
    counts = {rule: int(count) for rule, count in re.findall(r"^(LU\.[ab]): (\d+) marker", run.stdout, re.M)}
    return run.returncode, counts


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return build(tmp_path_factory.mktemp("drawn"))


def test_drawn_core_passes(drawn, tmp_path):
    status, counts = latchup(drawn, tmp_path / "report.lyrdb")
    assert (status, counts) == (0, {"LU.a": 0, "LU.b": 0})


def test_sink_ties_at_ends_fails_lu_b(drawn, tmp_path):
    gds = build(tmp_path, SLIP, pcells=drawn.parent / "pcells")
    status, counts = latchup(gds, tmp_path / "report.lyrdb")
    assert status != 0
    assert counts["LU.a"] == 0 and counts["LU.b"] > 0


def test_missing_cell_fails(drawn, tmp_path):
    status, counts = latchup(drawn, tmp_path / "report.lyrdb", cell="nocell")
    assert status != 0 and counts == {}


def test_layout_without_wells_fails(tmp_path):
    """A cell with substrate ties and N+ active but no NWell leaves LU.a nothing to measure."""
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("waidrive_core")
    cell.add(gdstk.rectangle((0, 0), (2, 2), layer=1), gdstk.rectangle((5, 0), (6, 2), layer=1),
             gdstk.rectangle((4.9, -0.1), (6.1, 2.1), layer=14))
    library.write_gds(str(tmp_path / "bare.gds"))
    status, counts = latchup(tmp_path / "bare.gds", tmp_path / "report.lyrdb")
    assert status != 0 and counts == {}
