from mcml.layouts.frame import frame


def fill(layout, template, sites):
    return frame(layout, f"mcml_fill_{sites}", sites, template).cell


def cells(template):
    return {f"mcml_fill_{sites}": (lambda layout, t, sites=sites: fill(layout, t, sites))
            for sites in template.fill_sites}
