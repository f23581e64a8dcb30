import json
import math
import os
import re
import subprocess
import sys
from dataclasses import fields, is_dataclass
from pathlib import Path

import numpy as np

from rising_octave import post, rawfile
from rising_octave.record import RecordError, cell_views, spice_number
from rising_octave.model import CENTRE_IN_HZ, Characterisation, Coil, Device, GateGain, Sweep, interp

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "doubler.spice"
MACRO = ROOT / "circuits" / "doubler_macro.spice"
BENCHES = ROOT / "benches"
CPU_TIME = f"shell sh {BENCHES / 'cpu_time.sh'}"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

OUTPUT_HZ = 2 * CENTRE_IN_HZ
INPUT_HZ = np.linspace(10.5e9, 13.5e9, 31)
GATE_STEPS = np.round(np.arange(-1.6, 1.6001, 0.1), 3)
OUTPUT_STEPS = np.round(np.arange(-0.8, 0.8001, 0.1), 3)
RUN_TIMEOUT_S = 1800


class BenchError(RuntimeError):
    pass


# DECKS

def coils(top=TOP):
    found = {}
    for line in Path(top).read_text().splitlines():
        match = re.match(r"\s*(XL\d+)\s+\S+\s+\S+\s+coil\s+l=(\S+)\s+f0=(\S+)", line, re.IGNORECASE)
        if match:
            found[match.group(1).upper()] = (spice_number(match.group(2), top), spice_number(match.group(3), top))
    for name in ("XL1", "XL2", "XL3"):
        if name not in found:
            raise BenchError(f"{top}: no coil instance {name}")
    return found


def top_level():
    """The doubler and its macro without the cell includes, which come from the sign-off's netlist."""
    lines = [line for path in (MACRO, TOP) for line in path.read_text().splitlines()
             if not line.lower().startswith(".include")]
    return "\n".join([f".include {ROOT / 'circuits' / 'coil.spice'}", *lines])


# With both cells extracted, the operating points started from a singular matrix on the
# midpoints of series resistors (a folded feed, a divider unit). A 1e15 ohm shunt on every
# node avoids that, and left all 34 figures at fast_cold unchanged.
def preamble(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n.options rshunt=1e15\n"


def deck(name, header, netlist, **fields):
    """A deck of benches/ with the sign-off's header and netlist after its title, and its fields filled."""
    title, rest = (BENCHES / name).read_text().split("\n", 1)
    supply = (BENCHES / "supply.inc").read_text()
    return preamble(title, header, netlist) + rest.format(supply=supply, cpu_time=CPU_TIME, **fields)


def held_points(drains):
    """Name, gate steps, tail, drains and analyses of each point: currents and admittance on the
    gate sweeps, gate gain on the joint one."""
    dp, dn = drains
    both = ["op", "drains"]
    points = [("idle", 0.0, 0.0, 0.0, dp, dn, both), ("tail_off", 0.0, 0.0, None, dp, dn, ["op"])]
    points += [(f"n{index}", step, 0.0, 0.0, dp, dn, both) for index, step in enumerate(GATE_STEPS)]
    points += [(f"p{index}", 0.0, step, 0.0, dp, dn, both) for index, step in enumerate(GATE_STEPS)]
    points += [(f"g{index}", step, step, 0.0, dp, dn, ["gate"]) for index, step in enumerate(GATE_STEPS)]
    points += [(f"d{index}", 0.0, 0.0, 0.0, dp + step / 2, dn - step / 2, ["drains"])
               for index, step in enumerate(OUTPUT_STEPS)]
    return points


# Every .ac run solves its own operating point, so each point runs only what it needs.
ANALYSES = {
    "op": ["op", "write held.raw i(vhp) i(vhn)"],
    "drains": [line for driven, quiet in (("vhp", "vhn"), ("vhn", "vhp"))
               for line in (f"alter @{driven}[acmag] = 1", f"alter @{quiet}[acmag] = 0",
                            f"ac lin 1 {OUTPUT_HZ:.6g} {OUTPUT_HZ:.6g}",
                            "write held.raw i(vhp) i(vhn) v(outp) v(outn)")] + ["alter @vhn[acmag] = 0"],
    "gate": ["alter @vsp[acmag] = 1", "alter @vsn[acmag] = 1",
             f"ac lin {len(INPUT_HZ)} {INPUT_HZ[0]:.6g} {INPUT_HZ[-1]:.6g}",
             "write held.raw v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4) i(vhp) i(vhn)",
             "alter @vsp[acmag] = 0", "alter @vsn[acmag] = 0"],
}


# The core with dp and dn held by sources, biased from the replica through offset sources.
# The sources' DC currents give the pair currents, and two .ac runs at 2f, one driving dp
# and one dn, give the core's 2 x 2 admittance. The points that move both pairs' gates
# together run .ac from the input sources for the gate gain. The coils at the inputs stay,
# because the gates load the drains through Cgd.
def held_deck(header, netlist, drains, tail_voltage):
    points = []
    for name, step_n, step_p, tail, dp, dn, analyses in held_points(drains):
        points += [f"* {name}",
                   f"alter @vgn[dc] = {step_n:.6g}", f"alter @vgp[dc] = {step_p:.6g}",
                   f"alter @vtl[dc] = {-tail_voltage if tail is None else tail:.6g}",
                   f"alter @vhp[dc] = {dp:.6g}", f"alter @vhn[dc] = {dn:.6g}"]
        points += [line for analysis in analyses for line in ANALYSES[analysis]]
    (l1, f1), (l2, f2) = coils()["XL1"], coils()["XL2"]
    return deck("model_held.sp", header, netlist, coil=ROOT / "circuits" / "coil.spice", l1=l1, f1=f1, l2=l2,
                f2=f2, dp=drains[0], dn=drains[1], points="\n".join(points))


def transient_deck(header, netlist, pin_dbm):
    title, rest = (BENCHES / "cg.sp").read_text().split("\n", 1)
    include = ".include ../circuits/doubler.spice"
    if include not in rest:
        raise BenchError(f"benches/cg.sp no longer includes the top level as '{include}'")
    rest = rest.replace(include, top_level())
    rest = re.sub(r"\.include (\S+\.inc)", lambda match: f".include {BENCHES / match.group(1)}", rest)
    rest = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), rest)
    rest, changed = re.subn(r"(\.param pin=)\S+(.*?)band=\S+", rf"\g<1>{pin_dbm:g}\g<2>band=0", rest, count=1)
    if changed != 1:
        raise BenchError("benches/cg.sp has no '.param pin=... band=...' line to set")
    return preamble(title, header, netlist) + rest


# RUNS

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's device models cannot be loaded")
    osdi = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    missing = [name for name in OSDI if not (osdi / name).is_file()]
    if missing:
        raise BenchError(f"{osdi}: missing {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {osdi / name}" for name in OSDI)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def failures(text):
    """Lines of an ngspice log that void its run. A singular matrix at the operating point
    that gmin or source stepping then solves is a start-up aid, not a failure."""
    lines = text.splitlines()
    solved = {index for index, line in enumerate(lines) if re.search(r"singular matrix", line, re.IGNORECASE)
              and any(re.search(r"stepping completed", later, re.IGNORECASE) for later in lines[index + 1:index + 6])}
    return [line for index, line in enumerate(lines) if index not in solved
            and re.search(r"\berror\b|singular|timestep too small|aborted", line, re.IGNORECASE)]


def simulate(folder, name, deck, writes=()):
    folder = Path(folder)
    for stale in writes:
        (folder / stale).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                            timeout=RUN_TIMEOUT_S, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    errors = failures(log.read_text(errors="replace") if log.is_file() else "")
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice run '{name}' failed: {detail} (see {log})")


def scalar(plots, name):
    values = rawfile.vector(plots, name)
    if len(values) != 1:
        raise BenchError(f"vector {name} has {len(values)} points, one expected")
    return values[0]


def held_results(folder, drains):
    plots = rawfile.read(Path(folder) / "held.raw")
    points = held_points(drains)
    sizes = {"op": 1, "drains": 2, "gate": 1}
    expected = sum(sizes[analysis] for point in points for analysis in point[-1])
    if len(plots) != expected:
        raise BenchError(f"held.raw has {len(plots)} analyses, {expected} expected")
    results, position = {}, 0
    for point in points:
        results[point[0]] = result = {}
        for analysis in point[-1]:
            taken = plots[position: position + sizes[analysis]]
            position += sizes[analysis]
            if analysis == "op":
                result["current"] = (float(scalar(taken, "i(vhp)").real), float(scalar(taken, "i(vhn)").real))
            elif analysis == "drains":
                # one column for each driven drain, less the 50 ohm load behind its block
                admittance = -np.array([[scalar([plot], f"i({name})") for plot in taken] for name in ("vhp", "vhn")])
                result["loads"] = [scalar([plot], port) for plot, port in zip(taken, ("v(outp)", "v(outn)"))]
                result["admittance"] = admittance - np.diag(np.array(result["loads"]) / 50.0)
            else:
                if len(rawfile.vector(taken, "frequency")) != len(INPUT_HZ):
                    raise BenchError(f"held.raw: gate gain of point {point[0]} has the wrong frequencies")
                result["gate"] = tuple(rawfile.vector(taken, f"v(xcore.g{number})").astype(complex)
                                       for number in (1, 2, 3, 4))
                result["feed"] = tuple(rawfile.vector(taken, f"i({source})").astype(complex)
                                       for source in ("vhp", "vhn"))
    blocks = [1 / (2j * np.pi * OUTPUT_HZ * (50.0 / transfer - 50.0)) for transfer in results["idle"]["loads"]]
    return results, float(np.mean([block.real for block in blocks]))


def measure(folder, header, netlist):
    simulate(folder, "idle", deck("model_idle.sp", header, netlist, top_level=top_level()),
             ["idle_op.raw"])
    operating = rawfile.read(Path(folder) / "idle_op.raw")
    nets = {"dp": "v(xdut.dp)", "dn": "v(xdut.dn)", "vbn": "v(xdut.xmacro.vbn)", "vbp": "v(xdut.xmacro.vbp)",
            "vtail": "v(xdut.xmacro.vtail)", "supply": "v(vdd)"}
    idle = {key: float(scalar(operating, name).real) for key, name in nets.items()}
    drains = (idle["dp"], idle["dn"])
    simulate(folder, "held", held_deck(header, netlist, drains, idle["vtail"]), ["held.raw"])
    held, c_block = held_results(folder, drains)

    def sweep(prefix, steps, centre, current=None):
        names = [f"{prefix}{index}" for index in range(len(steps))]
        return Sweep(voltage=centre + steps,
                     admittance=np.array([held[name]["admittance"] for name in names]),
                     current=None if current is None else np.array([current(held[name]) for name in names]))

    def gate_table(key, position):
        return np.array([held[f"g{index}"][key][position] for index in range(len(GATE_STEPS))])

    def balance(second, first):
        """Second gate over minus the first, at the centre input frequency, with the gates idle."""
        ratio = gate_table("gate", second)[centre] / -gate_table("gate", first)[centre]
        return complex(interp(CENTRE_IN_HZ, INPUT_HZ, ratio))

    centre = int(np.argmin(np.abs(GATE_STEPS)))
    off_n = held["n0"]["current"][1]
    off_p = held[f"p{len(GATE_STEPS) - 1}"]["current"][0]
    characterisation = Characterisation(
        frequency=OUTPUT_HZ, coil=Coil(*coils()["XL3"]), c_block=c_block, supply=idle["supply"],
        bias_n=idle["vbn"], bias_p=idle["vbp"], idle=held["idle"]["admittance"],
        nmos=sweep("n", GATE_STEPS, idle["vbn"], lambda point: -(point["current"][1] - off_n)),
        pmos=sweep("p", GATE_STEPS, idle["vbp"], lambda point: point["current"][0] - off_p),
        output=sweep("d", OUTPUT_STEPS, 0.0),
        gate=GateGain(offset=GATE_STEPS, frequency=INPUT_HZ,
                      gain_n=gate_table("gate", 0), gain_p=gate_table("gate", 2),
                      balance_n=balance(1, 0), balance_p=balance(3, 2),
                      feed_p=gate_table("feed", 0), feed_n=gate_table("feed", 1)))
    idle_currents = {
        "nmos_pair_idle": -(held["idle"]["current"][1] - off_n),
        "pmos_pair_idle": held["idle"]["current"][0] - off_p,
        "tail": -(sum(held["idle"]["current"]) - sum(held["tail_off"]["current"])),
    }
    return characterisation, idle_currents


# RECORDS

# each part of a nested record as name.part, and no array for a sweep without currents
def save(characterisation, path):
    arrays = {}
    for name, value in vars(characterisation).items():
        parts = {f"{name}.{part}": item for part, item in vars(value).items()} if is_dataclass(value) else {name: value}
        arrays.update((key, item) for key, item in parts.items() if item is not None)
    np.savez(path, **arrays)


def load(path):
    with np.load(path) as data:
        arrays = {name: data[name][()] for name in data.files}
    values = {}
    for field in fields(Characterisation):
        if is_dataclass(field.type):
            prefix = field.name + "."
            values[field.name] = field.type(**{name.removeprefix(prefix): value for name, value in arrays.items()
                                               if name.startswith(prefix)})
        else:
            values[field.name] = arrays[field.name]
    return Characterisation(**values)


def input_devices(core=ROOT / "circuits" / "doubler_core.spice"):
    found = {}
    for line in Path(core).read_text().splitlines():
        match = re.match(r"XM([13])\s+(?:\S+\s+){4}sg13_lv_(nmos|pmos)\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)", line)
        if match:
            found[match.group(1)] = Device(match.group(2), spice_number(match.group(3), core),
                                           spice_number(match.group(4), core), int(match.group(5)))
    if set(found) != {"1", "3"}:
        raise BenchError(f"{core}: M1 and M3 not both found")
    return found["1"], found["3"]


# FIGURES

def figures(characterisation, currents, transistor, pin_dbm=0.0):
    doubler, swing = characterisation.driven(pin_dbm)
    swing_n, swing_p = characterisation.pairs(pin_dbm)[2:]
    # the small-signal gate gain and the idle admittances, for comparison with the driven model
    idle_pairs = characterisation.pairs(pin_dbm, large_signal=False)[:2]
    idle = characterisation.doubler(characterisation.idle, *idle_pairs, large_signal=False)
    tank = doubler.tank
    model_db = doubler.conversion_gain_db(pin_dbm)
    frequencies = np.linspace(2 * INPUT_HZ[0], 2 * INPUT_HZ[-1], 61)
    sweep = [characterisation.driven(pin_dbm, frequency / 2)[0].conversion_gain_db(pin_dbm, frequency / 2)
             for frequency in frequencies]
    parameters = {
        "kn_a_per_v2": doubler.nmos.k, "kp_a_per_v2": doubler.pmos.k,
        "vtn_v": doubler.nmos.vt, "vtp_v": doubler.pmos.vt,
        "rds_ohm": tank.rds_p + tank.rds_n, "rds_p_ohm": tank.rds_p, "rds_n_ohm": tank.rds_n,
        "cp_ff": tank.cp * 1e15, "cn_ff": tank.cn * 1e15, "cpn_ff": tank.cpn * 1e15,
        "rn_ohm": idle.tank.rn, "rn_driven_ohm": tank.rn, "rp_ohm": tank.coil.parallel_ohms,
        "rl_ohm": 100.0, "c_block_ff": tank.c_block * 1e15,
        "gate_swing_n_v": swing_n, "gate_swing_p_v": swing_p, "output_swing_v": swing,
    }
    return {
        "pin_dbm": pin_dbm,
        "parameters": parameters,
        "margin": {"idle": idle.tank.margin, "driven": tank.margin,
                   "unloaded_idle": idle.tank.margin_unloaded, "unloaded_driven": tank.margin_unloaded},
        "currents_ma": {name: 1e3 * value for name, value in currents.items()},
        "cg_model_db": model_db,
        "cg_model_idle_db": idle.conversion_gain_db(pin_dbm),
        "cg_transistor_db": transistor["cg_db"],
        "cg_error_db": abs(model_db - transistor["cg_db"]),
        "cg_model_minus_transistor_db": model_db - transistor["cg_db"],
        "imbalance_model_db": doubler.imbalance_db(pin_dbm),
        "fr_model_db": doubler.rejection_db(pin_dbm),
        "input_balance_n": [abs(doubler.gate.balance_n), float(np.angle(doubler.gate.balance_n))],
        "input_balance_p": [abs(doubler.gate.balance_p), float(np.angle(doubler.gate.balance_p))],
        "imbalance_transistor_db": transistor["imbalance_db"],
        "gate_swing_transistor_v": transistor["gate_swing_v"],
        "pn_floor_model_dbchz": doubler.noise_floor_dbchz(pin_dbm),
        "gain_vs_output_frequency": {"frequency_hz": frequencies.tolist(), "gain_db": sweep},
    }


PRINTED = ["cg_error_db", "cg_model_minus_transistor_db", "cg_model_db", "cg_model_idle_db", "cg_transistor_db",
           "imbalance_model_db", "fr_model_db", "pn_floor_model_dbchz", "gate_swing_transistor_v"]


def report(record):
    lines = [f"{name} = {record[name]:.4f}" for name in PRINTED]
    # kn and kp in mA/V^2
    lines += [f"{key.replace('_a_per', '_ma_per')} = {value * (1e3 if '_a_per' in key else 1.0):.4f}"
              for key, value in record["parameters"].items()]
    lines += [f"rn_margin_{key} = {value:.4f}" for key, value in record["margin"].items()]
    lines += [f"{key}_ma = {value:.4f}" for key, value in record["currents_ma"].items()]
    not_finite = [line for line in lines if not math.isfinite(float(line.rsplit("=", 1)[1]))]
    if not_finite:
        raise BenchError(f"figure is not finite: {not_finite[0]}")
    return lines


def main():
    paths = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
    try:
        for name, value in paths.items():
            if not value or not Path(value).exists():
                raise BenchError(f"no {name.lower()}: set SIGNOFF_{name}")
        folder = Path(paths["DIR"])
        header, netlist = Path(paths["HEADER"]).resolve(), Path(paths["NETLIST"]).resolve()
        pin = float(os.environ.get("SIGNOFF_PIN") or 0.0)
        spiceinit(folder)
        characterisation, currents = measure(folder, header, netlist)
        save(characterisation, folder / "characterisation.npz")
        deck = transient_deck(header, netlist, pin)
        simulate(folder, "transient", deck, ["cg_1.raw", "cg_2.raw", "cg_3.raw"])
        transistor = post.figures("cg", folder)
        with np.errstate(all="raise"):
            record = figures(characterisation, currents, transistor, pin)
        netlist_kind = cell_views(netlist).get("doubler_core")
        if netlist_kind is None:
            raise BenchError(f"{netlist}: no doubler_core")
        record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "netlist": netlist_kind, **record}
        lines = report(record)
    except (OSError, ValueError, FloatingPointError, BenchError, RecordError, subprocess.TimeoutExpired) as error:
        message = str(error).replace(" = ", "=")
        print(f"model bench: {message}", file=sys.stderr)
        return 1

    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
