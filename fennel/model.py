"""Behavioural model of fennel-drive: small-signal equations and calibration from block runs"""

from dataclasses import dataclass, fields, replace

import numpy as np

from fennel import measure
from fennel.measure import MeasureError

# fixed conditions of the calibration runs
LOAD_HIGH = 500.0
LOAD_LOW = 100.0
LOAD_CAPACITANCE = 10e-12
STAGE_FREQUENCY = 10e3
NODE_FREQUENCY = 500e3
MIDBAND_FREQUENCY = 1e6
DDA_FREQUENCY = 1e6
LOOP_BAND = (1e4, 2e8)
DOMINANT_BAND = (2e4, 3e5)
SERVO_BAND = (0.1, 10e3)
RANGE_FLAT = 10e-3
RANGE_POINTS = 3
PAIR_LINEAR_RANGE = 0.55
POLE_RANGE = (1e6, 1e11)
ZERO_CEILING = 1e12
DDA_PHASE_LIMIT = 2.0
ZOBEL_BAND = (1e4, 3e8)
ZOBEL_POLES = (1e5, 1e9)


@dataclass(frozen=True)
class Parameters:
    """Model parameters, in SI units, named as in model/fennel_drive.va."""

    rf: float
    gm1: float
    fz: float
    r1: float
    cm: float
    cg: float
    fp2: float
    gm2: float
    zo: float
    c2: float
    rzobel: float
    czobel: float
    ciout: float
    g0: float
    fps: float
    isrv: float
    vlow: float
    vdrop: float
    ios: float
    iq: float

    @property
    def i1max(self):
        return self.gm1 * PAIR_LINEAR_RANGE

    def card(self, name="fennel_drive_model"):
        """The .model line for ngspice."""
        values = [f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self)]
        values.append(f"i1max={self.i1max:.9g}")
        return f".model {name} fennel_drive " + " ".join(values)


# Small-signal equations

def _check_frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.size < 1 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("model: frequencies must be positive and finite")
    return frequency


def servo_admittance(parameters, frequency):
    """Ys = G0/(1 + jf/fp), sinking current when iout is above vret."""
    return parameters.g0 / (1 + 1j * frequency / parameters.fps)


def zobel_admittance(parameters, frequency):
    """The Zobel network from out to vss, rzobel in series with czobel."""
    s = 2j * np.pi * frequency
    return s * parameters.czobel / (1 + s * parameters.rzobel * parameters.czobel)


def first_stage(parameters, frequency):
    """DDA transconductance with the lead zero of Cz across Rdeg and the amplifier's double second pole."""
    p = parameters
    return p.gm1 * (1 + 1j * frequency / p.fz) / (1 + 1j * frequency / p.fp2) ** 2


def _solve(parameters, frequency, constant, feedback, out_admittance, out_current):
    """Nodes x and out at each frequency, for an error verr = constant - feedback * V(out).

    The first stage drives g verr out of x, which sees r1, the gates' capacitance cg and the
    Miller capacitor to out. The output stage sinks gm2 x from out, which sees zo, c2, the Miller
    capacitor, the Zobel network and the outside admittance, and out_current is pushed into out from
    outside.
    Every argument after parameters may be an array over frequency.
    """
    p = parameters
    s = 2j * np.pi * frequency
    g = first_stage(p, frequency)
    size = np.broadcast(s, constant, feedback, out_admittance, out_current).shape
    matrix = np.empty(size + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1 / p.r1 + s * (p.cg + p.cm)
    matrix[..., 0, 1] = -s * p.cm - g * feedback
    matrix[..., 1, 0] = p.gm2 - s * p.cm
    matrix[..., 1, 1] = 1 / p.zo + s * (p.c2 + p.cm) + zobel_admittance(p, frequency) + out_admittance
    rhs = np.empty(size + (2, 1), dtype=complex)
    rhs[..., 0, 0] = -g * constant
    rhs[..., 1, 0] = out_current
    nodes = np.linalg.solve(matrix, rhs)
    return nodes[..., 0, 0], nodes[..., 1, 0]


def load_impedance(frequency, resistance, capacitance=LOAD_CAPACITANCE):
    s = 2j * np.pi * frequency
    return resistance / (1 + s * resistance * capacitance)


def _iout_node(parameters, frequency, load):
    """Impedance from iout to vret: the load beside the IP's own capacitance ciout."""
    return 1 / (1 / load + 2j * np.pi * frequency * parameters.ciout)


def _feedback(parameters, frequency, node):
    """Share of V(out) that returns to the error: across Rf, and through the servo from V(iout)."""
    share = node / (parameters.rf + node)
    return (1 - share) + parameters.rf * servo_admittance(parameters, frequency) * share


def return_ratio(parameters, frequency, resistance, capacitance=LOAD_CAPACITANCE):
    """Loop gain T(f) on a load of resistance parallel capacitance, broken at the DDA's error voltage."""
    frequency = _check_frequency(frequency)
    node = _iout_node(parameters, frequency, load_impedance(frequency, resistance, capacitance))
    x, out = _solve(parameters, frequency, 1, 0, 1 / (parameters.rf + node), 0)
    return _feedback(parameters, frequency, node) * out


def transconductance(parameters, frequency, resistance, capacitance=LOAD_CAPACITANCE):
    """Gm(f) = Iout/Vin, the current in a load of resistance parallel capacitance."""
    frequency = _check_frequency(frequency)
    load = load_impedance(frequency, resistance, capacitance)
    node = _iout_node(parameters, frequency, load)
    x, out = _solve(parameters, frequency, 1, _feedback(parameters, frequency, node), 1 / (parameters.rf + node), 0)
    return out * node / (parameters.rf + node) / load


def output_impedance(parameters, frequency):
    """Zout(f) at iout held at vret by a test source, with quiet inputs: Zo + Rf (1 + A), the servo and ciout."""
    p = parameters
    frequency = _check_frequency(frequency)

    # verr = -(out - 1) - Rf Ys for 1 V at iout
    x, out = _solve(p, frequency, 1 - p.rf * servo_admittance(p, frequency), 1, 1 / p.rf, 1 / p.rf)
    return 1 / ((1 - out) / p.rf + 2j * np.pi * frequency * p.ciout)


# Calibration from block runs

def value_at(frequency, values, at, what):
    """One complex value of a sweep at a frequency, interpolated in log f as impedance_at does."""
    values = np.asarray(values, dtype=complex)
    return measure.impedance_at(frequency, values, np.ones_like(values), at, what)


def dda_transconductance(frequency, gm1, at=DDA_FREQUENCY, phase_limit=DDA_PHASE_LIMIT):
    """Gm1 at one frequency from the DDA's output current into its gates held still.

    A short-circuit current carries only the fraction of a degree that the lead zero and the
    second pole give at 1 MHz. A larger phase means that the gates moved, so part of the current
    went into the DDA's own capacitance on gp and gn, and the reading is refused.
    """
    value = value_at(frequency, gm1, at, "dda")
    phase = np.degrees(np.angle(value))
    if not abs(phase) <= phase_limit:
        raise MeasureError(f"dda: Gm1 at {at:g} Hz carries {phase:.2f} deg, more than {phase_limit:g} deg, "
                           f"so its gates were not held still")
    return float(abs(value))


def stage_from_loads(gain_high, gain_low, rf, load_high=LOAD_HIGH, load_low=LOAD_LOW):
    """gm2 and zo of the output stage from its gain -out/x with Rf and two loads behind it.

    The stage is gm2 into zo parallel Rf + R, so 1/gain = (1/gm2)(1/zo + 1/(Rf + R)) is a line
    in 1/(Rf + R) whose slope is 1/gm2.
    """
    for name, gain in (("gain_high", gain_high), ("gain_low", gain_low), ("rf", rf)):
        if not np.isfinite(gain) or gain <= 0:
            raise MeasureError(f"stage: {name} must be positive, got {gain:.6g}")
    if load_high <= load_low:
        raise MeasureError("stage: load_high must be the larger load")
    if gain_high <= gain_low:
        raise MeasureError(
            f"stage: gain {gain_high:.6g} into {load_high:g} ohm is not above {gain_low:.6g} into {load_low:g} ohm")
    conductance_high = 1 / (rf + load_high)
    conductance_low = 1 / (rf + load_low)
    gm2 = (conductance_low - conductance_high) / (1 / gain_low - 1 / gain_high)
    own = gm2 / gain_high - conductance_high
    if not own > 0:
        raise MeasureError("stage: the two gains leave no positive output conductance")
    return gm2, 1 / own


def node_capacitance(frequency, admittance, what, outside=0.0, at=NODE_FREQUENCY):
    """Capacitance in a node's admittance at one frequency, less the admittance of what lies outside it.

    The block runs hold out still, so the gates hold cg + cm, and they move out with iout, so
    iout holds ciout. out, whose Zobel network is far from a capacitor at the crossover, is read
    by out_node over a band.
    """
    admittance = value_at(frequency, admittance, at, what) - outside
    total = admittance.imag / (2 * np.pi * at)
    if not total > 0:
        raise MeasureError(f"{what}: the admittance at {at:g} Hz holds {total:.4g} F, not a positive capacitance")
    return total


def out_node(frequency, admittance, outside, band=ZOBEL_BAND, poles=ZOBEL_POLES, tolerance=0.05):
    """Conductance, capacitance and Zobel network of out, fitted to its admittance over a band.

    The admittance less what lies outside the node is g + j w c + czobel j w/(1 + j f/fzobel),
    which is linear in g, c and czobel once the Zobel's pole fzobel is fixed. The pole is searched
    on a log scale for the least weighted residual. Returns c, rzobel, czobel and the largest
    relative deviation of the fit in the band, which must stay within tolerance.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    outside = np.asarray(outside, dtype=complex)
    if frequency.ndim != 1 or admittance.shape != frequency.shape or outside.shape not in ((), frequency.shape):
        raise MeasureError("out: frequency, admittance and the outside path do not match")
    outside = np.broadcast_to(outside, frequency.shape)
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance)) and np.all(np.isfinite(outside))):
        raise MeasureError("out: NaN or infinite value")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if frequency.min() > band[0] or frequency.max() < band[1] or np.count_nonzero(inside) < 20:
        raise MeasureError(f"out: the sweep does not cover {band[0]:.4g} Hz to {band[1]:.4g} Hz with 20 points")
    frequency = frequency[inside]
    node = admittance[inside] - outside[inside]
    if np.any(node == 0):
        raise MeasureError("out: the admittance is zero at some frequency")
    weight = 1 / np.abs(node)
    omega = 2 * np.pi * frequency

    # g, c and czobel for one pole, each point weighted for a relative residual
    def solve(pole):
        branch = 1j * omega / (1 + 1j * frequency / pole)
        columns = np.column_stack((np.ones_like(omega), 1j * omega, branch)) * weight[:, None]
        matrix = np.vstack((columns.real, columns.imag))
        target = np.concatenate(((node * weight).real, (node * weight).imag))
        values, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        fitted = values[0] + 1j * omega * values[1] + values[2] * branch
        return values, float(np.max(np.abs(fitted / node - 1)))

    # coarse grid, then golden section about its best point
    grid = np.logspace(np.log10(poles[0]), np.log10(poles[1]), 41)
    best = int(np.argmin([solve(pole)[1] for pole in grid]))
    low, high = np.log(grid[max(best - 1, 0)]), np.log(grid[min(best + 1, grid.size - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(np.exp(left))[1] < solve(np.exp(right))[1]:
            high = right
        else:
            low = left
    pole = np.exp((low + high) / 2)
    (conductance, capacitance, czobel), deviation = solve(pole)
    if not capacitance > 0 or not czobel > 0:
        raise MeasureError(f"out: the fit gives {capacitance:.4g} F on the node and {czobel:.4g} F in the Zobel "
                           f"network, not two positive capacitances")
    if deviation > tolerance:
        raise MeasureError(f"out: the fit deviates by {deviation:.1%}, more than {tolerance:.0%}")
    return capacitance, 1 / (2 * np.pi * pole * czobel), czobel, deviation


def _bisect_log(function, target, low, high, what, steps=80):
    """Root of a rising function(x) = target on a log scale between low and high."""
    def side(value):
        return function(value) - target
    if side(low) > 0 or side(high) < 0:
        raise MeasureError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if side(middle) < 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def fit_lead(parameters, frequency, ratio, margin, crossover, load=LOAD_HIGH):
    """fz and fp2 that give the model the transistors' T at their crossover.

    The first stage scales the model's T by (1 + ju)/(1 + jv)^2, with u = f/fz and v = f/fp2, so
    the measured T over the model's T with that factor at 1 is a number L, and
    Lr v^2 + 2 Li v + 1 - Lr = 0 gives v, then u = Li (1 - v^2) + 2 Lr v. The smaller positive
    root is taken, since it needs the least lead. Where no zero in the left half-plane fits, the
    zero is left out and fp2 alone is fitted to the phase margin.
    """
    p = parameters
    bare = replace(p, fz=ZERO_CEILING, fp2=ZERO_CEILING)
    lead = value_at(frequency, ratio, crossover, "loop fit") / return_ratio(bare, crossover, load)[0]
    discriminant = lead.imag ** 2 + lead.real ** 2 - lead.real
    if lead.real > 0 and discriminant >= 0:
        roots = (-lead.imag + np.array([-1, 1]) * np.sqrt(discriminant)) / lead.real
        pole = min((root for root in roots if root > 0), default=0.0)
        zero = lead.imag * (1 - pole ** 2) + 2 * lead.real * pole
        if pole > 0 and zero > crossover / ZERO_CEILING and POLE_RANGE[0] < crossover / pole < POLE_RANGE[1]:
            return replace(p, fz=crossover / zero, fp2=crossover / pole)

    # no zero: the second pole takes the margin
    p = replace(p, fz=ZERO_CEILING)

    def model_margin(fp2):
        return measure.phase_margin(frequency, return_ratio(replace(p, fp2=fp2), frequency, load), "model loop")[0]
    return replace(p, fp2=_bisect_log(model_margin, margin, *POLE_RANGE, "second pole"))


def fit_loop(frequency, ratio, gate_total, out_total, parameters, load=LOAD_HIGH, passes=4, tolerance=0.1):
    """cm, cg, c2, fz, fp2 and r1 fitted to a measured loop gain T(f) on the load.

    The gates hold cg + cm = gate_total and out holds c2 + cm = out_total. Each pass sets cm
    from |T| at mid-band with the rest of both totals as cg and c2, fz and fp2 from T at the
    crossover, and r1 from |T| below the dominant pole. Returns the parameters and the largest
    relative deviation of the fitted |T| over the loop band below the crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    inside = (frequency >= LOOP_BAND[0]) & (frequency <= LOOP_BAND[1])
    if np.count_nonzero(inside) < 20:
        raise MeasureError("loop fit: fewer than 20 points in the loop band")
    band_frequency, band_ratio = frequency[inside], ratio[inside]
    margin, crossover, *_ = measure.phase_margin(band_frequency, band_ratio, "loop fit")
    midband = abs(value_at(frequency, ratio, MIDBAND_FREQUENCY, "loop fit"))
    dc_gain, dominant, _ = measure.first_order_fit(frequency, ratio, band=DOMINANT_BAND, tolerance=0.2,
                                                   what="dominant pole")
    smaller = min(gate_total, out_total)
    if not smaller > 0:
        raise MeasureError("loop fit: the gates' and out's capacitance must be positive")

    def split(p, cm):
        return replace(p, cm=cm, cg=gate_total - cm, c2=out_total - cm)

    # 1/|T| at mid-band rises with cm, because cm takes the stage's gain and cg and c2 do not
    def midband_inverse(p, cm):
        return 1 / abs(return_ratio(split(p, cm), MIDBAND_FREQUENCY, load)[0])

    # r1 starts from the dominant pole's DC gain, which the Zobel network bends a little within
    # the pole's band, and is then scaled to |T| at the band's lower edge
    resistance = 1 / (1 / parameters.zo + 1 / (parameters.rf + load))
    p = replace(parameters, r1=dc_gain / (parameters.gm1 * parameters.gm2 * resistance * parameters.rf
                                          / (parameters.rf + load)))
    bottom = abs(value_at(frequency, ratio, DOMINANT_BAND[0], "loop fit"))
    for _ in range(passes):
        cm = _bisect_log(lambda value: midband_inverse(p, value), 1 / midband, 1e-3 * smaller, smaller,
                         "loop fit, Miller capacitance within the gates' and out's")
        p = fit_lead(split(p, cm), band_frequency, band_ratio, margin, crossover, load)
        p = replace(p, r1=p.r1 * bottom / abs(return_ratio(p, DOMINANT_BAND[0], load)[0]))

    # judge the fit below the crossover
    below = band_frequency <= crossover
    fitted = return_ratio(p, band_frequency[below], load)
    deviation = float(np.max(np.abs(fitted / band_ratio[below] - 1)))
    if deviation > tolerance:
        raise MeasureError(f"loop fit: the model's T deviates by {deviation:.1%}, more than {tolerance:.0%}")
    return p, deviation


def _sweep_end(sweep, points, what):
    """A one-dimensional finite sweep and its last points."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or sweep.size < points + 1 or not np.all(np.isfinite(sweep)):
        raise MeasureError(f"{what} needs at least {points + 1} finite points")
    return sweep, sweep[-points:]


def output_range(high_sweep, low_sweep, vdd, flat=RANGE_FLAT, points=RANGE_POINTS):
    """vlow and vdrop from out swept to each end, each end flat over its last points."""
    limits = []
    for name, sweep, pick in (("high", high_sweep, np.max), ("low", low_sweep, np.min)):
        sweep, end = _sweep_end(sweep, points, f"range: the {name} sweep")
        if end.max() - end.min() > flat:
            raise MeasureError(f"range: out still moves by {end.max() - end.min():.3g} V at the {name} end of its sweep")
        limits.append(float(pick(sweep)))
    high, low = limits
    if not vdd > high > low:
        raise MeasureError(f"range: limits {low:.4g} V and {high:.4g} V do not lie in order below vdd = {vdd:.4g} V")
    return low, vdd - high


def servo_range(high_sweep, low_sweep, points=RANGE_POINTS, flat=0.05):
    """Least magnitude of the servo's output current at the two ends of its sense sweep.

    The sweeps are Ys-signed (positive sinks), so the high end must be positive and the low end negative.
    """
    ends = []
    for name, sweep, sign in (("high", high_sweep, 1), ("low", low_sweep, -1)):
        _, end = _sweep_end(sweep, points, f"servo range: the {name} sweep")
        if not np.all(sign * end > 0):
            raise MeasureError(f"servo range: the {name} end has the wrong sign")
        if end.max() - end.min() > flat * abs(end).max():
            raise MeasureError(f"servo range: the current still moves at the {name} end of its sweep")
        ends.append(float(np.min(np.abs(end))))
    return min(ends)
