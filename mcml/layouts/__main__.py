import argparse
import sys
import time
from pathlib import Path

from mcml import layouts
from mcml import template as slice_template


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mcml.layouts", description="Write one GDS per row cell.")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("cells", nargs="*", help="only these cells")
    args = parser.parse_args(argv)
    t = slice_template.load()
    table = layouts.generators(t)
    names = args.cells or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"no generator for {' '.join(unknown)}")
    args.outdir.mkdir(parents=True, exist_ok=True)
    failed = 0
    began = time.monotonic()
    for name in names:
        try:
            layout = layouts.build(name, t)
        except ValueError as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed += 1
            continue
        faults = layouts.faults(layout, layout.cell(name), t)
        if faults:
            print("\n".join(faults), file=sys.stderr)
            failed += 1
            continue
        layout.write(str(args.outdir / f"{name}.gds"))
        print(f"wrote {args.outdir / name}.gds")
    print(f"layouts: {len(names)} cells in {time.monotonic() - began:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
