"""Bench measurement tests"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fennel import measure
from fennel.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
FREQUENCY = 500e3
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY


def uneven_grid(stop, shortest, longest, seed=1):
    """Time axis from 0 to stop with random steps, as a simulator leaves it."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def db(ratio):
    return 20 * np.log10(ratio)


# Harmonics

def test_phasor_of_a_cosine_is_its_peak_and_phase():
    time = uneven_grid(4 * PERIOD, PERIOD / 300, PERIOD / 100)
    values = 0.7 * np.cos(OMEGA * time + np.radians(40)) + 0.2 * np.cos(3 * OMEGA * time)
    phasors = measure.harmonic_phasors(time, values, FREQUENCY, PERIOD, 2, [1, 2, 3])
    assert phasors[0] == pytest.approx(0.7 * np.exp(1j * np.radians(40)), abs=1e-3)
    assert abs(phasors[1]) < 1e-4
    assert phasors[2] == pytest.approx(0.2, abs=1e-3)


def gm_record(phase_deg, first_gain=None, seed=2):
    """Twenty periods with Gm 0.3 % above 1/Rf, HD2 at -55 dBc and HD3 at -62 dBc."""
    time = uneven_grid(20 * PERIOD, PERIOD / 400, PERIOD / 100, seed)
    rf = 1000.0
    amplitude = 0.5
    gain = 1.003 / rf
    current = gain * amplitude
    vin = amplitude * np.cos(OMEGA * time + 0.4) + 0.01
    iout = (current * np.cos(OMEGA * time + 0.4 + np.radians(phase_deg))
            + current * 10 ** (-55 / 20) * np.cos(2 * OMEGA * time + 1.1)
            + current * 10 ** (-62 / 20) * np.cos(3 * OMEGA * time - 2.0)
            + 2e-6)
    if first_gain is not None:
        early = time < 11.5 * PERIOD
        iout[early] *= first_gain
    return time, vin, iout, np.full_like(time, rf)


@pytest.mark.parametrize("phase_deg", [30.0, -30.0, 170.0])
def test_gm_reads_gain_phase_and_harmonics(phase_deg):
    figures = measure.gm_figures(*gm_record(phase_deg))
    thd = 10 * np.log10(10 ** (-55 / 10) + 10 ** (-62 / 10))
    assert figures["gm_error_pct"] == pytest.approx(0.3, abs=0.005)
    assert figures["gm_phase_deg"] == pytest.approx(phase_deg, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(-55, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-62, abs=0.1)
    assert figures["thd_dbc"] == pytest.approx(thd, abs=0.05)
    assert figures["iout_pp_ma"] == pytest.approx(2 * 0.5 * 1.003, rel=1e-3)


def test_gm_uses_only_the_last_eight_periods():
    figures = measure.gm_figures(*gm_record(30.0, first_gain=2.0))
    assert figures["gm_error_pct"] == pytest.approx(0.3, abs=0.005)


def test_gm_phase_of_exactly_minus_180_reads_180():
    assert measure.principal_degrees(-np.pi) == 180.0
    assert measure.principal_degrees(np.pi) == 180.0


def test_gm_rejects_short_record():
    time, vin, iout, rf = gm_record(30.0)
    keep = time <= 15 * PERIOD
    with pytest.raises(MeasureError, match="periods"):
        measure.gm_figures(time[keep], vin[keep], iout[keep], rf[keep])


def test_gm_rejects_coarse_steps():
    time = np.linspace(0, 20 * PERIOD, 20 * 20 + 1)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.gm_figures(time, np.cos(OMEGA * time), 1e-3 * np.cos(OMEGA * time), np.full_like(time, 1e3))


def test_gm_rejects_nan_and_zero_input():
    time, vin, iout, rf = gm_record(30.0)
    broken = iout.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.gm_figures(time, vin, broken, rf)
    with pytest.raises(MeasureError, match="zero"):
        measure.gm_figures(time, np.zeros_like(vin), iout, rf)


def test_gm_rejects_varying_rf():
    time, vin, iout, rf = gm_record(30.0)
    with pytest.raises(MeasureError, match="constant"):
        measure.gm_figures(time, vin, iout, rf * (1 + 0.01 * np.sin(time / PERIOD)))


# Drive

def drive_record(excursions=(), turn_on=2.5e-6, stop=18e-6, pd_edges=((1.99e-6, 2.01e-6),), seed=3):
    """pd falls through 0.6 V at 2 us, iout turns on later and holds 1.01 Vin/Rf, with optional excursions."""
    time = uneven_grid(stop, PERIOD / 300, PERIOD / 100, seed)
    levels = [1.2, 0.0]
    points, values = [0.0], [1.2]
    for number, (start, end) in enumerate(pd_edges):
        points += [start, end]
        values += [levels[number % 2], levels[(number + 1) % 2]]
    pd = np.interp(time, points + [stop], values + [values[-1]])

    envelope = np.where(time < turn_on, 0.0, 1.0)
    for start, end, scale in excursions:
        envelope = np.where((time >= start) & (time < end), scale, envelope)
    vin = 0.5 * np.sin(OMEGA * time)
    iout = 1.01 * 0.5e-3 * envelope * np.sin(OMEGA * time) + 3e-6
    viref = np.where(time < 2.6e-6, 1.10, 1.25)
    return time, vin, iout, np.full_like(time, 1000.0), pd, viref


def test_drive_reads_function_error_and_reference_step():
    figures, wake = measure.drive_figures(*drive_record())
    assert wake == pytest.approx(2e-6, abs=1e-9)
    assert figures["function_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert figures["viref_off_v"] == pytest.approx(1.10, abs=1e-9)
    assert figures["viref_on_v"] == pytest.approx(1.25, abs=1e-9)
    assert figures["viref_step_mv"] == pytest.approx(150.0, abs=1e-6)


def test_drive_wake_ends_where_iout_turns_on():
    # iout turns on at 2.5 us, at a peak of the sine, so it enters the band there
    figures, _ = measure.drive_figures(*drive_record())
    assert figures["wake_us"] == pytest.approx(0.5, abs=0.02)


def settling_record(stop=18e-6, turn_on=2.3e-6, tau=0.4e-6, start=0.1, seed=6):
    """pd falls at 2 us and iout turns on into a distorted, phase-shifted steady state, with a DC
    error that decays from turn_on and falls through 2% of the fundamental at turn_on + tau * ln(start / 0.02).
    """
    time = uneven_grid(stop, PERIOD / 300, PERIOD / 100, seed)
    pd = np.interp(time, [0, 1.99e-6, 2.01e-6, stop], [1.2, 1.2, 0.0, 0.0])
    amplitude = 0.5e-3
    steady = (amplitude * np.cos(OMEGA * time + np.radians(50))
              + 0.05 * amplitude * np.cos(2 * OMEGA * time - 0.7)
              + 0.03 * amplitude * np.cos(3 * OMEGA * time + 1.9)
              + 4e-6)
    error = start * amplitude * np.exp(-np.clip(time - turn_on, 0, None) / tau)
    iout = np.where(time < turn_on, 0.0, steady + error)
    vin = 0.5 * np.cos(OMEGA * time)
    return time, vin, iout, np.full_like(time, 1000.0), pd, np.full_like(time, 1.1)


def test_settling_time_of_a_decaying_error():
    time, _, iout, *_ = settling_record()
    settle, dc, phasors = measure.settling_time(time, iout, FREQUENCY, 2e-6, 10e-6, 4, 0.02 * 0.5e-3)
    assert settle == pytest.approx(2.3e-6 + 0.4e-6 * np.log(5), abs=5e-9)
    assert dc == pytest.approx(4e-6, abs=1e-8)
    assert phasors[0] == pytest.approx(0.5e-3 * np.exp(1j * np.radians(50)), rel=1e-3)
    assert phasors[1] == pytest.approx(0.025e-3 * np.exp(-0.7j), rel=1e-2)


def test_drive_wake_resolves_settling_below_one_period():
    figures, wake = measure.drive_figures(*settling_record())
    assert wake == pytest.approx(2e-6, abs=1e-9)
    assert figures["wake_us"] == pytest.approx(0.3 + 0.4 * np.log(5), abs=0.01)


def test_settling_time_needs_the_harmonics_in_the_fit():
    time, _, iout, *_ = settling_record()
    with pytest.raises(MeasureError, match="not settled before"):
        measure.settling_time(time, iout, FREQUENCY, 2e-6, 10e-6, 4, 0.02 * 0.5e-3, orders=1)


@pytest.mark.parametrize("excursions", [
    [(3.5e-6, 4.0e-6, 1.5), (4.5e-6, 5.5e-6, 3.0)],
    [(3.5e-6, 4.0e-6, 3.0), (4.5e-6, 5.5e-6, 1.5)],
])
def test_drive_wake_takes_the_later_excursion(excursions):
    figures, _ = measure.drive_figures(*drive_record(excursions))
    assert figures["wake_us"] == pytest.approx(5.5 - 2.0, abs=0.02)


def test_drive_wake_ignores_excursion_just_inside_band():
    figures, _ = measure.drive_figures(*drive_record([(4.5e-6, 5.5e-6, 1.015)]))
    assert figures["wake_us"] == pytest.approx(0.5, abs=0.02)


def test_drive_rejects_late_settling():
    with pytest.raises(MeasureError, match="not settled before the fit window at 10 us"):
        measure.drive_figures(*drive_record([(9.5e-6, 10.5e-6, 2.0)]))


def test_drive_rejects_current_already_on_at_pd_fall():
    with pytest.raises(MeasureError, match="no settling was seen"):
        measure.drive_figures(*drive_record(turn_on=1.0e-6))


def test_drive_rejects_short_run():
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.drive_figures(*drive_record(stop=17e-6))


def test_drive_rejects_pd_that_never_falls():
    time, vin, iout, rf, pd, viref = drive_record()
    with pytest.raises(MeasureError, match="no swing"):
        measure.drive_figures(time, vin, iout, rf, np.full_like(pd, 1.2), viref)


def test_drive_rejects_pd_that_returns():
    edges = ((1.99e-6, 2.01e-6), (3.0e-6, 3.02e-6), (3.5e-6, 3.52e-6))
    with pytest.raises(MeasureError, match="expected one falling edge"):
        measure.drive_figures(*drive_record(pd_edges=edges))


def held_record(level, start=3.1e-6, stop=3.4e-6):
    """The drive record with iout held at level times the command amplitude for a while during the wake."""
    time, vin, iout, rf, pd, viref = drive_record()
    held = (time >= start) & (time < stop)
    iout = np.where(held, level * 0.5e-3, iout)
    return time, vin, iout, rf, pd, viref


def test_drive_wake_excess_of_the_settled_current():
    # 1.01 times the command and 3 uA of DC, so the positive peak sits 1.6% above the amplitude
    figures, _ = measure.drive_figures(*drive_record())
    assert figures["wake_excess_pct"] == pytest.approx(1.6, abs=0.02)


@pytest.mark.parametrize("level, excess", [(-1.36, 36.0), (1.2, 20.0)])
def test_drive_wake_excess_counts_either_sign(level, excess):
    figures, _ = measure.drive_figures(*held_record(level))
    assert figures["wake_excess_pct"] == pytest.approx(excess, abs=0.05)


def test_drive_wake_excess_ignores_current_before_pd_falls():
    figures, _ = measure.drive_figures(*held_record(-1.5, start=1.0e-6, stop=1.5e-6))
    assert figures["wake_excess_pct"] == pytest.approx(1.6, abs=0.02)


def test_drive_wake_excess_below_the_command_is_negative():
    time, vin, iout, rf, pd, viref = drive_record()
    figures, _ = measure.drive_figures(time, vin, iout - 3e-6, rf, pd, viref)
    assert figures["wake_excess_pct"] == pytest.approx(1.0, abs=0.02)
    figures, _ = measure.drive_figures(time, vin * 1.05, iout - 3e-6, rf, pd, viref)
    assert figures["wake_excess_pct"] == pytest.approx((1.01 / 1.05 - 1) * 100, abs=0.02)


def wake_case(wake, excess):
    return {"wake_us": wake, "wake_excess_pct": excess}


@pytest.mark.parametrize("zero, peak", [((2.7, 0.5), (2.6, 0.8)), ((2.6, 0.8), (2.7, 0.5))])
def test_drive_cases_take_each_worst(zero, peak):
    figures, worst = measure.drive_cases({"zero": wake_case(*zero), "peak": wake_case(*peak)})
    assert figures["wake_us"] == 2.7
    assert figures["wake_excess_pct"] == 0.8
    assert worst == {"wake_us": "zero" if zero[0] > peak[0] else "peak",
                     "wake_excess_pct": "zero" if zero[1] > peak[1] else "peak"}
    assert figures["wake_peak_us"] == peak[0]
    assert figures["wake_excess_zero_pct"] == zero[1]


def test_drive_cases_reject_no_case_and_a_missing_figure():
    with pytest.raises(MeasureError, match="no wake cases"):
        measure.drive_cases({})
    with pytest.raises(KeyError):
        measure.drive_cases({"zero": {"wake_us": 1.0}})


@pytest.mark.parametrize("at, fraction", [(2.0e-6, 0.0), (2.5e-6, 1.0), (3.5e-6, -1.0), (2.25e-6, np.sqrt(0.5))])
def test_command_fraction_at_known_phases(at, fraction):
    time, vin, *_ = drive_record()
    assert measure.command_fraction(time, vin, at) == pytest.approx(fraction, abs=2e-3)


def test_command_fraction_rejects_zero_input_and_a_time_outside():
    time, vin, *_ = drive_record()
    with pytest.raises(MeasureError, match="vin is zero"):
        measure.command_fraction(time, np.zeros_like(vin), 2.5e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.command_fraction(time, vin, 20e-6)


# Idle

def test_idle_averages_on_an_uneven_grid():
    # dense samples sit where the current is low, so a plain sample mean reads low
    time = np.concatenate((np.linspace(0, 2e-6, 50), np.linspace(2e-6, 2.5e-6, 500)[1:], np.linspace(2.5e-6, 3e-6, 6)[1:]))
    iout = 4e-6 + 2e-6 * (time - 2e-6) / 1e-6
    idd = 2.0e-3 - 0.4e-3 * (time - 2e-6) / 1e-6
    figures = measure.idle_figures(time, iout, idd)
    assert figures["idc_ua"] == pytest.approx(5.0, abs=1e-9)
    assert figures["idd_ma"] == pytest.approx(1.8, abs=1e-9)


def test_idle_rejects_short_record():
    time = np.linspace(0, 0.5e-6, 100)
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.idle_figures(time, np.zeros_like(time), np.zeros_like(time))


def test_trace_rejects_time_running_backwards():
    with pytest.raises(MeasureError, match="backwards"):
        measure.idle_figures([0, 1e-6, 0.5e-6, 2e-6], [1, 1, 1, 1], [1, 1, 1, 1])


# Impedance

def rc_sweep(points_per_decade):
    frequency = np.logspace(3, 8, 5 * points_per_decade + 1)
    impedance = 1e6 / (1 + 2j * np.pi * frequency * 1e6 * 1e-12)
    current = 1e-6 * np.exp(0.3j) * np.ones_like(frequency)
    return frequency, impedance * current, current


@pytest.mark.parametrize("points_per_decade", [10, 7])
def test_zout_of_parallel_rc(points_per_decade):
    figures = measure.zout_figures(*rc_sweep(points_per_decade))
    expected = 1e6 / (1 + 2j * np.pi * 500e3 * 1e6 * 1e-12)
    assert figures["zout_kohm"] == pytest.approx(abs(expected) / 1e3, rel=2e-3)
    assert figures["zout_phase_deg"] == pytest.approx(np.degrees(np.angle(expected)), abs=0.2)
    assert figures["zout_phase_deg"] < -60


def test_zout_rejects_frequency_outside_sweep():
    frequency, viout, iiout = rc_sweep(10)
    keep = frequency > 600e3
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.zout_figures(frequency[keep], viout[keep], iiout[keep])


def test_zoff_reads_magnitude():
    figures = measure.zoff_figures(*rc_sweep(10))
    assert figures["zoff_kohm"] == pytest.approx(abs(1e6 / (1 + 2j * np.pi * 500e3 * 1e-6)) / 1e3, rel=1e-3)


# Loop

LOOP = dict(g1=1e-3, r1=100e3, c1=159e-12, g2=2e-3, ro=20e3, co=0.8e-12, rs=10e3, rc=10e3, cc=0.16e-12, rb=50e3)


def loop_return_ratio(frequency, p=LOOP):
    """Return ratio of g1 in loop_probe.cir, in closed form."""
    s = 2j * np.pi * np.asarray(frequency)
    first = p["r1"] / (1 + s * p["r1"] * p["c1"])
    output = p["ro"] / (1 + s * p["ro"] * p["co"])
    control = p["rc"] / (1 + s * p["rc"] * p["cc"])
    load = 1 / (1 / output + 1 / (p["rs"] + control))
    return p["g1"] * first * p["g2"] * load * control / (p["rs"] + control)


def probe_readings(frequency, vinj, iinj, p=LOOP):
    """vx and ix of loop_probe.cir by nodal analysis, for one setting of the probe sources."""
    n1, drv, ld, c, branch = range(5)
    readings = []
    for f in frequency:
        s = 2j * np.pi * f
        matrix = np.zeros((5, 5), dtype=complex)
        source = np.zeros(5, dtype=complex)

        # stamp passives
        def admittance(a, b, y):
            matrix[a, a] += y
            if b is not None:
                matrix[b, b] += y
                matrix[a, b] -= y
                matrix[b, a] -= y
        admittance(n1, None, 1 / p["r1"] + s * p["c1"])
        admittance(drv, None, 1 / p["ro"] + s * p["co"])
        admittance(c, None, 1 / p["rc"] + s * p["cc"])
        admittance(ld, c, 1 / p["rs"])
        admittance(drv, ld, 1 / p["rb"])

        # stamp controlled sources and probe
        matrix[n1, c] += p["g1"]
        matrix[drv, n1] -= p["g2"]
        matrix[ld, branch] += 1
        matrix[drv, branch] -= 1
        matrix[branch, ld] = 1
        matrix[branch, drv] = -1
        source[branch] = vinj
        source[ld] += iinj

        solution = np.linalg.solve(matrix, source)
        readings.append((solution[ld], solution[branch]))
    return np.array(readings).T


def reference_margins(p=LOOP):
    """Crossover and phase margin of the closed form by bisection on |T| = 1."""
    low, high = 1e6, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_return_ratio(middle, p)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)

    # follow the phase from low frequency, since it passes -180 deg above crossover
    sweep = np.logspace(2, np.log10(crossover), 2000)
    phase = np.degrees(np.unwrap(np.angle(loop_return_ratio(sweep, p))))
    return crossover, 180 + phase[-1]


def test_tian_matches_closed_form_on_bilateral_loop():
    frequency = np.logspace(3, 10, 71)
    vx, _ = probe_readings(frequency, 1, 0)
    _, ix = probe_readings(frequency, 0, 1)
    ratio = measure.tian_return_ratio(vx, ix)
    np.testing.assert_allclose(ratio, loop_return_ratio(frequency), rtol=1e-7)

    # voltage injection alone is wrong here, so the loop is a real test of the current run
    voltage_only = (1 - vx) / vx
    assert np.max(np.abs(voltage_only / loop_return_ratio(frequency) - 1)) > 0.1


def test_tian_on_unilateral_loop_is_the_forward_gain():
    # ideal voltage source driving an open load: vx is 1/(1 + A), no current flows
    gain = 250.0 * np.exp(-0.3j)
    ratio = measure.tian_return_ratio([1 / (1 + gain)], [1.0 / (1 + 1e-15)])
    assert ratio[0] == pytest.approx(gain, rel=1e-9)


def test_loop_figures_match_closed_form():
    crossover, margin = reference_margins()
    frequency = np.logspace(3, 9, 6 * 50 + 1)
    figures = measure.loop_figures(frequency, loop_return_ratio(frequency))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert figures["t_lf_db"] == pytest.approx(db(abs(loop_return_ratio(1e3))), abs=1e-9)
    assert 20 < figures["gain_margin_db"] < 35


def test_loop_rejects_missing_crossover_and_inversion():
    frequency = np.logspace(3, 9, 301)
    with pytest.raises(MeasureError, match="does not fall through 1"):
        measure.loop_figures(frequency[:100], loop_return_ratio(frequency[:100]))
    one_pole = 1000 / (1 + 1j * frequency / 1e4)
    with pytest.raises(MeasureError, match="does not reach -180"):
        measure.loop_figures(frequency, one_pole)


def test_loop_rejects_inverted_return_ratio():
    frequency = np.logspace(3, 9, 301)
    with pytest.raises(MeasureError, match="probe polarity"):
        measure.loop_figures(frequency, -loop_return_ratio(frequency))


def test_tian_probe_in_ngspice(tmp_path):
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is not on PATH"
    run = subprocess.run([simulator, "-b", str(CASES / "loop_probe.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    from fennel.post import read_wrdata
    _, voltage_run = read_wrdata(tmp_path / "loop_v.dat")
    _, current_run = read_wrdata(tmp_path / "loop_i.dat")
    ratio = measure.tian_return_ratio(voltage_run["vx"], current_run["ix"])
    figures = measure.loop_figures(voltage_run["frequency"], ratio)

    crossover, margin = reference_margins()
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["t_lf_db"] == pytest.approx(db(abs(loop_return_ratio(1e3))), abs=0.01)


# Headroom

@pytest.mark.parametrize("order", [("m_tail", "m_sink"), ("m_sink", "m_tail")])
def test_headroom_takes_least_value_over_devices_and_time(order):
    time = np.linspace(0, 4e-6, 401)
    swinging = 0.30 + 0.20 * np.sin(OMEGA * time)
    steady = np.full_like(time, 0.20)
    columns = {order[0]: swinging, order[1]: steady}
    figures, worst = measure.headroom_figures(time, columns)
    assert figures["headroom_mv"] == pytest.approx(100.0, abs=0.1)
    assert worst == order[0]


def test_headroom_rejects_no_devices():
    with pytest.raises(MeasureError, match="no m_ columns"):
        measure.headroom_figures(np.linspace(0, 1, 3), {})


# Servo

def first_order_servo_loop(frequency, g0=0.8e-3, pole=400.0, blocking=1e-6, electrode=100.0):
    """Return ratio of a first-order servo driving a blocking capacitor in series with a resistor."""
    s = 2j * np.pi * np.asarray(frequency)
    return g0 / (1 + s / (2 * np.pi * pole)) * (electrode + 1 / (s * blocking))


def probe_voltages(ratio):
    """v(iout) and v(gate) with a 1 V probe in series with the gate: v(gate) = v(iout) + 1, T = -v(iout)/v(gate)."""
    gate = 1 / (1 + ratio)
    return gate - 1, gate


def reference_servo_margin(**values):
    """Crossover and phase margin of first_order_servo_loop by bisection on |T| = 1."""
    low, high = 1.0, 1e4
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(first_order_servo_loop(middle, **values)) > 1 else (low, middle)
    crossover = np.sqrt(low * high)
    return crossover, 180 + np.degrees(np.angle(first_order_servo_loop(crossover, **values)))


@pytest.mark.parametrize("electrode", [100.0, 500.0])
def test_servo_loop_margin_of_first_order_servo(electrode):
    frequency = np.logspace(-1, 7, 8 * 40 + 1)
    viout, vgate = probe_voltages(first_order_servo_loop(frequency, electrode=electrode))
    figures = measure.servo_loop_figures(frequency, viout, vgate)
    crossover, margin = reference_servo_margin(electrode=electrode)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)

    # a servo of twice the gain crosses over about twice as high
    doubled = measure.servo_loop_figures(frequency, *probe_voltages(first_order_servo_loop(frequency, g0=1.6e-3,
                                                                                          electrode=electrode)))
    crossover_doubled, margin_doubled = reference_servo_margin(g0=1.6e-3, electrode=electrode)
    assert 1.5 * crossover < doubled["crossover_hz"] < 2.5 * crossover
    assert doubled["crossover_hz"] == pytest.approx(crossover_doubled, rel=1e-3)
    assert doubled["pm_deg"] == pytest.approx(margin_doubled, abs=0.05)


def test_servo_loop_on_the_bleed_alone():
    # 0.8 mS on 100 kohm, one pole at 400 Hz: T(0) = 80, crossover near 80 * 400 Hz, margin near 90 deg
    frequency = np.logspace(-1, 7, 321)
    ratio = 0.8e-3 * 1e5 / (1 + 1j * frequency / 400)
    figures = measure.servo_loop_figures(frequency, *probe_voltages(ratio))
    assert figures["crossover_hz"] == pytest.approx(400 * np.sqrt(80 ** 2 - 1), rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(90 + np.degrees(np.arctan(1 / np.sqrt(80 ** 2 - 1))), abs=0.01)
    assert figures["t_lf_db"] == pytest.approx(db(80), abs=0.01)


@pytest.mark.parametrize("ratio", [
    first_order_servo_loop(np.logspace(-1, 7, 321)),
    0.8e-3 * 1e5 / (1 + 1j * np.logspace(-1, 7, 321) / 400),
])
def test_servo_loop_rejects_inverted_servo(ratio):
    # an integrator reads +90 deg and a plain gain 180 deg when the sign is wrong
    frequency = np.logspace(-1, 7, 321)
    with pytest.raises(MeasureError, match="probe polarity"):
        measure.servo_loop_figures(frequency, *probe_voltages(-ratio))


def test_servo_loop_rejects_second_crossing():
    frequency = np.logspace(-1, 7, 321)
    ratio = first_order_servo_loop(frequency)
    resonant = ratio + 5 / (1 + 1j * (frequency / 1e5 - 1e5 / frequency) * 20)
    with pytest.raises(MeasureError, match="rises through 1 again"):
        measure.servo_loop_figures(frequency, *probe_voltages(resonant))


def test_servo_loop_rejects_mismatched_and_bad_input():
    frequency = np.logspace(-1, 7, 321)
    viout, vgate = probe_voltages(first_order_servo_loop(frequency))
    with pytest.raises(MeasureError, match="different lengths"):
        measure.servo_loop_figures(frequency, viout[:-1], vgate)
    vgate[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.servo_loop_figures(frequency, viout, vgate)


@pytest.mark.parametrize("values, expected", [
    ({"r100": 78.0, "bleed": 74.0}, (74.0, "bleed")),
    ({"bleed": 74.0, "r100": 78.0}, (74.0, "bleed")),
    ({"r100": 70.0, "bleed": 74.0}, (70.0, "r100")),
])
def test_worst_case_takes_least_in_either_order(values, expected):
    assert measure.worst_case(values) == expected


def test_worst_case_rejects_no_cases():
    with pytest.raises(MeasureError, match="no cases"):
        measure.worst_case({})


def noise_spectra(servo=3e-12, driver=40e-12, bench=4e-12):
    """Noise vectors as ngspice names them: device totals, their sources, and the sum."""
    spectra = {
        "onoise_n.xservo.xj1.nsg13_hv_pmos": servo * np.sqrt(0.5),
        "onoise_n.xservo.xj1.nsg13_hv_pmos_idid": servo * np.sqrt(0.5),
        "onoise_n.xservo.xrj1.nr1": servo * np.sqrt(0.5),
        "onoise_n.xservo.xrj1.nr1_body thermal noise": servo * np.sqrt(0.5),
        "onoise_n.xdda.xk1.nsg13_hv_nmos": driver * 0.6,
        "onoise_n.xout.xmp.nsg13_hv_pmos": driver * 0.8,
        "onoise_n.xout.xmp.nsg13_hv_pmos_flicker": driver * 0.1,
        "onoise_rsp": bench,
        "onoise_rsp_thermal": bench,
    }
    spectra["onoise_spectrum"] = np.sqrt(servo ** 2 + driver ** 2 + bench ** 2)
    return spectra


def test_noise_shares_by_block():
    figures = measure.noise_figures(noise_spectra(), {"xservo"}, {"xdda", "xout"})
    assert figures["noise_servo_pa"] == pytest.approx(3.0, rel=1e-9)
    assert figures["noise_driver_pa"] == pytest.approx(40.0, rel=1e-9)
    assert figures["noise_total_pa"] == pytest.approx(np.sqrt(9 + 1600 + 16), rel=1e-9)
    assert figures["noise_ratio"] == pytest.approx(0.075, rel=1e-9)


def test_noise_rejects_shares_that_do_not_add_up():
    spectra = noise_spectra()
    spectra["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError, match="add to"):
        measure.noise_figures(spectra, {"xservo"}, {"xdda", "xout"})


def test_noise_rejects_missing_sum_and_missing_block():
    spectra = noise_spectra()
    with pytest.raises(MeasureError, match="no device of xbias"):
        measure.noise_figures(spectra, {"xbias"}, {"xdda", "xout"})
    del spectra["onoise_spectrum"]
    with pytest.raises(MeasureError, match="onoise_spectrum is missing"):
        measure.noise_figures(spectra, {"xservo"}, {"xdda", "xout"})


# Blocking capacitor at full drive

def test_cycle_means_of_a_ramped_sine():
    time = uneven_grid(40 * PERIOD, PERIOD / 300, PERIOD / 60)
    values = 1.02 + 0.25 * np.sin(OMEGA * time + 0.3) + 30.0 * time
    middle, means = measure.cycle_means(time, values, FREQUENCY, 5 * PERIOD)
    assert middle.size == 35
    assert middle[0] == pytest.approx(5.5 * PERIOD, rel=1e-12)
    np.testing.assert_allclose(means, 1.02 + 30.0 * middle, atol=2e-5)


def test_cycle_means_rejects_short_record():
    time = np.linspace(0, 1.5 * PERIOD, 301)
    with pytest.raises(MeasureError, match="less than one period"):
        measure.cycle_means(time, np.zeros_like(time), FREQUENCY, PERIOD)


def servo_network_poles(g0, pole, bleed, electrode, blocking):
    """Poles as the eigenvalues of the two slow states, the servo's current x and the capacitor voltage u."""
    wp = 2 * np.pi * pole
    # at iout, x + v/Rb + (v - u)/Rl = 0 gives v in terms of u and x
    conductance = 1 / bleed + 1 / electrode
    dv_du, dv_dx = 1 / electrode / conductance, -1 / conductance
    # Cb u' = (v - u)/Rl and x' = wp (G0 v - x)
    matrix = np.array([[(dv_du - 1) / (electrode * blocking), dv_dx / (electrode * blocking)],
                       [wp * g0 * dv_du, wp * (g0 * dv_dx - 1)]])
    return np.linalg.eigvals(matrix)


@pytest.mark.parametrize("electrode", [100.0, 500.0])
def test_blocking_poles_match_state_space(electrode):
    found = measure.blocking_poles(0.8e-3, 400.0, 1e5, electrode, 1e-6)
    expected = servo_network_poles(0.8e-3, 400.0, 1e5, electrode, 1e-6)
    np.testing.assert_allclose(sorted(found, key=lambda p: (p.real, p.imag)),
                               sorted(expected, key=lambda p: (p.real, p.imag)), rtol=1e-9)


def test_blocking_poles_reject_nonpositive_values():
    with pytest.raises(MeasureError, match="must be positive"):
        measure.blocking_poles(-0.8e-3, 400.0, 1e5, 500.0, 1e-6)


@pytest.mark.parametrize("g0, pole", [(0.8e-3, 400.0), (0.5e-3, 650.0)])
def test_first_order_fit_reads_g0_and_pole(g0, pole):
    frequency = np.logspace(-1, 7, 161)
    admittance = g0 / (1 + 1j * frequency / pole) * (1 + 1j * frequency / 5e6) / (1 + 1j * frequency / 2.5e6)
    found_g0, found_pole, deviation = measure.first_order_fit(frequency, admittance)
    assert found_g0 == pytest.approx(g0, rel=1e-4)
    assert found_pole == pytest.approx(pole, rel=1e-3)
    assert deviation < 0.01


def test_first_order_fit_rejects_second_pole_and_wrong_sign():
    frequency = np.logspace(-1, 7, 161)
    two_poles = 0.8e-3 / (1 + 1j * frequency / 400) ** 2
    with pytest.raises(MeasureError, match="first-order fit deviates"):
        measure.first_order_fit(frequency, two_poles)
    with pytest.raises(MeasureError, match="positive DC value"):
        measure.first_order_fit(frequency, -0.8e-3 / (1 + 1j * frequency / 400))


def test_first_order_fit_rejects_narrow_sweep():
    frequency = np.logspace(5, 7, 21)
    with pytest.raises(MeasureError, match="fewer than 10"):
        measure.first_order_fit(frequency, np.ones(21, complex))


@pytest.mark.parametrize("poles", [
    (-2 * np.pi * 480.0, -2 * np.pi * 115.0),
    (-2 * np.pi * (218 + 92j), -2 * np.pi * (218 - 92j)),
])
def test_settled_value_of_two_modes(poles):
    time = np.linspace(0, 0.5e-3, 250)
    values = 1.0224 + mode_sum(time, poles, (3e-3, -1.5e-3))
    settled, residual, remaining = measure.settled_value(time, values, poles)
    assert settled == pytest.approx(1.0224, abs=1e-12)
    assert residual < 1e-12
    assert remaining == pytest.approx(values[-1] - 1.0224, abs=1e-12)


def mode_sum(time, poles, amplitudes):
    """Real sum of two modes: two real exponentials, or the real part of one complex pair."""
    if abs(poles[0].imag) > 0:
        return amplitudes[0] * np.real(np.exp(poles[0] * time) * (1 + 2j))
    return amplitudes[0] * np.exp(poles[0].real * time) + amplitudes[1] * np.exp(poles[1].real * time)


def test_settled_value_rejects_unstable_pole_and_short_record():
    time = np.linspace(0, 0.5e-3, 250)
    with pytest.raises(MeasureError, match="left half plane"):
        measure.settled_value(time, np.ones_like(time), [-100.0, 5.0])
    with pytest.raises(MeasureError, match="too few"):
        measure.settled_value(time[:8], np.ones(8), [-100.0, -500.0])


def blocking_record(shift, poles=(-3000.0, -700.0), amplitudes=(0.4e-3, -0.2e-3), stop=0.5e-3):
    time = uneven_grid(stop, PERIOD / 400, PERIOD / 200)
    slow = mode_sum(time, np.asarray(poles, dtype=complex), amplitudes)
    viout = 1.0 + shift + slow + 0.25 * np.sin(OMEGA * time)
    return time, viout, np.full_like(time, 1.0)


@pytest.mark.parametrize("shift", [22.4e-3, -26.0e-3])
def test_blocking_settled_shift_through_the_sine(shift):
    time, viout, vret = blocking_record(shift)
    poles = np.array([-3000.0, -700.0], dtype=complex)
    figures = measure.blocking_figures(time, viout, vret, FREQUENCY, poles)
    assert figures["shift_mv"] == pytest.approx(shift * 1e3, abs=2e-3)
    assert figures["residual_uv"] < 0.5
    expected_left = 0.4e-3 * np.exp(-3000 * 0.5e-3) - 0.2e-3 * np.exp(-700 * 0.5e-3)
    assert figures["remaining_uv"] == pytest.approx(expected_left * 1e6, abs=2.0)
    assert figures["end_mv"] == pytest.approx(shift * 1e3 + expected_left * 1e3, abs=0.01)


def test_blocking_rejects_short_record_and_moving_vret():
    time, viout, vret = blocking_record(0.02, stop=0.3e-3)
    with pytest.raises(MeasureError, match="need 0.5 ms"):
        measure.blocking_figures(time, viout, vret, FREQUENCY, [-3000.0, -700.0])
    time, viout, vret = blocking_record(0.02)
    vret[-10:] += 0.01
    with pytest.raises(MeasureError, match="expected a constant"):
        measure.blocking_figures(time, viout, vret, FREQUENCY, [-3000.0, -700.0])


# Power-down

def pdoff_record(late, stop=8e-6):
    """pd rises at 5 us, iout spikes inside the 1 us delay, then holds the late values."""
    time = uneven_grid(stop, 5e-9, 20e-9, seed=4)
    pd = np.interp(time, [0, 4.99e-6, 5.01e-6, stop], [0, 0, 3.3, 3.3])
    iout = 0.5e-3 * np.sin(OMEGA * time) * (time < 5e-6)
    iout += np.where((time > 5.3e-6) & (time < 5.9e-6), -50e-6, 0.0)
    for start, end, value in late:
        iout += np.where((time >= start) & (time < end), value, 0.0)
    viref = np.where(time < 5e-6, 0.745, 0.748)
    return time, iout, pd, viref


@pytest.mark.parametrize("late", [
    [(6.5e-6, 7.0e-6, -3e-6), (7.2e-6, 7.5e-6, 2e-6)],
    [(6.5e-6, 7.0e-6, 2e-6), (7.2e-6, 7.5e-6, -3e-6)],
])
def test_pdoff_takes_largest_magnitude_after_delay(late):
    figures, edge = measure.pdoff_figures(*pdoff_record(late))
    assert edge == pytest.approx(5e-6, abs=20e-9)
    assert figures["ioff_ua"] == pytest.approx(3.0, rel=1e-9)


def test_pdoff_viref_step_has_its_sign():
    figures, _ = measure.pdoff_figures(*pdoff_record([]))
    assert figures["viref_run_v"] == pytest.approx(0.745, abs=1e-4)
    assert figures["viref_pd_v"] == pytest.approx(0.748, abs=1e-9)
    assert figures["viref_entry_mv"] == pytest.approx(3.0, abs=0.1)


def test_pdoff_rejects_short_tail():
    with pytest.raises(MeasureError, match="need 1 us"):
        measure.pdoff_figures(*pdoff_record([], stop=5.8e-6))


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_takes_largest_magnitude(sign):
    sweep = np.linspace(0, 3.3, 34)
    iout = sign * np.array([1e-9] * 20 + [-4e-9] + [2e-9] * 13)
    assert measure.leakage_figures(sweep, iout)["ileak_ua"] == pytest.approx(4e-3, rel=1e-9)


# Compliance

def compliance_record(gain=1.005, second=0.03, offset=0.0, stop=12e-6, seed=7):
    """Current of gain times the command, with a second harmonic that sets one peak, on Rf = 1 kohm.

    With theta the fundamental's phase, the peaks sit at theta = 0 and pi, so the positive peak is
    (gain + second + offset) and the negative one (gain - second - offset) times the command.
    """
    time = uneven_grid(stop, PERIOD / 300, PERIOD / 100, seed)
    theta = OMEGA * time + 0.6
    command = 0.5 / 1000.0
    vin = 0.5 * np.cos(OMEGA * time + 0.2)
    iout = command * (gain * np.cos(theta) + second * np.cos(2 * theta) + offset)
    return time, vin, iout, np.full_like(time, 1000.0)


@pytest.mark.parametrize("second, positive, negative", [(0.03, 3.5, -2.5), (-0.03, -2.5, 3.5)])
def test_compliance_level_reads_peaks_with_their_sign(second, positive, negative):
    figures = measure.compliance_level(*compliance_record(second=second))
    assert figures["positive_pct"] == pytest.approx(positive, abs=0.06)
    assert figures["negative_pct"] == pytest.approx(negative, abs=0.06)
    assert figures["gm_error_pct"] == pytest.approx(0.5, abs=0.005)
    assert figures["excess_pct"] == pytest.approx(3.5, abs=0.06)
    assert figures["thd_dbc"] == pytest.approx(db(0.03 / 1.005), abs=0.05)


def test_compliance_level_counts_dc_in_the_peaks():
    figures = measure.compliance_level(*compliance_record(second=0.0, offset=0.02))
    assert figures["positive_pct"] == pytest.approx(2.5, abs=0.06)
    assert figures["negative_pct"] == pytest.approx(-1.5, abs=0.06)
    assert figures["excess_pct"] == pytest.approx(2.5, abs=0.06)


def test_compliance_level_takes_the_fundamental_when_peaks_are_clipped():
    time, vin, iout, rf = compliance_record(gain=1.04, second=0.0)
    clipped = np.clip(iout, -0.5e-3, 0.5e-3)
    figures = measure.compliance_level(time, vin, clipped, rf)
    assert figures["positive_pct"] == pytest.approx(0.0, abs=0.03)
    assert figures["excess_pct"] == pytest.approx(figures["gm_error_pct"], abs=1e-9)
    assert 0.5 < figures["excess_pct"] < 4.0


def test_compliance_level_rejects_short_record_and_zero_input():
    time, vin, iout, rf = compliance_record(stop=10e-6)
    with pytest.raises(MeasureError, match="of settling"):
        measure.compliance_level(time, vin, iout, rf)
    time, vin, iout, rf = compliance_record()
    with pytest.raises(MeasureError, match="vin is zero"):
        measure.compliance_level(time, np.zeros_like(vin), iout, rf)


def level(excess, gm_error):
    return {"excess_pct": excess, "gm_error_pct": gm_error}


@pytest.mark.parametrize("high, low", [(7.0, 3.0), (3.0, 7.0)])
def test_compliance_takes_the_worst_level(high, low):
    levels = {0.5: level(low, -4.0), 1.0: level(0.2, 0.1), 2.0: level(high, 5.0)}
    figures, worst, _ = measure.compliance_figures(levels)
    assert figures["excess_pct"] == max(high, low)
    assert worst == (2.0 if high > low else 0.5)
    assert figures["excess_pct_2000mv"] == high
    assert figures["excess_pct_500mv"] == low


def test_compliance_span_is_contiguous_around_nominal():
    gm = {0.5: -3.0, 0.75: -0.5, 1.0: 0.1, 1.25: 0.9, 1.5: 1.2, 1.75: 0.3, 2.0: -1.5}
    levels = {voltage: level(0.0, error) for voltage, error in gm.items()}
    figures, _, span = measure.compliance_figures(levels)
    assert span == (0.75, 1.25)
    assert (figures["span_low_v"], figures["span_high_v"]) == (0.75, 1.25)


def test_compliance_has_no_span_when_nominal_misses():
    levels = {0.75: level(0.0, 0.2), 1.0: level(0.0, -1.1), 1.25: level(0.0, 0.2)}
    figures, _, span = measure.compliance_figures(levels)
    assert span is None
    assert "span_low_v" not in figures and "span_high_v" not in figures


def test_compliance_judges_the_excess_from_half_a_volt_to_two_volts_only():
    levels = {0.0: level(40.0, -49.0), 0.5: level(0.3, -12.0), 1.0: level(0.6, 0.1), 2.0: level(0.2, -50.0),
              3.0: level(17.0, -30.0)}
    figures, worst, _ = measure.compliance_figures(levels)
    assert (figures["excess_pct"], worst) == (0.6, 1.0)
    assert figures["excess_pct_0mv"] == 40.0
    assert figures["excess_pct_3000mv"] == 17.0


def window_levels(gm_edges, thd_edges, step=0.05, first=0.5, last=2.0):
    """Levels every step, with Gm within 1% and THD at -60 dBc inside their own edges, and misses outside."""
    levels = {}
    for index in range(round((last - first) / step) + 1):
        voltage = round(first + index * step, 6)
        gm = 0.2 if gm_edges[0] - 1e-9 <= voltage <= gm_edges[1] + 1e-9 else -3.0
        thd = -60.0 if thd_edges[0] - 1e-9 <= voltage <= thd_edges[1] + 1e-9 else -40.0
        levels[voltage] = {"excess_pct": 0.1, "gm_error_pct": gm, "thd_dbc": thd}
    return levels


@pytest.mark.parametrize("gm_edges, thd_edges", [((0.75, 1.1), (0.85, 1.3)), ((0.85, 1.3), (0.75, 1.1))])
def test_compliance_window_needs_both_gm_and_thd(gm_edges, thd_edges):
    window = measure.compliance_window(window_levels(gm_edges, thd_edges))
    assert window == pytest.approx((0.85, 1.1), abs=1e-9)


def test_compliance_window_at_the_thd_limit_itself_holds():
    levels = window_levels((0.75, 1.5), (0.85, 1.3))
    levels[1.35]["thd_dbc"] = -50.0
    levels[1.4]["thd_dbc"] = -49.99
    assert measure.compliance_window(levels) == pytest.approx((0.85, 1.35), abs=1e-9)


def test_compliance_window_is_none_when_nominal_misses():
    levels = window_levels((0.75, 1.1), (0.85, 1.3))
    levels[1.0]["thd_dbc"] = -45.0
    assert measure.compliance_window(levels) is None


def test_compliance_window_rejects_coarse_and_open_edges():
    with pytest.raises(MeasureError, match="coarser than 50 mV"):
        measure.compliance_window(window_levels((0.75, 1.25), (0.75, 1.25), step=0.25))
    with pytest.raises(MeasureError, match="end of the levels"):
        measure.compliance_window(window_levels((0.5, 1.25), (0.4, 1.3)))


def test_compliance_window_rejects_missing_thd_and_nominal():
    levels = window_levels((0.75, 1.1), (0.85, 1.3))
    del levels[0.6]["thd_dbc"]
    with pytest.raises(MeasureError, match="no Gm error or THD at vret = 0.6 V"):
        measure.compliance_window(levels)
    levels = window_levels((0.75, 1.1), (0.85, 1.3))
    del levels[1.0]
    with pytest.raises(MeasureError, match="nominal"):
        measure.compliance_window(levels)


def test_compliance_rejects_missing_nominal_and_no_levels():
    with pytest.raises(MeasureError, match="nominal"):
        measure.compliance_figures({0.75: level(0.0, 0.0), 1.25: level(0.0, 0.0)})
    with pytest.raises(MeasureError, match="no vret levels"):
        measure.compliance_figures({})


# Lead-off

def leadoff_record(final_gain=1.0, tau=0.5e-6, start=0.2, link_edges=((6e-6, 6.01e-6), (26e-6, 26.01e-6)),
                   stop=44e-6, seed=8):
    """Electrode open from 6 to 26 us, then a DC error that decays from start times the command
    and falls through 2% of it at 26.005 us + tau * ln(start / 0.02).
    """
    time = uneven_grid(stop, PERIOD / 300, PERIOD / 100, seed)
    levels = [1.0, 0.0]
    points, values = [0.0], [1.0]
    for number, (first, last) in enumerate(link_edges):
        points += [first, last]
        values += [levels[number % 2], levels[(number + 1) % 2]]
    link = np.interp(time, points + [stop], values + [values[-1]])

    command = 0.5e-3
    reconnect = 26.005e-6
    steady = command * (np.cos(OMEGA * time - 0.3) + 0.04 * np.cos(2 * OMEGA * time + 1.0))
    opened = 0.8 * command * np.sign(np.cos(OMEGA * time - 0.3))
    error = start * command * np.exp(-np.clip(time - reconnect, 0, None) / tau)
    iout = np.where((time >= 6e-6) & (time < reconnect), opened, steady)
    iout = np.where(time >= reconnect, final_gain * steady + error, iout)
    vin = 0.5 * np.cos(OMEGA * time)
    return time, vin, iout, np.full_like(time, 1000.0), link


def test_leadoff_recovery_of_a_decaying_error():
    figures, reconnect = measure.leadoff_figures(*leadoff_record())
    assert reconnect == pytest.approx(26.005e-6, abs=10e-9)
    assert figures["recovery_us"] == pytest.approx(0.5 * np.log(10), abs=0.01)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_leadoff_rejects_a_current_that_stays_off_the_command():
    with pytest.raises(MeasureError, match=r"final amplitude is \+3.00% off"):
        measure.leadoff_figures(*leadoff_record(final_gain=1.03))


def test_leadoff_rejects_a_swapped_link():
    time, vin, iout, rf, link = leadoff_record()
    with pytest.raises(MeasureError, match="returns after its rising edge"):
        measure.leadoff_figures(time, vin, iout, rf, 1.0 - link)


def test_leadoff_rejects_short_record():
    with pytest.raises(MeasureError, match="not inside the record"):
        measure.leadoff_figures(*leadoff_record(stop=40e-6))


# Recovery

def recovery_record(current_tau=20e-6, shift_tau=40e-6, shift=0.3, floor=0.0, stop=200e-6):
    """pd falls at 2 us; the current's amplitude error decays from -10% and V(iout) - vret from shift.

    The current enters 2% at tau * ln(5) and the voltage 50 mV at tau * ln(|shift| / 0.05),
    both after pd falls; floor is a shift that never decays.
    """
    time = np.arange(0, stop + 1e-12, 20e-9)
    pd = np.interp(time, [0, 1.995e-6, 2.005e-6, stop], [3.3, 3.3, 0.0, 0.0])
    after = np.clip(time - 2e-6, 0, None)
    command = 0.5e-3
    amplitude = command * (1 - 0.1 * np.exp(-after / current_tau))
    iout = np.where(time < 2e-6, 0.0, amplitude * np.sin(OMEGA * time + 0.4))
    vret = np.full_like(time, 1.0)
    viout = vret + shift * np.exp(-after / shift_tau) + floor + 0.25 * np.sin(OMEGA * time)
    vin = 0.5 * np.sin(OMEGA * time)
    return time, vin, iout, np.full_like(time, 1000.0), pd, viout, vret


@pytest.mark.parametrize("current_tau, shift_tau, shift", [
    (20e-6, 40e-6, 0.3),
    (40e-6, 20e-6, -0.3),
])
def test_recovery_takes_the_later_of_current_and_voltage(current_tau, shift_tau, shift):
    figures, wake, recovered = measure.recovery_figures(*recovery_record(current_tau, shift_tau, shift))
    current = current_tau * np.log(5) * 1e3
    voltage = shift_tau * np.log(6) * 1e3
    assert recovered
    assert wake == pytest.approx(2e-6, abs=1e-9)
    assert figures["current_ms"] == pytest.approx(current, abs=0.002)
    assert figures["shift_ms"] == pytest.approx(voltage, abs=0.002)
    assert figures["recovery_ms"] == max(figures["current_ms"], figures["shift_ms"])
    assert figures["recovery_ms"] == pytest.approx(max(current, voltage), abs=0.002)
    assert figures["recovered"] == 1.0


def test_recovery_records_a_case_that_never_recovers():
    figures, _, recovered = measure.recovery_figures(*recovery_record(shift=0.0, floor=-0.1))
    assert not recovered
    assert figures["recovered"] == 0.0
    assert "recovery_ms" not in figures and "shift_ms" not in figures
    assert figures["current_ms"] == pytest.approx(20e-6 * np.log(5) * 1e3, abs=0.002)
    assert figures["end_shift_mv"] == pytest.approx(-100.0, abs=0.5)
    assert figures["record_ms"] == pytest.approx(0.198, abs=1e-9)


def test_recovery_rejects_pd_that_never_falls_and_short_record():
    time, vin, iout, rf, pd, viout, vret = recovery_record()
    with pytest.raises(MeasureError, match="no swing"):
        measure.recovery_figures(time, vin, iout, rf, np.zeros_like(pd), viout, vret)
    keep = time < 8e-6
    with pytest.raises(MeasureError, match="need 4"):
        measure.recovery_figures(*(trace[keep] for trace in (time, vin, iout, rf, pd, viout, vret)))
