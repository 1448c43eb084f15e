"""Bench post-processing command tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from fennel import measure
from fennel.measure import MeasureError
from fennel.post import main, read_ascii_raw, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 500e3
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, scale, columns):
    """Write columns the way ngspice's wrdata does, complex ones as two columns of one name."""
    names = [scale[0]]
    data = [np.asarray(scale[1], dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack(data):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def split_output(code, stdout, stderr):
    """Figures and return code of one run, with every other stdout line checked to be a note."""
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("note: "), f"unexpected output line {line!r}"
    return Result(code, stdout, stderr), figures


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def command(bench, directory=None, environment=None):
    """Run python3 -m fennel.post in a subprocess, on one thread."""
    arguments = [sys.executable, "-m", "fennel.post", bench]
    if directory is not None:
        arguments += ["--dir", str(directory)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update({"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"})
    env.update(environment or {})
    run = subprocess.run(arguments, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return split_output(run.returncode, run.stdout, run.stderr)


@pytest.fixture
def post(capsys, monkeypatch):
    """Run the command's main() in this process, which is quicker than a subprocess."""
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    def run(bench, directory=None):
        arguments = [bench] + (["--dir", str(directory)] if directory is not None else [])
        try:
            code = main(arguments)
        except SystemExit as stop:
            code = stop.code
        captured = capsys.readouterr()
        return split_output(code, captured.out, captured.err)
    return run


def assert_fails(run, figures, message):
    assert run.returncode == 1, run.stdout + run.stderr
    assert figures == {}
    assert message in run.stderr


def uneven_grid(stop, shortest, longest, seed=5):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(shortest, longest, int(stop / shortest) + 2))))
    return np.append(time[time < stop], stop)


# Files of each bench

def write_gm(directory):
    time = uneven_grid(20 * PERIOD, PERIOD / 400, PERIOD / 100)
    vin = 0.5 * np.cos(OMEGA * time)
    iout = 0.99e-3 * 0.5 * np.cos(OMEGA * time - np.radians(12)) + 5e-6 * np.cos(2 * OMEGA * time)
    write_wrdata(directory / "gm.dat", ("time", time), {"vin": vin, "iout": iout, "rf": np.full_like(time, 1000.0)})


def write_drive(directory, peak_wake=2.5e-6, held=-1.3):
    """Both wake cases: pd falling at 2 us as the input crosses zero, and at peak_wake, with iout held
    at held times the command amplitude for 0.2 us in the second."""
    for filename, wake in (("drive.dat", 2e-6), ("drive_peak.dat", peak_wake)):
        time = uneven_grid(18e-6, PERIOD / 300, PERIOD / 100)
        pd = np.interp(time, [0, wake - 0.01e-6, wake + 0.01e-6, 18e-6], [1.2, 1.2, 0, 0])
        envelope = np.clip((time - wake - 0.5e-6) / 1e-6, 0, 1)
        vin = 0.5 * np.sin(OMEGA * time)
        iout = 0.98 * 0.5e-3 * envelope * np.sin(OMEGA * time)
        if filename == "drive_peak.dat":
            iout = np.where((time > wake + 0.6e-6) & (time < wake + 0.8e-6), held * 0.5e-3, iout)
        viref = np.where(time < 2.5e-6, 0.0, 1.2)
        write_wrdata(directory / filename, ("time", time),
                     {"vin": vin, "iout": iout, "rf": np.full_like(time, 1000.0), "pd": pd, "viref": viref})


def write_idle(directory):
    time = np.linspace(0, 3e-6, 301)
    write_wrdata(directory / "idle.dat", ("time", time),
                 {"iout": np.full_like(time, -7e-6), "idd": np.full_like(time, 2.5e-3)})


def rc_impedance(frequency):
    return 2e5 / (1 + 2j * np.pi * frequency * 2e5 * 1e-12)


def write_zout(directory, name="zout.dat"):
    frequency = np.logspace(4, 7, 31)
    current = np.full(frequency.shape, 1e-6 + 0j)
    write_wrdata(directory / name, ("frequency", frequency),
                 {"viout": rc_impedance(frequency) * current, "iiout": current})


def three_pole(frequency):
    s = 1j * np.asarray(frequency)
    return 1000 / ((1 + s / 1e4) * (1 + s / 2e7) * (1 + s / 2e8))


def write_loop(directory, stem="loop", ratio_of=three_pole, held=None):
    # any vx works, ix then follows from T = (ix - vx) / (1 + vx - ix)
    frequency = np.logspace(3, 10, 351)
    ratio = ratio_of(frequency)
    vx = 0.3 * np.exp(-1j * frequency / 1e9) / (1 + ratio)
    ix = vx + ratio / (1 + ratio)
    columns = {"vx": vx, "ix": 0.1 * vx}
    if held is not None:
        columns["held"] = np.full(frequency.shape, held)
    write_wrdata(directory / f"{stem}_v.dat", ("frequency", frequency), columns)
    write_wrdata(directory / f"{stem}_i.dat", ("frequency", frequency), {"vx": 2 * vx, "ix": ix})


def nearer_pole(frequency):
    s = 1j * np.asarray(frequency)
    return 1000 / ((1 + s / 1e4) * (1 + s / 2e7) * (1 + s / 5e7))


def write_loop_peak(directory, order=(three_pole, nearer_pole), held=(496.0, -503.0)):
    for peak, ratio_of, current in zip(("pos", "neg"), order, held):
        write_loop(directory, f"loop_{peak}", ratio_of, current)


def write_headroom(directory, order):
    time = np.linspace(0, 4e-6, 401)
    columns = {
        order[0]: 0.25 + 0.15 * np.sin(OMEGA * time),
        order[1]: np.full_like(time, 0.15),
        "vds_tail": np.full_like(time, 0.01),
    }
    write_wrdata(directory / "headroom.dat", ("time", time), columns)


def write_blocking(directory, shifts=(22.4e-3, -26.0e-3), slope=0.0):
    """Both runs of the blocking bench, settled at shifts, with a first-order servo of 0.8 mS at 400 Hz."""
    time = uneven_grid(0.5e-3, PERIOD / 300, PERIOD / 150)
    frequency = np.logspace(-1, 4, 51)
    admittance = 0.8e-3 / (1 + 1j * frequency / 400)
    for sign, error, shift in (("pos", 20e-6, shifts[0]), ("neg", -20e-6, shifts[1])):
        viout = 1.0 + shift + 0.25 * np.sin(OMEGA * time) + slope * time
        columns = {"viout": viout, "vr": np.full_like(time, 1.0), "ierr": np.full_like(time, error),
                   "rb": np.full_like(time, 1e5), "rl": np.full_like(time, 500.0),
                   "cb": np.full_like(time, 1e-6)}
        write_wrdata(directory / f"blocking_{sign}.dat", ("time", time), columns)
        write_wrdata(directory / f"blocking_{sign}_ys.dat", ("frequency", frequency), {"ys": admittance})


SERVO_CASES = ("r100", "r100_bleed", "r500", "r500_bleed", "bleed")


def write_ascii_raw(path, names, points):
    """A real ASCII rawfile as ngspice writes it, one row of values a point."""
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def write_servo(directory, margins=None):
    """Five electrode cases of one first-order servo and a noise point with servo and driver shares."""
    frequency = np.logspace(-1, 7, 161)
    s = 2j * np.pi * frequency
    servo = 0.8e-3 / (1 + s / (2 * np.pi * 400))
    write_wrdata(directory / "servo_ys.dat", ("frequency", frequency), {"ys": servo})
    for case in SERVO_CASES:
        bleed = 1e5 if case.endswith("bleed") else np.inf
        electrode = {"r100": 100.0, "r500": 500.0}.get(case.split("_")[0])
        load = 1 / bleed + (0 if electrode is None else 1 / (electrode + 1 / (s * 1e-6)))
        ratio = servo / load
        gate = 1 / (1 + ratio)
        write_wrdata(directory / f"servo_{case}.dat", ("frequency", frequency), {"vx": gate - 1, "vs": gate})
    names = ["frequency", "onoise_spectrum", "onoise_n.xservo.xj1.nsg13_hv_pmos",
             "onoise_n.xservo.xj1.nsg13_hv_pmos_idid", "onoise_n.xdda.xk1.nsg13_hv_nmos",
             "onoise_n.xrf.xrf.nr1", "onoise_n.xrf.xrf.nr1_body thermal noise", "onoise_rsp"]
    values = [500e3, np.sqrt(3e-12 ** 2 + 48e-12 ** 2 + 14e-12 ** 2 + 4e-12 ** 2),
              3e-12, 3e-12, 48e-12, 14e-12, 14e-12, 4e-12]
    write_ascii_raw(directory / "servo_noise.raw", names, [values])


def write_pdoff(directory):
    time = uneven_grid(8e-6, 5e-9, 20e-9)
    pd = np.interp(time, [0, 4.99e-6, 5.01e-6, 8e-6], [0, 0, 3.3, 3.3])
    iout = 0.5e-3 * np.sin(OMEGA * time) * (time < 5e-6) + np.where(time > 7e-6, -2e-6, 1e-6) * (time > 6e-6)
    viref = np.full_like(time, 0.745)
    write_wrdata(directory / "pdoff.dat", ("time", time), {"iout": iout, "pd": pd, "viref": viref})


def write_pdleak(directory):
    sweep = np.linspace(0, 3.3, 34)
    write_wrdata(directory / "pdoff_dc.dat", ("v-sweep", sweep), {"iout": -5e-9 * sweep})
    write_zout(directory, "pdoff_ac.dat")


COMPLIANCE_LEVELS = (0, 250) + tuple(range(500, 2001, 50)) + (2250, 2500, 2750, 3000)


def compliance_gain(level):
    """Gm within 1% from 0.75 to 1.25 V, 10% high at 2.0 V and 30% high at 3.0 V, low elsewhere."""
    if 750 <= level <= 1250:
        return 1.001
    return {2000: 1.10, 3000: 1.30}.get(level, 0.95)


def write_compliance(directory, levels=COMPLIANCE_LEVELS, shifted=None, nominal=1.0, stray=None):
    """Each level with its gain and a second harmonic at -60 dBc from 0.85 to 1.2 V, -40 dBc elsewhere."""
    time = uneven_grid(12e-6, PERIOD / 300, PERIOD / 100)
    vin = 0.5 * np.cos(OMEGA * time)
    theta = OMEGA * time - 0.1
    for level in levels:
        second = 0.001 if 850 <= level <= 1200 else 0.01
        iout = 0.5e-3 * (compliance_gain(level) * np.cos(theta) + second * np.cos(2 * theta))
        vret = np.full_like(time, (shifted if level == 1000 and shifted else level) / 1e3)
        carried = stray if stray is not None and level == 2000 else nominal
        write_wrdata(directory / f"compliance_{level}.dat", ("time", time),
                     {"vin": vin, "iout": iout, "rf": np.full_like(time, 1000.0), "vret": vret,
                      "nominal": np.full_like(time, carried)})


def write_leadoff(directory):
    time = uneven_grid(44e-6, PERIOD / 300, PERIOD / 100)
    link = np.interp(time, [0, 6e-6, 6.01e-6, 26e-6, 26.01e-6, 44e-6], [1, 1, 0, 0, 1, 1])
    steady = 0.5e-3 * np.cos(OMEGA * time)
    error = 0.1e-3 * np.exp(-np.clip(time - 26.005e-6, 0, None) / 0.2e-6)
    iout = np.where((time > 6e-6) & (time < 26.005e-6), 0.0, steady + error * (time >= 26.005e-6))
    vin = 0.5 * np.cos(OMEGA * time)
    write_wrdata(directory / "leadoff.dat", ("time", time),
                 {"vin": vin, "iout": iout, "rf": np.full_like(time, 1000.0), "link": link, "viout": 1.0 + 500 * iout})


def write_recovery(directory, floor=0.0):
    time = np.arange(0, 100e-6 + 1e-12, 20e-9)
    pd = np.interp(time, [0, 1.995e-6, 2.005e-6, 100e-6], [3.3, 3.3, 0, 0])
    after = np.clip(time - 2e-6, 0, None)
    iout = np.where(time < 2e-6, 0.0, 0.5e-3 * np.sin(OMEGA * time))
    viout = 1.0 + 0.5 * np.exp(-after / 10e-6) + floor
    write_wrdata(directory / "recovery.dat", ("time", time),
                 {"vin": 0.5 * np.sin(OMEGA * time), "iout": iout, "rf": np.full_like(time, 1000.0), "pd": pd,
                  "viout": viout, "vret": np.full_like(time, 1.0)})


WRITERS = {
    "gm": write_gm,
    "drive": write_drive,
    "idle": write_idle,
    "zout": write_zout,
    "loop": write_loop,
    "loop_peak": write_loop_peak,
    "headroom": lambda directory: write_headroom(directory, ("m_tail", "m_sink")),
    "blocking": write_blocking,
    "servo": write_servo,
    "pdoff": write_pdoff,
    "pdleak": write_pdleak,
    "compliance": write_compliance,
    "leadoff": write_leadoff,
    "recovery": write_recovery,
}

NAMES = {
    "gm": ["gm_error_pct", "gm_phase_deg", "thd_dbc", "hd2_dbc", "hd3_dbc", "iout_pp_ma"],
    "drive": ["function_error_pct", "viref_off_v", "viref_on_v", "viref_step_mv", "wake_us", "wake_excess_pct",
              "wake_zero_us", "wake_excess_zero_pct", "wake_peak_us", "wake_excess_peak_pct"],
    "idle": ["idc_ua", "idd_ma"],
    "zout": ["zout_kohm", "zout_phase_deg"],
    "loop": ["pm_deg", "crossover_mhz", "gain_margin_db", "t_lf_db"],
    "loop_peak": ["pm_deg"] + [f"{peak}_{name}" for peak in ("pos", "neg")
                               for name in ("pm_deg", "crossover_mhz", "gain_margin_db", "t_lf_db")],
    "headroom": ["headroom_mv"],
    "blocking": [f"{name}_{sign}_{unit}" for sign in ("pos", "neg")
                 for name, unit in (("shift", "mv"), ("residual", "uv"), ("remaining", "uv"), ("end", "mv"))]
    + ["g0_full_ms"],
    "servo": ["ys_fit_dev_pct"]
    + [f"{name}_{case}_{unit}" for case in SERVO_CASES for name, unit in (("pm", "deg"), ("fc", "hz"))]
    + ["pm_deg", "noise_total_pa", "noise_servo_pa", "noise_driver_pa", "noise_ratio"],
    "pdoff": ["ioff_ua", "viref_run_v", "viref_pd_v", "viref_entry_mv"],
    "pdleak": ["ileak_ua", "zoff_kohm"],
    "compliance": ["excess_pct", "span_low_v", "span_high_v", "window_low_v", "window_high_v", "window_centre_v"]
    + [f"{name}_{level}mv" for level in COMPLIANCE_LEVELS for name in ("excess_pct", "gm_error_pct", "thd_dbc")],
    "leadoff": ["recovery_us", "final_error_pct"],
    "recovery": ["record_ms", "end_error_pct", "end_shift_mv", "current_ms", "shift_ms", "recovery_ms", "recovered"],
}


# Figures through the command line

@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_every_bench_prints_its_figures(bench, tmp_path):
    WRITERS[bench](tmp_path)
    run, figures = command(bench, tmp_path)
    assert run.returncode == 0, run.stderr
    assert list(figures) == NAMES[bench]


def test_gm_values(tmp_path, post):
    write_gm(tmp_path)
    _, figures = post("gm", tmp_path)
    assert figures["gm_error_pct"] == pytest.approx(-1.0, abs=0.005)
    assert figures["gm_phase_deg"] == pytest.approx(-12.0, abs=0.05)
    assert figures["hd2_dbc"] == pytest.approx(20 * np.log10(5e-6 / 0.495e-3), abs=0.05)
    assert figures["thd_dbc"] == pytest.approx(figures["hd2_dbc"], abs=0.01)
    assert figures["hd3_dbc"] < -100
    assert figures["iout_pp_ma"] == pytest.approx(0.99, rel=1e-3)


def test_drive_values(tmp_path, post):
    write_drive(tmp_path)
    run, figures = post("drive", tmp_path)
    assert figures["function_error_pct"] == pytest.approx(-2.0, abs=0.01)
    assert figures["viref_off_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["viref_step_mv"] == pytest.approx(1200.0, abs=1e-6)
    # the envelope's shortfall reaches 2% at 3.48 us, close to a peak of the sine
    assert figures["wake_zero_us"] == pytest.approx(1.48, abs=0.01)
    assert figures["wake_excess_zero_pct"] == pytest.approx(-2.0, abs=0.02)
    assert figures["wake_excess_peak_pct"] == pytest.approx(30.0, abs=0.05)
    assert figures["wake_excess_pct"] == figures["wake_excess_peak_pct"]
    assert figures["wake_us"] == max(figures["wake_zero_us"], figures["wake_peak_us"])
    assert "note: zero: pd falls at 2.0" in run.stdout
    assert "largest excess in case peak" in run.stdout


def test_drive_with_the_peak_case_off_its_peak_fails(tmp_path, post):
    write_drive(tmp_path, peak_wake=2.3e-6)
    assert_fails(*post("drive", tmp_path), "drive_peak.dat: pd falls with the input at +0.80")


def test_drive_without_the_peak_case_fails(tmp_path, post):
    write_drive(tmp_path)
    (tmp_path / "drive_peak.dat").unlink()
    assert_fails(*post("drive", tmp_path), "missing file")


def test_idle_zout_pdoff_values(tmp_path, post):
    for bench in ("idle", "zout", "pdoff", "pdleak"):
        WRITERS[bench](tmp_path)
    figures = {}
    for bench in ("idle", "zout", "pdoff", "pdleak"):
        figures.update(post(bench, tmp_path)[1])
    expected = rc_impedance(500e3)
    assert figures["idc_ua"] == pytest.approx(-7.0, rel=1e-6)
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-6)
    assert figures["zout_kohm"] == pytest.approx(abs(expected) / 1e3, rel=1e-3)
    assert figures["zout_phase_deg"] == pytest.approx(np.degrees(np.angle(expected)), abs=0.1)
    assert figures["ioff_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["ileak_ua"] == pytest.approx(5e-9 * 3.3 * 1e6, rel=1e-6)
    assert figures["zoff_kohm"] == pytest.approx(figures["zout_kohm"], rel=1e-9)


def test_blocking_values(tmp_path, post):
    write_blocking(tmp_path)
    run, figures = post("blocking", tmp_path)
    assert figures["shift_pos_mv"] == pytest.approx(22.4, abs=0.01)
    assert figures["shift_neg_mv"] == pytest.approx(-26.0, abs=0.01)
    assert abs(figures["remaining_pos_uv"]) < 1.0
    assert figures["end_neg_mv"] == pytest.approx(-26.0, abs=0.01)
    assert figures["g0_full_ms"] == pytest.approx(40e-6 / 48.4e-3 * 1e3 - 0.01, rel=1e-3)
    assert any(line.startswith("note: pos: servo 0.8 mS to 400 Hz") for line in run.stdout.splitlines())


def test_blocking_with_shifts_in_the_wrong_order_fails(tmp_path, post):
    write_blocking(tmp_path, shifts=(-26.0e-3, 22.4e-3))
    assert_fails(*post("blocking", tmp_path), "does not hold iout")


def test_blocking_with_a_missing_admittance_file_fails(tmp_path, post):
    write_blocking(tmp_path)
    (tmp_path / "blocking_neg_ys.dat").unlink()
    assert_fails(*post("blocking", tmp_path), "blocking_neg_ys.dat")


def test_servo_values(tmp_path, post):
    write_servo(tmp_path)
    run, figures = post("servo", tmp_path)
    frequency = np.logspace(-1, 7, 161)
    bleed_alone = measure.servo_loop_figures(
        frequency, *(lambda gate: (gate - 1, gate))(1 / (1 + 80 / (1 + 1j * frequency / 400))))
    assert figures["pm_bleed_deg"] == pytest.approx(bleed_alone["pm_deg"], abs=1e-3)
    assert figures["fc_bleed_hz"] == pytest.approx(400 * np.sqrt(80 ** 2 - 1), rel=1e-3)
    cases = {case: figures[f"pm_{case}_deg"] for case in SERVO_CASES}
    assert figures["pm_deg"] == min(cases.values())
    assert f"note: least servo phase margin on electrode case {min(cases, key=cases.get)}" in run.stdout
    assert figures["noise_servo_pa"] == pytest.approx(3.0, rel=1e-6)
    assert figures["noise_driver_pa"] == pytest.approx(50.0, rel=1e-6)
    assert figures["noise_ratio"] == pytest.approx(0.06, rel=1e-6)
    assert figures["ys_fit_dev_pct"] < 1e-6
    assert "note: first-order fit: 0.8 mS to 400 Hz" in run.stdout


def test_servo_with_a_second_pole_fails(tmp_path, post):
    write_servo(tmp_path)
    frequency = np.logspace(-1, 7, 161)
    write_wrdata(tmp_path / "servo_ys.dat", ("frequency", frequency),
                 {"ys": 0.8e-3 / (1 + 1j * frequency / 400) ** 2})
    assert_fails(*post("servo", tmp_path), "first-order fit deviates")


def test_servo_noise_at_the_wrong_frequency_fails(tmp_path, post):
    write_servo(tmp_path)
    path = tmp_path / "servo_noise.raw"
    path.write_text(path.read_text().replace(" 0\t5.000000000000000e+05", " 0\t4.000000000000000e+05"))
    assert_fails(*post("servo", tmp_path), "one point at 500000 Hz")


def test_servo_with_a_missing_case_fails(tmp_path, post):
    write_servo(tmp_path)
    (tmp_path / "servo_r500.dat").unlink()
    assert_fails(*post("servo", tmp_path), "servo_r500.dat")


def test_compliance_values(tmp_path, post):
    write_compliance(tmp_path)
    run, figures = post("compliance", tmp_path)
    assert figures["excess_pct"] == pytest.approx(11.0, abs=0.05)
    assert figures["excess_pct_3000mv"] == pytest.approx(31.0, abs=0.05)
    assert figures["gm_error_pct_500mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["thd_dbc_900mv"] == pytest.approx(-60.0, abs=0.05)
    assert figures["thd_dbc_1250mv"] == pytest.approx(-40.0, abs=0.05)
    assert (figures["span_low_v"], figures["span_high_v"]) == (0.75, 1.25)
    assert (figures["window_low_v"], figures["window_high_v"]) == (0.85, 1.2)
    assert figures["window_centre_v"] == pytest.approx(1.025, abs=1e-9)
    assert "note: largest excess from 0.5 to 2.0 V at vret = 2.00 V" in run.stdout.splitlines()


def test_compliance_window_is_searched_about_the_nominal_vret(tmp_path, post):
    write_compliance(tmp_path, nominal=1.2)
    _, figures = post("compliance", tmp_path)
    assert (figures["window_low_v"], figures["window_high_v"]) == (0.85, 1.2)

    # a nominal outside the window has no window
    write_compliance(tmp_path, nominal=1.5)
    run, figures = post("compliance", tmp_path)
    assert "window_low_v" not in figures
    assert "note: Gm or THD misses at the nominal vret, so there is no window" in run.stdout.splitlines()


def test_compliance_with_records_of_two_nominals_fails(tmp_path, post):
    write_compliance(tmp_path, stray=1.1)
    assert_fails(*post("compliance", tmp_path), "2 nominal vret values")


def test_compliance_at_zero_volts_is_read(tmp_path, post):
    write_compliance(tmp_path)
    _, figures = post("compliance", tmp_path)
    assert figures["excess_pct_0mv"] == pytest.approx(-4.0, abs=0.05)


def test_leadoff_values(tmp_path, post):
    write_leadoff(tmp_path)
    run, figures = post("leadoff", tmp_path)
    assert figures["recovery_us"] == pytest.approx(0.2 * np.log(10), abs=0.01)
    assert figures["final_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert "note: electrode reconnected at 26.00" in run.stdout


def test_recovery_values(tmp_path, post):
    write_recovery(tmp_path)
    run, figures = post("recovery", tmp_path)
    assert figures["shift_ms"] == pytest.approx(10e-3 * np.log(10), abs=0.002)
    assert figures["recovery_ms"] == figures["shift_ms"]
    assert figures["recovered"] == 1.0


def test_recovery_that_never_recovers_says_so(tmp_path, post):
    write_recovery(tmp_path, floor=0.2)
    run, figures = post("recovery", tmp_path)
    assert run.returncode == 0
    assert figures["recovered"] == 0.0
    assert "recovery_ms" not in figures
    assert figures["end_shift_mv"] == pytest.approx(200.0, abs=0.1)
    assert "note: not recovered within 0.098 ms of pd falling" in run.stdout.splitlines()


def test_loop_values(tmp_path, post):
    write_loop(tmp_path)
    _, figures = post("loop", tmp_path)
    frequency = np.logspace(3, 10, 351)
    expected = measure.loop_figures(frequency, three_pole(frequency))
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4)
    assert figures["t_lf_db"] == pytest.approx(20 * np.log10(abs(three_pole(1e3))), abs=1e-4)


@pytest.mark.parametrize("order", [(three_pole, nearer_pole), (nearer_pole, three_pole)])
def test_loop_peak_takes_the_worse_peak(order, tmp_path, post):
    write_loop_peak(tmp_path, order)
    run, figures = post("loop_peak", tmp_path)
    frequency = np.logspace(3, 10, 351)
    better = measure.loop_figures(frequency, three_pole(frequency))["pm_deg"]
    least = measure.loop_figures(frequency, nearer_pole(frequency))["pm_deg"]
    assert least < better - 5
    assert figures["pm_deg"] == pytest.approx(least, abs=1e-4)
    worse = ("pos", "neg")[order.index(nearer_pole)]
    assert figures[f"{worse}_pm_deg"] == pytest.approx(least, abs=1e-4)
    assert f"note: least phase margin at the {worse} peak" in run.stdout.splitlines()


@pytest.mark.parametrize("held, message", [((-4.2, -503.0), "holds -4.2 uA, expected +500 uA"),
                                           ((496.0, 503.0), "holds 503 uA, expected -500 uA"),
                                           ((250.0, -503.0), "holds 250 uA"),
                                           ((-496.0, 503.0), "holds -496 uA")])
def test_loop_peak_off_its_peak_fails(held, message, tmp_path, post):
    write_loop_peak(tmp_path, held=held)
    assert_fails(*post("loop_peak", tmp_path), message)


def test_loop_peak_without_the_held_current_fails(tmp_path, post):
    write_loop_peak(tmp_path)
    write_loop(tmp_path, "loop_neg")
    assert_fails(*post("loop_peak", tmp_path), "missing column 'held'")


def test_loop_peak_with_a_peak_missing_fails(tmp_path, post):
    write_loop_peak(tmp_path)
    (tmp_path / "loop_neg_i.dat").unlink()
    assert_fails(*post("loop_peak", tmp_path), "loop_neg_i.dat")


@pytest.mark.parametrize("order", [("m_tail", "m_sink"), ("m_sink", "m_tail")])
def test_headroom_names_worst_device(order, tmp_path, post):
    write_headroom(tmp_path, order)
    run, figures = post("headroom", tmp_path)
    assert figures == {"headroom_mv": pytest.approx(100.0, abs=0.1)}
    assert f"note: worst device {order[0][2:]}" in run.stdout.splitlines()


def test_signoff_dir_is_the_default_folder(tmp_path):
    write_idle(tmp_path)
    run, figures = command("idle", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stderr
    assert figures["idd_ma"] == pytest.approx(2.5, rel=1e-6)


# Failures through the command line

def test_unknown_bench_fails(tmp_path):
    assert_fails(*command("bogus", tmp_path), "unknown bench")


def test_no_folder_fails():
    assert_fails(*command("idle"), "SIGNOFF_DIR")


def test_missing_file_fails_in_a_subprocess(tmp_path):
    assert_fails(*command("zout", tmp_path), "missing file")


@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_missing_file_fails(bench, tmp_path, post):
    assert_fails(*post(bench, tmp_path), "missing file")


def test_one_missing_pdleak_file_fails(tmp_path, post):
    write_pdleak(tmp_path)
    (tmp_path / "pdoff_dc.dat").unlink()
    assert_fails(*post("pdleak", tmp_path), "pdoff_dc.dat")


def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def test_missing_column_fails(tmp_path, post):
    write_drive(tmp_path)
    replace_line(tmp_path / "drive.dat", 0, lambda line: line.replace("viref", "vref "))
    assert_fails(*post("drive", tmp_path), "missing column 'viref'")


def test_non_numeric_field_fails(tmp_path, post):
    write_idle(tmp_path)
    replace_line(tmp_path / "idle.dat", 40, lambda line: line.replace("e-06", "e-0x", 1))
    assert_fails(*post("idle", tmp_path), "line 41: non-numeric")


def test_truncated_row_fails(tmp_path, post):
    write_gm(tmp_path)
    replace_line(tmp_path / "gm.dat", -1, lambda line: line[:40])
    assert_fails(*post("gm", tmp_path), "fields, expected 4")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf"])
def test_nan_fails(text, tmp_path):
    write_idle(tmp_path)
    replace_line(tmp_path / "idle.dat", 7, lambda line: line.split()[0] + " " + text + " " + line.split()[2])
    assert_fails(*command("idle", tmp_path), "not a finite number")


def test_header_of_numbers_fails(tmp_path, post):
    write_idle(tmp_path)
    replace_line(tmp_path / "idle.dat", 0, lambda line: " 0 1 2")
    assert_fails(*post("idle", tmp_path), "wr_vecnames")


def test_real_column_where_complex_expected_fails(tmp_path, post):
    frequency = np.logspace(4, 7, 31)
    write_wrdata(tmp_path / "zout.dat", ("frequency", frequency),
                 {"viout": np.ones_like(frequency), "iiout": np.ones_like(frequency)})
    assert_fails(*post("zout", tmp_path), "should be complex")


def test_garbled_pdoff_window_fails(tmp_path, post):
    write_pdoff(tmp_path)
    time = np.linspace(0, 5.5e-6, 600)
    pd = np.interp(time, [0, 4.99e-6, 5.01e-6, 5.5e-6], [0, 0, 3.3, 3.3])
    write_wrdata(tmp_path / "pdoff.dat", ("time", time),
                 {"iout": np.zeros_like(time), "pd": pd, "viref": np.full_like(time, 0.745)})
    assert_fails(*post("pdoff", tmp_path), "need 1 us")


def test_loop_with_no_crossover_fails(tmp_path, post):
    frequency = np.logspace(3, 5, 51)
    ratio = three_pole(frequency)
    vx = 1 / (1 + ratio)
    write_wrdata(tmp_path / "loop_v.dat", ("frequency", frequency), {"vx": vx, "ix": vx})
    write_wrdata(tmp_path / "loop_i.dat", ("frequency", frequency), {"vx": vx, "ix": vx + ratio / (1 + ratio)})
    assert_fails(*post("loop", tmp_path), "does not fall through 1")


def test_compliance_with_a_level_missing_fails(tmp_path, post):
    write_compliance(tmp_path)
    (tmp_path / "compliance_1750.dat").unlink()
    assert_fails(*post("compliance", tmp_path), "compliance_1750.dat")


def test_compliance_with_the_wrong_vret_fails(tmp_path, post):
    write_compliance(tmp_path, shifted=1250)
    assert_fails(*post("compliance", tmp_path), "vret is 1.25 V, expected 1 V")


def test_leadoff_without_link_fails(tmp_path, post):
    write_leadoff(tmp_path)
    replace_line(tmp_path / "leadoff.dat", 0, lambda line: line.replace("link", "lank"))
    assert_fails(*post("leadoff", tmp_path), "missing column 'link'")


def test_loop_runs_on_different_sweeps_fail(tmp_path, post):
    write_loop(tmp_path)
    frequency = np.logspace(3, 9, 351)
    write_wrdata(tmp_path / "loop_i.dat", ("frequency", frequency),
                 {"vx": np.ones(351, complex), "ix": np.ones(351, complex)})
    assert_fails(*post("loop", tmp_path), "frequency sweep")


# Reader

def test_reader_joins_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(
        " frequency       v(b)            v(b)            i(v1)           i(v1)          \n"
        " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -3.94768591e-08 -6.28293727e-06 \n"
        " 1.58489319e+03  9.99900845e-01 -9.95719021e-03 -9.91554687e-08 -9.95719021e-06 \n")
    scale, columns = read_wrdata(path)
    assert scale == "frequency"
    assert columns["v(b)"][1] == pytest.approx(9.99900845e-01 - 9.95719021e-03j)
    assert columns["i(v1)"][0] == pytest.approx(-3.94768591e-08 - 6.28293727e-06j)


def test_reader_rejects_repeated_name(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time a b a\n 0 1 2 3\n 1 1 2 3\n")
    with pytest.raises(MeasureError, match="more than once"):
        read_wrdata(path)


def test_reader_rejects_single_row(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time a\n 0 1\n")
    with pytest.raises(MeasureError, match="need at least 2"):
        read_wrdata(path)


def test_reader_rejects_empty_file(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)


def test_raw_reader_keeps_names_with_spaces(tmp_path):
    path = tmp_path / "noise.raw"
    write_ascii_raw(path, ["frequency", "onoise_spectrum", "onoise_n.x1.nr1_body thermal noise"],
                    [[1e5, 2e-12, 1e-12], [2e5, 3e-12, 1.5e-12]])
    vectors = read_ascii_raw(path)
    assert list(vectors) == ["frequency", "onoise_spectrum", "onoise_n.x1.nr1_body thermal noise"]
    np.testing.assert_allclose(vectors["onoise_n.x1.nr1_body thermal noise"], [1e-12, 1.5e-12])
    np.testing.assert_allclose(vectors["frequency"], [1e5, 2e5])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("No. Points: 2", "No. Points: 3"), "numbers, expected"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "expected real"),
    (lambda text: text.replace("Values:", "Valuez:"), "no Values: line"),
    (lambda text: text.replace("\t2.000000000000000e-12", "\t2.0000x0000000000e-12"), "could not convert"),
    (lambda text: text.replace("No. Variables: 3\n", ""), "no variable or point count"),
])
def test_raw_reader_rejects_garbled_file(change, message, tmp_path):
    path = tmp_path / "noise.raw"
    write_ascii_raw(path, ["frequency", "onoise_spectrum", "onoise_rsp"], [[1e5, 2e-12, 1e-12], [2e5, 3e-12, 1.5e-12]])
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        read_ascii_raw(path)


def test_raw_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        read_ascii_raw(tmp_path / "noise.raw")
