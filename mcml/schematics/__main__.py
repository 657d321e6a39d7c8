import argparse
import sys

from mcml import schematics
from mcml.template import TemplateError

parser = argparse.ArgumentParser(prog="python3 -m mcml.schematics")
parser.add_argument("outdir")
parser.add_argument("--template")
parser.add_argument("--cell", action="append", dest="cells")
args = parser.parse_args()
try:
    for path in schematics.write(args.outdir, args.cells, args.template):
        print(path)
except (TemplateError, schematics.SchematicError) as error:
    sys.exit(f"mcml.schematics: {error}")
