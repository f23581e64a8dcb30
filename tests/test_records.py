import json

import pytest

from rising_octave import records
from rising_octave.record import RecordError

VALUES = """row,where,value,unit,netlist
fundamental_rejection,typical sample 2,41.5,dB,schematic
fundamental_rejection,typical sample 10,39.0,dB,schematic
fundamental_rejection,typical sample 1,43.8,dB,schematic
fundamental_rejection,slow_hot sample 1,38.2,dB,schematic
return_loss,typical,-13.9,dB,schematic
"""


def test_signoff_rejection_keeps_one_corner_in_sample_order(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    assert records.signoff_rejection(tmp_path, "typical") == [43.8, 41.5, 39.0]
    assert records.signoff_rejection(tmp_path, "slow_hot") == [38.2]
    with pytest.raises(RecordError, match="fast_cold"):
        records.signoff_rejection(tmp_path, "fast_cold")


def test_transistor_points_sorted_by_power_and_refused_when_absent(tmp_path):
    for pin, gain in ((0.0, -4.0), (-20.0, -21.9), (6.0, -2.5)):
        folder = tmp_path / f"pin_{pin:g}"
        folder.mkdir()
        (folder / "model.json").write_text(json.dumps({"pin_dbm": pin, "cg_transistor_db": gain}))
    assert records.transistor_points(tmp_path) == [(-20.0, -21.9), (0.0, -4.0), (6.0, -2.5)]
    with pytest.raises(FileNotFoundError):
        records.transistor_points(tmp_path / "none")


def test_missing_gain_in_a_run_is_refused(tmp_path):
    folder = tmp_path / "pin_0"
    folder.mkdir()
    (folder / "model.json").write_text(json.dumps({"pin_dbm": 0.0}))
    with pytest.raises(KeyError):
        records.transistor_points(tmp_path)
