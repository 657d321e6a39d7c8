import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from mcml import template  # noqa: E402


def numbers(t):
    return {
        "site": t.site_name,
        "site_width": t.site_width,
        "height": t.height,
        "track_pitch": t.track_pitch,
        "m2_offset": t.m2_offset,
        "m2_pitch": t.m2_pitch,
        "rail_width": t.rail_width,
        "max_slice": t.max_slice,
        "first_row": t.first_row,
    }


if __name__ == "__main__":
    print(" ".join(f"{key} {value}" for key, value in numbers(template.load()).items()))
