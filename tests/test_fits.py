"""The logic bench's fits were made from the analog sources as they stand (`make fits`)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fits  # noqa: E402

NOW = fits.sources()


@pytest.mark.parametrize("corner", fits.CORNERS)
def test_fit_made_from_the_present_sources(corner):
    data = json.loads((fits.FITS / f"{corner}.json").read_text())
    made = data.get("sources")
    assert made, f"{corner}.json records no sources: remake the fits (make fits)"
    changed = sorted(p for p in set(made) | set(NOW) if made.get(p) != NOW.get(p))
    assert not changed, (f"{corner}.json was made from other analog sources than these "
                         f"({', '.join(changed)}): remake the fits (make fits)")


def test_sources_cover_every_block():
    assert len(NOW) > 10 and "analog/cp.spice" in NOW and "layout/vco_core.py" in NOW
