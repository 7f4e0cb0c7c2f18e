"""npc around the poly contacts of the drawn core (layout/core.py): 0.1 um past every licon on
poly (the kit's licon.15), with a known answer on a small hand-drawn cell."""
import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core  # noqa: E402

ENCLOSURE = 0.1


def shapes(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def short_cuts(cell):
    """Poly contacts of a flat cell that npc does not cover 0.1 um all round."""
    npc = shapes(cell, core.NPC)
    cuts = gdstk.boolean(shapes(cell, core.LICON), shapes(cell, core.POLY), "and")
    short = []
    for cut in cuts:
        grown = gdstk.offset(cut, ENCLOSURE, join="miter")
        if sum(p.area() for p in gdstk.boolean(grown, npc, "not")) > 1e-6:
            short.append(cut.bounding_box())
    return short


def contact(npc_left):
    """A 0.17 um cut on a poly bar, npc from npc_left to 0.1 um past its other three sides."""
    b = core.Block("one_contact")
    b.rect(core.POLY, -0.5, -0.25, 1.0, 0.25)
    b.square(core.LICON, 0.0, 0.0, 0.17)
    b.rect(core.NPC, npc_left, -0.185, 0.185, 0.185)
    return b.cell


def test_enclosure_known_answer():
    assert short_cuts(contact(-0.185)) == []
    assert len(short_cuts(contact(-0.175))) == 1


@pytest.mark.parametrize("draw", [core.pa_pcell, core.pa_ref, core.pa_decap])
def test_drawn_blocks(draw):
    cell = draw()
    cell.flatten()
    cuts = gdstk.boolean(shapes(cell, core.LICON), shapes(cell, core.POLY), "and")
    assert cuts, "no poly contact found: the layer numbers do not match the drawing"
    assert short_cuts(cell) == []
