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


def constant_value(values, what, relative=1e-3):
    """Mean of a column that must be constant and positive (for example Rf in ohm)."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: NaN or infinite value")
    mean = float(values.mean())
    if not mean > 0:
        raise MeasureError(f"{what}: must be positive, got {mean:.6g}")
    if values.max() - values.min() > relative * mean:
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
    """Function error and wake-up time after pd falls, and the reference step.

    The wake-up time ends where iout last leaves its final waveform, fitted over the window,
    by more than tolerance times its fundamental amplitude. Returns the figures and the pd fall
    time in s.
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

    # average the reference either side of the edge
    off = window_mean(time, viref, wake - average, wake, "drive viref before pd falls")
    on = window_mean(time, viref, time[-1] - average, time[-1], "drive viref at the end")

    figures = {
        "function_error_pct": (final / (abs(voltage) / resistance) - 1) * 100,
        "wake_us": (settle - wake) * 1e6,
        "viref_off_v": off,
        "viref_on_v": on,
        "viref_step_mv": (on - off) * 1e3,
    }
    return require_finite(figures, "drive"), wake


def compliance_level(time, vin, iout, rf, frequency=500e3, periods=4, settle=4e-6):
    """Excess over the command and Gm error at one vret level, over the last whole periods.

    The excess is the largest of the positive peak, the negative peak's magnitude and the
    fundamental, over the command amplitude Vin/Rf, less one.
    """
    time, vin, iout, rf = clean_trace(time, vin, iout, rf, name="compliance")
    start = time[-1] - periods / frequency
    if start < time[0] + settle - edge_tolerance(time):
        raise MeasureError(
            f"compliance: record is {(time[-1] - time[0]) * 1e6:.4g} us, need {settle * 1e6:.4g} us "
            f"of settling and {periods} periods")

    # take fundamentals, Rf and peaks
    current = harmonic_phasors(time, iout, frequency, start, periods, [1], what="compliance iout")[0]
    voltage = harmonic_phasors(time, vin, frequency, start, periods, [1], what="compliance vin")[0]
    if abs(voltage) == 0:
        raise MeasureError("compliance: fundamental of vin is zero")
    resistance = constant_value(window_samples(time, rf, start, time[-1]), "compliance rf")
    command = abs(voltage) / resistance
    samples = window_samples(time, iout, start, time[-1])

    largest = max(samples.max(), -samples.min(), abs(current))
    figures = {
        "excess_pct": (largest / command - 1) * 100,
        "gm_error_pct": (abs(current) / command - 1) * 100,
        "positive_pct": (samples.max() / command - 1) * 100,
        "negative_pct": (-samples.min() / command - 1) * 100,
    }
    return require_finite(figures, "compliance")


def compliance_figures(levels, nominal=1.0, gm_tolerance=1.0):
    """Worst excess over the vret levels, and the span of levels around nominal where |Gm error| holds.

    levels maps each vret in V to the figures of compliance_level. Returns the figures, the level
    of the worst excess, and the span's lowest and highest vret (None when Gm misses at nominal).
    """
    if not levels:
        raise MeasureError("compliance: no vret levels")
    voltages = sorted(levels)
    if not any(abs(voltage - nominal) < 1e-6 for voltage in voltages):
        raise MeasureError(f"compliance: no level at the nominal vret of {nominal:g} V")

    # pick the worst excess
    worst = max(voltages, key=lambda voltage: levels[voltage]["excess_pct"])

    # widen the span from nominal while Gm holds
    index = next(i for i, voltage in enumerate(voltages) if abs(voltage - nominal) < 1e-6)
    holds = [abs(levels[voltage]["gm_error_pct"]) <= gm_tolerance for voltage in voltages]
    span = None
    if holds[index]:
        low = high = index
        while low > 0 and holds[low - 1]:
            low -= 1
        while high < len(voltages) - 1 and holds[high + 1]:
            high += 1
        span = (voltages[low], voltages[high])

    figures = {"excess_pct": levels[worst]["excess_pct"]}
    if span is not None:
        figures["span_low_v"], figures["span_high_v"] = span
    for voltage in voltages:
        suffix = f"{round(voltage * 1000):d}mv"
        figures[f"excess_pct_{suffix}"] = levels[voltage]["excess_pct"]
        figures[f"gm_error_pct_{suffix}"] = levels[voltage]["gm_error_pct"]
    return require_finite(figures, "compliance"), worst, span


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


def loop_figures(frequency, ratio):
    """Phase margin, crossover, gain margin and low-frequency gain of a return ratio T(f)."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or ratio.shape != frequency.shape:
        raise MeasureError("loop: need at least 2 frequency points with one T each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise MeasureError("loop: NaN or infinite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop: frequency must be positive and rising")
    if np.any(ratio == 0):
        raise MeasureError("loop: T is zero at some frequency")

    # unwrap the phase from the lowest frequency
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) >= 135:
        raise MeasureError(
            f"loop: T has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, not positive for negative feedback; "
            "check the probe polarity")
    gain_db = 20 * np.log10(np.abs(ratio))
    axis = np.log10(frequency)

    # find the crossover and the phase there
    crossing = falling_through(axis, gain_db, 0.0)
    if crossing is None:
        raise MeasureError(
            f"loop: |T| does not fall through 1 in the sweep {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")
    margin = 180 + np.interp(crossing, axis, phase)

    # find where the phase first reaches -180 deg
    inversion = falling_through(axis, phase, -180.0)
    if inversion is None:
        raise MeasureError(
            f"loop: the phase of T does not reach -180 deg by {frequency[-1]:.4g} Hz, so the gain margin is unknown")
    figures = {
        "pm_deg": margin,
        "crossover_mhz": 10 ** crossing / 1e6,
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


def blocking_figures(time, viout, min_duration=1e-3):
    """End-to-start drift of V(iout) and the slope of its least-squares line.

    Each sample is weighted by its share of the time axis, so that the line fits the waveform
    and not the places where the simulator took small steps.
    """
    time, viout = clean_trace(time, viout, name="blocking")
    duration = time[-1] - time[0]
    if duration < min_duration - edge_tolerance(time):
        raise MeasureError(f"blocking: record is {duration * 1e3:.4g} ms, need {min_duration * 1e3:.4g} ms")

    # fit a line with trapezoid weights
    weight = np.zeros_like(time)
    weight[:-1] += 0.5 * np.diff(time)
    weight[1:] += 0.5 * np.diff(time)
    centre = np.sum(weight * time) / np.sum(weight)
    mean = np.sum(weight * viout) / np.sum(weight)
    slope = np.sum(weight * (time - centre) * (viout - mean)) / np.sum(weight * (time - centre) ** 2)

    # note that 1 V/s is 1 mV/ms
    figures = {
        "drift_mv": (viout[-1] - viout[0]) * 1e3,
        "drift_mv_per_ms": slope,
    }
    return require_finite(figures, "blocking")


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
