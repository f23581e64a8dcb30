import pytest

from rising_octave import merge

SCHEMATIC = """* generated from cell.sch by make netlist
.subckt cell d1 g1 g2 vdd vss
XM1 d1 g1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=3 as=1.672p ad=1.672p ps=10.24u pd=10.24u
XM2 d1 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XC1 d1 vss cap_cmim w=5u l=5u
.ends
"""

# M1 as three fingers with drain and source swapped on one, M2 as two, a dummy and wiring
EXTRACTED = """* cell, extracted by Magic
.subckt cell d1 g1 g2 vdd vss
X0 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.418p ps=2.58u w=2.2u l=0.13u pre_layout=0
X1 vss g1 d1 vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.418p ps=2.58u w=2.2u l=0.13u pre_layout=0
X2 vdd g2 d1 vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.748p ps=5.08u w=2.2u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.748p pd=5.08u as=0 ps=0 w=2.2u l=0.13u pre_layout=0
X5 d1 g2 vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 d1 vss cap_cmim l=5u w=5u
Cw0 d1 vss 1.5e-15
Cw1 g1 g2 2.5e-16
.ends cell
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_into_the_schematic_devices():
    text, counts = merge.merge(EXTRACTED, SCHEMATIC)

    assert counts == {"XM1": 3, "XM2": 2}
    assert devices(text) == [
        "XM1 d1 g1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=3 as=1.672p ad=1.672p ps=10.24u pd=10.24u pre_layout=0",
        "XM2 d1 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u pre_layout=0",
        "X4 vss vss vss vss sg13_lv_nmos ad=0.748p pd=5.08u as=0 ps=0 w=2.2u l=0.13u pre_layout=0",
        "X6 d1 vss cap_cmim l=5u w=5u",
    ]
    assert "Cw0 d1 vss 1.5e-15" in text and "Cw1 g1 g2 2.5e-16" in text
    assert text.splitlines()[:2] == ["* cell, extracted by Magic", ".subckt cell d1 g1 g2 vdd vss"]
    assert text.rstrip().endswith(".ends cell")


def test_finger_on_another_gate_stays_its_own_device():
    extracted = EXTRACTED.replace("X3 d1 g1 vss", "X3 d1 g2 vss")
    schematic = SCHEMATIC.replace(
        "XM1 d1 g1 vss vss sg13_lv_nmos w=6.6u l=0.13u ng=3",
        "XM1 d1 g1 vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2").replace(
        "XC1", "XM3 d1 g2 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.418p ps=5.08u pd=2.58u\nXC1")

    text, counts = merge.merge(extracted, schematic)

    assert counts == {"XM1": 2, "XM2": 2, "XM3": 1}
    assert "XM1 d1 g1 vss vss sg13_lv_nmos w=4.4u l=0.13u ng=2" in text
    assert "XM3 d1 g2 vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1" in text


@pytest.mark.parametrize("change", [
    ("X3 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.748p ps=5.08u w=2.2u",
     "X3 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.748p ps=5.08u w=2.0u"),   # width
    ("X3 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.748p ps=5.08u w=2.2u l=0.13u",
     "X3 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.748p ps=5.08u w=2.2u l=0.15u"),  # length
    ("X3 d1 g1 vss vss", "X3 d1 g1 vss vdd"),      # bulk
    ("X3 d1 g1 vss vss", "X3 d1 g1 g2 vss"),       # source
    ("X2 vdd g2 d1 vdd sg13_lv_pmos", "X2 vdd g2 d1 vdd sg13_lv_nmos"),   # model
])
def test_finger_that_differs_is_not_merged(change):
    # the odd finger leaves M1 one short and matches nothing in the schematic
    extracted = EXTRACTED.replace(*change)
    assert extracted != EXTRACTED

    with pytest.raises(merge.MergeError, match="matches 0 sets|match no schematic device"):
        merge.merge(extracted, SCHEMATIC)


def test_extra_finger_is_refused():
    extra = "X7 d1 g1 vss vss sg13_lv_nmos ad=0.418p pd=2.58u as=0.418p ps=2.58u w=2.2u l=0.13u pre_layout=0\n"
    extracted = EXTRACTED.replace("X6 ", extra + "X6 ")

    with pytest.raises(merge.MergeError, match="XM1 .* matches 0 sets"):
        merge.merge(extracted, SCHEMATIC)


@pytest.mark.parametrize("garble", [
    ("w=2.2u l=0.13u pre_layout=0\nX1", "w=2.2u l=0.13u pre_layout\nX1"),    # not key=value
    ("ad=0.418p pd=2.58u as=0.418p ps=2.58u w=2.2u l=0.13u pre_layout=0\nX1", "ad=0.418p\nX1"),  # no w
    ("w=2u l=0.13u pre_layout=0\nX6", "w=2x l=0.13u pre_layout=0\nX6"),       # not a number
    (".ends cell\n", ""),                                                       # cut short
    ("Cw1 g1 g2 2.5e-16\n", "Cw1 g1 g2 2.5e-16\n.include other.spice\n"),        # control line inside
    ("Cw1 g1 g2 2.5e-16\n", "Cw1 g1 g2 2.5e-16\nvdd vss 1.2\n"),                  # not an instance
])
def test_garbled_netlist_fails(garble):
    extracted = EXTRACTED.replace(*garble)
    assert extracted != EXTRACTED

    with pytest.raises(merge.MergeError):
        merge.merge(extracted, SCHEMATIC)


def test_empty_schematic_fails():
    with pytest.raises(merge.MergeError):
        merge.merge(EXTRACTED, "")


def test_values_take_their_suffix():
    assert merge.spice_number("0.31086m", "here") == pytest.approx(3.1086e-4)
    assert merge.spice_number("28.1346p", "here") == pytest.approx(2.81346e-11)
    assert merge.spice_number("2.2u", "here") == pytest.approx(2.2e-6)
    assert merge.spice_number("1e15", "here") == pytest.approx(1e15)
    with pytest.raises(merge.MergeError):
        merge.spice_number("u2", "here")


def test_command_writes_nothing_on_failure(tmp_path, capsys):
    extracted, schematic, output = tmp_path / "cell.spice", tmp_path / "schematic.spice", tmp_path / "out.spice"
    extracted.write_text(EXTRACTED.replace("X3 d1 g1 vss vss", "X3 d1 g1 vss vdd"))
    schematic.write_text(SCHEMATIC)

    assert merge.main([str(extracted), "--schematic", str(schematic), "--output", str(output)]) == 1
    assert not output.exists()
    assert "no netlist written" in capsys.readouterr().err

    extracted.write_text(EXTRACTED)
    assert merge.main([str(extracted), "--schematic", str(schematic), "--output", str(output)]) == 0
    assert devices(output.read_text())[0].startswith("XM1 d1 g1 vss vss sg13_lv_nmos w=6.6u")
