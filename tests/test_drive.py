import json

import pytest

from rising_octave import drive

CELLS = """* The cells of bench fr
* doubler_core, extracted by Magic
.subckt doubler_core xp xn
.ends
* replica_bias
.subckt replica_bias iref
.ends
"""
CORNERS = ["typical", "slow_hot"]
PINS = [-3.0, 3.0]


def write_run(folder, bench, name, figures, cells=CELLS):
    directory = folder / "spec" / bench / name
    directory.mkdir(parents=True)
    (directory / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    (directory / "cells.spice").write_text(cells)
    return directory


def write_time(path, text="Command exited with non-zero status 1\n412.5 790.25 9.75\n"):
    path.write_text(text)
    return path


# fr: sample 10001 + k has fr_db 40 + k and a port figure 30 - k, so the worst
# differential sample is the first and the worst port sample the last, or the other way
# round when reversed
def write_rejection(folder, samples=3, reverse=False, corners=CORNERS, pins=PINS):
    for corner in corners:
        for pin in pins:
            for index in range(samples):
                k = samples - 1 - index if reverse else index
                offset = 5 if corner == "slow_hot" else 0
                write_run(folder, "fr", f"{corner}_pin_{pin:.1f}_sample_{10001 + index}",
                          {"fr_db": f"{40 + k + offset:.4f}", "fr_outp_db": "50.0000",
                           "fr_outn_db": "50.0000", "fr_port_min_db": f"{30 - k + offset:.4f}"})


@pytest.mark.parametrize("reverse", [False, True])
def test_rejection_takes_the_worst_sample(tmp_path, reverse):
    write_rejection(tmp_path, reverse=reverse)

    rows, directories = drive.rejection(tmp_path, CORNERS, PINS, 3)

    assert len(rows) == 4 and len(directories) == 12
    typical = next(row for row in rows if row["corner"] == "typical" and row["pin_dbm"] == 3.0)
    assert typical["fr_db"] == pytest.approx(40.0)
    assert typical["fr_sample"] == (10003 if reverse else 10001)
    assert typical["fr_port_db"] == pytest.approx(28.0)
    assert typical["fr_port_sample"] == (10001 if reverse else 10003)
    hot = next(row for row in rows if row["corner"] == "slow_hot" and row["pin_dbm"] == -3.0)
    assert hot["fr_db"] == pytest.approx(45.0)


def test_rejection_with_a_sample_missing_fails(tmp_path):
    write_rejection(tmp_path)
    directory = tmp_path / "spec" / "fr" / "slow_hot_pin_3.0_sample_10002"
    for path in directory.iterdir():
        path.unlink()
    directory.rmdir()

    with pytest.raises(drive.DriveError, match="2 runs at slow_hot and 3 dBm"):
        drive.rejection(tmp_path, CORNERS, PINS, 3)


def test_rejection_with_a_power_missing_fails(tmp_path):
    write_rejection(tmp_path, pins=[-3.0])

    with pytest.raises(drive.DriveError, match="no run at typical and 3 dBm"):
        drive.rejection(tmp_path, CORNERS, PINS, 3)


def test_rejection_at_a_corner_not_asked_for_fails(tmp_path):
    write_rejection(tmp_path, corners=["typical", "slow_hot", "fast_cold"])

    with pytest.raises(drive.DriveError, match="fast_cold at -3 dBm was not asked for"):
        drive.rejection(tmp_path, CORNERS, PINS, 3)


@pytest.mark.parametrize("text, message", [("fr_db = nan\n", "not a finite figure"),
                                           ("fr_db = 4O.1\n", "is not a number"),
                                           ("fr_port_min_db = 30.0\n", "fr_db is missing"),
                                           ("", "fr_db is missing")])
def test_rejection_with_a_garbled_log_fails(tmp_path, text, message):
    write_rejection(tmp_path)
    (tmp_path / "spec" / "fr" / "typical_pin_-3.0_sample_10002" / "post.log").write_text(text)

    with pytest.raises(drive.DriveError, match=message):
        drive.rejection(tmp_path, CORNERS, PINS, 3)


def test_folder_name_without_power_fails(tmp_path):
    write_rejection(tmp_path)
    write_run(tmp_path, "fr", "typical_sample_10001", {"fr_db": "40"})

    with pytest.raises(drive.DriveError, match="gives no corner and input power"):
        drive.rejection(tmp_path, CORNERS, PINS, 3)


def test_runs_of_different_views_fail(tmp_path):
    write_rejection(tmp_path)
    schematic = CELLS.replace(", extracted by Magic", "")
    (tmp_path / "spec" / "fr" / "slow_hot_pin_3.0_sample_10003" / "cells.spice").write_text(schematic)
    _, directories = drive.rejection(tmp_path, CORNERS, PINS, 3)

    with pytest.raises(drive.DriveError, match="different views"):
        drive.view(directories)


# time

def test_times_adds_user_and_system(tmp_path):
    assert drive.times(write_time(tmp_path / "fr.time")) == pytest.approx((412.5, 800.0))


@pytest.mark.parametrize("text", ["", "412.5 790.25\n", "Command terminated by signal 9\n"])
def test_garbled_time_fails(tmp_path, text):
    with pytest.raises(drive.DriveError):
        drive.times(write_time(tmp_path / "fr.time", text))


def test_missing_time_fails(tmp_path):
    with pytest.raises(drive.DriveError, match="No such file"):
        drive.times(tmp_path / "fr.time")


# peaks: every figure 1.0 V but one device's Vds, 1.2 V at 4 dBm and 1.7 V at 4.5 dBm

def peak_figures(worst_device, worst_kind, worst):
    figures = {"cg_db": "-4.0", "cg_min_db": "-4.0", "cg_db_2": "-4.0"}
    for device in drive.DEVICES:
        for kind in drive.KINDS:
            value = worst if (device, kind) == (worst_device, worst_kind) else 1.0
            figures[f"{kind}_peak_{device}_v"] = f"{value:.4f}"
    return figures


def write_peaks(folder, worst_device="m8", worst_kind="vds", pins=(4.0, 4.5)):
    for corner in CORNERS:
        for pin in pins:
            worst = {4.0: 1.2, 4.5: 1.7}.get(pin, 1.1) if corner == "slow_hot" else 1.1
            write_run(folder, "cg", f"{corner}_band_0.0_pin_{pin:.1f}", peak_figures(worst_device, worst_kind, worst))


@pytest.mark.parametrize("worst_device, worst_kind", [("m1", "vgs"), ("m8", "vds")])
def test_peaks_take_the_worst_device(tmp_path, worst_device, worst_kind):
    write_peaks(tmp_path, worst_device, worst_kind)

    rows, _ = drive.peaks(tmp_path, CORNERS, [4.0, 4.5])

    hot = {row["pin_dbm"]: row for row in rows if row["corner"] == "slow_hot"}
    assert hot[4.0]["worst_v"] == pytest.approx(1.2)
    assert hot[4.5]["worst_v"] == pytest.approx(1.7)
    assert hot[4.5]["peaks_v"][f"{worst_kind}_peak_{worst_device}_v"] == pytest.approx(1.7)
    assert drive.maximum_drive(rows, [4.0, 4.5]) == 4.0
    assert drive.maximum_drive(rows, [4.5, 4.0]) == 4.0


def test_maximum_drive_with_every_power_above_the_rating_fails(tmp_path):
    write_peaks(tmp_path, pins=(4.5,))
    rows, _ = drive.peaks(tmp_path, CORNERS, [4.5])

    with pytest.raises(drive.DriveError, match="every power exceeds"):
        drive.maximum_drive(rows, [4.5])


def test_peaks_with_a_figure_missing_fail(tmp_path):
    write_peaks(tmp_path)
    path = tmp_path / "spec" / "cg" / "typical_band_0.0_pin_4.0" / "post.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("vds_peak_m5_v")))

    with pytest.raises(drive.DriveError, match="vds_peak_m5_v is missing"):
        drive.peaks(tmp_path, CORNERS, [4.0, 4.5])


def test_peaks_from_a_three_tone_run_fail(tmp_path):
    write_peaks(tmp_path)
    path = tmp_path / "spec" / "cg" / "typical_band_0.0_pin_4.0" / "post.log"
    path.write_text(path.read_text() + "cg_db_1 = -4.5\n")

    with pytest.raises(drive.DriveError, match="centre tone alone"):
        drive.peaks(tmp_path, CORNERS, [4.0, 4.5])


# command line

def test_main_writes_the_record(tmp_path):
    write_peaks(tmp_path)
    output = tmp_path / "drive_peaks.json"

    status = drive.main(["peaks", "--folder", str(tmp_path), "--corners", "typical,slow_hot", "--pins=4,4.5",
                         "--time", str(write_time(tmp_path / "peaks.time")), "--command", "signoff sim x",
                         "--generator", "make drive-peaks", "--output", str(output)])

    assert status == 0
    data = json.loads(output.read_text())
    assert data["generator"] == "make drive-peaks (rising_octave/drive.py peaks)"
    assert data["command"] == "signoff sim x"
    assert data["absolute_maximum_dbm"] == 4.0
    assert data["cpu_s"] == pytest.approx(800.0)
    assert data["cells"] == {"doubler_core": "extracted", "replica_bias": "schematic"}


def test_main_writes_nothing_on_failure(tmp_path, capsys):
    write_rejection(tmp_path, samples=2)
    output = tmp_path / "drive_rejection.json"

    status = drive.main(["rejection", "--folder", str(tmp_path), "--corners", "typical,slow_hot",
                         "--pins=-3,3", "--samples", "3", "--time", str(write_time(tmp_path / "fr.time")),
                         "--command", "signoff sim x", "--generator", "make drive-fr", "--output", str(output)])

    assert status == 1
    assert not output.exists()
    assert "nothing written" in capsys.readouterr().err
