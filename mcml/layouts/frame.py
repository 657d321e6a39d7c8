from dataclasses import dataclass

import klayout.db as db

from mcml import devices as d
from mcml import template as slice_template


@dataclass
class Frame:
    cell: db.Cell
    template: slice_template.Template
    sites: int
    width: float
    height: float

    def track_x(self, index):
        return self.template.m2_x(index)

    def track_y(self, index):
        return self.template.track_y(index)


def frame(layout, name, sites, template=None):
    """Row cell of a number of sites with rails, NWell band, both bias lines and the outline."""
    t = template or slice_template.load()
    width = round(sites * t.site_width, 6)
    t.check_cell_width(width)
    height = t.height
    cell = layout.create_cell(name)
    d.rect(cell, "prBoundary", 0, 0, width, height)

    # RAILS
    half = t.rail_width / 2
    for net, y in (("VSS", 0.0), ("VDD", height)):
        rail = d.rect(cell, "Metal1", 0, y - half, width, y + half)
        d.pin(cell, "Metal1", rail, net)

    # NWELL BAND
    d.rect(cell, "NWell", 0, t.nwell_bottom, width, height + t.nwell_overhang)

    # BIAS LINES
    half = t.bias_width / 2
    for net, y in (("VRFN", t.vrfn_y), ("VRFP", t.vrfp_y)):
        line = d.rect(cell, t.data["bias"]["layer"], 0, y - half, width, y + half)
        d.pin(cell, t.data["bias"]["layer"], line, net)
    return Frame(cell, t, sites, width, height)


def new_layout(template=None):
    t = template or slice_template.load()
    layout = db.Layout()
    layout.dbu = t.data["units"]["dbu"]
    return layout
