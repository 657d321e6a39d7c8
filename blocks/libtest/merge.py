import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

CELLS = ["mcml_tap", "mcml_fill_1", "mcml_fill_2", "mcml_fill_4", "mcml_buf_1", "mcml_buf_2", "mcml_dlat_1",
         "mcml_dfr_1", "mcml_sleepbias"]


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SystemExit("FLOW_HOME is not set")
    return Path(home) / "platforms" / "ihp-sg13g2"


def merge(def_path, lef_dir, gds_dir, out_path, top="libtest"):
    kit = platform()
    lefs = [kit / "lef" / "sg13g2_tech.lef", Path(lef_dir) / "mcml_site.lef"]
    lefs += [Path(lef_dir) / f"{cell}.lef" for cell in CELLS]
    gds = [Path(gds_dir) / f"{cell}.gds" for cell in CELLS]
    for path in [Path(def_path), kit / "sg13g2.map", *lefs, *gds]:
        if not path.is_file():
            raise SystemExit(f"missing {path}")

    # DEF WITH THE KIT'S STREAM MAP
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit / "sg13g2.map")
    config.lef_files = [str(path.resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.produce_lef_labels = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.dbu = 0.001
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    if not layout.has_cell(top):
        raise SystemExit(f"{def_path} has no design {top}")

    # CELL VIEWS
    # The DEF reader makes each macro from its LEF. Those abstracts are emptied and the cells' GDS is read
    # on top, so every instance shows the layout as drawn. Via cells from the DEF are kept.
    used = set()
    for instance in layout.cell(top).each_inst():
        used.add(instance.cell.name)
    for cell in layout.each_cell():
        if cell.name in CELLS:
            cell.clear()
    for path in gds:
        if path.stem in used:
            layout.read(str(path))
    unknown = used - set(CELLS) - {c.name for c in layout.each_cell() if c.name.startswith("VIA")}
    if unknown:
        raise SystemExit(f"instances of unknown cells: {sorted(unknown)}")

    # TOP TREE ONLY
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell(top).copy_tree(layout.cell(top))
    empty = [cell.name for cell in out.each_cell() if cell.is_empty()]
    if empty:
        raise SystemExit(f"cells without layout: {empty}")
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    out.write(str(out_path), save)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the routed libtest DEF with the cells' GDS.")
    parser.add_argument("def_path")
    parser.add_argument("lef_dir")
    parser.add_argument("gds_dir")
    parser.add_argument("out_path")
    args = parser.parse_args(argv)
    merge(args.def_path, args.lef_dir, args.gds_dir, args.out_path)


if __name__ == "__main__":
    sys.exit(main())
