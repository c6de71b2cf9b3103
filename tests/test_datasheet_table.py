import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from datasheet_table import TableError, table  # noqa: E402

LIMITS = """
[[spec]]
name = "gain_row"
figure = "gain.gain"
min = 7.88
max = 8.12
unit = "V/V"

[[spec]]
name = "gain_mismatch"
figure = "gain.gain"
min = 7.88
samples = 2

[[spec]]
name = "model_row"
figure = "model.dnl_gain1_lsb"
max = 0.5
stretch = true
"""


def write(folder, values, statuses, pending="", notes=()):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "pumrange.toml").write_text(f'include = "{folder / "limits.toml"}"\n')
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    items = [{"name": name, "status": status} for name, status in statuses.items()]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items, "notes": list(notes)}}}))
    (folder / "pending").write_text(pending)
    return [folder / name for name in ("pumrange.toml", "values.csv", "report.json", "pending")]


def test_corners_in_columns_and_mismatch_spread(tmp_path):
    values = ("gain_row,ff_hot,7.98,V/V,schematic\ngain_row,tt,8.01,V/V,schematic\n"
              "gain_mismatch,tt sample 2,8.03,V/V,schematic\ngain_mismatch,tt sample 1,7.97,V/V,schematic\n")
    lines = table(*write(tmp_path, values, {"gain_row": "pass", "gain_mismatch": "fail"},
                         "pumrange:spec:gain_mismatch   reason\n")).splitlines()
    assert lines[2] == "| gain_row | 7.88 to 8.12 V/V | 8.01 |  | 7.98 |  | gain, extracted gain8 | met |"
    assert lines[3] == "| gain_mismatch | at least 7.88 |  |  |  | 7.97 to 8.03 (2 samples) | gain, extracted gain8 | missed, pending |"
    assert lines[4].endswith("| model, extracted gain8 | not measured, stretch |")


def test_row_missing_from_report_fails(tmp_path):
    with pytest.raises(TableError):
        table(*write(tmp_path, "gain_row,tt,8.0,V/V,schematic\n", {"gain_row": "pass"}))


def test_garbled_value_and_unknown_status_fail(tmp_path):
    with pytest.raises(TableError):
        table(*write(tmp_path, "gain_row,tt,eight,V/V,schematic\n", {"gain_row": "pass", "gain_mismatch": "pass"}))
    with pytest.raises(TableError):
        table(*write(tmp_path, "gain_row,tt,8.0,V/V,schematic\n", {"gain_row": "maybe", "gain_mismatch": "pass"}))


def test_summary_spreads_over_corners(tmp_path):
    values = "gain_row,ff_hot,7.98,V/V,schematic\ngain_row,tt,8.01,V/V,schematic\n"
    lines = table(*write(tmp_path, values, {"gain_row": "pass", "gain_mismatch": "pass"}), summary=True).splitlines()
    assert lines[2] == "| gain_row | 7.88 to 8.12 V/V | 7.98 to 8.01 (2 corners) | gain, extracted gain8 | met |"


def test_stretch_rows_take_their_status_from_the_notes(tmp_path):
    values = "gain_row,tt,8.0,V/V,schematic\nmodel_row,tt,0.7,LSB,schematic\n"
    notes = ["stretch row model_row, missed on the schematic: 0.7 LSB (at most 0.5) at tt"]
    lines = table(*write(tmp_path, values, {"gain_row": "pass", "gain_mismatch": "pass"}, notes=notes)).splitlines()
    assert lines[4] == "| model_row | at most 0.5 | 0.7 |  |  |  | model, extracted gain8 | missed, stretch |"
