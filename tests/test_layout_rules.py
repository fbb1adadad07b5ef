"""The thick-oxide spacing rules of scripts/hv_rules.py, on small drawn cases and
on the drawn stage that `make layout` writes."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import hv_rules  # noqa: E402

STAGE_GDS = ROOT / "build" / "layout" / "stage.gds"


def thick_nfet_beside_tap(gap):
    """A thick n-device's diffusion, marker and n-implant, and a thin p-tap
    strip running `gap` um below the marker, as the edge detector drew it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")

    def box(spec, x1, y1, x2, y2):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))

    box(hv_rules.LAYERS["diff"], 0.185, 0.185, 2.185, 1.765)
    box(hv_rules.LAYERS["hvi"], 0.0, 0.0, 2.37, 1.95)
    box(hv_rules.LAYERS["hvntm"], 0.0, 0.0, 2.37, 1.95)
    box(hv_rules.LAYERS["tap"], -4.0, -gap - 0.17, 6.0, -gap)
    return layout, cell


def counts(gap):
    layout, cell = thick_nfet_beside_tap(gap)
    _, found = hv_rules.check(layout, cell)
    return {name: len(pairs) for name, _, pairs in found}


def test_tap_under_the_marker_is_caught():
    # the edge detector's tap as it was first drawn, 0.09 um from Msc_i's marker
    assert counts(0.09) == {"diff/tap.23": 1, "hvntm.6a": 1}


def test_tap_between_the_two_limits_breaks_only_the_implant_rule():
    assert counts(0.182) == {"diff/tap.23": 0, "hvntm.6a": 1}


def test_tap_at_the_drawn_gap_passes():
    assert counts(0.2) == {"diff/tap.23": 0, "hvntm.6a": 0}


def test_drawn_stage_meets_both_rules():
    assert STAGE_GDS.is_file(), f"{STAGE_GDS} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(STAGE_GDS))
    cell = layout.cell("stage")
    assert cell is not None, "no cell stage in the drawn GDS"
    empty, found = hv_rules.check(layout, cell)
    assert empty == []
    assert {name: [str(p) for p in pairs] for name, _, pairs in found} == {"diff/tap.23": [], "hvntm.6a": []}


def test_missing_cell_or_layer_is_an_error(tmp_path):
    layout, cell = thick_nfet_beside_tap(0.2)
    gds = tmp_path / "case.gds"
    layout.write(str(gds))
    assert hv_rules.main(str(gds), "stage") == 2
    assert hv_rules.main(str(gds), "case") == 0
    cell.clear(layout.find_layer(*hv_rules.LAYERS["hvi"]))
    layout.write(str(gds))
    assert hv_rules.main(str(gds), "case") == 2
