"""Bench measurements"""

import numpy as np

# coarsest simulator step allowed under a harmonic measurement, in periods
COARSEST_STEP = 1 / 40


class MeasureError(ValueError):
    """A figure that cannot be decided from the data it was given."""


# Traces

def clean_trace(time, *traces, name="trace"):
    """Return float copies of a time axis and its traces, checked and with repeated time points merged."""
    time = np.asarray(time, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]

    # check shape and values
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{name}: need at least 2 time points, got {time.size}")
    for trace in traces:
        if trace.shape != time.shape:
            raise MeasureError(f"{name}: trace length {trace.size} does not match time length {time.size}")
    for values in (time, *traces):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name}: NaN or infinite value")

    # merge repeated points
    steps = np.diff(time)
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0))
        raise MeasureError(f"{name}: time runs backwards at {time[where]:.9g} s")
    keep = np.append(steps > 0, True)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{name}: the record has no length in time")
    return (time[keep], *[trace[keep] for trace in traces])


def edge_tolerance(time):
    """Slack allowed when a window edge meets the end of a record printed with 9 digits."""
    return 1e-8 * max(abs(time[0]), abs(time[-1]))


def check_window(time, start, stop, what):
    """Raise unless the record covers [start, stop] and the window has length."""
    slack = edge_tolerance(time)
    if not stop > start:
        raise MeasureError(f"{what}: empty window {start:.9g} s to {stop:.9g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"{what}: window {start:.9g} s to {stop:.9g} s is not inside the record "
            f"{time[0]:.9g} s to {time[-1]:.9g} s")


def check_step(time, start, stop, max_step, what):
    """Raise if any time step that overlaps [start, stop] is longer than max_step."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    steps = np.diff(time[first:last + 1])
    if steps.size and steps.max() > max_step * (1 + 1e-6):
        raise MeasureError(
            f"{what}: time step {steps.max():.3g} s exceeds {max_step:.3g} s, "
            f"so the record is too coarse for this measurement")


def window_mean(time, values, start, stop, what="mean"):
    """Time average of a piecewise-linear trace over [start, stop] (trapezoid rule)."""
    time, values = clean_trace(time, values, name=what)
    check_window(time, start, stop, what)

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (stop - start)


def window_samples(time, values, start, stop):
    """Samples of a piecewise-linear trace on [start, stop], with its values at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.interp(points, time, values)


def crossings(time, values, level, direction):
    """Interpolated times where a trace crosses level, rising or falling."""
    above = values >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_time(time, control, direction, name="pd"):
    """Time of the single edge where a control signal crosses half its own maximum."""
    time, control = clean_trace(time, control, name=name)
    level = 0.5 * control.max()
    if not level > 0 or not control.min() < level:
        raise MeasureError(f"{name}: no swing across half its maximum ({control.max():.4g} V)")

    # take the one edge, with no opposite edge after it
    edges = crossings(time, control, level, direction)
    opposite = crossings(time, control, level, "fall" if direction == "rise" else "rise")
    word = {"rise": "rising", "fall": "falling"}[direction]
    if edges.size != 1:
        raise MeasureError(f"{name}: expected one {word} edge through {level:.4g} V, found {edges.size}")
    if np.any(opposite > edges[0]):
        raise MeasureError(f"{name}: returns after its {word} edge at {edges[0]:.9g} s")
    return float(edges[0])


# Harmonics

def resample(time, values, start, stop, count):
    """Uniform grid of count points from start, spaced (stop - start) / count, with stop excluded."""
    grid = start + (stop - start) * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def harmonic_phasors(time, values, frequency, start, periods, orders, points_per_period=512,
                     what="harmonics"):
    """Peak phasors X_k of a trace at k times frequency over whole periods from start.

    A trace A*cos(2*pi*k*f*t + phi) gives X_k = A*exp(j*phi), with t the absolute time.
    The trace is resampled by linear interpolation, because simulator time steps are uneven,
    and the DFT is then exact at every order below points_per_period / 2.
    """
    time, values = clean_trace(time, values, name=what)
    if not frequency > 0:
        raise MeasureError(f"{what}: frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"{what}: need a whole number of periods, got {periods}")
    period = 1.0 / frequency
    stop = start + periods * period
    check_window(time, start, stop, what)
    check_step(time, start, stop, period * COARSEST_STEP, what)

    orders = np.atleast_1d(np.asarray(orders, dtype=int))
    if orders.max() >= points_per_period // 2:
        raise MeasureError(f"{what}: order {orders.max()} is above the DFT's limit")
    count = int(periods) * points_per_period
    grid, samples = resample(time, values, start, stop, count)
    kernel = np.exp(-2j * np.pi * frequency * np.outer(orders, grid))
    return 2.0 / count * np.sum(kernel * samples, axis=1)


def periodic_fit(time, values, frequency, start, periods, orders=5, what="fit"):
    """DC level and peak phasors of harmonics 1 to orders over whole periods from start."""
    dc = window_mean(time, values, start, start + periods / frequency, what)
    phasors = harmonic_phasors(time, values, frequency, start, periods, np.arange(1, orders + 1), what=what)
    return dc, phasors


def fitted_waveform(time, dc, phasors, frequency):
    """Periodic waveform of a DC level and harmonic phasors, at absolute times."""
    time = np.asarray(time, dtype=float)
    orders = np.arange(1, len(phasors) + 1)
    rotation = np.exp(2j * np.pi * frequency * np.outer(time, orders))
    return dc + np.real(rotation @ np.asarray(phasors))


def settling_time(time, values, frequency, begin, start, periods, band, orders=5, what="settling"):
    """Last time after begin where a trace leaves its steady-state waveform by more than band.

    The steady state is fitted over whole periods from start (DC and harmonics, phase included),
    and the time is interpolated between the samples either side of the last exit from the band.
    Returns that time, the DC level and the phasors of the fit.
    """
    time, values = clean_trace(time, values, name=what)
    if not band > 0:
        raise MeasureError(f"{what}: band must be positive, got {band}")
    if not begin < start:
        raise MeasureError(f"{what}: the fit window at {start:.9g} s must start after {begin:.9g} s")
    dc, phasors = periodic_fit(time, values, frequency, start, periods, orders, what)

    # find the last sample outside the band
    error = np.abs(values - fitted_waveform(time, dc, phasors, frequency))
    outside = np.flatnonzero((error > band) & (time >= begin))
    if outside.size == 0:
        raise MeasureError(f"{what}: within the band from {begin:.9g} s on, so no settling was seen")
    last = outside[-1]
    if last + 1 >= time.size or time[last + 1] > start:
        raise MeasureError(
            f"{what}: outside the band until {time[last] * 1e6:.4g} us, not settled before the fit window "
            f"at {start * 1e6:.4g} us")

    # interpolate the exit between samples
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    settle = time[last] + fraction * (time[last + 1] - time[last])
    return float(settle), dc, phasors


def principal_degrees(angle_radians):
    """Angle in degrees in (-180, 180]."""
    degrees = float(np.degrees(angle_radians))
    return 180.0 if degrees <= -180.0 else degrees


def require_finite(figures, what):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{what}: {name} is not a finite number")
    return figures


def constant_value(values, what, relative=1e-3, positive=True):
    """Mean of a column that must be constant and, unless told otherwise, positive (for example Rf in ohm)."""
    values = np.asarray(values, dtype=float)
    if values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: NaN or infinite value")
    mean = float(values.mean())
    if positive and not mean > 0:
        raise MeasureError(f"{what}: must be positive, got {mean:.6g}")
    if mean == 0 or values.max() - values.min() > relative * abs(mean):
        raise MeasureError(f"{what}: varies from {values.min():.6g} to {values.max():.6g}, expected a constant")
    return mean


# Benches

def gm_figures(time, vin, iout, rf, frequency=500e3, periods=8, record_periods=20, orders=9):
    """Transconductance, phase and distortion over the last whole periods of the record."""
    time, vin, iout, rf = clean_trace(time, vin, iout, rf, name="gm")
    period = 1.0 / frequency
    if time[-1] - time[0] < record_periods * period - edge_tolerance(time):
        raise MeasureError(
            f"gm: record is {(time[-1] - time[0]) / period:.3g} periods, need {record_periods}")
    start = time[-1] - periods * period

    # take phasors of both signals
    harmonics = np.arange(1, orders + 1)
    current = harmonic_phasors(time, iout, frequency, start, periods, harmonics, what="gm iout")
    voltage = harmonic_phasors(time, vin, frequency, start, periods, [1], what="gm vin")[0]
    if abs(voltage) == 0 or abs(current[0]) == 0:
        raise MeasureError("gm: fundamental of vin or iout is zero")
    resistance = constant_value(window_samples(time, rf, start, time[-1]), "gm rf")

    # form the figures
    gain = current[0] / voltage
    fundamental = abs(current[0])
    distortion = np.sqrt(np.sum(np.abs(current[1:]) ** 2))
    with np.errstate(divide="ignore"):
        figures = {
            "gm_error_pct": (abs(gain) * resistance - 1) * 100,
            "gm_phase_deg": principal_degrees(np.angle(gain)),
            "thd_dbc": 20 * np.log10(distortion / fundamental),
            "hd2_dbc": 20 * np.log10(abs(current[1]) / fundamental),
            "hd3_dbc": 20 * np.log10(abs(current[2]) / fundamental),
            "iout_pp_ma": 2 * fundamental * 1e3,
        }
    return require_finite(figures, "gm")


def drive_figures(time, vin, iout, rf, pd, viref, frequency=500e3, window=(10e-6, 18e-6), tolerance=0.02,
                  orders=5, average=1e-6):
    """Function error, wake-up time and wake excess after pd falls, and the reference step.

    The wake-up time ends where iout last leaves its final waveform, fitted over the window,
    by more than tolerance times its fundamental amplitude. The wake excess is the largest
    magnitude of iout from pd falling to the window, over the command amplitude Vin/Rf, less one,
    so a current of either sign beyond the command amplitude reads positive. Returns the figures
    and the pd fall time in s.
    """
    time, vin, iout, rf, pd, viref = clean_trace(time, vin, iout, rf, pd, viref, name="drive")
    wake = edge_time(time, pd, "fall")

    # measure the final amplitude over whole periods
    start, stop = window
    if not wake < start:
        raise MeasureError(f"drive: pd falls at {wake * 1e6:.4g} us, after the window starts at {start * 1e6:.4g} us")
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"drive: window {start:.9g} s to {stop:.9g} s holds no whole period")
    check_window(time, start, stop, "drive function window")
    current = harmonic_phasors(time, iout, frequency, start, periods, [1], what="drive iout")[0]
    voltage = harmonic_phasors(time, vin, frequency, start, periods, [1], what="drive vin")[0]
    resistance = constant_value(window_samples(time, rf, start, stop), "drive rf")
    final = abs(current)
    if final == 0 or abs(voltage) == 0:
        raise MeasureError("drive: fundamental of vin or iout is zero")

    # find where iout last leaves its final waveform
    settle, _, _ = settling_time(time, iout, frequency, wake, start, periods, tolerance * final, orders,
                                 "drive wake")

    # take the largest current of either sign during the wake
    command = abs(voltage) / resistance
    largest = np.abs(window_samples(time, iout, wake, start)).max()

    # average the reference either side of the edge
    off = window_mean(time, viref, wake - average, wake, "drive viref before pd falls")
    on = window_mean(time, viref, time[-1] - average, time[-1], "drive viref at the end")

    figures = {
        "function_error_pct": (final / command - 1) * 100,
        "wake_us": (settle - wake) * 1e6,
        "wake_excess_pct": (largest / command - 1) * 100,
        "viref_off_v": off,
        "viref_on_v": on,
        "viref_step_mv": (on - off) * 1e3,
    }
    return require_finite(figures, "drive"), wake


def command_fraction(time, vin, at, frequency=500e3, window=(10e-6, 18e-6)):
    """Input at one instant over its fundamental amplitude, the amplitude taken over the window."""
    time, vin = clean_trace(time, vin, name="command")
    start, stop = window
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"command: window {start:.9g} s to {stop:.9g} s holds no whole period")
    amplitude = abs(harmonic_phasors(time, vin, frequency, start, periods, [1], what="command vin")[0])
    if amplitude == 0:
        raise MeasureError("command: fundamental of vin is zero")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"command: {at:.9g} s is outside the record")
    return float(np.interp(at, time, vin) / amplitude)


def drive_cases(cases):
    """Figures of the drive bench's wake cases, with the worst wake-up time and wake excess.

    cases maps each case name to the figures of drive_figures. Returns the figures, with every
    case's wake_us and wake_excess_pct under its own name, and the names of the worst cases.
    """
    if not cases:
        raise MeasureError("drive: no wake cases")
    figures = {}
    worst = {}
    for name in ("wake_us", "wake_excess_pct"):
        values = {case: case_figures[name] for case, case_figures in cases.items()}
        worst[name] = max(values, key=lambda case: values[case])
        figures[name] = values[worst[name]]
    for case, case_figures in cases.items():
        figures[f"wake_{case}_us"] = case_figures["wake_us"]
        figures[f"wake_excess_{case}_pct"] = case_figures["wake_excess_pct"]
    return require_finite(figures, "drive"), worst


def compliance_level(time, vin, iout, rf, frequency=500e3, periods=4, settle=4e-6, orders=9):
    """Excess over the command, Gm error and THD at one vret level, over the last whole periods.

    The excess is the largest of the positive peak, the negative peak's magnitude and the
    fundamental, over the command amplitude Vin/Rf, less one.
    """
    time, vin, iout, rf = clean_trace(time, vin, iout, rf, name="compliance")
    start = time[-1] - periods / frequency
    if start < time[0] + settle - edge_tolerance(time):
        raise MeasureError(
            f"compliance: record is {(time[-1] - time[0]) * 1e6:.4g} us, need {settle * 1e6:.4g} us "
            f"of settling and {periods} periods")

    # take harmonics, Rf and peaks
    current = harmonic_phasors(time, iout, frequency, start, periods, np.arange(1, orders + 1),
                               what="compliance iout")
    voltage = harmonic_phasors(time, vin, frequency, start, periods, [1], what="compliance vin")[0]
    if abs(voltage) == 0:
        raise MeasureError("compliance: fundamental of vin is zero")
    if abs(current[0]) == 0:
        raise MeasureError("compliance: fundamental of iout is zero")
    resistance = constant_value(window_samples(time, rf, start, time[-1]), "compliance rf")
    command = abs(voltage) / resistance
    samples = window_samples(time, iout, start, time[-1])
    fundamental = abs(current[0])

    largest = max(samples.max(), -samples.min(), fundamental)
    with np.errstate(divide="ignore"):
        figures = {
            "excess_pct": (largest / command - 1) * 100,
            "gm_error_pct": (fundamental / command - 1) * 100,
            "thd_dbc": 20 * np.log10(np.sqrt(np.sum(np.abs(current[1:]) ** 2)) / fundamental),
            "positive_pct": (samples.max() / command - 1) * 100,
            "negative_pct": (-samples.min() / command - 1) * 100,
        }
    return require_finite(figures, "compliance")


def compliance_figures(levels, nominal=1.0, gm_tolerance=1.0, judged=(0.5, 2.0)):
    """Worst excess over the judged vret levels, and the span of levels around nominal where |Gm error| holds.

    levels maps each vret in V to the figures of compliance_level. The excess is judged on the
    levels from judged[0] to judged[1] only, and every level's excess, Gm error and THD is
    printed. Returns the figures, the level of the worst excess, and the span's lowest and
    highest vret (None when Gm misses at nominal).
    """
    if not levels:
        raise MeasureError("compliance: no vret levels")
    voltages = sorted(levels)
    if not any(abs(voltage - nominal) < 1e-6 for voltage in voltages):
        raise MeasureError(f"compliance: no level at the nominal vret of {nominal:g} V")

    # pick the worst excess in the judged range
    inside = [voltage for voltage in voltages if judged[0] - 1e-6 <= voltage <= judged[1] + 1e-6]
    if not inside:
        raise MeasureError(f"compliance: no level from {judged[0]:g} to {judged[1]:g} V")
    worst = max(inside, key=lambda voltage: levels[voltage]["excess_pct"])

    # widen the span from nominal while Gm holds
    holds = [abs(levels[voltage]["gm_error_pct"]) <= gm_tolerance for voltage in voltages]
    span = contiguous_run(voltages, holds, nominal)

    figures = {"excess_pct": levels[worst]["excess_pct"]}
    if span is not None:
        figures["span_low_v"], figures["span_high_v"] = span
    for voltage in voltages:
        suffix = f"{round(voltage * 1000):d}mv"
        figures[f"excess_pct_{suffix}"] = levels[voltage]["excess_pct"]
        figures[f"gm_error_pct_{suffix}"] = levels[voltage]["gm_error_pct"]
        if "thd_dbc" in levels[voltage]:
            figures[f"thd_dbc_{suffix}"] = levels[voltage]["thd_dbc"]
    return require_finite(figures, "compliance"), worst, span


def contiguous_run(voltages, holds, nominal):
    """Lowest and highest of the sorted voltages around nominal over which holds stays true, or None."""
    index = next(i for i, voltage in enumerate(voltages) if abs(voltage - nominal) < 1e-6)
    if not holds[index]:
        return None
    low = high = index
    while low > 0 and holds[low - 1]:
        low -= 1
    while high < len(voltages) - 1 and holds[high + 1]:
        high += 1
    return voltages[low], voltages[high]


def compliance_window(levels, nominal=1.0, gm_tolerance=1.0, thd_limit=-50.0, resolution=0.05):
    """Edges of the vret window around nominal where |Gm error| and THD both hold.

    Each edge is the outermost level that holds, and the first level beyond it, which misses,
    must lie within resolution of it, so the true edge is known to that resolution. Returns the
    lowest and highest vret of the window, or None when nominal itself misses.
    """
    voltages = sorted(levels)
    if not any(abs(voltage - nominal) < 1e-6 for voltage in voltages):
        raise MeasureError(f"compliance window: no level at the nominal vret of {nominal:g} V")
    for voltage in voltages:
        if "thd_dbc" not in levels[voltage] or "gm_error_pct" not in levels[voltage]:
            raise MeasureError(f"compliance window: no Gm error or THD at vret = {voltage:g} V")
    holds = [abs(levels[voltage]["gm_error_pct"]) <= gm_tolerance and levels[voltage]["thd_dbc"] <= thd_limit
             for voltage in voltages]
    window = contiguous_run(voltages, holds, nominal)
    if window is None:
        return None

    # check that a missing level bounds each edge closely
    low, high = voltages.index(window[0]), voltages.index(window[1])
    for edge, beyond, word in ((low, low - 1, "lower"), (high, high + 1, "upper")):
        if not 0 <= beyond < len(voltages):
            raise MeasureError(f"compliance window: holds to {voltages[edge]:g} V, the end of the levels, "
                               f"so its {word} edge is not found")
        if abs(voltages[beyond] - voltages[edge]) > resolution + 1e-9:
            raise MeasureError(f"compliance window: its {word} edge lies between {voltages[edge]:g} and "
                               f"{voltages[beyond]:g} V, coarser than {resolution * 1e3:g} mV")
    return window


def leadoff_figures(time, vin, iout, rf, link, frequency=500e3, window=(36e-6, 44e-6), tolerance=0.02,
                    orders=5):
    """Recovery of iout after the electrode is reconnected.

    The recovery ends where iout last leaves its final waveform, fitted over the window, by more
    than tolerance times the command Vin/Rf; the final amplitude must itself be within tolerance
    of the command. Returns the figures and the reconnection time in s.
    """
    time, vin, iout, rf, link = clean_trace(time, vin, iout, rf, link, name="leadoff")
    reconnect = edge_time(time, link, "rise", name="leadoff link")

    # measure the command and the final amplitude over whole periods
    start, stop = window
    periods = int(np.floor((stop - start) * frequency + 1e-6))
    if periods < 1:
        raise MeasureError(f"leadoff: window {start:.9g} s to {stop:.9g} s holds no whole period")
    check_window(time, start, stop, "leadoff window")
    voltage = harmonic_phasors(time, vin, frequency, start, periods, [1], what="leadoff vin")[0]
    if abs(voltage) == 0:
        raise MeasureError("leadoff: fundamental of vin is zero")
    command = abs(voltage) / constant_value(window_samples(time, rf, start, stop), "leadoff rf")
    _, current = periodic_fit(time, iout, frequency, start, periods, orders, "leadoff iout")
    error = abs(current[0]) / command - 1
    if abs(error) > tolerance:
        raise MeasureError(
            f"leadoff: the current does not return within {tolerance:.0%} of the command, "
            f"its final amplitude is {error * 100:+.2f}% off")

    # find where iout last leaves its final waveform
    settle, _, _ = settling_time(time, iout, frequency, reconnect, start, periods, tolerance * command, orders,
                                 "leadoff iout")
    figures = {
        "recovery_us": (settle - reconnect) * 1e6,
        "final_error_pct": error * 100,
    }
    return require_finite(figures, "leadoff"), reconnect


def period_statistics(time, values, frequency, start, periods, points_per_period=128):
    """Mean and fundamental amplitude of each whole period from start."""
    stop = start + periods / frequency
    _, samples = resample(time, values, start, stop, periods * points_per_period)
    samples = samples.reshape(periods, points_per_period)
    kernel = np.exp(-2j * np.pi * np.arange(points_per_period) / points_per_period)
    return samples.mean(axis=1), 2.0 / points_per_period * np.abs(samples @ kernel)


def recovery_figures(time, vin, iout, rf, pd, viout, vret, frequency=500e3, current_tolerance=0.02,
                     voltage_tolerance=0.05, reference_periods=4):
    """Time from pd falling until the current is within tolerance of the command and V(iout) near vret.

    Each whole period after pd falls is judged by its fundamental amplitude against Vin/Rf and
    by its mean of V(iout) - vret. Returns the figures, the pd fall time in s and whether the
    last period met both bands.
    """
    time, vin, iout, rf, pd, viout, vret = clean_trace(time, vin, iout, rf, pd, viout, vret, name="recovery")
    wake = edge_time(time, pd, "fall")
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] + edge_tolerance(time) - wake) / period))
    if periods < reference_periods:
        raise MeasureError(f"recovery: {periods} whole periods after pd falls, need {reference_periods}")
    check_step(time, wake, wake + periods * period, period * COARSEST_STEP, "recovery")

    # take the command from the last periods
    start = wake + (periods - reference_periods) * period
    voltage = harmonic_phasors(time, vin, frequency, start, reference_periods, [1], what="recovery vin")[0]
    if abs(voltage) == 0:
        raise MeasureError("recovery: fundamental of vin is zero")
    command = abs(voltage) / constant_value(window_samples(time, rf, wake, time[-1]), "recovery rf")

    # judge every period after pd falls
    _, amplitude = period_statistics(time, iout, frequency, wake, periods)
    shift, _ = period_statistics(time, viout - vret, frequency, wake, periods)
    current_error = amplitude / command - 1
    ends = wake + period * np.arange(1, periods + 1)

    figures = {
        "record_ms": (ends[-1] - wake) * 1e3,
        "end_error_pct": current_error[-1] * 100,
        "end_shift_mv": shift[-1] * 1e3,
    }
    current_out = np.flatnonzero(np.abs(current_error) > current_tolerance)
    voltage_out = np.flatnonzero(np.abs(shift) > voltage_tolerance)
    recovered = True
    for name, outside in (("current_ms", current_out), ("shift_ms", voltage_out)):
        if outside.size and outside[-1] == periods - 1:
            recovered = False
            continue
        figures[name] = (ends[outside[-1]] - wake) * 1e3 if outside.size else 0.0
    if recovered:
        figures["recovery_ms"] = max(figures["current_ms"], figures["shift_ms"])
    figures["recovered"] = 1.0 if recovered else 0.0
    return require_finite(figures, "recovery"), wake, recovered


def idle_figures(time, iout, idd, average=1e-6):
    """Output and supply current averaged over the end of the record."""
    time, iout, idd = clean_trace(time, iout, idd, name="idle")
    start = time[-1] - average
    figures = {
        "idc_ua": window_mean(time, iout, start, time[-1], "idle iout") * 1e6,
        "idd_ma": window_mean(time, idd, start, time[-1], "idle idd") * 1e3,
    }
    return require_finite(figures, "idle")


def impedance_at(frequency, voltage, current, at, what="impedance"):
    """Complex voltage / current at one frequency, interpolated in log f if it is not a sweep point.

    Magnitude is interpolated as log|Z| and phase as the unwrapped angle, both against log f.
    """
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 1 or voltage.shape != frequency.shape or current.shape != frequency.shape:
        raise MeasureError(f"{what}: frequency and data do not match")
    for values in (frequency, voltage, current):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{what}: NaN or infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequency must be positive and rising")
    if np.any(current == 0):
        raise MeasureError(f"{what}: current is zero at some frequency")
    impedance = voltage / current

    # take a sweep point directly
    match = np.flatnonzero(np.abs(frequency - at) <= 1e-9 * at)
    if match.size:
        return complex(impedance[match[0]])
    if at < frequency[0] or at > frequency[-1]:
        raise MeasureError(f"{what}: {at:.6g} Hz is outside the sweep {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz")

    # interpolate between neighbours
    axis = np.log(frequency)
    magnitude = np.exp(np.interp(np.log(at), axis, np.log(np.abs(impedance))))
    phase = np.interp(np.log(at), axis, np.unwrap(np.angle(impedance)))
    return complex(magnitude * np.exp(1j * phase))


def zout_figures(frequency, viout, iiout, at=500e3):
    """Output impedance at the signal frequency.

    viout is the AC voltage at the iout pin and iiout the AC current into the pin from the
    test source, so a capacitive output reads a negative phase.
    """
    impedance = impedance_at(frequency, viout, iiout, at, "zout")
    figures = {
        "zout_kohm": abs(impedance) / 1e3,
        "zout_phase_deg": principal_degrees(np.angle(impedance)),
    }
    return require_finite(figures, "zout")


def tian_return_ratio(vx_voltage_run, ix_current_run):
    """Return ratio T of a loop broken by Tian's probe, positive at low frequency for negative feedback.

    The probe is placed in series with the loop, between the driver side (drv) and the load
    side (ld). The deck copies it as written, with its own sweep::

        * Tian probe: drv is the driver side, ld the load side
        vprobe ld drv dc 0 ac 1
        iprobe 0 ld dc 0 ac 0
        .control
        ac dec 50 1k 1g
        let vx = v(ld)
        let ix = i(vprobe)
        wrdata loop_v.dat vx ix
        alter vprobe acmag = 0
        alter iprobe acmag = 1
        ac dec 50 1k 1g
        let vx = v(ld)
        let ix = i(vprobe)
        wrdata loop_i.dat vx ix
        .endc

    The first run is the voltage run (vprobe at 1, iprobe at 0) and the second the current
    run (vprobe at 0, iprobe at 1, pushing current into ld). ix is ngspice's own branch
    current, positive from ld through vprobe to drv. Only vx of the voltage run and ix of
    the current run enter T. The sweep must reach past the frequency where the phase of T
    falls through -180 deg.

    Derivation, after Tian et al., "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001, which combines Middlebrook's two injections in one probe.
    The voltage run gives Tv = -v(drv)/v(ld) = (1 - a)/a with a = vx.
    The current run gives Ti = -i(drv to ld)/i(into ld) = b/(1 - b) with b = ix.
    Middlebrook's 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) then reduces to
    T = (b - a)/(1 + a - b).
    """
    a = np.asarray(vx_voltage_run, dtype=complex)
    b = np.asarray(ix_current_run, dtype=complex)
    if a.shape != b.shape:
        raise MeasureError("loop: the two runs have different lengths")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("loop: NaN or infinite value")
    denominator = 1 + a - b
    if np.any(denominator == 0):
        raise MeasureError("loop: the probe readings give an infinite return ratio")
    return (b - a) / denominator


def falling_through(axis, values, level):
    """First interpolated axis value where values fall through level, or None."""
    below = values < level
    index = np.flatnonzero(~below[:-1] & below[1:])
    if index.size == 0:
        return None
    i = index[0]
    fraction = (values[i] - level) / (values[i] - values[i + 1])
    return axis[i] + fraction * (axis[i + 1] - axis[i])


def phase_margin(frequency, ratio, what="loop"):
    """Phase margin and crossover of a return ratio T(f), with its unwrapped phase and gain.

    Returns (margin in deg, crossover in Hz, phase in deg, gain in dB, log10 of frequency).
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or ratio.shape != frequency.shape:
        raise MeasureError(f"{what}: need at least 2 frequency points with one T each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise MeasureError(f"{what}: NaN or infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: frequency must be positive and rising")
    if np.any(ratio == 0):
        raise MeasureError(f"{what}: T is zero at some frequency")

    # unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) >= 135:
        raise MeasureError(
            f"{what}: T has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not positive for negative feedback; "
            "check the probe polarity")
    gain_db = 20 * np.log10(np.abs(ratio))
    axis = np.log10(frequency)

    # find the crossover and the phase there
    crossing = falling_through(axis, gain_db, 0.0)
    if crossing is None:
        raise MeasureError(
            f"{what}: |T| does not fall through 1 in the sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    margin = 180 + np.interp(crossing, axis, phase)
    return margin, 10 ** crossing, phase, gain_db, axis


def loop_figures(frequency, ratio):
    """Phase margin, crossover, gain margin and low-frequency gain of a return ratio T(f)."""
    margin, crossover, phase, gain_db, axis = phase_margin(frequency, ratio)

    # find where the phase first reaches -180 deg
    inversion = falling_through(axis, phase, -180.0)
    if inversion is None:
        raise MeasureError(
            f"loop: the phase of T does not reach -180 deg by {10 ** axis[-1]:.4g} Hz, so the gain margin is unknown")
    figures = {
        "pm_deg": margin,
        "crossover_mhz": crossover / 1e6,
        "gain_margin_db": -np.interp(inversion, axis, gain_db),
        "t_lf_db": gain_db[0],
    }
    return require_finite(figures, "loop")


def headroom_figures(time, columns):
    """Least Vds - Vdsat over every device and the whole record, and the device where it occurs."""
    if not columns:
        raise MeasureError("headroom: no m_ columns")
    worst_name, worst_value = None, np.inf
    for name, values in sorted(columns.items()):
        _, values = clean_trace(time, values, name=f"headroom {name}")
        least = float(values.min())
        if least < worst_value:
            worst_name, worst_value = name, least
    return require_finite({"headroom_mv": worst_value * 1e3}, "headroom"), worst_name


def pdoff_figures(time, iout, pd, viref, delay=1e-6, average=1e-6):
    """Largest output current from delay after pd rises to the end, and V(iref) across the pd edge."""
    time, iout, pd, viref = clean_trace(time, iout, pd, viref, name="pdoff")
    edge = edge_time(time, pd, "rise")
    start = edge + delay
    if time[-1] < start - edge_tolerance(time):
        raise MeasureError(
            f"pdoff: record ends {(time[-1] - edge) * 1e6:.4g} us after pd rises, need {delay * 1e6:.4g} us")
    if not np.any(time > start):
        raise MeasureError("pdoff: no samples after the settling delay")
    samples = window_samples(time, iout, start, time[-1])
    on = window_mean(time, viref, edge - average, edge, "pdoff viref before pd rises")
    off = window_mean(time, viref, time[-1] - average, time[-1], "pdoff viref at the end")
    figures = {
        "ioff_ua": float(np.abs(samples).max()) * 1e6,
        "viref_run_v": on,
        "viref_pd_v": off,
        "viref_entry_mv": (off - on) * 1e3,
    }
    return require_finite(figures, "pdoff"), edge


def leakage_figures(sweep, iout):
    """Largest output current over a DC sweep."""
    sweep = np.asarray(sweep, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if iout.ndim != 1 or iout.size < 1 or sweep.shape != iout.shape:
        raise MeasureError("pdoff_dc: sweep and iout do not match")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(iout))):
        raise MeasureError("pdoff_dc: NaN or infinite value")
    return require_finite({"ileak_ua": float(np.abs(iout).max()) * 1e6}, "pdoff_dc")


def zoff_figures(frequency, viout, iiout, at=500e3):
    """Output impedance in power-down at the signal frequency, with the columns of zout_figures."""
    impedance = impedance_at(frequency, viout, iiout, at, "pdoff_ac")
    return require_finite({"zoff_kohm": abs(impedance) / 1e3}, "pdoff_ac")


# Servo

def servo_loop_figures(frequency, viout, vsense, what="servo"):
    """Phase margin and crossover of the servo loop, broken by a voltage probe at its sense gate.

    The probe source sits between iout and the gate, and the gate draws no current, so the
    return ratio is exactly T = -v(iout)/v(gate).
    """
    viout = np.asarray(viout, dtype=complex)
    vsense = np.asarray(vsense, dtype=complex)
    if viout.shape != vsense.shape:
        raise MeasureError(f"{what}: v(iout) and v(gate) have different lengths")
    if not (np.all(np.isfinite(viout)) and np.all(np.isfinite(vsense))):
        raise MeasureError(f"{what}: NaN or infinite value")
    if np.any(vsense == 0):
        raise MeasureError(f"{what}: the gate voltage is zero at some frequency")
    margin, crossover, phase, gain_db, axis = phase_margin(frequency, -viout / vsense, what)

    # at low frequency the servo loop is a gain (bleed) or an integrator (blocking capacitor)
    if not -100 < phase[0] < 10:
        raise MeasureError(
            f"{what}: T has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, neither a gain nor an integrator, "
            "so check the probe polarity")

    # a second crossing would make the margin meaningless
    if np.any(gain_db[axis > np.log10(crossover)] >= 0):
        raise MeasureError(f"{what}: |T| rises through 1 again above the crossover at {crossover:.4g} Hz")
    figures = {"pm_deg": margin, "crossover_hz": crossover, "t_lf_db": gain_db[0]}
    return require_finite(figures, what)


def worst_case(values):
    """Least value of a dict of named values, and its name."""
    if not values:
        raise MeasureError("no cases to compare")
    name = min(values, key=lambda key: values[key])
    return values[name], name


def noise_block(vector):
    """Block instance of an ngspice noise vector name, or None for a top-level device."""
    parts = vector[len("onoise_"):].split(".")
    return parts[1] if len(parts) >= 3 else None


def noise_figures(spectra, servo, driver, relative=1e-3):
    """Output noise of the servo's devices and of the driver's other blocks, from one noise point.

    spectra maps ngspice's noise vectors (onoise_spectrum and every onoise_<device>[_<source>])
    to one density each. A device's total is the vector that no other vector extends, and the
    totals must add in power to onoise_spectrum. servo and driver are sets of block instances.
    """
    if "onoise_spectrum" not in spectra:
        raise MeasureError("noise: onoise_spectrum is missing")
    names = [name for name in spectra if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and (name.startswith(other + "_") or name.startswith(other + " "))
                         for other in names)]
    if not totals:
        raise MeasureError("noise: no device noise vectors")
    values = {name: float(spectra[name]) for name in totals}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise MeasureError("noise: a device's noise is negative or not a finite number")

    # check the shares against the total
    total = float(spectra["onoise_spectrum"])
    summed = np.sqrt(sum(value ** 2 for value in values.values()))
    if not total > 0 or abs(summed - total) > relative * total:
        raise MeasureError(f"noise: the devices' shares add to {summed:.6g}, not to onoise_spectrum {total:.6g}")

    # group by block
    def share(blocks):
        found = [value for name, value in values.items() if noise_block(name) in blocks]
        if not found:
            raise MeasureError(f"noise: no device of {', '.join(sorted(blocks))}")
        return float(np.sqrt(sum(value ** 2 for value in found)))

    servo_noise = share(servo)
    driver_noise = share(driver)
    figures = {
        "noise_total_pa": total * 1e12,
        "noise_servo_pa": servo_noise * 1e12,
        "noise_driver_pa": driver_noise * 1e12,
        "noise_ratio": servo_noise / driver_noise,
    }
    return require_finite(figures, "noise")


# Blocking capacitor at full drive

def cycle_means(time, values, frequency, start, what="cycle means"):
    """Mean of a trace over each whole period from start to the end of the record.

    Returns the middle times and the means.
    """
    time, values = clean_trace(time, values, name=what)
    period = 1.0 / frequency
    count = int(np.floor((time[-1] + edge_tolerance(time) - start) / period))
    if count < 1:
        raise MeasureError(f"{what}: less than one period after {start:.9g} s")
    check_window(time, start, start + count * period, what)
    edges = start + period * np.arange(count + 1)

    # integrate the piecewise-linear trace once, then read it at every edge
    running = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    at_edges = np.interp(edges, time, values)
    integral = running[index] + 0.5 * (values[index] + at_edges) * (edges - time[index])
    return edges[:-1] + period / 2, np.diff(integral) / period


def mode_basis(time, poles):
    """Columns exp(p t) for real poles, exp(a t) cos(b t) and sin(b t) for each complex pair."""
    columns = []
    done = set()
    for index, pole in enumerate(poles):
        if index in done:
            continue
        if abs(pole.imag) <= 1e-9 * abs(pole):
            columns.append(np.exp(pole.real * time))
            continue
        partner = [k for k in range(len(poles)) if k != index and k not in done
                   and abs(poles[k] - np.conj(pole)) <= 1e-6 * abs(pole)]
        if not partner:
            raise MeasureError(f"a complex pole {pole:.6g} has no conjugate")
        done.add(partner[0])
        columns.append(np.exp(pole.real * time) * np.cos(abs(pole.imag) * time))
        columns.append(np.exp(pole.real * time) * np.sin(abs(pole.imag) * time))
    return np.column_stack(columns)


def settled_value(time, values, poles, what="settled value"):
    """Final value of a record that relaxes through known poles, by least squares.

    Fits values = a + sum of the modes of poles (rad/s) and returns a, the rms residual and
    the part of the fitted transient still left at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    poles = np.asarray(poles, dtype=complex)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"{what}: times and values do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and np.all(np.isfinite(poles))):
        raise MeasureError(f"{what}: NaN or infinite value")
    if np.any(poles.real >= 0):
        raise MeasureError(f"{what}: a pole is not in the left half plane, so nothing settles")
    if time.size < 3 * (poles.size + 1):
        raise MeasureError(f"{what}: {time.size} points are too few to fit {poles.size} modes")

    # fit from the start of the record so the modes stay well scaled
    since = time - time[0]
    modes = mode_basis(since, poles)
    matrix = np.column_stack((np.ones_like(since), modes))
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    fitted = matrix @ solution
    residual = float(np.sqrt(np.mean((values - fitted) ** 2)))
    remaining = float(fitted[-1] - solution[0])
    return float(solution[0]), residual, remaining


def first_order_fit(frequency, admittance, band=(0.1, 10e3), tolerance=0.1, what="servo fit"):
    """G0 and pole frequency of Ys = G0/(1 + jf/fp) fitted to a measured admittance over a band.

    1/Ys = (1 + jf/fp)/G0 is linear in 1/G0 and 1/(G0 fp), which a least-squares fit weighted
    by |Ys| finds directly. Returns G0, fp and the largest relative deviation of the fit in the
    band, which must stay within tolerance for the servo to count as first order.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or admittance.shape != frequency.shape:
        raise MeasureError(f"{what}: frequency and admittance do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise MeasureError(f"{what}: NaN or infinite value")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{what}: fewer than 10 points from {band[0]:.4g} Hz to {band[1]:.4g} Hz")
    if np.any(admittance[inside] == 0):
        raise MeasureError(f"{what}: the admittance is zero at some frequency")
    frequency = frequency[inside]
    admittance = admittance[inside]

    # fit the inverse, each point weighted by the admittance it stands for
    weight = np.abs(admittance)
    inverse = 1 / admittance
    matrix = np.vstack((np.column_stack((weight, np.zeros_like(weight))),
                        np.column_stack((np.zeros_like(weight), weight * frequency))))
    target = np.concatenate((weight * inverse.real, weight * inverse.imag))
    (resistance, slope), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if not resistance > 0 or not slope > 0:
        raise MeasureError(f"{what}: the admittance does not fall as one pole with a positive DC value")
    g0 = 1 / resistance
    pole = resistance / slope
    deviation = float(np.max(np.abs(g0 / (1 + 1j * frequency / pole) / admittance - 1)))
    if deviation > tolerance:
        raise MeasureError(f"{what}: the first-order fit deviates by {deviation:.1%}, more than {tolerance:.0%}")
    return g0, pole, deviation


def blocking_poles(g0, pole, bleed, electrode, blocking):
    """Slow poles in rad/s of a first-order servo G0/(1 + s/wp) on an electrode behind its blocking capacitor.

    They are the roots of G0 (1 + s Rl Cb) + (1/Rb)(1 + s/wp)(1 + s Rl Cb) + s Cb (1 + s/wp), with the
    bleed Rb in parallel and the electrode Rl in series with Cb. The driver's own output admittance
    and the load capacitance are left out, being below a thousandth of the servo's there.
    """
    values = np.array([g0, pole, bleed, electrode, blocking], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("blocking poles: G0, fp, bleed, electrode and capacitor must be positive")
    wp = 2 * np.pi * pole
    tau = electrode * blocking
    return np.roots([tau / (bleed * wp) + blocking / wp,
                     g0 * tau + (tau + 1 / wp) / bleed + blocking,
                     g0 + 1 / bleed])


def blocking_figures(time, viout, vret, frequency, poles, skip=10e-6, min_duration=0.5e-3):
    """Settled shift of V(iout) from vret at full drive, fitted through the slow poles.

    Returns the shift in mV with the fit's rms residual and the transient still left at the end
    of the record (both in uV), and the shift over the last whole period.
    """
    time, viout, vret = clean_trace(time, viout, vret, name="blocking")
    if time[-1] - time[0] < min_duration - edge_tolerance(time):
        raise MeasureError(
            f"blocking: record is {(time[-1] - time[0]) * 1e3:.4g} ms, need {min_duration * 1e3:.4g} ms")
    reference = constant_value(vret, "blocking vret")
    middle, means = cycle_means(time, viout, frequency, time[0] + skip, "blocking iout")
    settled, residual, remaining = settled_value(middle, means, poles, "blocking fit")
    figures = {
        "shift_mv": (settled - reference) * 1e3,
        "residual_uv": residual * 1e6,
        "remaining_uv": remaining * 1e6,
        "end_mv": (means[-1] - reference) * 1e3,
    }
    return require_finite(figures, "blocking")
