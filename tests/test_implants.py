"""The drawn leaves' source and drain implants: nsdm and psdm enclose each diffusion
and tap they cover by at least 0.125 um (the kit's rules nsd.5a and psd.5a). The
kit's KLayout deck that signoff runs has no such rule, and Magic reads the implants
into its diffusion types, so this test stands in for both rules."""

from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = sorted(p.stem for p in (ROOT / "layout").glob("*.py") if p.name != "png.py")

DIFF, TAP = (65, 20), (65, 44)
RULES = {"nsd.5a": (93, 44), "psd.5a": (94, 20)}
ENCLOSURE_UM = 0.125


def short_enclosures(layout, implant):
    """Where the implant encloses the diffusion or tap under it by less than 0.125 um,
    as (x, y) in um at the middle of each short edge of that diffusion."""
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    covered = region(implant).merged()
    active = (region(DIFF) + region(TAP)).merged() & covered
    pairs = active.enclosed_check(covered, round(ENCLOSURE_UM / layout.dbu))
    return sorted((round(p.first.bbox().center().x * layout.dbu, 3),
                   round(p.first.bbox().center().y * layout.dbu, 3)) for p in pairs.each())


def one_diffusion(implant_right_um):
    """A 1 x 0.42 um diffusion from x = 0 to 1 under an nsdm that reaches 0.125 um past
    it on three sides and to implant_right_um on the right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("one")
    top.shapes(layout.layer(*DIFF)).insert(db.DBox(0, 0, 1.0, 0.42))
    top.shapes(layout.layer(*RULES["nsd.5a"])).insert(db.DBox(-0.125, -0.125, implant_right_um, 0.545))
    return layout


def test_the_check_finds_a_short_enclosure_and_passes_a_full_one():
    assert short_enclosures(one_diffusion(1.065), RULES["nsd.5a"]) == [(1.0, 0.21)]
    assert short_enclosures(one_diffusion(1.125), RULES["nsd.5a"]) == []


@pytest.mark.parametrize("rule", sorted(RULES))
@pytest.mark.parametrize("leaf", LEAVES)
def test_a_leafs_implants_enclose_its_diffusions_and_taps(leaf, rule):
    gds = ROOT / "build" / "layout" / f"galram_{leaf}.gds"
    assert gds.exists(), f"{gds} is missing: run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    assert short_enclosures(layout, RULES[rule]) == [], \
        f"galram_{leaf}: {rule}, enclosure under {ENCLOSURE_UM} um at these diffusion edges (um)"
