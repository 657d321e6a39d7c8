import sys
from pathlib import Path

import pytest

from mcml import template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study" / "pin_access"
sys.path.insert(0, str(ROOT / "study" / "layout"))
import pin_access  # noqa: E402


# BLOCK FIGURES
def test_last_route_report_is_read():
    assert pin_access.figures((CASES / "two_reports.txt").read_text(), "two_reports.txt") == ("307", "52")


@pytest.mark.parametrize("case", ["no_vias.txt", "garbled_vias.txt"])
def test_log_without_a_readable_via_count_fails(case):
    with pytest.raises(SystemExit, match=f"{case} holds no wire length or via count"):
        pin_access.figures((CASES / case).read_text(), case)


def test_empty_log_fails():
    with pytest.raises(SystemExit):
        pin_access.figures("", "flow.log")


# VARIANTS
def test_variant_sets_the_access_and_halves_all_but_the_load():
    t = template.load()
    half = pin_access.variant(t, 1, True)
    assert half.data["pins"]["min_access"] == 1 and t.data["pins"]["min_access"] == 2
    for role in ("pair", "pair_upper", "pair_lower", "tail"):
        assert half.devices[role].w == pytest.approx(t.devices[role].w / 2)
    assert half.devices["load"] == t.devices["load"]
    assert pin_access.variant(t, 2, False).devices == t.devices
