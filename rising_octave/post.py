"""Figures of a bench run, read from the raw files its deck wrote."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rising_octave import rawfile
from rising_octave.figures import conversion_gain_db, imbalance_db, power_dbm, rejection_db, return_loss_db, worst
from rising_octave.harmonics import harmonics

SOURCE_OHMS = 50.0
LOAD_OHMS = 100.0
PORT_OHMS = 50.0
DIFF_Z0_OHMS = 2 * SOURCE_OHMS
CENTRE_HZ = 12.06e9
FUNCTION_PIN_DBM = 0.0
PERIODS = 16

# vectors that the decks write
TONE = "v(fmark)"
POWER = "v(pmark)"
GATE_P, GATE_N = "v(xdut.xp)", "v(xdut.xn)"
BAND = "v(bmark)"
SUPPLY_V, SUPPLY_I, TANK_I = "v(vsup)", "i(vsup)", "i(l.xdut.xl3.l1)"
ENABLE, REFERENCE_I = "v(ensrc)", "i(viref)"
DRAIN_P, DRAIN_N = "v(xdut.dp)", "v(xdut.dn)"
CORE_SUPPLY, TAIL = "v(vdd)", "v(xdut.xmacro.xcore.tail)"

# gate, drain and source of each core device, None for vss; the extracted netlist
# renumbers the devices, so they are reached through the nets that keep their names
DEVICES = {
    "m1": ("v(xdut.xmacro.xcore.g1)", DRAIN_N, None),
    "m2": ("v(xdut.xmacro.xcore.g2)", DRAIN_N, None),
    "m3": ("v(xdut.xmacro.xcore.g3)", DRAIN_P, CORE_SUPPLY),
    "m4": ("v(xdut.xmacro.xcore.g4)", DRAIN_P, CORE_SUPPLY),
    "m5": ("v(xdut.xmacro.xcore.g5)", DRAIN_P, TAIL),
    "m6": ("v(xdut.xmacro.xcore.g6)", DRAIN_N, TAIL),
    "m7": (DRAIN_N, DRAIN_P, CORE_SUPPLY),
    "m8": (DRAIN_P, DRAIN_N, CORE_SUPPLY),
}
PEAK_POINTS_PER_PERIOD = 256

# settling of the function bench
SETTLE_DB = 0.5
HOLD_S = 10e-9
DRIFT_DB = 0.1
RAMP_TOLERANCE = 1e-6

# Four harmonics keep the time step at or below 1/(16 fin), 5.2 ps at 12.06 GHz,
# where cubic interpolation of the 2f tone is good to about 0.1 %.
HARMONICS = 4


class Record:
    """The transient plot of one raw file and its tone."""

    def __init__(self, path, tone=None):
        self.path = path
        self.plot = rawfile.read(path)[0]
        self.time = self.vector("time")
        self.tone = self.constant(TONE) if tone is None else tone

    def vector(self, name):
        return rawfile.vector([self.plot], name)

    def constant(self, name):
        return float(self.vector(name)[0])

    def phasors(self, signal):
        return harmonics(self.time, signal, self.tone, PERIODS, count=HARMONICS)

    def average(self, signal):
        """Mean over the coherent window."""
        return float(self.phasors(signal)[0].real)

    def peak(self, signal):
        """Largest magnitude over the coherent window, from a spline through the time points."""
        stop = self.time[-1]
        start = stop - PERIODS / self.tone
        keep = np.concatenate(([True], np.diff(self.time) != 0))
        time, signal = self.time[keep], np.asarray(signal)[keep]
        first = max(np.searchsorted(time, start, side="right") - 1, 0)
        grid = np.linspace(start, stop, PERIODS * PEAK_POINTS_PER_PERIOD + 1)
        return float(np.max(np.abs(CubicSpline(time[first:], signal[first:])(grid))))


def tone_number(record):
    """The tone's number in a file name such as cg_2.raw."""
    return int(Path(record.path).stem.rsplit("_", 1)[1])


def centre(records):
    """The record whose tone is nearest the centre frequency."""
    return min(records, key=lambda record: abs(record.tone - CENTRE_HZ))


def output_diff(record):
    return record.phasors(record.vector("v(outp)") - record.vector("v(outn)"))


# benches

def ramp_bench(record, ramp, name):
    """The 2f gain at the end of the record, and the ns from the end of the ramp until the 2f
    amplitude stays within SETTLE_DB of its last value.

    The ramp ends at the first time point within RAMP_TOLERANCE of the ramped vector's last
    value. Each amplitude is a coherent window of PERIODS input periods, stamped with the time
    at which the window ends. The windows step by one period back from the end of the
    record, so the last one is the window that the gain is taken from.
    """
    time, diff = record.time, record.vector("v(outp)") - record.vector("v(outn)")
    ramped = record.vector(ramp)
    final = float(ramped[-1])
    if not final > 0:
        raise ValueError(f"supply ends at {final:.4g} V, so it never ramped up")
    start = float(time[np.argmax(ramped >= final * (1 - RAMP_TOLERANCE))])
    gain = conversion_gain_db(record.phasors(diff)[2], FUNCTION_PIN_DBM, LOAD_OHMS)

    period = 1 / record.tone
    count = int(np.floor((time[-1] - start - PERIODS * period) / period + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"record ends {(time[-1] - start) * 1e9:.3g} ns after the supply ramp, "
                         f"shorter than one window of {PERIODS} periods")
    stops = time[-1] - period * np.arange(count)[::-1]
    amplitudes = np.array([abs(harmonics(time, diff, record.tone, PERIODS, stop=stop, count=HARMONICS)[2])
                           for stop in stops])
    if not amplitudes[-1] > 0:
        raise ValueError("no 2f amplitude at the end of the record")
    levels = 20 * np.log10(amplitudes / amplitudes[-1])

    outside = np.flatnonzero(np.abs(levels) > SETTLE_DB)
    settled = stops[outside[-1] + 1] if len(outside) else stops[0]
    if time[-1] - settled < HOLD_S:
        raise ValueError(f"2f amplitude has not stayed within {SETTLE_DB} dB of its last value "
                         f"for {HOLD_S * 1e9:.3g} ns before the record ends")
    tail = levels[stops >= time[-1] - HOLD_S]
    drift = float(np.max(tail) - np.min(tail))
    if drift > DRIFT_DB:
        raise ValueError(f"2f amplitude still drifts by {drift:.3g} dB over the last "
                         f"{HOLD_S * 1e9:.3g} ns")
    return {"cg_db": gain, name: float(settled - start) * 1e9}


def mute_bench(record):
    """2f power into each 50 ohm load and the current drawn, with en low and the tone on."""
    ports = {port: power_dbm(record.phasors(record.vector(f"v({port})"))[2], PORT_OHMS)
             for port in ("outp", "outn")}
    return {"mute_outp_dbm": ports["outp"], "mute_outn_dbm": ports["outn"], "mute_dbm": max(ports.values()),
            "mute_supply_ua": 1e6 * record.average(-record.vector(SUPPLY_I)),
            "mute_iref_ua": 1e6 * record.average(record.vector(REFERENCE_I))}


def supply_figures(record):
    """DC power, pair balance and tank offset over the window, against the operating point at t = 0.

    The supply carries I_N + I_tail + I_bias and the tank I_N + I_6 - I_8, so with the
    load pair sharing its current evenly 2 (I_dd - I_tank) rises by I_N - I_P under drive.
    The tail and bias currents are taken at their idle values and the idle pair currents
    as equal, so the balance is good to some tens of uA.
    """
    supply = -record.vector(SUPPLY_I)
    tank = record.vector(TANK_I)
    balance = 2 * ((record.average(supply) - record.average(tank)) - (supply[0] - tank[0]))
    return {"pdc_mw": 1e3 * record.average(record.vector(SUPPLY_V) * supply),
            "in_minus_ip_ma": 1e3 * float(balance),
            "dp_minus_dn_mv": 1e3 * record.average(record.vector(DRAIN_P) - record.vector(DRAIN_N))}


def device_voltages(record):
    """Peak gate-source, gate-drain and drain-source voltage of M1 to M8 over the window, the worst of each first."""
    def node(name):
        return np.zeros(len(record.time)) if name is None else record.vector(name)

    peaks = {}
    for device, (gate, drain, source) in DEVICES.items():
        peaks[f"vgs_peak_{device}_v"] = record.peak(node(gate) - node(source))
        peaks[f"vgd_peak_{device}_v"] = record.peak(node(gate) - node(drain))
        peaks[f"vds_peak_{device}_v"] = record.peak(node(drain) - node(source))
    worst = {f"{kind}_peak_v": max(value for name, value in peaks.items() if name.startswith(kind))
             for kind in ("vgs", "vgd", "vds")}
    return {**worst, **peaks}


def cg_files(folder):
    """The three tones, or the centre tone alone from a run with band = 0."""
    centre_file = Path(folder) / "cg_2.raw"
    if centre_file.is_file() and Record(str(centre_file)).constant(BAND) == 0:
        return ["cg_2.raw"]
    return ["cg_1.raw", "cg_2.raw", "cg_3.raw"]


def cg_pin_figures(*records):
    """The cg figures that need the doubler's pins alone, as a flat extraction of the macro keeps them."""
    gains, imbalances, ratios = {}, {}, {}
    for record in records:
        number = tone_number(record)
        gains[number] = conversion_gain_db(output_diff(record)[2], record.constant(POWER), LOAD_OHMS)
        outp, outn = record.phasors(record.vector("v(outp)"))[2], record.phasors(record.vector("v(outn)"))[2]
        imbalances[number] = imbalance_db(outp, outn)
        ratios[number] = float(20 * np.log10(np.abs(outp) / np.abs(outn)))
    record = centre(records)
    middle = tone_number(record)
    gate = record.phasors(record.vector(GATE_P) - record.vector(GATE_N))[1]
    return {**supply_figures(record),
            "cg_db": gains[middle],
            "cg_min_db": worst(gains, "gain")[1],
            "imbalance_db": imbalances[middle],
            "imbalance_max_db": worst(imbalances, "imbalance")[1],
            "outp_over_outn_db": ratios[middle],
            "gate_swing_v": float(abs(gate)) / 2,
            **{f"cg_db_{number}": gain for number, gain in gains.items()}}


def cg_bench(*records):
    return {**cg_pin_figures(*records), **device_voltages(centre(records))}


def fr_bench(record):
    diff = output_diff(record)
    ports = {port: record.phasors(record.vector(f"v({port})")) for port in ("outp", "outn")}
    rejections = {port: rejection_db(phasors[2], phasors[1]) for port, phasors in ports.items()}
    return {"fr_db": rejection_db(diff[2], diff[1]), "fr_outp_db": rejections["outp"],
            "fr_outn_db": rejections["outn"], "fr_port_min_db": worst(rejections, "rejection")[1]}


def rl_bench(*records):
    losses, impedances = {}, {}
    for number, record in enumerate(records, 1):
        inp, inn = record.vector("v(inp)"), record.vector("v(inn)")
        sp, sn = record.vector("v(sp)"), record.vector("v(sn)")
        voltage = record.phasors(inp - inn)[1]
        current = record.phasors(((sp - inp) - (sn - inn)) / (2 * SOURCE_OHMS))[1]
        losses[number] = return_loss_db(voltage, current, DIFF_Z0_OHMS)
        impedances[number] = voltage / current
    middle = impedances[tone_number(centre(records))]
    return {"rl_db": worst(losses, "return_loss")[1], **{f"rl_db_{number}": loss for number, loss in losses.items()},
            "zin_re_ohm": float(middle.real), "zin_im_ohm": float(middle.imag)}


def noise_bench(record):
    """Additive phase-noise floor, L = Sv / A^2, for white noise of one-sided density Sv on a carrier of peak A."""
    carrier = abs(output_diff(record)[2])
    density = rawfile.vector(rawfile.read(Path(record.path).with_name("noise_density.raw")), "onoise_spectrum")
    if len(density) != 1:
        raise rawfile.RawFileError(f"{record.path}: expected one noise point, found {len(density)}")
    return {"pn_floor_dbchz": 10 * math.log10(float(abs(density[0])) ** 2 / carrier**2)}


BENCHES = {
    "function": (["function.raw"], lambda record: ramp_bench(record, SUPPLY_V, "settle_ns"), CENTRE_HZ),
    "wake_up": (["wake_up.raw"], lambda record: ramp_bench(record, ENABLE, "wake_ns"), CENTRE_HZ),
    "mute": (["mute.raw"], mute_bench, None),
    "cg": (cg_files, cg_bench, None),
    "cg_macro": (cg_files, cg_pin_figures, None),
    "fr": (["fr.raw"], fr_bench, None),
    "rl": (["rl_1.raw", "rl_2.raw", "rl_3.raw"], rl_bench, None),
    "noise": (["noise_carrier.raw"], noise_bench, None),
}


def figures(bench, folder):
    files, measure, tone = BENCHES[bench]
    return measured(folder, files(folder) if callable(files) else files, measure, lambda path: Record(path, tone))


def measured(folder, files, measure, read):
    records = [read(str(Path(folder) / name)) for name in files]
    with np.errstate(all="ignore"):
        results = measure(*records)
    for name, value in results.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rising_octave.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    bench = parser.parse_args(argv).bench
    return report(f"post {bench}", lambda folder: figures(bench, folder), ".4f")


def report(label, measure, digits):
    try:
        results = measure(os.environ.get("SIGNOFF_DIR") or ".")
    except (OSError, ValueError) as error:
        # Only figure lines may hold " = "; a quoted header line must not pass for one.
        message = str(error).replace(" = ", "=")
        print(f"{label}: {message}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:{digits}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
