import argparse
import sys
from pathlib import Path

from rising_octave.record import RecordError as MergeError
from rising_octave.record import spice_number, write_files

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("as", "ad", "ps", "pd")
SIZES = ("w", "l", "ng", *JUNCTIONS)


# NETLIST

def mos(line, where):
    """The MOS device of a line of the subcircuit, None for another instance or a comment."""
    words = line.split()
    if line.startswith("."):
        raise MergeError(f"{where}: '{words[0]}' inside the subcircuit is not understood")
    if not line.startswith("*") and line[0].lower() not in "xcrld":
        raise MergeError(f"{where}: '{line}' is not an instance")
    if not words[0].lower().startswith("x") or len(words) < 6 or words[5].lower() not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise MergeError(f"{where}: '{word}' is not key=value")
        parameters[key.lower()] = text
    if not {"w", "l"} <= parameters.keys():
        raise MergeError(f"{where}: {name} has no w or no l")
    sizes = {key: spice_number(text, f"{where}: {key}") for key, text in parameters.items() if key in (*SIZES, "m")}
    if sizes.get("m", 1) != 1:
        raise MergeError(f"{where}: {name} has m={parameters['m']}, and only fingers are merged")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model.lower(),
            "parameters": parameters, "sizes": sizes, "where": where}


def subcircuit(text, label):
    # logical lines, each continuation joined to the line it continues
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number, stripped))
    starts = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError(f"{label}: {len(starts)} .subckt and {len(ends)} .ends lines, one of each expected")
    body = lines[starts[0] + 1:ends[0]]
    devices = [device for device in (mos(line, f"{label}:{number}") for number, line in body) if device]
    return lines[:starts[0] + 1], body, lines[ends[0]:], devices


# GROUPING

def finger_key(device):
    """What parallel fingers share: model, gate, bulk, the drain and source nets in either order, l, w and the rest."""
    sizes = device["sizes"]
    others = tuple(sorted((key, text) for key, text in device["parameters"].items() if key not in SIZES))
    # to the picometre, where the sizes of the two netlists agree
    return (device["model"], device["gate"], device["bulk"], frozenset((device["drain"], device["source"])),
            round(sizes["l"], 12), round(sizes["w"] / sizes.get("ng", 1), 12), others)


def merge(extracted, schematic, label="extracted", schematic_label="schematic"):
    """Netlist text of extracted with each schematic MOS device in place of its fingers.

    Every schematic MOS must be found as a set of parallel fingers, and every finger that is
    not a dummy (drain and source on one net) must belong to one of them. Dummies, the other
    devices and the wiring capacitors pass through unchanged.
    """
    head, body, tail, devices = subcircuit(extracted, label)
    _, _, _, references = subcircuit(schematic, schematic_label)
    if not references:
        raise MergeError(f"{schematic_label}: no MOS device")
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise MergeError(f"{label}: an instance name is used twice")

    sets = {}
    for device in devices:
        if device["drain"] == device["source"]:
            continue
        if device["sizes"].get("ng", 1) != 1:
            raise MergeError(f"{device['where']}: {device['name']} already has ng={device['parameters']['ng']}")
        sets.setdefault(finger_key(device), []).append(device)
    replaced = {}
    for reference in references:
        wanted = finger_key(reference)[:-1]
        matches = [key for key, fingers in sets.items()
                   if key[:-1] == wanted and len(fingers) == reference["sizes"].get("ng", 1)]
        if len(matches) != 1:
            raise MergeError(f"{reference['where']}: {reference['name']} ({reference['drain']} {reference['gate']} "
                             f"{reference['source']}, w={reference['parameters']['w']}, "
                             f"ng={reference['parameters'].get('ng', '1')}) matches {len(matches)} sets of "
                             f"fingers in {label}, one expected")
        if matches[0] in replaced:
            raise MergeError(f"{reference['where']}: {reference['name']} and {replaced[matches[0]][0]['name']} "
                             "match the same fingers")
        replaced[matches[0]] = (reference, sets[matches[0]])
    fingers = next((fingers for key, fingers in sets.items() if key not in replaced), None)
    if fingers:
        raise MergeError(f"{fingers[0]['where']}: {len(fingers)} fingers like {fingers[0]['name']} "
                         f"({fingers[0]['drain']} {fingers[0]['gate']} {fingers[0]['source']}) match no "
                         f"schematic device")

    lines = {f"{label}:{number}": line for number, line in body}
    for reference, fingers in replaced.values():
        sizes = reference["parameters"]
        missing = [key for key in JUNCTIONS if key not in sizes]
        if missing:
            raise MergeError(f"{reference['where']}: {reference['name']} has no {', '.join(missing)}")
        # the schematic's sizes, the fingers' model and their own parameters
        extra = [f"{key}={text}" for key, text in fingers[0]["parameters"].items() if key not in SIZES]
        lines[fingers[0]["where"]] = " ".join([
            reference["name"], reference["drain"], reference["gate"], reference["source"], reference["bulk"],
            fingers[0]["model"], f"w={sizes['w']}", f"l={sizes['l']}", f"ng={len(fingers)}",
            *(f"{key}={sizes[key]}" for key in JUNCTIONS), *extra])
        for finger in fingers[1:]:
            del lines[finger["where"]]
    out = [*(line for _, line in head), "* parallel fingers merged by make merged", *lines.values(),
           *(line for _, line in tail)]
    return "\n".join(out) + "\n", {reference["name"]: len(fingers) for reference, fingers in replaced.values()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.merge")
    parser.add_argument("extracted", help="Magic's netlist of single fingers")
    parser.add_argument("--schematic", required=True, help="the cell's schematic netlist")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)

    try:
        text, merged = merge(Path(arguments.extracted).read_text(), Path(arguments.schematic).read_text(),
                             arguments.extracted, arguments.schematic)
    except (OSError, MergeError) as error:
        print(f"merge: {error}; no netlist written", file=sys.stderr)
        return 1

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    write_files({arguments.output: text.encode()})
    print(" ".join(f"{name}={count}" for name, count in sorted(merged.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
