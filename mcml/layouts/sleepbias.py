import klayout.db as db

from mcml import devices as d
from mcml import resistor
from mcml.layouts.place import Drawing, LayoutError, Part, head_access, mos_unit, role_device, spread
from mcml.layouts.place import gate_column, pad_half, strip_access, tracks, well_tie_unit
from mcml.layouts.route import finish

NAME = "mcml_sleepbias"

# DEVICES
# Names, roles and nets (d, g, s, b) as mcml/schematics/bias.py writes them.
DEVICES = {
    "INVP": ("switch_p", "SLEEP_N", "SLEEP", "VDD", "VDD"),
    "INVN": ("switch_n", "SLEEP_N", "SLEEP", "VSS", "VSS"),
    "DIODE": ("tail", "IREF", "IREF", "VSS", "VSS"),
    "CLAMP": ("switch_n", "IREF", "SLEEP", "VSS", "VSS"),
    "PASS": ("pass", "VRFN", "SLEEP", "IREF", "VRFN"),
    "VRFNOFF": ("switch_n", "VRFN", "SLEEP", "VSS", "VSS"),
    "RLOAD": ("load", "RLOW", "VRFP", "VDD", "VDD"),
    "RPAIR": ("pair", "RLOW", "SLEEP_N", "RTAIL", "VSS"),
    "RTAIL": ("tail", "RTAIL", "IREF", "VSS", "VSS"),
    "FPAIR": ("pair", "VREF", "SLEEP_N", "FTAIL", "VSS"),
    "FTAIL": ("tail", "FTAIL", "IREF", "VSS", "VSS"),
    "AIN": ("amp_in", "AP1", "RLOW", "ACS", "VSS"),
    "AREF": ("amp_in", "AP2", "VREF", "ACS", "VSS"),
    "ATAIL": ("amp_tail", "ACS", "IREF", "VSS", "VSS"),
    "AP1": ("amp_p", "AP1", "AP1", "VDD", "VDD"),
    "AP2": ("amp_p", "AP2", "AP2", "VDD", "VDD"),
    "AUP": ("amp_p", "VRFP", "AP1", "VDD", "VDD"),
    "AP3": ("amp_p", "AN1", "AP2", "VDD", "VDD"),
    "AN1": ("amp_n", "AN1", "AN1", "VSS", "VSS"),
    "ADOWN": ("amp_n", "VRFP", "AN1", "VSS", "VSS"),
    "CAP": ("comp_cap", "VDD", "VRFP", "VDD", "VDD"),
    "VRFPOFF": ("switch_n", "VRFP", "SLEEP", "VSS", "VSS"),
}
PASS_DEVICE = "PASS"
DIVIDER = "ref_res"                     # equal legs in series from VDD down to VREF

# UNITS
# One device, or two that share their middle region. The rail row sits on the VSS rail, the upper row
# above it beside the divider, and the band units in the NWell band.
RAIL_UNITS = [("DIODE", "RTAIL", "FTAIL"), ("ATAIL",), ("AN1", "ADOWN"), ("INVN", "CLAMP"), ("VRFNOFF", "VRFPOFF")]
UPPER_UNITS = [("RPAIR",), ("FPAIR",), ("AIN", "AREF")]
BAND_UNITS = [("AP1", "AUP"), ("AP2", "AP3"), ("INVP",), ("RLOAD",), ("CAP",)]
PIN_NETS = ("IREF", "SLEEP")


def part(name):
    return Part(name, *DEVICES[name])


def units(names):
    return [part(name) for name in names]


def legs(t):
    return role_device(t, DIVIDER).legs


def private_space(t):
    """PWell kept around the pass PMOS NWell: the template's space, never under the kit's NW.b1."""
    return max(t.nwell_private_space, d.rule("NW_b1"))


def pass_margin(t):
    """Room between the pass PMOS NWell and the cell edges, half the private space, so that any neighbour
    in any flip keeps it all."""
    return d.snap_up(private_space(t) / 2)


# UNITS
def pass_unit(t, name, floor):
    """The sleep pass PMOS in an NWell of its own from floor up, with an NWell tie on its drain."""
    _, drain, gate, source, body = DEVICES[name]
    if body != drain:
        raise LayoutError(f"{name} has its body on {body}, not on its drain")
    device = role_device(t, DEVICES[name][0])
    if device.ng > 2:
        raise LayoutError(f"{name} has more than two fingers")
    regions = [drain, source] if device.ng == 1 else [drain, source, drain]
    margin = pass_margin(t)

    # Two fingers are spread so that the middle strip lands on the next free track.
    inner = spread(t, device, device.w, 2, "top") if device.ng == 2 else None
    shape = d.probe(device.model, device.w, device.l, device.ng, head="top", inner=inner, nwell=False)
    tie_width = d.snap_up(d.rule("Cnt_a") + 2 * d.rule("Cnt_c"))
    tie_gap = d.snap_up(d.rule("pSD_c") + d.rule("pSD_d"))
    well_top = d.snap_down(t.nwell_bottom - private_space(t))
    y = d.snap_up(max(margin, floor) + d.rule("NW_c"))
    if y + shape.activ.top + d.rule("NW_c") > well_top + 1e-9:
        raise LayoutError(f"{name} is too tall for the room under the NWell band")

    def draw(cell, column):
        x = d.snap(column - shape.regions[0].center().x)
        tie_left = d.snap(x - tie_gap - tie_width)
        if tie_left - d.rule("NW_e") < margin - 1e-9:
            raise LayoutError("the pass PMOS NWell reaches the left edge")
        mos = d.mos(cell, device.model, device.w, device.l, device.ng, at=(x, y), head="top", inner=inner, nwell=False)
        tie = d.ntap(cell, db.DBox(tie_left, mos.activ.bottom, tie_left + tie_width, mos.activ.top), nwell=False)
        well = d.draw(cell, "NWell", d.bounds([d.grow(mos.activ, d.rule("NW_c")), d.grow(tie.activ, d.rule("NW_e"))]))
        if well.top > well_top + 1e-9 or well.bottom < margin - 1e-9:
            raise LayoutError("the pass PMOS NWell is too close to the band or the bottom edge")

        # TIE AND STRIPS
        middle = d.snap(mos.activ.center().y)
        short = pad_half()[1]
        d.rect(cell, "Metal1", tie.metal.left, middle - short, mos.regions[0].right, middle + short)
        accesses = []
        for index, (strip, net) in enumerate(zip(mos.regions, regions)):
            side = "right" if index == len(regions) - 1 else None
            accesses.append(strip_access(cell, t, strip, middle, side, net))

        # GATE
        bar = mos.heads[0]
        used = {access[1] for access in accesses}
        column = gate_column(t, bar, used) or min(used, key=lambda x: abs(x - bar.center().x))
        accesses.append(head_access(cell, bar, column, gate, "bottom" if bar.height() < 2 * short else None))
        return accesses

    return draw


def divider_unit(t):
    """The reference divider: straight rppd legs stacked under the band, in series at alternate ends."""
    device = role_device(t, DIVIDER)
    if device.model not in resistor.MODELS:
        raise LayoutError(f"devices.{DIVIDER} is {device.model!r}, not a poly resistor")
    count = legs(t)
    pitch = d.snap(device.w + d.rule("Gat_b"))
    first = d.snap_down(t.nwell_bottom - d.rule("NW_d") - d.rule("Sal_c") - device.w)

    def draw(cell, column):
        x = d.snap(column + d.rule("Sal_e") + d.rule("Cnt_a") / 2)
        bodies = [resistor.rppd(cell, device.w, device.l, at=(x, d.snap(first - i * pitch))) for i in range(count)]
        for i in range(count - 1):
            upper, lower = bodies[i].heads[1 - i % 2], bodies[i + 1].heads[1 - i % 2]
            d.rect(cell, "Metal1", upper.left, lower.top, upper.right, upper.bottom)

        # ENDS
        # The top leg's free head climbs to the VDD rail, the bottom leg's becomes VREF.
        top_head, bottom_head = bodies[0].heads[0], bodies[-1].heads[count % 2]
        d.rect(cell, "Metal1", top_head.left, top_head.top, top_head.right, t.height)
        return [strip_access(cell, t, bottom_head, d.snap(bottom_head.center().y), "left", "VREF")]

    return draw


# CELL
def sleepbias(layout, t):
    """Place and route the cell; when a plan does not route, the next one moves the divider or the pass PMOS."""
    failures = []
    for divider_last, corner in ((True, False), (False, False), (True, True), (False, True)):
        try:
            return _sleepbias(layout, t, divider_last, corner)
        except LayoutError as error:
            failures.append(str(error))
            scratch = [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(f"{NAME}_")]
            for index in scratch:
                layout.delete_cell(index)
    raise LayoutError("; ".join(failures))


def _sleepbias(layout, t, divider_last, corner):
    columns = tracks(t)
    margin = pass_margin(t)

    # RAIL ROW
    drawing = Drawing(layout, t, NAME)
    for names in RAIL_UNITS:
        drawing.place(mos_unit(t, units(names)), columns, "+".join(names))
    floor = d.snap_up(drawing.top(("Metal1", "GatPoly", "Activ")) + d.rule("M1_e"))

    # The pass PMOS goes above the rail row where its NWell fits there, else first into the lower left
    # corner, and the upper units may then also sit on top of it.
    try:
        upper_pass = pass_unit(t, PASS_DEVICE, d.snap_up(drawing.top(("nactiv",)) + d.rule("NW_d")))
        if corner:
            raise LayoutError("the pass PMOS goes into the corner")
    except LayoutError:
        upper_pass = None
        layout.delete_cell(drawing.cell.cell_index())
        drawing = Drawing(layout, t, NAME)
        drawing.place(pass_unit(t, PASS_DEVICE, 0.0), columns, PASS_DEVICE)
        for names in RAIL_UNITS:
            drawing.place(mos_unit(t, units(names)), columns, "+".join(names))
    floors = sorted({floor, d.snap_up(drawing.top(("Metal1", "GatPoly", "Activ")) + d.rule("M1_e"))})

    # UPPER ROW
    if not divider_last:
        drawing.place(divider_unit(t), columns, "the divider")
    for names in UPPER_UNITS:
        drawing.place([mos_unit(t, units(names), level) for level in floors], columns, "+".join(names))
    if divider_last:
        drawing.place(divider_unit(t), columns, "the divider")
    if upper_pass:
        drawing.place(upper_pass, columns, PASS_DEVICE)

    # NWELL BAND
    # The PMOS units share one pSD box, so they keep only the Activ and Metal1 spaces. The NWell tie goes
    # in first, on the left, so that the box stays clear of it.
    band = db.DBox(0, t.nwell_bottom, 1e4, t.height + t.nwell_overhang)
    drawing.place(well_tie_unit(t), columns, "the NWell tie")
    for names in BAND_UNITS:
        drawing.place(mos_unit(t, units(names)), columns, "+".join(names), merged=band)
    implant = drawing.region(drawing.cell, "pSD") & db.Region(band.to_itype(layout.dbu))
    if not implant.is_empty():
        d.draw(drawing.cell, "pSD", implant.bbox().to_dtype(layout.dbu))

    # WIDTH
    right = drawing.right([("NWell", margin), ("EXTBlock", d.rule("EXTB_b") / 2)])
    sites = t.sites_for(right)

    # ROUTES
    return finish(layout, t, NAME, drawing, sites, PIN_NETS)


def cells(template):
    return {NAME: sleepbias}
