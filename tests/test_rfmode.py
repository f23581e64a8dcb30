import re
import tomllib
from pathlib import Path

import pytest

from rfmode_runs import OPEN_LOAD, cells, write_form
from rising_octave import rfmode

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* generated
.subckt core a b vdd vss
XC1 a g cap_cmim w=16u l=16u
XM1 b g vss vss sg13_lv_nmos w=22u l=0.13u ng=10
XM2 b a vdd vdd sg13_lv_pmos w=44u l=0.13u
+ ng=20 as=9.02p
XR1 g vss vss rsil w=0.5u l=100u b=0
.ends
"""

LIMITS = """kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "conversion_gain"
figure = "cg.cg_min_db"
min = -12
unit = "dB"

[[spec]]
name = "conversion_gain_stretch"
figure = "cg.cg_min_db"
min = -8
unit = "dB"
stretch = true

[[spec]]
name = "dc_power"
figure = "cg.pdc_mw"
max = 18
unit = "mW"
corners = ["typical"]
"""

CONFIG = """include = "limits.toml"

[[cell]]
name = "core"
schematic = "core.spice"
layout = "core.gds"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "cg"
deck = "benches/cg.sp"
post = "python3 -m post cg"

[[bench]]
name = "kick"
deck = "benches/kick.sp"
{stability}
[[spec]]
name = "open_load"
figure = "stability.residual_mvpp"
max = 1
unit = "mV"
at = {{rload = [1e6, 200], cload = 0}}

[[spec]]
name = "open_load_mismatch"
figure = "stability.residual_mvpp"
max = 1
unit = "mV"
samples = 4
corners = ["typical"]
at = {{rload = 1e6, cload = 0}}

[[spec]]
name = "loaded"
figure = "stability.residual_mvpp"
max = 0.001
unit = "mV"
at = {{rload = 50, cload = 0}}
"""
STABILITY = '\n[[bench]]\nname = "stability"\ndeck = "benches/stability.sp"\n'

# corner: cg_min_db, cg_db, imbalance_db, pdc_mw, gate_swing_v, residual_mvpp, residual_dbm
PLAIN = {"typical": (-3.2, -3.0, 1.21, 5.45, 0.755, 885.4, -43.1),
         "slow_hot": (-4.8, -4.6, 0.64, 4.9, 0.70, 0.0002, -160.0)}
RF = {"typical": (-6.5, -6.3, 1.2, 4.49, 0.657, 640.0, -45.9),
      "slow_hot": (-7.9, -7.5, 0.5, 4.1, 0.61, 0.0001, -166.0)}


def project(tmp_path, stability=True):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "config.toml").write_text(CONFIG.format(stability=STABILITY if stability else ""))
    return tmp_path


def runs(tmp_path, plain=PLAIN, rf=RF):
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", plain)
    write_form(folder, "rf", rf)
    return folder


def generate(tmp_path, folder):
    output = tmp_path / "table.rst"
    status = rfmode.main(["table", str(folder), "--config", "config.toml", "--root", str(tmp_path),
                          "--output", str(output)])
    return status, output


def body(text):
    rows, rules = [], 0
    for line in text.splitlines():
        if re.fullmatch(r"=+( +=+)+", line):
            rules += 1
        elif rules == 2:
            rows.append(re.split(r"\s{2,}", line.strip()))
    return rows


# netlist variant

def test_variant_sets_rfmode_on_every_mos_alone():
    text, count = rfmode.rf_variant(NETLIST, "core.spice")

    assert count == 2
    lines = text.splitlines()
    assert lines[3].endswith("ng=10 rfmode=1")
    assert lines[4].endswith("l=0.13u")
    assert lines[5] == "+ ng=20 as=9.02p rfmode=1"
    assert "rfmode" not in lines[2] + lines[6]
    assert rfmode.model_forms_text(text) == {"plain": 0, "rf": 2}


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace("sg13_lv_nmos", "sg13_hv_nmos"), "other than sg13_lv"),
    (NETLIST.replace("ng=10", "ng=10 rfmode=0"), "already set"),
    ("* nothing\n.subckt core a\nXC1 a 0 cap_cmim w=1u l=1u\n.ends\n", "no sg13_lv MOS"),
])
def test_variant_refuses(text, says):
    with pytest.raises(rfmode.RfModeError, match=says):
        rfmode.rf_variant(text, "core.spice")


# scratch configurations

def test_configure_writes_two_forms_of_the_same_benches(tmp_path):
    project(tmp_path)

    counts = rfmode.configure("config.toml", tmp_path / "out", tmp_path)

    assert counts == {"core": 2}
    plain = tomllib.loads((tmp_path / "out" / "plain.toml").read_text())
    rf = tomllib.loads((tmp_path / "out" / "rf.toml").read_text())
    assert plain["include"] == rf["include"] == "limits.toml"
    assert plain["cell"] == [{"name": "core", "schematic": "core.spice"}]
    assert rf["cell"] == [{"name": "core", "schematic": "out/netlists/core.spice"}]
    assert [bench["name"] for bench in rf["bench"]] == ["cg", "stability"]
    assert plain["bench"] == rf["bench"]
    assert rf["spice"] == {"options": "method=gear reltol=1e-4"}
    assert "spec" not in rf
    assert rfmode.model_forms(tmp_path / "out" / "netlists" / "core.spice") == {"plain": 0, "rf": 2}


def test_missing_stability_bench_fails(tmp_path, capsys):
    project(tmp_path, stability=False)
    status = rfmode.main(["configure", "--config", "config.toml", "--out", str(tmp_path / "out"),
                          "--root", str(tmp_path)])
    assert status == 1
    assert "no bench stability" in capsys.readouterr().err


# table

def test_known_runs_give_known_table(tmp_path):
    project(tmp_path)
    status, output = generate(tmp_path, runs(tmp_path))

    assert status == 0
    rows = body(output.read_text())
    assert rows[0] == ["typical", "cg.cg_min_db", "dB", "-3.20", "-6.50", "-3.30", ">= -12", "met", "met"]
    assert rows[3] == ["typical", "cg.pdc_mw", "mW", "5.45", "4.49", "-0.96", "<= 18", "met", "met"]
    assert rows[4] == ["typical", "cg.gate_swing_v", "V", "0.755", "0.657", "-0.098", "none", "-", "-"]
    assert rows[5] == ["typical", "stability.residual_mvpp", "mV", "885", "640", "-245", "<= 1",
                       "missed", "missed"]
    assert rows[12] == ["slow_hot", "stability.residual_mvpp", "mV", "0.0002", "0.0001", "-0.0001", "<= 1",
                        "met", "met"]
    assert rows[10] == ["slow_hot", "cg.pdc_mw", "mW", "4.90", "4.10", "-0.80", "none", "-", "-"]
    assert len(rows) == 14
    text = " ".join(output.read_text().split())
    assert "moves by -3.30 to -3.10 dB over the 2 corners" in text
    assert "lowest figure is -7.90 dB at slow_hot" in text
    assert "puts no figure outside a limit that the plain form meets" in text
    assert "The plain form already misses stability.residual_mvpp at typical on the schematic." in text
    assert "residual is 0.0002 to 885 mV in the plain form and 0.0001 to 640 mV in the RF form." in text
    assert "stability bench with cload=0, rload=1e+06" in text


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_rf_gain_is_named(tmp_path, reverse):
    project(tmp_path)
    rf = {"typical": (-13.0, *RF["typical"][1:]), "slow_hot": (-9.0, *RF["slow_hot"][1:])}
    if reverse:
        rf = {"typical": (-9.0, *RF["typical"][1:]), "slow_hot": (-13.0, *RF["slow_hot"][1:])}
    status, output = generate(tmp_path, runs(tmp_path, rf=rf))

    assert status == 0
    text = " ".join(output.read_text().split())
    corner = "slow_hot" if reverse else "typical"
    assert f"lowest figure is -13.00 dB at {corner}" in text
    assert f"puts cg.cg_min_db at {corner} (-13.00 dB) outside its limit" in text
    missed = [row[:2] for row in body(output.read_text()) if row[-1] == "missed"]
    assert sorted(missed) == sorted([[corner, "cg.cg_min_db"], ["typical", "stability.residual_mvpp"]])


# missing or garbled input

def refused(tmp_path, folder, capsys, says):
    status, output = generate(tmp_path, folder)
    assert status == 1
    assert not output.exists()
    assert says in capsys.readouterr().err


def test_figures_printed_by_the_deck_are_read(tmp_path):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", PLAIN, stability_log="run.log")
    write_form(folder, "rf", RF)
    status, output = generate(tmp_path, folder)

    assert status == 0
    assert body(output.read_text())[5][3:5] == ["885", "640"]


def test_missing_figure_fails(tmp_path, capsys):
    project(tmp_path)
    folder = runs(tmp_path)
    path = folder / "rf" / "stability" / "spec" / "stability" / f"slow_hot_{OPEN_LOAD}" / "post.log"
    path.write_text(path.read_text().replace("residual_mvpp", "residual_v"))
    refused(tmp_path, folder, capsys, "residual_mvpp is missing")


def test_garbled_figure_fails(tmp_path, capsys):
    project(tmp_path)
    folder = runs(tmp_path)
    path = folder / "plain" / "cg" / "spec" / "cg" / "typical" / "post.log"
    path.write_text(path.read_text().replace("cg_db = -3.0", "cg_db = -3.0.1"))
    refused(tmp_path, folder, capsys, "is not a number")


def test_missing_corner_in_one_form_fails(tmp_path, capsys):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", PLAIN)
    write_form(folder, "rf", {"typical": RF["typical"]})
    refused(tmp_path, folder, capsys, "no RF run of cg at slow_hot, stability at slow_hot")


def test_missing_form_fails(tmp_path, capsys):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", PLAIN)
    refused(tmp_path, folder, capsys, "no runs of cg")


@pytest.mark.parametrize("form, text, says", [
    ("rf", cells("plain"), "in a run of the rf form"),
    ("plain", cells("rf"), "in a run of the plain form"),
    ("rf", cells("rf", ", extracted by Magic"), "not simulated as its schematic"),
    ("rf", cells("rf").replace("* core\n", ""), "no header line names the view"),
])
def test_runs_of_the_wrong_form_or_view_fail(tmp_path, capsys, form, text, says):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, form, PLAIN if form == "plain" else RF, cell_text=text)
    write_form(folder, "rf" if form == "plain" else "plain", RF if form == "plain" else PLAIN)
    refused(tmp_path, folder, capsys, says)


def test_unknown_corner_fails(tmp_path, capsys):
    project(tmp_path)
    folder = runs(tmp_path)
    for form in rfmode.FORMS:
        base = folder / form / "cg" / "spec" / "cg"
        (base / "typical").rename(base / "nominal")
    refused(tmp_path, folder, capsys, "at no corner of the specification")


def test_rows_apply_only_at_their_own_settings():
    row = {"figure": "stability.residual_mvpp", "max": 1, "at": {"rload": [1e6, 200]}}

    assert rfmode.applies(row, "stability.residual_mvpp", "typical", {"rload": "1000000.0"}, ["typical"])
    assert not rfmode.applies(row, "stability.residual_mvpp", "typical", {"rload": "1e6", "cload": "0"}, ["typical"])
    assert not rfmode.applies(row, "stability.residual_mvpp", "typical", {"rload": "50.0"}, ["typical"])
    assert not rfmode.applies(row, "stability.residual_mvpp", "typical", {}, ["typical"])
    assert not rfmode.applies({**row, "at": {}}, "stability.residual_mvpp", "typical", {"rload": "1e6"},
                              ["typical"])


@pytest.mark.parametrize("line", ["Error: no such vector v(outp)", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_failed_ngspice_run_fails(tmp_path, capsys, line):
    project(tmp_path)
    folder = runs(tmp_path)
    path = folder / "rf" / "cg" / "spec" / "cg" / "slow_hot" / "run.log"
    path.write_text(path.read_text() + line + "\n")
    refused(tmp_path, folder, capsys, "ngspice failed")


def test_run_without_its_log_fails(tmp_path, capsys):
    project(tmp_path)
    folder = runs(tmp_path)
    (folder / "plain" / "stability" / "spec" / "stability" / f"typical_{OPEN_LOAD}" / "run.log").unlink()
    refused(tmp_path, folder, capsys, "the run did not finish")


def test_figure_printed_twice_fails(tmp_path, capsys):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", PLAIN)
    write_form(folder, "rf", RF)
    path = folder / "rf" / "stability" / "spec" / "stability" / f"typical_{OPEN_LOAD}" / "run.log"
    path.write_text(path.read_text() + "residual_mvpp = 0.5\n")
    refused(tmp_path, folder, capsys, "residual_mvpp printed 2 times")


def test_corner_missing_from_both_forms_fails(tmp_path, capsys):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", {"typical": PLAIN["typical"]})
    write_form(folder, "rf", {"typical": RF["typical"]})
    refused(tmp_path, folder, capsys, "no plain run of cg at slow_hot, stability at slow_hot")


def test_corners_asked_for_are_all_that_is_needed(tmp_path):
    project(tmp_path)
    folder = tmp_path / "rfmode"
    write_form(folder, "plain", {"typical": PLAIN["typical"]})
    write_form(folder, "rf", {"typical": RF["typical"]})
    output = tmp_path / "table.rst"
    status = rfmode.main(["table", str(folder), "--config", "config.toml", "--root", str(tmp_path),
                          "--corners", "typical", "--output", str(output)])
    assert status == 0
    assert {row[0] for row in body(output.read_text())} == {"typical"}


def test_unknown_corner_asked_for_fails(tmp_path, capsys):
    project(tmp_path)
    status = rfmode.main(["table", str(runs(tmp_path)), "--config", "config.toml", "--root", str(tmp_path),
                          "--corners", "typical,nominal"])
    assert status == 1
    assert "nominal: no corner of the specification" in capsys.readouterr().err


def test_equal_residuals_are_given_once(tmp_path):
    project(tmp_path)
    plain = {corner: (*values[:5], 1e-06, -186.5) for corner, values in PLAIN.items()}
    status, output = generate(tmp_path, runs(tmp_path, plain=plain))

    assert status == 0
    text = " ".join(output.read_text().split())
    assert "residual is 1e-06 mV at every corner in the plain form and 0.0001 to 640 mV in the RF form." in text


def test_recipe_ignores_no_failure_but_a_missed_row():
    recipe = [line.strip() for line in (ROOT / "Makefile.rfmode").read_text().splitlines() if line.startswith("\t")]
    runs = [line for line in recipe if "RFMODE_SIM" in line]

    assert not [line for line in recipe if re.match(r"-(?!-)", line)]
    assert len(runs) == 4
    assert all(line.endswith("|| [ $$? -eq 1 ]") for line in runs)
