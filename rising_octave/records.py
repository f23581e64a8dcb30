import argparse
import json
import sys
from pathlib import Path

import numpy as np

from rising_octave import model, model_bench
from rising_octave.record import RecordError, values_lines

PIN_DBM = np.arange(-20.0, 6.01, 1.0)
SAMPLES = 200
SEED = 1


def transistor_points(folder):
    records = [json.loads(path.read_text()) for path in Path(folder).glob("pin_*/model.json")]
    if not records:
        raise FileNotFoundError(f"{folder}: no pin_*/model.json from the model bench")
    return sorted((float(record["pin_dbm"]), float(record["cg_transistor_db"])) for record in records)


def signoff_rejection(folder, corner):
    found = {int(line["where"].rsplit(" ", 1)[1]): line["value"] for _, line in values_lines(folder)
             if line["row"] == "fundamental_rejection" and line["where"].startswith(f"{corner} sample ")}
    if not found:
        raise RecordError(f"{folder}: no fundamental_rejection samples at {corner}")
    return [found[number] for number in sorted(found)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.records")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True, help="build/model/CORNER, with the model bench's runs")
    parser.add_argument("--signoff", default="build/signoff/doubler", help="the sign-off run with the fr samples")
    arguments = parser.parse_args(argv)

    folder, corner = Path(arguments.folder), arguments.corner
    try:
        characterisation = model_bench.load(folder / "characterisation.npz")
        points = transistor_points(folder)
        transistor = signoff_rejection(arguments.signoff, corner)
        with np.errstate(all="raise"):
            gains = [characterisation.driven(pin)[0].conversion_gain_db(pin) for pin in PIN_DBM]
            samples = model.rejection_samples(characterisation.driven(0.0)[0], *model_bench.input_devices(),
                                              count=SAMPLES, seed=SEED)
    except (OSError, ValueError, KeyError, FloatingPointError, RecordError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    written = {
        "gain_vs_pin.json": {
            "corner": corner, "pin_dbm": PIN_DBM.tolist(), "model_db": gains,
            "transistor_pin_dbm": [pin for pin, _ in points], "transistor_db": [gain for _, gain in points],
            "transistor_run": f"signoff sim signoff/doubler.toml model --corner {corner} --at pin=P, "
                              "both cells extracted, 1 ps reference transient"},
        "rejection.json": {
            "corner": corner, "model_db": samples.tolist(), "seed": SEED, "transistor_db": transistor,
            "transistor_run": "signoff run signoff/doubler.toml, fr, 20 samples, both cells extracted"}}
    for name, data in written.items():
        (folder / name).write_text(json.dumps(data, indent=1) + "\n")
    print(f"{folder}: {', '.join(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
