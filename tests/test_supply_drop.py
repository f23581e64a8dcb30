import json

import pytest

from rising_octave import supply_drop


def write_runs(folder, corners=supply_drop.CORNERS, skip=None, garble=None):
    for index, corner in enumerate(corners):
        log = folder / "spec" / "supply_drop" / corner / "run.log"
        log.parent.mkdir(parents=True)
        lines = [f"vss_drop_5pct_mv = {2.0 + index}", f"vdd_drop_5pct_mv = {3.5 - index}"]
        for device in supply_drop.DEVICES:
            lines += [f"{device}_vss_pct_mv = 1.5", f"{device}_vdd_pct_mv = -0.05"]
        if corner == garble:
            lines[0] = "vss_drop_5pct_mv = nan"
        log.write_text("\n".join(line for line in lines if not (corner == skip and line.startswith("vdd_drop"))) + "\n")


def test_record_keeps_each_corner_figure(tmp_path):
    write_runs(tmp_path)
    data = supply_drop.record(tmp_path, "signoff sim")
    rows = {row["corner"]: row for row in data["rows"]}
    assert rows["typical"]["vss_drop_5pct_mv"] == 2.0
    assert rows["fast_cold"]["vss_drop_5pct_mv"] == 5.0
    assert rows["fast_cold"]["vdd_drop_5pct_mv"] == 0.5
    assert rows["slow_hot"]["m9_vdd_pct_mv"] == -0.05


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, skip="slow_cold")
    with pytest.raises(supply_drop.SupplyDropError, match="vdd_drop_5pct_mv"):
        supply_drop.record(tmp_path, "signoff sim")


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, garble="typical")
    with pytest.raises(supply_drop.SupplyDropError):
        supply_drop.record(tmp_path, "signoff sim")


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, corners=("typical", "slow_hot", "slow_cold"))
    with pytest.raises(supply_drop.SupplyDropError):
        supply_drop.record(tmp_path, "signoff sim")


def test_main_writes_record(tmp_path):
    write_runs(tmp_path)
    output = tmp_path / "supply_drop.json"
    assert supply_drop.main([str(tmp_path), "--command", "signoff sim", "--output", str(output)]) == 0
    assert json.loads(output.read_text())["floorplan"] == "floorplan.png"
