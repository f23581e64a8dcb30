import pytest

from rising_octave.integration import LANDINGS, ROUTING_LAYERS, placed, read_lef
from rising_octave.record import RecordError


def abstract(pins=LANDINGS, obs=ROUTING_LAYERS):
    text = ["MACRO doubler_macro", "  ORIGIN 56.000 122.000 ;", "  SIZE 112.000 BY 179.600 ;"]
    for name in pins:
        text += [f"  PIN {name}", "    PORT", "      LAYER TopMetal2 ;",
                 "        RECT -56.000 8.000 -32.000 14.000 ;", "    END", f"  END {name}"]
    text += ["  OBS"] + [f"      LAYER {layer} ;\n        RECT -56.0 -122.0 56.0 57.6 ;" for layer in obs]
    return "\n".join(text + ["  END", "END doubler_macro", ""])


def test_pins_are_placed_from_the_lower_left_corner(tmp_path):
    path = tmp_path / "macro.lef"
    path.write_text(abstract())
    lef = read_lef(path)
    assert lef["size"] == [112.0, 179.6]
    assert lef["obs"] == set(ROUTING_LAYERS)
    layer, rect = lef["pins"]["xp"][0]
    assert layer == "TopMetal2"
    assert placed(lef, rect) == (0.0, 130.0, 24.0, 136.0, "left")


def test_a_missing_pin_is_refused(tmp_path):
    path = tmp_path / "macro.lef"
    path.write_text(abstract(pins=[name for name in LANDINGS if name != "dp"]))
    with pytest.raises(RecordError, match="dp"):
        read_lef(path)


def test_a_missing_abstract_is_refused(tmp_path):
    with pytest.raises(RecordError):
        read_lef(tmp_path / "none.lef")


def test_an_open_routing_layer_is_refused(tmp_path):
    path = tmp_path / "macro.lef"
    path.write_text(abstract(obs=ROUTING_LAYERS[:-1]))
    with pytest.raises(RecordError, match="TopMetal2"):
        read_lef(path)
