import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from rising_octave import post

RAW_FILE = "stability.raw"
OUTPUT_P, OUTPUT_N = "v(outp)", "v(outn)"
TANK_P, TANK_N = "v(xdut.dp)", "v(xdut.dn)"
LOAD, KICK = "v(rmark)", "v(kmark)"

RESIDUAL_AFTER_S = 50e-9
SETTLE_S = 0.5e-9
KICK_WINDOW_S = 0.1e-9
WINDOW_S = 1e-9
SPACING = 2
GRID_S = 0.25e-12
DRIFT_ORDER = 2
LOWEST_RING_HZ = 1e9
HIGHEST_RING_HZ = 100e9
PADDING = 16

# The landed circuit held a 23.3 GHz oscillation of about 1 V between dp and dn, so a
# kick that swings the tank less could miss one that only a large signal starts.
KICK_MIN_VPP = 1.0

# Below SMALL_VPP the load pair is taken as linear and a decay may be extrapolated.
# Under FLOOR_VPP a window holds only the simulator's own noise (a few pV on the
# extracted core).
SMALL_VPP = 50e-3
FLOOR_VPP = 1e-9


@dataclass
class Window:
    start: float
    stop: float
    tank: float
    output: float
    power: float
    frequency: float

    @property
    def centre(self):
        return 0.5 * (self.start + self.stop)


def mean_square(values):
    """Mean of values^2 under a Hann weight.

    The weight keeps a window that holds no whole number of periods from reading a
    steady ring as a moving one.
    """
    weight = np.hanning(len(values))
    return float(np.sum(weight * values**2) / np.sum(weight))


def level(values):
    return 2 * math.sqrt(2 * mean_square(values))


def detrended(grid, values):
    """The window less a fitted polynomial, which takes out DC and slow drift."""
    scale = (grid - grid.mean()) / (grid[-1] - grid[0])
    return values - np.polyval(np.polyfit(scale, values, DRIFT_ORDER), scale)


def dominant_hz(values, step):
    """Peak of the Hann-weighted spectrum, placed between bins by a parabola through the log magnitude."""
    spectrum = np.abs(np.fft.rfft(values * np.hanning(len(values)), PADDING * len(values)))
    frequencies = np.fft.rfftfreq(PADDING * len(values), step)
    spectrum[(frequencies < LOWEST_RING_HZ) | (frequencies > HIGHEST_RING_HZ)] = 0
    peak = int(np.argmax(spectrum))
    if not 0 < peak < len(spectrum) - 1 or not np.all(spectrum[peak - 1: peak + 2] > 0):
        return float(frequencies[peak])
    below, centre, above = np.log(spectrum[peak - 1: peak + 2])
    offset = 0.5 * (below - above) / (below - 2 * centre + above)
    return float(frequencies[peak] + offset * (frequencies[1] - frequencies[0]))


def gear_damping_db_per_ns(time, start, stop, frequency):
    """Decay that second-order gear alone gives a ring at frequency, with the record's own steps.

    Each step multiplies the ring by the larger root z of
    (1 - 2/3 h j w) z^2 - 4/3 z + 1/3 = 0, whose magnitude is below 1.
    """
    steps = np.diff(time[(time >= start) & (time <= stop)])
    steps = steps[steps > 0]
    if not len(steps) or frequency <= 0:
        return 0.0
    a = 1 - 2j / 3 * 2 * np.pi * frequency * steps
    root = np.sqrt(16 / 9 - 4 / 3 * a)
    largest = np.maximum(np.abs((4 / 3 + root) / (2 * a)), np.abs((4 / 3 - root) / (2 * a)))
    return float(-20 * np.sum(np.log10(largest)) / (stop - start) * 1e-9)


# a record without a tone, read as post reads its benches
class Ring(post.Record):
    def __init__(self, path):
        super().__init__(str(path), tone=0.0)
        signals = {name: self.vector(name) for name in (TANK_P, TANK_N, OUTPUT_P, OUTPUT_N)}
        self.load_ohms = self.constant(LOAD)
        self.kick = self.constant(KICK)
        if not self.load_ohms > 0:
            raise ValueError(f"{self.path}: load of {self.load_ohms:g} ohm")
        if len(self.time) < 2 or self.time[-1] < self.kick + SETTLE_S + (SPACING + 1) * WINDOW_S:
            raise ValueError(f"{self.path}: record ends at {self.time[-1] * 1e9:.3g} ns, shorter than "
                             f"the kick at {self.kick * 1e9:.3g} ns, {SETTLE_S * 1e9:g} ns of settling "
                             f"and {SPACING + 1} windows of {WINDOW_S * 1e9:g} ns")
        self.tank = signals[TANK_P] - signals[TANK_N]
        keep = np.concatenate(([True], np.diff(self.time) > 0))
        self.splines = {name: CubicSpline(self.time[keep], values[keep]) for name, values in signals.items()}

    def windows(self):
        """Back to back up to the end of the record, none before the kick has settled."""
        count = int(math.floor((self.time[-1] - self.kick - SETTLE_S) / WINDOW_S + 1e-9))
        windows = []
        for stop in self.time[-1] - WINDOW_S * np.arange(count)[::-1]:
            grid = np.arange(stop - WINDOW_S, stop, GRID_S)
            parts = {name: detrended(grid, spline(grid)) for name, spline in self.splines.items()}
            tank = parts[TANK_P] - parts[TANK_N]
            output = parts[OUTPUT_P] - parts[OUTPUT_N]
            power = (mean_square(parts[OUTPUT_P]) + mean_square(parts[OUTPUT_N])) / self.load_ohms
            windows.append(Window(stop - WINDOW_S, stop, level(tank), level(output), power, dominant_hz(tank, GRID_S)))
        return windows


def judge(ring):
    during = (ring.time >= ring.kick) & (ring.time <= ring.kick + KICK_WINDOW_S)
    kick = float(np.ptp(ring.tank[during])) if np.any(during) else 0.0
    if kick < KICK_MIN_VPP:
        raise ValueError(f"{ring.path}: the kick swung the tank by only {kick * 1e3:.4g} mV peak to "
                         f"peak, below {KICK_MIN_VPP * 1e3:g} mV, so the bench cannot judge the decay")

    # the run of windows below SMALL_VPP up to the end of the record
    windows = ring.windows()
    last = len(windows) - 1
    first = len(windows)
    while first > 0 and windows[first - 1].tank < SMALL_VPP:
        first -= 1
    above = [index for index in range(first, len(windows)) if windows[index].tank > FLOOR_VPP]
    if len(above) >= 2:
        late_index = above[-1]
        early_index = max(first, late_index - SPACING)
    elif above and above[0] < last:
        early_index, late_index = above[0], above[0] + 1
    else:
        early_index, late_index = last - SPACING, last
    early, late = windows[early_index], windows[late_index]

    # decay between the windows, less what gear alone takes out
    if early.tank > FLOOR_VPP:
        ring_hz = late.frequency if late.tank > FLOOR_VPP else early.frequency
        span_ns = (late.centre - early.centre) * 1e9
        measured = 20 * math.log10(early.tank / max(late.tank, FLOOR_VPP)) / span_ns
        damping = gear_damping_db_per_ns(ring.time, early.start, late.stop, ring_hz)
    else:
        # gone before the windows: the fall from the kick to the floor bounds the rate
        ring_hz = early.frequency
        measured = 20 * math.log10(kick / FLOOR_VPP) / ((early.stop - ring.kick) * 1e9)
        damping = 0.0
    decay = measured - damping

    # A ring that has not stayed below SMALL_VPP for two windows is not extrapolated and
    # reads at least SMALL_VPP. A growing one is held to SMALL_VPP, which it would reach.
    distance_ns = (ring.kick + RESIDUAL_AFTER_S - late.centre) * 1e9
    if windows[last].tank <= FLOOR_VPP:
        residual = FLOOR_VPP
    elif last - first < 1:
        residual = max(late.tank, SMALL_VPP)
    elif decay > 0:
        residual = max(late.tank * 10 ** (-decay * distance_ns / 20), FLOOR_VPP)
    else:
        residual = min(late.tank * 10 ** (min(-decay * distance_ns, 300) / 20), SMALL_VPP)

    if late.tank > FLOOR_VPP:
        gain = residual / late.tank
        output, power = late.output * gain, late.power * gain**2
    else:
        output, power = FLOOR_VPP, FLOOR_VPP**2 / (16 * ring.load_ohms)

    return {
        "residual_mvpp": 1e3 * output,
        "residual_dbm": 10 * math.log10(max(power, 1e-30) / 1e-3),
        "residual_tank_mvpp": 1e3 * residual,
        "kick_mvpp": 1e3 * kick,
        "ring_ghz": ring_hz * 1e-9,
        "decay_db_per_ns": decay,
        "measured_decay_db_per_ns": measured,
        "gear_damping_db_per_ns": damping,
        "early_mvpp": 1e3 * early.tank,
        "late_mvpp": 1e3 * late.tank,
        "early_ns": (early.centre - ring.kick) * 1e9,
        "late_ns": (late.centre - ring.kick) * 1e9,
    }


def main():
    return post.report("stability", lambda folder: post.measured(folder, [RAW_FILE], judge, Ring), ".6g")


if __name__ == "__main__":
    sys.exit(main())
