import re
from pathlib import Path

from rising_octave import record
from rising_octave.model_bench import coils as coil_values
from rising_octave.record import RecordError, and_list, paragraph, table

LEF_LINE = re.compile(r"^\s*(?P<key>MACRO|ORIGIN|SIZE|PIN|LAYER|RECT|OBS|END)\b(?P<rest>[^;]*);?\s*$")
ROUTING_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LANDINGS = {"xp": "gate end of L1", "xn": "gate end of L2", "dp": "end of L3", "dn": "end of L3",
            "outp": "50 ohm load", "outn": "50 ohm load", "iref": "50 uA reference", "en": "power-down",
            "vdd": "supply grid", "vss": "supply grid"}
MACRO_PICTURE = "macro.png"

# Worked out in the design notes from the drawn geometry (no run carries resistance):
# average finger and worst pair of fingers at the high resistance values, +3 dBm, fast_cold
REPLICA_DROP_MV = {"MNR": (1.23, 1.93), "MPR": (1.63, 1.99), "MT": (1.03, 1.28)}


# LEF

def read_lef(path):
    """Outline, pin rectangles and obstructed layers of the macro's abstract."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise RecordError(f"{path}: {failure}") from None
    lef = {"pins": {}, "obs": set()}
    section = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        found = LEF_LINE.match(line)
        if not found:
            continue
        key, words = found["key"], found["rest"].split()
        if key in ("ORIGIN", "SIZE"):
            lef[key.lower()] = [record.number(word, f"{path}:{number}") for word in words if word != "BY"]
        elif key == "PIN":
            section = lef["pins"].setdefault(words[0], [])
        elif key == "OBS":
            section = lef["obs"]
        elif key == "LAYER":
            layer = words[0]
            if section is lef["obs"]:
                section.add(layer)
        elif key == "RECT" and isinstance(section, list):
            section.append((layer, [record.number(word, f"{path}:{number}") for word in words]))
    for key in ("origin", "size"):
        if len(lef.get(key, [])) != 2:
            raise RecordError(f"{path}: no {key.upper()} of two numbers")
    missing = sorted(set(LANDINGS) - {name for name, rects in lef["pins"].items() if rects})
    if missing:
        raise RecordError(f"{path}: no rectangle for pin {', '.join(missing)}")
    unblocked = [layer for layer in ROUTING_LAYERS if layer not in lef["obs"]]
    if unblocked:
        raise RecordError(f"{path}: OBS leaves {', '.join(unblocked)} open")
    return lef


def placed(lef, rect):
    """A pin rectangle from the macro's lower-left corner, and the edges it reaches."""
    (origin_x, origin_y), (width, height) = lef["origin"], lef["size"]
    x1, y1, x2, y2 = rect[0] + origin_x, rect[1] + origin_y, rect[2] + origin_x, rect[3] + origin_y
    edges = [name for name, touches in (("left", x1 <= 0), ("right", x2 >= width), ("bottom", y1 <= 0),
                                        ("top", y2 >= height)) if touches]
    return x1, y1, x2, y2, " and ".join(edges) or "inside"


# SECTION

def settings(line):
    """The swept settings of a line of the coil record, read from its point."""
    return {name: record.number(value, line["point"])
            for name, equals, value in (word.partition("=") for word in line["point"].split()) if equals}


def held(lines, name, scale=1.0):
    """The lowest and highest setting of name at which every figure of every sweep holds."""
    found = {}
    for line in lines:
        value = settings(line).get(name)
        if value is not None:
            found[value] = found.get(value, True) and not line.get("missed")
    good = [value * scale for value, holds in found.items() if holds]
    if not good:
        raise RecordError(f"coils: no setting of {name} holds")
    return min(good), max(good)


def integration_section(lef_path, macro, leaves, folder):
    lef = read_lef(lef_path)
    coils = record.load(Path(folder) / "coils.json", "coils")["lines"]
    # conversion_gain of the macro extracted alone beside the two extracted cells, by corner
    gains = [{line["where"]: line["value"] for _, line in record.values_lines(run)
              if line["row"] == "conversion_gain"} for run in (macro, leaves)]
    if not gains[0] or set(gains[0]) != set(gains[1]):
        raise RecordError(f"{macro} and {leaves} ran conversion_gain at different corners, or the macro at none")

    width, height = lef["size"]
    pins = []
    for name, rects in lef["pins"].items():
        for layer, rect in rects:
            x1, y1, x2, y2, edges = placed(lef, rect)
            pins.append([name, layer, edges, f"{(x1 + x2) / 2:.1f}", f"{(y1 + y2) / 2:.1f}",
                         f"{x2 - x1:.1f} x {y2 - y1:.1f}", LANDINGS.get(name, "")])

    out = ["Integration", "-----------", ""]
    out += [f".. image:: {MACRO_PICTURE}", "   :width: 400", "   :alt: layout of doubler_macro", ""]
    out += paragraph(f"The chip places doubler_macro, {width:g} um by {height:g} um ({width * height:,.0f} um2). "
                     "It holds doubler_core with replica_bias below it, the wiring that joins them, the supply "
                     f"straps and the pins. The table is read from the LEF abstract ({lef_path}, written by "
                     "``make lef``). Positions are the centre of each pin shape from the macro's lower-left "
                     "corner, in um.")
    out += table(["Pin", "Layer", "Edge", "x", "y", "Size", "Meets"], pins) + [""]
    out += paragraph("vss and vdd cross the whole macro as TopMetal2 straps, which the chip's supply grid meets "
                     "at the left and right edges, and reach the bottom edge on TopMetal1. Each replica that "
                     "matches a core device at a supply returns its source on a line of its own to that "
                     "device's source band. The design notes work out the drop between each replica and its "
                     "core device from the drawn geometry, since the extraction carries no resistance: "
                     + and_list(f"{mean:.2f} mV for {name}" for name, (mean, _) in REPLICA_DROP_MV.items())
                     + " on the average finger and " + and_list(f"{pair:.2f}" for _, pair in REPLICA_DROP_MV.values())
                     + " mV on the worst pair of fingers, at the high resistance values and +3 dBm, fast_cold, "
                     "against the 2.0 mV that the match allows.")
    out += paragraph("The OBS covers the whole outline on " + and_list(ROUTING_LAYERS) + " outside the pins, so "
                     "no chip net may cross the macro. The coils and the routes to the loads land on the pins "
                     "from outside the outline. outp and outn sit on the top edge at either side of dp and dn, "
                     "so the output routes leave beside L3's leads and must not cross them.")
    out += paragraph("The cost of the joining wiring is the conversion gain of the macro extracted as one flat "
                     "cell (signoff/doubler_macro.toml) against that of the two cells extracted apart and joined "
                     f"in SPICE (signoff/doubler.toml), from the runs {macro} and {leaves}. The imbalance "
                     "figures are those of the two cells extracted apart; the placed macro's joining wiring "
                     "raises them.")
    out += table(["Corner", "Two cells (dB)", "Macro (dB)", "Difference (dB)"],
                 [[corner, f"{gains[1][corner]:.2f}", f"{gains[0][corner]:.2f}",
                   f"{gains[0][corner] - gains[1][corner]:+.2f}"] for corner in gains[0]]) + [""]
    out += paragraph("The coils are the chip's to draw. ``make coils`` moves each quantity alone from the nominal "
                     f"coils at the four corners, and its record {record.RECORDS['coils'].title} (doc/coils.rst) "
                     "gives every figure by sweep, setting and corner.")

    def figure(sweep, point):
        return min(line["value"] for line in coils
                   if line["sweep"] == sweep and line["point"] == point and line["figure"] == "fr_db")

    mirror = [figure("tank_coupling_fr", f"tank_coupling={k}") for k in ("0.01", "0.015")]
    mirror_sample = min(figure("tank_coupling_mismatch", f"tank_coupling={k}") for k in ("-0.01", "0.01"))
    copy = "input_mirror=-1 tank_coupling=0.05"
    copies, copies_nominal = figure("copy_coupling_mismatch", copy), figure("copy_coupling_fr", copy)
    uncoupled = figure("nominal_fr", "nominal")
    coupling = held(coils, "input_coupling")
    henry = coil_values()
    input_nh = henry["XL1"][0] * 1e9
    input_range = held(coils, "input_scale", input_nh)
    ranges = [("L1 and L2", input_range, "nH"),
              ("L3", held(coils, "tank_scale", henry["XL3"][0] * 1e9), "nH"),
              ("the coils' Q", held(coils, "coil_q"), "")]
    leads = [(name, held(coils, f"{name}_lead", 1e12)[1]) for name in ("input", "tank", "output")]
    # the output lead that first takes the imbalance past its limit, and where
    lead_misses = []
    for line in coils:
        found = settings(line)
        if "output_lead" in found and line["figure"] == "imbalance_db" and line.get("missed"):
            lead_misses.append((found["output_lead"] * 1e12, found.get("pin", 0.0), line["corner"]))
    text = ("Every cg row and the rejection hold with "
            + and_list([f"{what} from {low:g} to {high:g} {unit}".rstrip() for what, (low, high), unit in ranges]
                       + [f"up to {value:g} pH in each {name} lead" for name, value in leads]) + ", each moved alone.")
    if lead_misses:
        lead, pin, corner = min(lead_misses)
        text += (f" Each output lead must stay within that, since {lead:g} pH takes the imbalance past 1 dB at "
                 f"{record.drive_text(pin)} dBm, {corner}.")
    # return loss, which the coil record does not run
    text += (f" The input return loss is held only at the nominal {input_nh:.1f} nH of L1 and L2. At "
             f"{input_range[0]:g} and {input_range[1]:g} nH it fails the specification's -8 dB at slow_hot, so "
             "the range of L1 and L2 holds for gain, imbalance and rejection alone.")
    out += paragraph(text)
    out += paragraph("L1 and L2 must be drawn as copies of each other, with the same winding sense, and not as "
                     "mirror images. Mirror-image input coils carry antiphase currents whose fields add where "
                     "L3 lands. A coupling k of 0.01 from each into L3 takes the rejection without mismatch to "
                     f"{mirror[0]:.1f} dB at worst (the sign-off's worst mismatch sample at fast_cold to "
                     f"{mirror_sample:.1f} dB), and 0.015 to {mirror[1]:.1f} dB, under the specification's 25 dB. Drawn as copies, the two couplings cancel in L3. With k = 0.05 from each, the "
                     f"rejection without mismatch is {copies_nominal:.1f} dB at worst against {uncoupled:.1f} dB "
                     f"uncoupled, and the sign-off's worst mismatch sample at fast_cold reads {copies:.1f} dB. "
                     f"Between L1 and L2 a k from {coupling[0]:g} to {coupling[1]:g} holds every row.")
    return out
