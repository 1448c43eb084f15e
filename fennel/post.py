"""Bench figures from wrdata files"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fennel import measure
from fennel.measure import MeasureError

SIGNAL_FREQUENCY = 500e3


def note(text):
    print(f"note: {text}", flush=True)


def read_lines(path):
    """Lines of a text file that must exist and be readable."""
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def finite_number(what, name, text):
    """A printed value that must be a finite number."""
    try:
        number = float(text)
    except ValueError:
        raise MeasureError(f"{what}: {name} is not a number: {text!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what}: {name} is not finite")
    return number


def printed_figures(lines, names, what, prefix="", missing="figure"):
    """Figures printed as 'prefix name = number', each of names present once and finite."""
    pattern = re.compile(rf"^{re.escape(prefix)}(\w+) = (\S+)\s*$")
    values = {}
    for line in lines:
        match = pattern.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"{what}: {name} printed twice")
        values[name] = finite_number(what, name, text)
    absent = [name for name in names if name not in values]
    if absent:
        raise MeasureError(f"{what}: no {missing} {', '.join(absent)}")
    return {name: values[name] for name in names}


def read_wrdata(path):
    """Columns of an ngspice wrdata file written after `set wr_singlescale` and `set wr_vecnames`.

    Returns the scale name and a dict of lower-case column names to arrays. A name that is
    repeated on adjacent columns is one complex vector (real, imaginary), as AC files are written.
    """
    path = Path(path)
    lines = read_lines(path)

    # drop trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    # read the header of names
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2:
        raise MeasureError(f"{path.name}: header has {len(names)} names, need a scale and at least one vector")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path.name}: first line holds numbers, not names (set wr_vecnames before wrdata)")

    # read the rows, every one complete and numeric
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path.name} line {number}: {len(fields)} fields, expected {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name} line {number}: non-numeric field {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name} line {number}: {field!r} is not a finite number")
            row.append(value)
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path.name}: {len(rows)} data rows, need at least 2")
    data = np.array(rows)

    # join real and imaginary columns
    columns = {names[0]: data[:, 0]}
    index = 1
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path.name}: column {name!r} appears more than once")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    note(f"read {path.name}, {len(rows)} rows, columns {' '.join(columns)}")
    return names[0], columns


def load(directory, filename, scale, real_names=(), complex_names=()):
    """Scale and named columns of one file, each checked for presence and kind."""
    first, columns = read_wrdata(Path(directory) / filename)
    if scale is not None and first != scale:
        raise MeasureError(f"{filename}: first column is {first!r}, expected {scale!r}")
    result = [columns[first]]
    for name in real_names:
        result.append(column(columns, name, filename, False))
    for name in complex_names:
        result.append(column(columns, name, filename, True))
    return result


def column(columns, name, filename, is_complex):
    """One named column, which must be there and be of the kind asked for."""
    if name not in columns:
        raise MeasureError(f"{filename}: missing column {name!r}")
    values = columns[name]
    if np.iscomplexobj(values) != is_complex:
        kind = "complex (real, imaginary)" if is_complex else "real"
        raise MeasureError(f"{filename}: column {name!r} should be {kind}")
    return values


def read_ascii_raw(path):
    """Real vectors of an ngspice ASCII rawfile (`set filetype=ascii`, then `write`), by name.

    Names may hold spaces, as ngspice's noise sources do, so each variable line is read as
    index, tab, name, tab, type.
    """
    path = Path(path)
    lines = read_lines(path)

    # read the header up to the variable list
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path.name}: no variable or point count in the header") from None
    if header.get("Flags") != "real":
        raise MeasureError(f"{path.name}: flags are {header.get('Flags')!r}, expected real")
    if count < 2 or points < 1 or index + count + 1 >= len(lines):
        raise MeasureError(f"{path.name}: {count} variables and {points} points do not fit the file")

    # read the names
    names = []
    for number, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) != 3 or fields[0].strip() != str(number):
            raise MeasureError(f"{path.name}: variable line {line!r} is not index, name and type")
        names.append(fields[1])
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        note(f"{path.name}: repeated names kept once with their first values: {', '.join(repeated[:3])}")

    # read the values, each point an index followed by one number a variable
    if lines[index + 1 + count].strip() != "Values:":
        raise MeasureError(f"{path.name}: no Values: line after the variables")
    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path.name}: {len(tokens)} numbers, expected {points * (count + 1)}")
    try:
        numbers = np.array([float(token) for token in tokens]).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if not np.array_equal(numbers[:, 0], np.arange(points)):
        raise MeasureError(f"{path.name}: point indices are not 0 to {points - 1}")
    if not np.all(np.isfinite(numbers)):
        raise MeasureError(f"{path.name}: NaN or infinite value")
    vectors = {}
    for column, name in enumerate(names, start=1):
        vectors.setdefault(name, numbers[:, column])
    note(f"read {path.name}, {points} points, {count} variables")
    return vectors


# Benches

def bench_gm(directory):
    time, vin, iout, rf = load(directory, "gm.dat", "time", ("vin", "iout", "rf"))
    return measure.gm_figures(time, vin, iout, rf, frequency=SIGNAL_FREQUENCY)


# wake cases of the drive bench: file, and the input's value over its amplitude as pd falls
DRIVE_CASES = {"zero": ("drive.dat", 0.0), "peak": ("drive_peak.dat", 1.0)}
PHASE_TOLERANCE = 0.05


def bench_drive(directory):
    cases = {}
    for case, (filename, expected) in DRIVE_CASES.items():
        time, vin, iout, rf, pd, viref = load(directory, filename, "time", ("vin", "iout", "rf", "pd", "viref"))
        figures, wake = measure.drive_figures(time, vin, iout, rf, pd, viref, frequency=SIGNAL_FREQUENCY)
        fraction = measure.command_fraction(time, vin, wake, frequency=SIGNAL_FREQUENCY)
        note(f"{case}: pd falls at {wake * 1e6:.4f} us, the input at {fraction:+.3f} of its amplitude")
        if abs(fraction - expected) > PHASE_TOLERANCE:
            raise MeasureError(f"{filename}: pd falls with the input at {fraction:+.3f} of its amplitude, "
                               f"expected {expected:+.1f}")
        cases[case] = figures

    # the zero case keeps the function and reference figures
    combined, worst = measure.drive_cases(cases)
    note(f"longest wake in case {worst['wake_us']}, largest excess in case {worst['wake_excess_pct']}")
    figures = {name: cases["zero"][name] for name in ("function_error_pct", "viref_off_v", "viref_on_v",
                                                       "viref_step_mv")}
    figures.update(combined)
    return figures


def bench_idle(directory):
    time, iout, idd = load(directory, "idle.dat", "time", ("iout", "idd"))
    return measure.idle_figures(time, iout, idd)


def bench_zout(directory):
    frequency, viout, iiout = load(directory, "zout.dat", "frequency", complex_names=("viout", "iiout"))
    return measure.zout_figures(frequency, viout, iiout, at=SIGNAL_FREQUENCY)


def loop_ratio(directory, stem):
    """Return ratio from the two runs of Tian's probe, stem_v.dat and stem_i.dat."""
    frequency, vx = load(directory, f"{stem}_v.dat", "frequency", complex_names=("vx",))
    frequency_i, ix = load(directory, f"{stem}_i.dat", "frequency", complex_names=("ix",))
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-7, atol=0):
        raise MeasureError(f"{stem}_v.dat and {stem}_i.dat do not share one frequency sweep")
    return frequency, measure.tian_return_ratio(vx, ix)


def bench_loop(directory):
    return measure.loop_figures(*loop_ratio(directory, "loop"))


# operating points of the loop bench at the peaks of full drive, as the held output current in uA
LOOP_PEAKS = {"pos": 500.0, "neg": -500.0}
HOLD_TOLERANCE = 0.05


def bench_loop_peak(directory):
    margins = {}
    figures = {}
    for peak, expected in LOOP_PEAKS.items():
        # the operating point must hold the peak, or the margin belongs to another state
        _, held = load(directory, f"loop_{peak}_v.dat", "frequency", ("held",))
        held = measure.constant_value(held, f"loop_{peak}_v.dat held", positive=False)
        if abs(held / expected - 1) > HOLD_TOLERANCE:
            raise MeasureError(f"loop_{peak}_v.dat: the output holds {held:.4g} uA, expected {expected:+.0f} uA "
                               f"within {HOLD_TOLERANCE:.0%}")
        result = measure.loop_figures(*loop_ratio(directory, f"loop_{peak}"))
        for name, value in result.items():
            figures[f"{peak}_{name}"] = value
        margins[peak] = result["pm_deg"]

    # the row judges the worse peak
    worst, peak = measure.worst_case(margins)
    note(f"least phase margin at the {peak} peak")
    return {"pm_deg": worst, **figures}


def bench_headroom(directory):
    first, columns = read_wrdata(Path(directory) / "headroom.dat")
    if first != "time":
        raise MeasureError(f"headroom.dat: first column is {first!r}, expected 'time'")
    devices = {name: values for name, values in columns.items() if name.startswith("m_")}
    for name, values in devices.items():
        if np.iscomplexobj(values):
            raise MeasureError(f"headroom.dat: column {name!r} should be real")
    others = [name for name in columns if name != first and name not in devices]
    if others:
        note(f"headroom.dat: ignored columns {' '.join(others)}")
    figures, worst = measure.headroom_figures(columns[first], devices)
    note(f"worst device {worst[2:]}")
    return figures


def bench_blocking(directory):
    figures = {}
    runs = {}
    for sign in ("pos", "neg"):
        time, viout, vret, error, bleed, electrode, blocking = load(
            directory, f"blocking_{sign}.dat", "time", ("viout", "vr", "ierr", "rb", "rl", "cb"))
        network = [measure.constant_value(values, f"blocking_{sign}.dat {name}")
                   for name, values in (("rb", bleed), ("rl", electrode), ("cb", blocking))]
        error = measure.constant_value(error, f"blocking_{sign}.dat ierr", positive=False)

        # slow poles of the servo loop on this electrode, from the servo admittance at the settled state
        frequency, admittance = load(directory, f"blocking_{sign}_ys.dat", "frequency", complex_names=("ys",))
        g0, pole, deviation = measure.first_order_fit(frequency, admittance, what=f"blocking_{sign}_ys.dat")
        poles = measure.blocking_poles(g0, pole, *network)
        note(f"{sign}: servo {g0 * 1e3:.4g} mS to {pole:.4g} Hz (fit within {deviation:.2%}), "
             f"slow poles {', '.join(f'{p / (2 * math.pi):.4g}' for p in poles)} Hz")

        result = measure.blocking_figures(time, viout, vret, SIGNAL_FREQUENCY, poles)
        for name, value in result.items():
            figures[name.replace("_", f"_{sign}_", 1)] = value
        runs[sign] = (error, network[0], result["shift_mv"])

    # servo gain at full drive from the two settled shifts, the bleed taken off
    (error_pos, bleed, shift_pos), (error_neg, _, shift_neg) = runs["pos"], runs["neg"]
    if not error_pos > error_neg:
        raise MeasureError(f"blocking: the positive run's error ({error_pos:.4g} A) is not above the negative one's")
    if not shift_pos > shift_neg:
        raise MeasureError(f"blocking: the shift at {error_pos * 1e6:.4g} uA ({shift_pos:.4g} mV) is not above "
                           f"the one at {error_neg * 1e6:.4g} uA ({shift_neg:.4g} mV), so the servo does not hold iout")
    figures["g0_full_ms"] = ((error_pos - error_neg) / ((shift_pos - shift_neg) * 1e-3) - 1 / bleed) * 1e3
    return figures


def bench_pdoff(directory):
    time, iout, pd, viref = load(directory, "pdoff.dat", "time", ("iout", "pd", "viref"))
    figures, edge = measure.pdoff_figures(time, iout, pd, viref)
    note(f"pd rises at {edge * 1e6:.4f} us")
    return figures


def bench_pdleak(directory):
    figures = {}
    sweep, leak = load(directory, "pdoff_dc.dat", None, ("iout",))
    figures.update(measure.leakage_figures(sweep, leak))

    frequency, viout, iiout = load(directory, "pdoff_ac.dat", "frequency", complex_names=("viout", "iiout"))
    figures.update(measure.zoff_figures(frequency, viout, iiout, at=SIGNAL_FREQUENCY))
    return figures


SERVO_CASES = ("r100", "r100_bleed", "r500", "r500_bleed", "bleed")
SERVO_BLOCKS = {"xservo"}
DRIVER_BLOCKS = {"xbias", "xdda", "xout", "xrf"}


def bench_servo(directory):
    figures = {}

    # the servo must stay first order to 10 kHz, some twenty times its pole
    frequency, admittance = load(directory, "servo_ys.dat", "frequency", complex_names=("ys",))
    g0, pole, deviation = measure.first_order_fit(frequency, admittance, what="servo_ys.dat")
    note(f"first-order fit: {g0 * 1e3:.4g} mS to {pole:.4g} Hz")
    figures["ys_fit_dev_pct"] = deviation * 100

    margins = {}
    for case in SERVO_CASES:
        frequency, viout, vsense = load(directory, f"servo_{case}.dat", "frequency", complex_names=("vx", "vs"))
        result = measure.servo_loop_figures(frequency, viout, vsense, what=f"servo_{case}.dat")
        figures[f"pm_{case}_deg"] = result["pm_deg"]
        figures[f"fc_{case}_hz"] = result["crossover_hz"]
        margins[case] = result["pm_deg"]
    figures["pm_deg"], worst = measure.worst_case(margins)
    note(f"least servo phase margin on electrode case {worst}")

    # output noise at 500 kHz, the servo's share against the driver's own
    spectra = read_ascii_raw(Path(directory) / "servo_noise.raw")
    frequency = spectra.get("frequency")
    if frequency is None or frequency.size != 1 or abs(frequency[0] - SIGNAL_FREQUENCY) > 1e-6 * SIGNAL_FREQUENCY:
        raise MeasureError(f"servo_noise.raw: expected one point at {SIGNAL_FREQUENCY:.6g} Hz")
    figures.update(measure.noise_figures({name: values[0] for name, values in spectra.items()},
                                         SERVO_BLOCKS, DRIVER_BLOCKS))
    return figures


# vret levels, fine where the window's edges fall at the corners and coarse out to the ratings
COMPLIANCE_LEVELS_MV = (0, 250) + tuple(range(500, 2001, 50)) + (2250, 2500, 2750, 3000)


def bench_compliance(directory):
    levels = {}
    nominals = set()
    for level in COMPLIANCE_LEVELS_MV:
        filename = f"compliance_{level}.dat"
        time, vin, iout, rf, vret, nominal = load(directory, filename, "time", ("vin", "iout", "rf", "vret", "nominal"))
        nominals.add(round(measure.constant_value(nominal, f"{filename} nominal"), 6))
        # vret may be 0 V, so it is checked against its level rather than as a constant
        farthest = vret[np.argmax(np.abs(vret * 1e3 - level))]
        if abs(farthest * 1e3 - level) > 1.0:
            raise MeasureError(f"{filename}: vret is {farthest:.4g} V, expected {level / 1e3:.4g} V")
        levels[level / 1e3] = measure.compliance_level(time, vin, iout, rf, frequency=SIGNAL_FREQUENCY)

    # the window is searched about the fixture's vret, which every record carries
    if len(nominals) != 1:
        raise MeasureError(f"compliance: the records give {len(nominals)} nominal vret values, expected one")
    nominal = nominals.pop()
    figures, worst, span = measure.compliance_figures(levels, nominal=nominal)
    note(f"largest excess from 0.5 to 2.0 V at vret = {worst:.2f} V")
    if span is None:
        note("Gm is off by more than 1% at the nominal vret, so there is no span")
    else:
        note(f"Gm within 1% for vret from {span[0]:.2f} to {span[1]:.2f} V")

    # window of both Gm and THD, placed ahead of the levels
    window = measure.compliance_window(levels, nominal=nominal)
    if window is None:
        note("Gm or THD misses at the nominal vret, so there is no window")
        return figures
    note(f"Gm within 1% and THD at most -50 dBc for vret from {window[0]:.2f} to {window[1]:.2f} V")
    head = {name: figures.pop(name) for name in ("excess_pct", "span_low_v", "span_high_v") if name in figures}
    head.update({"window_low_v": window[0], "window_high_v": window[1], "window_centre_v": sum(window) / 2})
    head.update(figures)
    return head


def bench_leadoff(directory):
    time, vin, iout, rf, link = load(directory, "leadoff.dat", "time", ("vin", "iout", "rf", "link"))
    figures, reconnect = measure.leadoff_figures(time, vin, iout, rf, link, frequency=SIGNAL_FREQUENCY)
    note(f"electrode reconnected at {reconnect * 1e6:.4f} us")
    return figures


def bench_recovery(directory):
    time, vin, iout, rf, pd, viout, vret = load(
        directory, "recovery.dat", "time", ("vin", "iout", "rf", "pd", "viout", "vret"))
    figures, wake, recovered = measure.recovery_figures(time, vin, iout, rf, pd, viout, vret,
                                                        frequency=SIGNAL_FREQUENCY)
    note(f"pd falls at {wake * 1e6:.4f} us, V(iout) starts at {viout[0]:.3f} V")
    if not recovered:
        note(f"not recovered within {figures['record_ms']:.3g} ms of pd falling")
    return figures


BENCHES = {
    "gm": bench_gm,
    "drive": bench_drive,
    "idle": bench_idle,
    "zout": bench_zout,
    "loop": bench_loop,
    "loop_peak": bench_loop_peak,
    "headroom": bench_headroom,
    "blocking": bench_blocking,
    "servo": bench_servo,
    "pdoff": bench_pdoff,
    "pdleak": bench_pdleak,
    "compliance": bench_compliance,
    "leadoff": bench_leadoff,
    "recovery": bench_recovery,
}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Parser(prog="python3 -m fennel.post", description="Print a bench's figures as name = number.")
    parser.add_argument("bench", help="one of " + ", ".join(BENCHES))
    parser.add_argument("--dir", help="folder holding the wrdata files (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # resolve bench and folder
    if args.bench not in BENCHES:
        print(f"error: unknown bench {args.bench!r}, expected one of {', '.join(BENCHES)}", file=sys.stderr)
        return 1
    directory = args.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("error: no folder given, set SIGNOFF_DIR or pass --dir", file=sys.stderr)
        return 1
    if not Path(directory).is_dir():
        print(f"error: {directory} is not a folder", file=sys.stderr)
        return 1

    return report(args.bench, lambda: BENCHES[args.bench](directory))


def report(what, measure_figures, errors=(MeasureError,)):
    """Measure, then print every figure only once all are decided; exit status 1 on failure."""
    try:
        figures = measure_figures()
    except errors as error:
        print(f"error: {what}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
