import klayout.db as db

from mcml import devices as d
from mcml.layouts.frame import frame

# Activ and pSD keep these distances from every cell edge, half the kit's spacing, so that any
# neighbour in any flip stays clean.
ACTIV_INSET = d.snap_up(d.rule("Act_b") / 2)
IMPLANT_INSET = d.snap_up(d.rule("pSD_b") / 2)


def tap(layout, t):
    f = frame(layout, "mcml_tap", t.tap_sites, t)
    cell, width, height = f.cell, f.width, f.height

    # BIAS STRAPS
    # The straps run the full height, so that taps stacked in a column join their bias lines. The drop
    # tracks stay empty for the stripes.
    half = t.m2_width / 2
    for net, y in (("VRFN", t.vrfn_y), ("VRFP", t.vrfp_y)):
        x = t.m2_x(t.tap_straps[net])
        strap = d.rect(cell, "Metal2", x - half, 0, x + half, height)
        d.pin(cell, "Metal2", strap, net)
        d.via2(cell, x, y)

    # TIES
    size = d.snap_up(d.rule("Cnt_a") + 2 * d.rule("Cnt_c"))
    left, right = 2 * IMPLANT_INSET, width - 2 * IMPLANT_INSET
    bottom = d.snap_up(max(ACTIV_INSET, IMPLANT_INSET + d.rule("pSD_c1")))
    substrate = d.ptap(cell, db.DBox(left, bottom, right, bottom + size))
    d.rect(cell, "Metal1", substrate.metal.left, 0, substrate.metal.right, substrate.metal.top)
    top = height - bottom
    well = d.ntap(cell, db.DBox(left, top - size, right, top), nwell=False)
    d.rect(cell, "Metal1", well.metal.left, well.metal.bottom, well.metal.right, height)
    if well.activ.bottom - t.nwell_bottom < d.rule("NW_e"):
        raise ValueError("the NWell tie does not fit in the NWell band")
    return cell


def cells(template):
    return {"mcml_tap": tap}
