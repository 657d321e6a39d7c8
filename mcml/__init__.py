from pathlib import Path


def write_views(outdir, texts, suffix):
    """Write {cell: text} as OUTDIR/cell.SUFFIX and return the paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, text in texts.items():
        path = outdir / f"{cell}.{suffix}"
        path.write_text(text)
        paths.append(path)
    return paths
