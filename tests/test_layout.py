# ------------------------------------------------------------------------------------------------
# test_layout: every drawn leaf's diffusion and tap lie under nsdm or psdm (SKY130 n/psdm.9)
# ------------------------------------------------------------------------------------------------
"""The kit's KLayout deck, which signoff's DRC runs, checks the implants' enclosure of diffusion and
tap but not that every piece of them lies under an implant. Each leaf is drawn afresh from
layout/NAME.py and read with KLayout; diffusion or tap outside both implants is a miss, listed by
place. The planted fault tests/faults/implant_slot.patch must be caught."""
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from heipl.datasheet import LEAVES

ROOT = Path(__file__).resolve().parent.parent
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)


def draw(script: Path, gds: Path) -> Path:
    run = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0 and gds.is_file(), f"{script} failed:\n{run.stdout}{run.stderr}"
    return gds


def outside_implant(gds: Path) -> list[str]:
    """Places (centres in um) of diffusion or tap that neither nsdm nor psdm covers."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    difftap = region(DIFF) + region(TAP)
    assert not difftap.is_empty(), f"{gds.name}: no diffusion or tap read"
    bare = difftap - (region(NSDM) + region(PSDM))
    return [f"({b.center().x:.3f}, {b.center().y:.3f})"
            for b in (p.bbox().to_dtype(layout.dbu) for p in bare.each())]


@pytest.mark.parametrize("leaf", LEAVES)
def test_difftap_under_implant(leaf, tmp_path):
    gds = draw(ROOT / "layout" / f"{leaf}.py", tmp_path / f"{leaf}.gds")
    bare = outside_implant(gds)
    assert not bare, f"{leaf}: {len(bare)} of diffusion or tap outside nsdm and psdm at " + ", ".join(bare)


def test_planted_implant_slot_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for part in ("layout", "circuits"):
        shutil.copytree(ROOT / part, copy / part)
    patch = subprocess.run(["patch", "-p1", "-d", str(copy), "-i",
                            str(ROOT / "tests" / "faults" / "implant_slot.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    gds = draw(copy / "layout" / "bias.py", tmp_path / "bias.gds")
    assert outside_implant(gds), "the planted implant slot was not found"
