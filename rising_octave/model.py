"""Square-law push-push model of the doubler, with its negative-resistance tank."""

from dataclasses import dataclass, replace

import numpy as np

LOAD_OHMS = 100.0
CENTRE_IN_HZ = 12.06e9
PHASES = 512
FIT_HALF_WIDTH_MIN_V = 0.25
FIT_POINTS = 121
BOLTZMANN = 1.380649e-23
THETA = 2 * np.pi * np.arange(PHASES) / PHASES
DESCRIBING_WEIGHT = 2 * np.sin(THETA) ** 2  # (1/pi) integral of f(A cos) 2 sin^2 over a period


def source_amplitude(pin_dbm):
    """Open-circuit peak of each 50 ohm source, for pin_dbm available from the 100 ohm pair."""
    return float(np.sqrt(8 * LOAD_OHMS * 1e-3 * 10 ** (pin_dbm / 10)) / 2)


def interp(x, points, values):
    """Linear interpolation of complex values."""
    return np.interp(x, points, values.real) + 1j * np.interp(x, points, values.imag)


def square_law(k, vt, overdrive_voltage):
    """Drain current k (v - vt)^2 above threshold, zero below."""
    return k * np.maximum(overdrive_voltage - vt, 0.0) ** 2


@dataclass(frozen=True)
class Coil:
    """Coil model: L with 1 ohm per nH in series, the rest of the loss of Q at f0 in parallel."""

    inductance: float
    f0: float
    q: float = 12.0
    metal_per_henry: float = 1e9

    @property
    def metal_ohms(self):
        return self.inductance * self.metal_per_henry

    @property
    def parallel_ohms(self):
        reactance = 2 * np.pi * self.f0 * self.inductance
        return reactance / (1 / self.q - self.metal_ohms / reactance)

    def impedance(self, frequency):
        series = self.metal_ohms + 2j * np.pi * frequency * self.inductance
        return series * self.parallel_ohms / (series + self.parallel_ohms)


@dataclass(frozen=True)
class Pair:
    """One push-push pair: gate bias (source-referenced, NMOS vgs or PMOS vsg), k and vt of each device."""

    bias: float
    k: float
    vt: float
    k_mismatch: tuple = (0.0, 0.0)
    vt_mismatch: tuple = (0.0, 0.0)

    def current(self, amplitude, imbalance=0.0, skew=0.0):
        """Drain current of both devices over one input period (theta grid), driven in antiphase.

        The second device sees the amplitude scaled by (1 + imbalance) and shifted by skew radians.
        """
        first = self.bias + amplitude * np.cos(THETA)
        second = self.bias - amplitude * (1 + imbalance) * np.cos(THETA + skew)
        return (square_law(self.k * (1 + self.k_mismatch[0]), self.vt + self.vt_mismatch[0], first)
                + square_law(self.k * (1 + self.k_mismatch[1]), self.vt + self.vt_mismatch[1], second))

    def harmonic(self, order, amplitude, phase=0.0, imbalance=0.0, skew=0.0):
        """Complex peak current at order times the input, for a drive of phase radians."""
        samples = self.current(amplitude, imbalance, skew)
        return 2 * np.mean(samples * np.exp(-1j * order * THETA)) * np.exp(1j * order * phase)


@dataclass(frozen=True)
class Tank:
    """The two output nodes: each to ground through RDS and C, the load and the coil between them.

    rn and cpn are the negative-resistance pair seen between dp and dn; rds_p and rds_n hold
    everything else on each node except the 50 ohm loads behind their DC blocks.
    """

    coil: Coil
    rds_p: float
    rds_n: float
    cp: float
    cn: float
    rn: float
    cpn: float = 0.0
    c_block: float = np.inf

    def load_admittance(self, frequency):
        block = 0.0 if np.isinf(self.c_block) else 1 / (2j * np.pi * frequency * self.c_block)
        return 1 / (LOAD_OHMS / 2 + block)

    def admittance(self, frequency):
        """Nodal admittance matrix of dp and dn."""
        omega = 2 * np.pi * frequency
        load = self.load_admittance(frequency)
        across = 1 / self.rn + 1j * omega * self.cpn + 1 / self.coil.impedance(frequency)
        to_ground_p = 1 / self.rds_p + 1j * omega * self.cp + load
        to_ground_n = 1 / self.rds_n + 1j * omega * self.cn + load
        return np.array([[to_ground_p + across, -across], [-across, to_ground_n + across]])

    def outputs(self, frequency, into_dp, out_of_dn):
        """Load voltages (outp, outn) for current into dp and out of dn."""
        drains = np.linalg.solve(self.admittance(frequency), np.array([into_dp, -out_of_dn]))
        return drains * self.load_admittance(frequency) * LOAD_OHMS / 2

    @property
    def margin(self):
        """abs(RN) over RDS || RP || RL, with RDS the two nodes' resistances in series."""
        return abs(self.rn) / (1 / (1 / (self.rds_p + self.rds_n) + 1 / self.coil.parallel_ohms + 1 / LOAD_OHMS))

    @property
    def margin_unloaded(self):
        """abs(RN) over RDS || RP, the margin with both outputs open."""
        return abs(self.rn) * (1 / (self.rds_p + self.rds_n) + 1 / self.coil.parallel_ohms)


@dataclass(frozen=True)
class GateGain:
    """Gate voltage over the open-circuit voltage of its 50 ohm source.

    gain_n and gain_p are tables against the gate bias offset (rows) and input frequency
    (columns); the offset moves the NMOS and PMOS gates of one input together. balance_n
    and balance_p are each pair's second gate over minus its first, 1 for a balanced input.
    feed_p and feed_n, tabled alike, are the currents at the input frequency that the
    drawn core passes into dp and dn with both drains held, which a symmetric core would
    cancel.
    """

    offset: np.ndarray
    frequency: np.ndarray
    gain_n: np.ndarray
    gain_p: np.ndarray
    balance_n: complex
    balance_p: complex
    feed_p: np.ndarray
    feed_n: np.ndarray

    def _column(self, table, frequency):
        if not self.frequency[0] - 1 <= frequency <= self.frequency[-1] + 1:
            raise ValueError(f"{frequency:.4g} Hz is outside the gate gain's "
                             f"{self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz")
        return np.array([interp(frequency, self.frequency, row) for row in table])

    def at_offset(self, offsets, frequency):
        """(gain_n, gain_p) at each bias offset, linear between the swept points."""
        if np.min(offsets) < self.offset[0] - 1e-9 or np.max(offsets) > self.offset[-1] + 1e-9:
            raise ValueError(f"gate swing reaches {np.max(np.abs(offsets)):.3f} V, beyond the sweep")
        return [interp(offsets, self.offset, self._column(table, frequency)) for table in (self.gain_n, self.gain_p)]

    def gains(self, pin_dbm, frequency, large_signal):
        if large_signal:
            return self.large_signal(source_amplitude(pin_dbm), frequency)
        return self.small_signal(frequency)

    def small_signal(self, frequency):
        gain_n, gain_p = self.at_offset(np.zeros(1), frequency)
        return complex(gain_n[0]), complex(gain_p[0])

    def feedthrough(self, amplitude, frequency):
        """(into dp, into dn) per volt of source, weighted over a gate swing of amplitude."""
        offsets = amplitude * np.cos(THETA)
        feed_p, feed_n = (complex(np.mean(interp(offsets, self.offset, self._column(table, frequency))
                                          * DESCRIBING_WEIGHT)) for table in (self.feed_p, self.feed_n))
        return feed_p, feed_n

    def large_signal(self, source, frequency, iterations=50):
        """Gains at a drive of source volts, weighted over the gate's own swing like a describing function.

        The gate swing sets the input capacitance that it sees, so the amplitude is found by iteration.
        """
        gain_n, gain_p = self.small_signal(frequency)
        for _ in range(iterations):
            amplitude = source * abs(gain_n)
            tables = self.at_offset(amplitude * np.cos(THETA), frequency)
            new_n, new_p = (complex(np.mean(table * DESCRIBING_WEIGHT)) for table in tables)
            if abs(new_n - gain_n) < 1e-6:
                return new_n, new_p
            gain_n, gain_p = 0.5 * (gain_n + new_n), 0.5 * (gain_p + new_p)
        return gain_n, gain_p


@dataclass(frozen=True)
class Doubler:
    nmos: Pair
    pmos: Pair
    tank: Tank
    gate: GateGain
    large_signal: bool = True

    def output(self, order, pin_dbm=0.0, input_hz=CENTRE_IN_HZ):
        """Load voltages (outp, outn) at order times the input.

        The PMOS gates follow the NMOS gates of the same input, so the PMOS pair sees the
        drive half a period later and both pairs peak together at 2f.
        """
        source = source_amplitude(pin_dbm)
        gain_n, gain_p = self.gate.gains(pin_dbm, input_hz, self.large_signal)
        current_n, current_p = (pair.harmonic(order, source * abs(gain), np.angle(gain) + phase,
                                              abs(balance) - 1, np.angle(balance))
                                for pair, gain, balance, phase in ((self.nmos, gain_n, self.gate.balance_n, 0.0),
                                                                   (self.pmos, gain_p, self.gate.balance_p, np.pi)))
        if order == 1:
            amplitude = source * abs(gain_n) if self.large_signal else 0.0
            feed_p, feed_n = self.gate.feedthrough(amplitude, input_hz)
            current_p, current_n = current_p + source * feed_p, current_n - source * feed_n
        return self.tank.outputs(order * input_hz, current_p, current_n)

    def conversion_gain_db(self, pin_dbm=0.0, input_hz=CENTRE_IN_HZ):
        """Power of the differential 2f peak in the 100 ohm load, over the available input power."""
        outp, outn = self.output(2, pin_dbm, input_hz)
        return float(10 * np.log10(abs(outp - outn) ** 2 / (2 * LOAD_OHMS) / 1e-3)) - pin_dbm

    def imbalance_db(self, pin_dbm=0.0):
        outp, outn = self.output(2, pin_dbm)
        return float(abs(20 * np.log10(abs(outp) / abs(outn))))

    def rejection_db(self, pin_dbm=0.0):
        """2f over f at the differential output."""
        unwanted, wanted = (outp - outn for outp, outn in (self.output(order, pin_dbm) for order in (1, 2)))
        return float(20 * np.log10(abs(wanted) / abs(unwanted)))

    def noise_floor_dbchz(self, pin_dbm=0.0, temperature_k=300.0):
        """Additive phase-noise floor Sv / A^2 from the thermal noise of the tank's conductances (estimate).

        Each node's conductance to ground and the pair between the nodes is taken as a
        noise current of 4 k T |G|, which counts the negative resistance as a resistor of
        the same size; channel noise above that is left out.
        """
        outp, outn = self.output(2, pin_dbm)
        tank = self.tank
        # each source as the current into dp and out of dn
        sources = [(1, 0, abs(1 / tank.rds_p)), (0, -1, abs(1 / tank.rds_n)), (1, 1, abs(1 / tank.rn)),
                   (1, 1, 1 / tank.coil.parallel_ohms)]
        density = 0.0
        for into_dp, out_of_dn, conductance in sources:
            noise_p, noise_n = tank.outputs(2 * CENTRE_IN_HZ, into_dp, out_of_dn)
            density += 4 * BOLTZMANN * temperature_k * conductance * abs(noise_p - noise_n) ** 2
        return float(10 * np.log10(density / abs(outp - outn) ** 2))


# DRIVEN PARAMETERS

@dataclass(frozen=True)
class Sweep:
    """Core admittance at one frequency (dp, dn; loads removed) and pair current against a swept voltage."""

    voltage: np.ndarray
    admittance: np.ndarray
    current: np.ndarray = None

    def at(self, voltages):
        """Admittance matrices at each of voltages, linear between the swept points."""
        voltages = np.atleast_1d(voltages)
        if voltages.min() < self.voltage[0] - 1e-9 or voltages.max() > self.voltage[-1] + 1e-9:
            raise ValueError(f"drive visits {voltages.min():.3f} to {voltages.max():.3f} V, outside "
                             f"the sweep's {self.voltage[0]:.3f} to {self.voltage[-1]:.3f} V")
        entries = self.admittance.reshape(len(self.voltage), 4)
        columns = [interp(voltages, self.voltage, entries[:, index]) for index in range(4)]
        return np.stack(columns, axis=1).reshape(-1, 2, 2)

    def average(self, centre, amplitude):
        """Time average over a sinusoidal swing: (1/2 pi) integral of Y(centre + amplitude cos theta)."""
        return self.at(centre + amplitude * np.cos(THETA)).mean(axis=0)

    def describing(self, amplitude):
        """Large-signal admittance to a swing of amplitude about zero: (1/pi) integral of Y(A cos) 2 sin^2."""
        return (self.at(amplitude * np.cos(THETA)) * DESCRIBING_WEIGHT[:, None, None]).mean(axis=0)


def fit_square_law(gate, current, low, high, source):
    """k and vt of one device of a pair whose two gates were swept together, over low..high.

    source is the pair's source voltage and the sign of vgs: vgs = sign (gate - source).
    """
    from scipy.interpolate import PchipInterpolator
    from scipy.optimize import least_squares

    gate = np.asarray(gate)
    inside = (gate >= low - 1e-9) & (gate <= high + 1e-9)
    if inside.sum() < 4:
        raise ValueError(f"only {inside.sum()} swept points between {low:.3f} and {high:.3f} V")

    # Fit on a fine grid between the swept points, so the fit moves smoothly with the swing.
    voltage, sign = source
    fine = np.linspace(low, high, FIT_POINTS)
    x, y = sign * (fine - voltage), PchipInterpolator(gate, np.asarray(current))(fine) / 2
    if y.max() <= 0:
        raise ValueError("the pair carries no current over its swing")

    def residual(values):
        k, vt = values
        return (square_law(k, vt, x) - y) / y.max()

    guess_vt = float(np.percentile(x, 25))
    guess_k = y.max() / max(x.max() - guess_vt, 0.05) ** 2
    fit = least_squares(residual, [guess_k, guess_vt], x_scale=[guess_k, 0.1])
    if not fit.success:
        raise ValueError(f"square-law fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


@dataclass(frozen=True)
class Characterisation:
    """What the parameter benches measured at one corner.

    The NMOS and PMOS sweeps move both gates of a pair together, so a time average over
    one gate's swing is the pair's average. The output sweep moves dp - dn about its idle
    value with the gates idle.
    """

    frequency: float
    coil: Coil
    c_block: float
    supply: float
    bias_n: float
    bias_p: float
    idle: np.ndarray
    nmos: Sweep
    pmos: Sweep
    output: Sweep
    gate: GateGain

    def doubler(self, admittance, pair_n, pair_p, large_signal=True):
        omega = 2 * np.pi * self.frequency
        across = -(admittance[0, 1] + admittance[1, 0]) / 2
        to_ground_p, to_ground_n = admittance[0, 0] - across, admittance[1, 1] - across
        tank = Tank(coil=self.coil, rds_p=1 / to_ground_p.real, rds_n=1 / to_ground_n.real,
                    cp=to_ground_p.imag / omega, cn=to_ground_n.imag / omega,
                    rn=1 / across.real, cpn=across.imag / omega, c_block=self.c_block)
        return Doubler(nmos=pair_n, pmos=pair_p, tank=tank, gate=self.gate, large_signal=large_signal)

    def pairs(self, pin_dbm, input_hz=CENTRE_IN_HZ, large_signal=True):
        """Square-law pairs fitted over the gate voltages that the drive visits."""
        source = source_amplitude(pin_dbm)
        gain_n, gain_p = self.gate.gains(pin_dbm, input_hz, large_signal)
        amplitude_n, amplitude_p = source * abs(gain_n), source * abs(gain_p)

        # A small drive still fits over a few swept points, where the curvature is what counts.
        width_n, width_p = (max(amplitude, FIT_HALF_WIDTH_MIN_V) for amplitude in (amplitude_n, amplitude_p))
        k_n, vt_n = fit_square_law(self.nmos.voltage, self.nmos.current, self.bias_n - width_n,
                                   self.bias_n + width_n, (0.0, 1.0))
        k_p, vt_p = fit_square_law(self.pmos.voltage, self.pmos.current, self.bias_p - width_p,
                                   self.bias_p + width_p, (self.supply, -1.0))
        return (Pair(bias=self.bias_n, k=k_n, vt=vt_n), Pair(bias=self.supply - self.bias_p, k=k_p, vt=vt_p),
                amplitude_n, amplitude_p)

    def driven(self, pin_dbm=0.0, input_hz=CENTRE_IN_HZ, iterations=40):
        """The doubler with its admittances averaged over the drive, and the output swing found by iteration."""
        pair_n, pair_p, amplitude_n, amplitude_p = self.pairs(pin_dbm, input_hz)
        gates = (self.nmos.average(self.bias_n, amplitude_n) - self.idle
                 + self.pmos.average(self.bias_p, amplitude_p) - self.idle)

        swing, doubler = 0.0, None
        for _ in range(iterations):
            admittance = self.idle + gates + self.output.describing(swing) - self.output.at(0.0)[0]
            doubler = self.doubler(admittance, pair_n, pair_p)
            currents = (doubler.pmos.harmonic(2, amplitude_p), doubler.nmos.harmonic(2, amplitude_n))
            drains = np.linalg.solve(doubler.tank.admittance(2 * input_hz),
                                     np.array([currents[0], -currents[1]]))
            new = float(abs(drains[0] - drains[1]))
            if abs(new - swing) < 1e-4:
                swing = new
                break
            swing = 0.5 * (swing + new)
        return doubler, swing


# MISMATCH

# The kit's sg13_lv mismatch: delvto and factuo scale as 1/sqrt(W L in um^2), dw and dl are
# absolute and shrink as 1/sqrt(fingers).
MISMATCH = {
    "nmos": {"vt": 0.0039, "mobility": 0.005, "dw": 4e-9, "dl": 2e-9},
    "pmos": {"vt": 0.0022, "mobility": 0.0033, "dw": 4e-9, "dl": 2e-9},
}


@dataclass(frozen=True)
class Device:
    kind: str
    width: float
    length: float
    fingers: int

    def sigmas(self):
        """Standard deviations of vt (V) and of k relative to its value."""
        coefficients = MISMATCH[self.kind]
        area = self.width * self.length * 1e12
        finger_width = self.width / self.fingers
        k = np.sqrt((coefficients["mobility"] / np.sqrt(area)) ** 2
                    + (coefficients["dw"] / finger_width) ** 2 / self.fingers
                    + (coefficients["dl"] / self.length) ** 2 / self.fingers)
        return coefficients["vt"] / np.sqrt(area), float(k)


def rejection_samples(doubler, nmos, pmos, count, seed):
    """Rejection of count doublers, each with one random draw of vt and k for the four input devices."""
    generator = np.random.default_rng(seed)
    sigmas = [(pair, *device.sigmas()) for pair, device in ((doubler.nmos, nmos), (doubler.pmos, pmos))]
    samples = []
    for _ in range(count):
        pairs = [replace(pair, vt_mismatch=tuple(generator.normal(0, sigma_vt, 2)),
                         k_mismatch=tuple(generator.normal(0, sigma_k, 2))) for pair, sigma_vt, sigma_k in sigmas]
        samples.append(replace(doubler, nmos=pairs[0], pmos=pairs[1]).rejection_db())
    return np.array(samples)
