"""The datasheet's margin table generator (tools/margins.py) on known rows."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import margins  # noqa: E402


def test_margin_each_bound():
    assert margins.margin({"name": "a", "max": 100}, 95.0) == pytest.approx(5.0)
    assert margins.margin({"name": "a", "min": 510}, 603.0) == pytest.approx(93.0)
    assert margins.margin({"name": "a", "min": 1.5, "max": 3}, 2.6) == pytest.approx(0.4)
    assert margins.margin({"name": "a", "min": 1.5, "max": 3}, 1.6) == pytest.approx(0.1)
    assert margins.margin({"name": "a", "max": 14}, 20.0) == pytest.approx(-6.0)
    assert margins.margin({"name": "a", "max": 14}, None) is None
    with pytest.raises(ValueError):
        margins.margin({"name": "a"}, 1.0)


def test_unparsed_table_line_fails(tmp_path):
    bad = tmp_path / "table.md"
    bad.write_text("| h |\n|---|\n| only | three | cells |\n")
    with pytest.raises(ValueError):
        margins.read_table(bad)


def test_unknown_row_fails():
    with pytest.raises(ValueError):
        margins.table({"not a row of the limits": (1.0, "tt")}, {}, "a", "b")


def test_simulated_on_names_the_extracted_block():
    import results
    drawn = {"vco": ["vco_core"], "cp": [], "settle": ["vco_core"], "model": ["vco_core"]}
    assert results.simulated_on({"figure": "vco.fmin_mhz"}, drawn) == \
        "schematic; vco_core extracted from its layout"
    assert results.simulated_on({"figure": "cp.pump_gain_pct"}, drawn) == "schematic"
    assert results.simulated_on({"figure": "settle.freq_error_ppm"}, drawn).endswith(
        "fitted to the extracted ring")
    assert results.simulated_on({"figure": "model.bw_mhz"}, drawn).startswith("model")
    assert results.simulated_on({"figure": "logic.failures"}, drawn).startswith("RTL")


def test_table_shows_a_row_run_outside_the_whole_run(tmp_path):
    import results
    limits = results.limits(results.ROOT / "signoff" / "txclk.limits.toml")
    about = {row["name"]: " ".join(row["about"].split()) for row in limits}
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(
        "| about | limit | worst | unit | where | a | b | status |\n|---|---|---|---|---|---|---|---|\n"
        f"| {about['jitter']} | at most 14 | - | ps | - | - | - | not measured |\n"
        f"| {about['spur']} | at most -32 | - | dBc | - | - | - | not measured |\n"
        f"| {about['jitter_stretch']} | at most 10 | - | ps | - | - | - | not measured (stretch) |\n")
    open_rows = {"txclk:spec:jitter": "met outside the whole run: 11.65 ps",
                 "jitter_stretch": "stretch row, outside the whole run with row jitter"}
    lines = results.from_table(tmp_path, "a run", open_rows).splitlines()[4:]
    assert lines[0].startswith("| jitter |") and lines[0].endswith("| outside the whole run, open |")
    assert lines[1].startswith("| spur |") and lines[1].endswith("| not measured |")
    assert lines[2].endswith("| outside the whole run (stretch) |")
