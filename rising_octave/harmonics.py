import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 64
POINTS_PER_HARMONIC_PERIOD = 8


def harmonics(time, signal, fundamental, periods, stop=None, count=5):
    """Complex peak amplitudes a[0..count] of signal over periods ending at stop.

    signal ~ a[0] + sum_k |a[k]| cos(2 pi k fundamental t + angle(a[k])), with t the
    absolute simulation time, so phases of two signals from one run compare directly.
    """
    time = np.asarray(time, dtype=np.float64)
    if np.iscomplexobj(signal):
        raise ValueError("signal must be real")
    signal = np.asarray(signal, dtype=np.float64)

    # arguments
    if time.ndim != 1 or signal.ndim != 1:
        raise ValueError("time and signal must be one-dimensional")
    if len(time) != len(signal):
        raise ValueError(f"time has {len(time)} points, signal {len(signal)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal contains NaN or infinity")

    # ngspice repeats a time point at a breakpoint; the first copy is kept.
    keep = np.concatenate(([True], np.diff(time) != 0))
    time, signal = time[keep], signal[keep]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise ValueError(f"time decreases after t={time[backwards[0]]:.6g} s")

    # window
    stop = time[-1] if stop is None else float(stop)
    start = stop - periods / fundamental
    # Rounding in start must not refuse a record that begins right at the window.
    tolerance = 1e-9 / fundamental
    if stop > time[-1] + tolerance:
        raise ValueError(f"window ends at {stop:.6g} s, after the last time point {time[-1]:.6g} s")
    if start < time[0] - tolerance:
        raise ValueError(f"window of {periods} periods starts at {start:.6g} s, "
                         f"before the first time point {time[0]:.6g} s")
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    largest = np.max(np.diff(time[first:last + 1]))
    limit = 1 / (4 * count * fundamental)
    if largest > limit:
        raise ValueError(f"time step {largest:.4g} s inside the window exceeds "
                         f"{limit:.4g} s, too coarse for {count} harmonics")

    # uniform resampling
    per_period = max(POINTS_PER_PERIOD, POINTS_PER_HARMONIC_PERIOD * count)
    samples = per_period * periods
    grid = start + (stop - start) * np.arange(samples) / samples
    near = slice(max(first - 3, 0), min(last + 4, len(time)))
    resampled = CubicSpline(time[near], signal[near])(grid)

    # coherent bins, phase moved from the window start to t = 0
    spectrum = np.fft.rfft(resampled) / samples
    orders = np.arange(1, count + 1)
    amplitudes = np.empty(count + 1, dtype=np.complex128)
    amplitudes[0] = spectrum[0].real
    amplitudes[1:] = 2 * spectrum[orders * periods] * np.exp(-2j * np.pi * orders * fundamental * start)
    return amplitudes
