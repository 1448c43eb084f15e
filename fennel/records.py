"""Long records of the calibrated model"""

import io
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from fennel import measure, model
from fennel.measure import MeasureError
from fennel.model_bench import run_ngspice
from fennel.post import SIGNAL_FREQUENCY, Parser, finite_number, load, note, printed_figures, read_lines

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fennel_drive.toml"
LIMITS = ROOT / "signoff" / "fennel_drive.limits.toml"
BENCHES = ("model", "gm")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RUNS = ROOT / "build" / "signoff" / f"fennel_drive.sim.{'+'.join(BENCHES)}" / "spec"
OUTPUT = ROOT / "build" / "records"
OSDI = ROOT / "build" / "model" / "fennel_drive.osdi"
DOC = ROOT / "doc"

# conditions of the fixture and the gm bench
VRET = 1.0
VCM = 1.0
SOURCE_RESISTANCE = 1e3
IREF = 10e-6
LOAD = model.LOAD_HIGH
LOAD_CAPACITANCE = model.LOAD_CAPACITANCE
FULL_DRIVE = 1e-3

# sweeps
ZOUT_POINTS = (1e3, 500e3, 10e6)
FLAT_BAND = (10e3, 1e6)
LOADS = (100, 200, 300, 400, 500, 600, 700, 800, 900, 1000, 1100, 1200, 1500, 2000)
DRIVES_MA = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0)
LOOP_PLOT_BAND = (1e3, 1e9)

# judgements
THD_TOLERANCE_DB = 1.0
GM_TOLERANCE_PCT = 1.0
AGREEMENT = 1e-3

GM_FIGURES = ("hd2_dbc", "hd3_dbc", "thd_dbc")
MODEL_FIGURES = ("zout_1k_transistor_kohm", "zout_500k_transistor_kohm", "zout_1k_model_kohm",
                 "zout_500k_model_kohm")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


# Inputs from the sign-off runs

def read_figures(path, names):
    """Figures a bench printed as 'name = number', each of names present once and finite."""
    return printed_figures(read_lines(path), names, str(path))


def read_card(path):
    """Parameters of the one .model line in a model bench's card."""
    path = Path(path)
    lines = [line.strip() for line in read_lines(path) if line.strip() and not line.startswith("*")]
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one .model line, found {len(lines)} lines")
    words = lines[0].split()
    if len(words) < 3 or words[0].lower() != ".model" or words[2] != "fennel_drive":
        raise MeasureError(f"{path}: not a .model line of type fennel_drive")

    # read name=value pairs, every one a finite number
    values = {}
    for word in words[3:]:
        name, equals, text = word.partition("=")
        if not equals:
            raise MeasureError(f"{path}: {word!r} is not name=value")
        values[name] = finite_number(path, name, text)

    # check the names against the model's
    names = [item.name for item in fields(model.Parameters)]
    missing = [name for name in names if name not in values]
    unknown = [name for name in values if name not in names and name != "i1max"]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    if unknown:
        raise MeasureError(f"{path}: unexpected parameter {', '.join(unknown)}")
    parameters = model.Parameters(**{name: values[name] for name in names})
    if not parameters.rf > 0:
        raise MeasureError(f"{path}: rf must be positive, got {parameters.rf:.6g}")
    return parameters


@dataclass
class Corner:
    """One corner's sign-off runs: the calibrated model and the transistors' figures."""

    name: str
    vdd: float
    parameters: model.Parameters
    transistor: dict
    bench: dict
    loop_frequency: np.ndarray
    loop_ratio: np.ndarray
    amplitude: float
    k2: float
    k3: float


class BenchFailed(MeasureError):
    """A bench that ran and printed its own error, which is recorded rather than taken as bad input."""

    def __init__(self, message, transistor=None):
        super().__init__(message)
        self.transistor = transistor


def bench_error(log):
    """The error line that a bench printed in its log, or None."""
    if not log.is_file():
        return None
    return next((line.strip() for line in read_lines(log) if line.startswith("error:")), None)


def run_folder(runs, bench, corner, since=None):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no run folder {folder}; run signoff sim {CONFIG} {' '.join(BENCHES)} first")
    if since is not None:
        stale = [path.name for path in folder.iterdir() if path.stat().st_mtime < since]
        if stale:
            raise MeasureError(f"{folder}: {stale[0]} is older than this run of signoff sim")
    return folder


def read_corner(runs, name, vdd, since=None):
    model_folder = run_folder(runs, "model", name, since)
    gm_folder = run_folder(runs, "gm", name, since)

    # a bench that failed on its own leaves a result to record, not bad input
    failure = bench_error(gm_folder / "post.log")
    if failure:
        raise BenchFailed(f"{gm_folder / 'post.log'}: {failure}")
    transistor = read_figures(gm_folder / "post.log", GM_FIGURES)
    failure = bench_error(model_folder / "command.log")
    if failure and not (model_folder / "model_card.spice").exists():
        raise BenchFailed(f"{model_folder / 'command.log'}: {failure}", transistor)
    parameters = read_card(model_folder / "model_card.spice")
    bench = read_figures(model_folder / "command.log", MODEL_FIGURES)

    # transistors' loop gain, from the Tian probe on 500 ohm and 10 pF
    frequency, vx = load(model_folder, "model_loop_v.dat", "frequency", complex_names=("vx",))
    frequency_i, ix = load(model_folder, "model_loop_i.dat", "frequency", complex_names=("ix",))
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-7, atol=0):
        raise MeasureError(f"{model_folder}: model_loop_v.dat and model_loop_i.dat do not share one sweep")
    ratio = measure.tian_return_ratio(vx, ix)

    # calibrate the input's distortion from the transistors at 1 mA p-p
    amplitude = FULL_DRIVE / 2 * parameters.rf
    try:
        k2, k3 = distortion_terms(transistor["hd2_dbc"], transistor["hd3_dbc"], amplitude)
    except MeasureError as error:
        raise MeasureError(f"{gm_folder / 'post.log'}: {error}") from None
    return Corner(name, vdd, parameters, transistor, bench, frequency, ratio, amplitude, k2, k3)


def corner_supplies(path=LIMITS):
    """Supply of each locked corner, by name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the corners in {path}: {error}") from None
    supplies = {}
    for corner in table.get("corner", []):
        try:
            supplies[corner["name"]] = float(corner["vdd"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: a corner without a name or a supply") from None
    return supplies


# Measurements

def paired(axis, values, what, kind=float, least=1):
    """Float copies of two finite one-dimensional arrays of one length, at least least long."""
    axis = np.asarray(axis, dtype=kind)
    values = np.asarray(values, dtype=kind)
    if axis.ndim != 1 or axis.size < least or values.shape != axis.shape:
        raise MeasureError(f"{what}: need at least {least} points, each with one value")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: NaN or infinite value")
    return axis, values


def distortion_terms(hd2_dbc, hd3_dbc, amplitude):
    """k2 and k3 of vin (1 + k2 vin + k3 vin^2) that give these harmonics for a sine of this peak.

    The dBc figures carry no sign, so both terms come out positive.
    """
    for name, value in (("hd2", hd2_dbc), ("hd3", hd3_dbc)):
        if not math.isfinite(value) or value >= 0:
            raise MeasureError(f"calibration: {name} must be a finite level below the fundamental, got {value}")
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise MeasureError(f"calibration: the input peak must be positive, got {amplitude}")
    k2 = 2 * 10 ** (hd2_dbc / 20) / amplitude
    k3 = 4 * 10 ** (hd3_dbc / 20) / amplitude ** 2
    return k2, k3


def with_terms(parameters, k2, k3, name="fennel_drive_model"):
    """The .model line of the calibrated parameters with the input's distortion terms."""
    return f"{parameters.card(name)} k2={k2:.9g} k3={k3:.9g}"


def effective_impedance(loads, currents):
    """Output impedance of a Norton source from its current into each load against the first.

    I(ZL) = Isc Zo / (Zo + ZL), so Zo = (I ZL - I0 ZL0) / (I0 - I) for every load after the first.
    """
    loads, currents = paired(loads, currents, "load sweep", complex, 2)
    change = currents[0] - currents[1:]
    if np.any(np.abs(change) <= 1e-12 * np.abs(currents[0])) or np.any(loads[1:] == loads[0]):
        raise MeasureError("load sweep: a load delivers the reference load's own current, so Zout is unbounded")
    return (currents[1:] * loads[1:] - currents[0] * loads[0]) / change


def largest_deviation(axis, values):
    """Signed value of largest magnitude and where on the axis it lies."""
    axis, values = paired(axis, values, "worst case")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), float(axis[index])


def flatness(frequency, gm, rf, band=FLAT_BAND):
    """|Gm| Rf - 1 in % and the phase of Gm in degrees over the band, with the worst of each."""
    frequency = np.asarray(frequency, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if not rf > 0:
        raise MeasureError(f"flatness: Rf must be positive, got {rf}")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if (np.count_nonzero(inside) < 2 or frequency[inside].min() > band[0] * 1.001
            or frequency[inside].max() < band[1] * 0.999):
        raise MeasureError(f"flatness: the sweep does not cover {band[0]:.4g} Hz to {band[1]:.4g} Hz")
    frequency, gm = frequency[inside], gm[inside]
    if np.any(gm == 0) or not np.all(np.isfinite(gm)):
        raise MeasureError("flatness: Gm is zero or not finite")
    error = (np.abs(gm) * rf - 1) * 100
    phase = np.degrees(np.angle(gm))
    worst, worst_hz = largest_deviation(frequency, error)
    worst_phase, worst_phase_hz = largest_deviation(frequency, phase)
    return {"frequency": frequency, "error_pct": error, "phase_deg": phase, "worst_pct": worst,
            "worst_hz": worst_hz, "worst_phase_deg": worst_phase, "worst_phase_hz": worst_phase_hz}


def clipping_load(loads, errors_pct, limit=GM_TOLERANCE_PCT):
    """Load where the amplitude error first leaves +-limit, interpolated, or None if it never does."""
    loads, errors = paired(loads, errors_pct, "clipping", float, 2)
    if np.any(np.diff(loads) <= 0):
        raise MeasureError("clipping: loads must rise")
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return None
    first = int(outside[0])
    if first == 0:
        return float(loads[0])

    # interpolate toward the side it leaves by
    bound = math.copysign(limit, errors[first])
    fraction = (bound - errors[first - 1]) / (errors[first] - errors[first - 1])
    return float(loads[first - 1] + fraction * (loads[first] - loads[first - 1]))


def thd_check(model_dbc, transistor_dbc, tolerance=THD_TOLERANCE_DB):
    """Difference of the model's THD from the transistors' in dB, and whether it is within tolerance."""
    for name, value in (("model", model_dbc), ("transistor", transistor_dbc)):
        if not math.isfinite(value):
            raise MeasureError(f"THD check: the {name} THD is not finite")
    difference = model_dbc - transistor_dbc
    return difference, abs(difference) <= tolerance


# Decks

def deck(title, corner, cards, body, analyses, osdi):
    lines = [
        f"fennel-drive records, Verilog-A model at {corner.name}: {title}",
        f".param vdd={corner.vdd:g} vret={VRET:g} vcm={VCM:g}",
        ".options method=gear reltol=1e-4",
        *cards,
        "",
        "* supply, electrode return and input common mode",
        "Vsup vdd 0 {vdd}",
        "Vret ret 0 {vret}",
        "Vcm cm 0 {vcm}",
        "Vpd pd 0 0",
        "",
        *body,
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"pre_osdi {osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        *analyses,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def driven(prefix, peak, load, card="fennel_drive_model"):
    """Instance driven through 1 kohm per input with a 500 kHz sine of this differential peak, AC 1 V."""
    side = peak / 2
    return [
        f"* {prefix}: {peak * 1e3:.6g} mV peak into {load:g} ohm and 10 pF",
        f"V{prefix}_sp {prefix}_sp cm dc 0 ac 0.5 sin(0 {side:.9g} {SIGNAL_FREQUENCY:g})",
        f"V{prefix}_sn cm {prefix}_sn dc 0 ac 0.5 sin(0 {side:.9g} {SIGNAL_FREQUENCY:g})",
        f"R{prefix}_p {prefix}_sp {prefix}_inp {SOURCE_RESISTANCE:g}",
        f"R{prefix}_n {prefix}_sn {prefix}_inn {SOURCE_RESISTANCE:g}",
        f"I{prefix} vdd {prefix}_iref {IREF:g}",
        f"N{prefix} vdd 0 {prefix}_inp {prefix}_inn {prefix}_iout ret {prefix}_iref pd {card}",
        f"V{prefix}_m {prefix}_iout {prefix}_load 0",
        f"R{prefix} {prefix}_load ret {load:g}",
        f"C{prefix} {prefix}_load ret {LOAD_CAPACITANCE:g}",
    ]


def probes(prefixes):
    """Save list and vectors vin_N and iout_N of each driven instance."""
    saved = " ".join(f"v({p}_inp) v({p}_inn) i(v{p}_m)" for p in prefixes)
    lets = []
    for index, p in enumerate(prefixes):
        lets += [f"let vin_{index} = v({p}_inp) - v({p}_inn)", f"let iout_{index} = i(v{p}_m)"]
    names = " ".join(f"vin_{index} iout_{index}" for index in range(len(prefixes)))
    return saved, lets, names


def run_deck(text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run_ngspice(path, folder)


def transient(folder, filename, count, rf):
    """Gm figures of each driven instance in a transient file, in order."""
    first, *columns = load(folder, filename, "time",
                           [f"{kind}_{index}" for index in range(count) for kind in ("vin", "iout")])
    resistance = np.full_like(first, rf)
    return [measure.gm_figures(first, columns[2 * index], columns[2 * index + 1], resistance,
                               frequency=SIGNAL_FREQUENCY)
            for index in range(count)]


# Records

def record_zout(corner, folder, osdi, card):
    body = [
        "* iout held at vret by the AC source, inputs quiet through their source resistors",
        f"Rz_p cm z_inp {SOURCE_RESISTANCE:g}",
        f"Rz_n cm z_inn {SOURCE_RESISTANCE:g}",
        f"Iz vdd z_iref {IREF:g}",
        "Nz vdd 0 z_inp z_inn z_iout ret z_iref pd fennel_drive_model",
        "Vz z_iout ret dc 0 ac 1",
    ]
    analyses = [
        "save v(z_iout) i(vz)",
        "ac dec 20 1k 10meg",
        "let viout = v(z_iout)",
        "let iiout = -i(vz)",
        "wrdata zout.dat viout iiout",
    ]
    run_deck(deck("Zout over frequency", corner, [card], body, analyses, osdi), folder, "zout")
    frequency, viout, iiout = load(folder, "zout.dat", "frequency", complex_names=("viout", "iiout"))
    points = {at: abs(measure.impedance_at(frequency, viout, iiout, at, "zout")) for at in ZOUT_POINTS}

    # the same card must give the model bench's own Zout
    for at, name in ((1e3, "zout_1k_model_kohm"), (500e3, "zout_500k_model_kohm")):
        printed = corner.bench[name] * 1e3
        if abs(points[at] / printed - 1) > AGREEMENT:
            raise MeasureError(f"Zout at {at:g} Hz is {points[at]:.6g} ohm, but the model bench printed "
                               f"{printed:.6g} ohm for the same card")
    return {"frequency": frequency, "zout": np.abs(viout / iiout), "points": points}


def record_loads(corner, folder, osdi, card):
    prefixes = [f"l{index}" for index in range(len(LOADS))]
    peak = FULL_DRIVE / 2 * corner.parameters.rf
    body = []
    for prefix, resistance in zip(prefixes, LOADS):
        body += driven(prefix, peak, resistance)
    saved, lets, names = probes(prefixes)

    # ngspice's ac lin needs three points here, since two give one
    analyses = [
        f"save {saved}",
        f"ac lin 3 {SIGNAL_FREQUENCY:g} {2 * SIGNAL_FREQUENCY:g}",
        *lets,
        f"wrdata loads_ac.dat {names}",
        f"save {saved}",
        "tran 2n 40u 0 5n",
        *lets,
        f"wrdata loads_tran.dat {names}",
    ]
    run_deck(deck("Zout and amplitude over load", corner, [card], body, analyses, osdi), folder, "loads")

    # take the small signal at 500 kHz, the first row
    frequency, *columns = load(folder, "loads_ac.dat", "frequency",
                               complex_names=[f"{kind}_{i}" for i in range(len(LOADS)) for kind in ("vin", "iout")])
    if abs(frequency[0] - SIGNAL_FREQUENCY) > 1e-6 * SIGNAL_FREQUENCY:
        raise MeasureError(f"loads_ac.dat: first point at {frequency[0]:.6g} Hz, expected {SIGNAL_FREQUENCY:g} Hz")
    currents = np.array([columns[2 * i + 1][0] / columns[2 * i][0] for i in range(len(LOADS))])
    impedances = model.load_impedance(SIGNAL_FREQUENCY, np.asarray(LOADS, dtype=float))
    zout = np.abs(effective_impedance(impedances, currents))

    # take the amplitude at 1 mA p-p
    results = transient(folder, "loads_tran.dat", len(LOADS), corner.parameters.rf)
    errors = np.array([result["gm_error_pct"] for result in results])
    return {"zout": zout, "error_pct": errors, "clip_ohm": clipping_load(LOADS, errors)}


def record_flatness(corner, folder, osdi, card):
    body = driven("f", 0.0, LOAD)
    saved, lets, names = probes(["f"])
    analyses = [f"save {saved}", "ac dec 20 10k 1meg", *lets, f"wrdata flatness.dat {names}"]
    run_deck(deck("Gm flatness", corner, [card], body, analyses, osdi), folder, "flatness")
    frequency, vin, iout = load(folder, "flatness.dat", "frequency", complex_names=("vin_0", "iout_0"))
    return flatness(frequency, iout / vin, corner.parameters.rf)


def record_thd(corner, folder, osdi, card, linear_card):
    rf = corner.parameters.rf
    prefixes = [f"a{index}" for index in range(len(DRIVES_MA))]
    body = []
    for prefix, drive in zip(prefixes, DRIVES_MA):
        body += driven(prefix, drive * 1e-3 / 2 * rf, LOAD)

    # the same drive without k2 and k3 shows the model's own floor
    body += driven("z", FULL_DRIVE / 2 * rf, LOAD, "fennel_drive_linear")
    saved, lets, names = probes(prefixes + ["z"])
    analyses = [f"save {saved}", "tran 2n 40u 0 5n", *lets, f"wrdata thd.dat {names}"]
    run_deck(deck("THD against amplitude", corner, [card, linear_card], body, analyses, osdi), folder, "thd")
    *results, floor = transient(folder, "thd.dat", len(DRIVES_MA) + 1, rf)
    return {
        "thd_dbc": np.array([result["thd_dbc"] for result in results]),
        "error_pct": np.array([result["gm_error_pct"] for result in results]),
        "full": results[DRIVES_MA.index(FULL_DRIVE * 1e3)],
        "floor_dbc": floor["thd_dbc"],
    }


@dataclass
class Result:
    corner: Corner
    check: tuple = None
    records: dict = field(default_factory=dict)
    failures: dict = field(default_factory=dict)


def simulate(corner, output, osdi):
    """Every record at one corner; a record that fails keeps its reason."""
    result = Result(corner)
    folder = output / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    note(f"{corner.name}: k2 = {corner.k2:.4g} /V, k3 = {corner.k3:.4g} /V^2 at {corner.amplitude * 1e3:.4g} mV peak")
    card = with_terms(corner.parameters, corner.k2, corner.k3)
    linear_card = with_terms(corner.parameters, 0.0, 0.0, "fennel_drive_linear")

    # run the records one after another
    runners = {
        "zout": lambda: record_zout(corner, folder, osdi, card),
        "loads": lambda: record_loads(corner, folder, osdi, card),
        "flatness": lambda: record_flatness(corner, folder, osdi, card),
        "thd": lambda: record_thd(corner, folder, osdi, card, linear_card),
    }
    for name in runners:
        note(f"{corner.name}: record {name}")
        try:
            result.records[name] = runners[name]()
        except (MeasureError, OSError) as error:
            result.failures[name] = str(error)
            note(f"{corner.name}: record {name} failed: {error}")

    # judge the calibration at full drive
    if "thd" in result.records:
        result.check = thd_check(result.records["thd"]["full"]["thd_dbc"], corner.transistor["thd_dbc"])
        note(f"{corner.name}: model THD {signed(result.check[0])} dB against the transistors, "
             f"{'met' if result.check[1] else 'unmet'}")
    return result


# Pictures

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    drawing, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    return drawing, axes[:, 0]


def finish(drawing, axes, title):
    from matplotlib import pyplot
    axes[0].set_title(title, fontsize=8)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    if axes[0].get_legend_handles_labels()[0]:
        axes[0].legend(fontsize=7, ncol=3)
    drawing.tight_layout()
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=100, pil_kwargs={"optimize": True})
    pyplot.close(drawing)
    return buffer.getvalue()


def made(results, record):
    """Corner, record and colour of every corner where the record was made."""
    for result in results:
        if record in result.records:
            yield result.corner, result.records[record], COLOURS.get(result.corner.name)


def plot_zout(results, stamp):
    drawing, (axis,) = figure()
    for corner, zout, colour in made(results, "zout"):
        axis.loglog(zout["frequency"], zout["zout"] / 1e3, color=colour, linewidth=1, label=corner.name)
        bench = corner.bench
        axis.plot([1e3, 500e3], [bench["zout_1k_transistor_kohm"], bench["zout_500k_transistor_kohm"]],
                  "o", color=colour, markersize=4, markerfacecolor="none")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("|Zout| (kohm)", fontsize=8)
    return finish(drawing, [axis], f"Zout, model (lines) and transistors (points)\n{stamp}")


def plot_loads(results, stamp):
    drawing, (upper, lower) = figure(2)
    top = 0.0
    for corner, loads, colour in made(results, "loads"):
        upper.plot(LOADS[1:], loads["zout"] / 1e3, color=colour, linewidth=1, marker=".", label=corner.name)
        top = max(top, float(np.max(loads["zout"])) / 1e3)
        lower.plot(LOADS, loads["error_pct"], color=colour, linewidth=1, marker=".")
    for bound in (-GM_TOLERANCE_PCT, GM_TOLERANCE_PCT):
        lower.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylim(0, 1.2 * top or 1)
    upper.set_ylabel("Zout at 500 kHz (kohm)", fontsize=8)
    lower.set_ylabel("error at 1 mA p-p (%)", fontsize=8)
    lower.set_xlabel("load resistance with 10 pF (ohm)", fontsize=8)
    lower.set_xscale("log")
    return finish(drawing, [upper, lower], f"Zout and amplitude over load, model\n{stamp}")


def plot_flatness(results, stamp):
    drawing, (upper, lower) = figure(2)
    for corner, flat, colour in made(results, "flatness"):
        upper.semilogx(flat["frequency"], flat["error_pct"], color=colour, linewidth=1, label=corner.name)
        lower.semilogx(flat["frequency"], flat["phase_deg"], color=colour, linewidth=1)
    upper.set_ylabel("|Gm| Rf - 1 (%)", fontsize=8)
    lower.set_ylabel("phase (deg)", fontsize=8)
    lower.set_xlabel("frequency (Hz)", fontsize=8)
    return finish(drawing, [upper, lower], f"Gm into 500 ohm and 10 pF, model\n{stamp}")


def plot_thd(results, stamp):
    drawing, (axis,) = figure()
    for corner, thd, colour in made(results, "thd"):
        axis.semilogx(DRIVES_MA, thd["thd_dbc"], color=colour, linewidth=1, marker=".", label=corner.name)
        axis.plot([FULL_DRIVE * 1e3], [corner.transistor["thd_dbc"]], "o", color=colour, markersize=8,
                  markerfacecolor="none")
    axis.set_xlabel("output current (mA p-p)", fontsize=8)
    axis.set_ylabel("THD (dBc)", fontsize=8)
    return finish(drawing, [axis], f"THD into 500 ohm and 10 pF, model (lines) and transistors (points)\n{stamp}")


def loop_pair(corner, band=LOOP_PLOT_BAND):
    """Transistors' and fitted model's T over the band, on the calibration load."""
    inside = (corner.loop_frequency >= band[0]) & (corner.loop_frequency <= band[1])
    frequency = corner.loop_frequency[inside]
    return frequency, corner.loop_ratio[inside], model.return_ratio(corner.parameters, frequency, LOAD)


def plot_loop(corner, stamp):
    drawing, (upper, lower) = figure(2)
    frequency, transistor, fitted = loop_pair(corner)
    for ratio, style, label in ((transistor, "-", "transistors"), (fitted, "--", "model")):
        upper.semilogx(frequency, 20 * np.log10(np.abs(ratio)), style, color="black", linewidth=1, label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), style, color="black", linewidth=1)
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.set_ylabel("|T| (dB)", fontsize=8)
    lower.set_ylabel("phase of T (deg)", fontsize=8)
    lower.set_xlabel("frequency (Hz)", fontsize=8)
    return finish(drawing, [upper, lower], f"Loop gain at {corner.name} on 500 ohm and 10 pF, transistors and model\n{stamp}")


def loop_margins(corner):
    """Phase margin and crossover of the transistors and of the fitted model, over the fit's band."""
    frequency, transistor, fitted = loop_pair(corner, model.LOOP_BAND)
    figures = {}
    for name, ratio in (("transistor", transistor), ("model", fitted)):
        margin, crossover, *_ = measure.phase_margin(frequency, ratio, f"{corner.name} {name} loop")
        figures[name] = (margin, crossover)
    return figures


# Document

def table(header, rows):
    """reStructuredText simple table."""
    cells = [list(header)] + [list(row) for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule, *[line(row) for row in cells[1:]], rule])


def signed(number, places=2):
    """Number with its sign and a fixed count of decimals, never as -0.00."""
    return f"{round(number, places) + 0.0:+.{places}f}"


def value(result, record, pick, digits=".3g"):
    """One figure of a record for a table cell, or 'failed' where the record did not run."""
    if record not in result.records:
        return "failed"
    number = pick(result.records[record])
    return signed(number, int(digits[2:-1])) if digits.startswith("+.") else format(number, digits)


def document_lines():
    """The lines of a generated document, and a function that appends paragraphs to them."""
    out = []

    def say(*paragraphs):
        for paragraph in paragraphs:
            out.extend([paragraph, ""])

    return out, say


def by_corner(order, results, missing, row, width):
    """One table row a corner in the given order, with a bare row where no model was calibrated."""
    made = {result.corner.name: result for result in results}
    return [row(made[name]) if name in made else [name, "no model"] + [""] * (width - 2) for name in order]


def document(order, results, missing, provenance, margins):
    corners = [result.corner.name for result in results]
    out, say = document_lines()

    say("Model records\n=============",
        ".. This file is generated by python3 -m fennel.records (make records). Do not edit it by hand.",
        "These records sweep the Verilog-A model of fennel-drive over frequency, load and amplitude, "
        "which would take too long on the transistors in CI. The model is calibrated at each corner by the "
        "model bench from block runs on the extracted core, where fennel_dda and fennel_rf are simulated "
        "from their layout and fennel_bias, fennel_out and fennel_servo from the schematic. Every figure "
        "below comes from that model at that corner, except the transistor figures it is compared with, "
        "which come from the same sign-off runs.",
        f"This file and its pictures were generated by ``{provenance['command']}``, which ``make records`` "
        f"calls, at commit {provenance['commit']}. {provenance['runs']} The whole run took "
        f"{provenance['minutes']:.1f} minutes.",
        "To make them again, use::\n\n    make records",
        "Each record is a plain ngspice deck in build/records/CORNER/, run on one thread. The inputs are "
        "driven through 1 kohm each from a common mode of 1.0 V, vret is 1.0 V, Iref is 10 uA from vdd, and "
        "the supply is that of the corner. The transient records cover 40 us (20 periods) and are measured "
        "over their last 8 periods, as the gm bench is. That is far shorter than the servo's time constant, "
        "so the servo does not act on the DC part of a clipped current in them.")
    if missing:
        say(f"Note that no model was calibrated at {' and '.join(missing)}, because a bench failed there, so "
            "those corners have no records. The failures section gives the reason.")

    # calibration
    say("Distortion calibration\n----------------------",
        "The model holds no distortion of its own apart from its range limits. Its input terms k2 and k3 "
        "are set at each corner from the gm bench on the transistors at 1 mA p-p, 500 kHz, into 500 ohm and "
        "10 pF. For a sine of peak A at the input, HD2 = k2 A/2 and HD3 = k3 A^2/4 relative to the "
        "fundamental, where A is 0.5 mA times the Rf of the corner. The dBc figures carry no sign, so k2 and "
        "k3 are taken positive. The model, run in a transient at the same drive, must then reproduce the "
        "transistors' THD within 1 dB. The floor is the model's THD at the same drive with k2 and k3 at zero.")

    def calibration(result):
        corner, transistor = result.corner, result.corner.transistor
        if result.check is None:
            model_cells = ["failed", "", "", "", "", "failed"]
        else:
            full = result.records["thd"]["full"]
            difference, met = result.check
            model_cells = [f"{full['hd2_dbc']:.1f}", f"{full['hd3_dbc']:.1f}", f"{full['thd_dbc']:.1f}",
                           f"{result.records['thd']['floor_dbc']:.0f}", signed(difference), "met" if met else "unmet"]
        return [corner.name, f"{corner.amplitude * 1e3:.1f}", *harmonics(transistor),
                f"{corner.k2:.2e}", f"{corner.k3:.2e}", *model_cells]

    rows = by_corner(order, results, missing, calibration, 13)
    for row in rows:
        failure = missing.get(row[0])
        if failure is not None and failure.transistor is not None:
            row[1:5] = ["", *harmonics(failure.transistor)]
            row[5] = "no model"
    say(table(["Corner", "A (mV)", "HD2 tr.", "HD3 tr.", "THD tr.", "k2 (1/V)", "k3 (1/V^2)",
               "HD2 model", "HD3 model", "THD model", "Floor", "Difference (dB)", "Check"], rows),
        "Harmonics and THD are in dBc. THD counts harmonics 2 to 9, as the gm bench does.")

    # Zout over frequency
    say("Output impedance over frequency\n-------------------------------",
        "Zout is taken with the inputs quiet and iout held at vret by a 0 V source carrying 1 A of AC, "
        "as in the zout bench. Zout rises with frequency where the servo sets it, peaks, and then falls with "
        "the loop gain. The transistor figures are those that the model bench printed at 1 kHz and 500 kHz. "
        "Each corner's model figures at those two frequencies must agree with the ones the model bench "
        "printed for the same card within 0.1%, or the record fails.")

    def impedance(result):
        bench = result.corner.bench
        return [result.corner.name,
                *[value(result, "zout", lambda r, at=at: r["points"][at] / 1e3) for at in ZOUT_POINTS],
                f"{bench['zout_1k_transistor_kohm']:.3g}", f"{bench['zout_500k_transistor_kohm']:.3g}",
                value(result, "zout", lambda r: 100 * (r["points"][500e3] / 1e3
                                                       / bench["zout_500k_transistor_kohm"] - 1), "+.1f")]
    say(table(["Corner", "1 kHz", "500 kHz", "10 MHz", "1 kHz tr.", "500 kHz tr.", "Model at 500 kHz (%)"],
              by_corner(order, results, missing, impedance, 7)),
        "Values are the magnitude of Zout in kohm. The last column is the model's Zout at 500 kHz against the transistors'.",
        ".. image:: zout.png")

    # Zout and amplitude over load
    say("Output impedance and amplitude over load\n----------------------------------------",
        "Every load is a resistor with 10 pF across it, returned to vret. The effective output impedance "
        "at 500 kHz comes from the small-signal current delivered into each load against the current into "
        "100 ohm, as Zo = (I ZL - I0 ZL0)/(I0 - I). The model is linear in this analysis, so the figure "
        "repeats its Zout with iout held at vret and hardly depends on the load. The amplitude error is "
        "the fundamental of the current at 1 mA p-p against Vin/Rf, from a transient. It shows where the "
        "output range clips, taken as the load where the error first leaves the specification's Gm limit "
        "of 1%.")
    rows = [[f"{resistance:g}",
             *[value(result, "loads", lambda r, i=index: r["zout"][i - 1] / 1e3) if index else "reference"
               for result in results],
             *[value(result, "loads", lambda r, i=index: r["error_pct"][i], "+.2f") for result in results]]
            for index, resistance in enumerate(LOADS)]
    say(table(["Load (ohm)", *[f"Zout {name}" for name in corners], *[f"Error {name}" for name in corners]], rows),
        "Zout is in kohm and the error in %.")

    def clipping(result):
        loads = result.records.get("loads")
        if loads is None:
            return [result.corner.name, "failed"]
        if loads["clip_ohm"] is None:
            return [result.corner.name, f"above {LOADS[-1]} ohm"]
        return [result.corner.name, f"{loads['clip_ohm']:.0f} ohm"]
    say(table(["Corner", "1 mA p-p clips from"], by_corner(order, results, missing, clipping, 2)),
        ".. image:: zout_load.png")

    # Gm flatness
    say("Gm flatness\n-----------",
        "Gm is the AC current into 500 ohm and 10 pF over the differential voltage at the input pins, from "
        "10 kHz to 1 MHz. Its error is the magnitude of Gm times Rf, less 1, with the Rf of the corner.")

    def flat(result):
        return [result.corner.name,
                value(result, "flatness", lambda r: r["worst_pct"], "+.3f"),
                value(result, "flatness", lambda r: r["worst_hz"] / 1e3, ".0f"),
                value(result, "flatness", lambda r: r["worst_phase_deg"], "+.2f"),
                value(result, "flatness", lambda r: r["worst_phase_hz"] / 1e3, ".0f")]
    say(table(["Corner", "Worst error (%)", "at (kHz)", "Worst phase (deg)", "at (kHz)"],
              by_corner(order, results, missing, flat, 5)),
        ".. image:: gm_flatness.png")

    # THD against amplitude
    say("THD against amplitude\n---------------------",
        "The drive is a 500 kHz sine into 500 ohm and 10 pF, with the input set from the Rf of the corner. "
        "The THD is taken in Python from the transient, over harmonics 2 to 9. Below clipping it follows "
        "k2 and k3 alone, so it rises by about 20 dB a decade of amplitude. Above that it shows the "
        "model's range limits, which are fitted to the transistors' DC output range and say nothing of "
        "their distortion near the limits.")
    rows = [[f"{drive:g}", *[value(result, "thd", lambda r, i=index: r["thd_dbc"][i], ".1f") for result in results],
             *[value(result, "thd", lambda r, i=index: r["error_pct"][i], "+.2f") for result in results]]
            for index, drive in enumerate(DRIVES_MA)]
    say(table(["mA p-p", *[f"THD {name}" for name in corners], *[f"Error {name}" for name in corners]], rows),
        "THD is in dBc and the amplitude error in %. The points in the picture are the transistors' THD "
        "at 1 mA p-p.",
        ".. image:: thd.png")

    # loop gain
    say("Loop gain\n---------",
        "The transistors' loop gain comes from the model bench's Tian probe between fennel_out and Rf, on "
        "500 ohm and 10 pF. The model's is its small-signal return ratio on the same load, with the "
        "parameters fitted at that corner. Note that the model bench fits the lead zero and the second "
        "pole to the transistors' T at their crossover, or the second pole alone to their margin where no "
        "lead fits, so the two margins agree by construction, and the crossover and the curves show how "
        f"well the rest of the fit holds. The picture shows {typical(results).name}.")

    def loop(result):
        name = result.corner.name
        if not isinstance(margins.get(name), dict):
            return [name] + ["failed"] * 4
        (pm_t, fc_t), (pm_m, fc_m) = margins[name]["transistor"], margins[name]["model"]
        return [name, f"{pm_t:.1f}", f"{pm_m:.1f}", f"{fc_t / 1e6:.1f}", f"{fc_m / 1e6:.1f}"]
    say(table(["Corner", "Margin tr. (deg)", "Margin model (deg)", "Crossover tr. (MHz)", "Crossover model (MHz)"],
              by_corner(order, results, missing, loop, 5)),
        ".. image:: loop_gain.png")

    # failures
    lines = [f"* {name}, no model: {readable(failure)}" for name, failure in missing.items()]
    lines += [f"* {result.corner.name}, THD check: the model misses the transistors' THD by more than 1 dB."
              for result in results if result.check is not None and not result.check[1]]
    lines += [f"* {result.corner.name}, {name}: {readable(reason)}"
              for result in results for name, reason in result.failures.items()]
    lines += [f"* {name}, loop: {readable(reason)}" for name, reason in margins.items() if isinstance(reason, str)]
    if lines:
        say("Failures\n--------", "These corners, records or checks failed in this run:", "\n".join(lines))
    else:
        say("Failures\n--------", "Every record ran at every corner, and the THD check is met at each.")
    return "\n".join(out).rstrip() + "\n"


def typical(results):
    """The typical corner, or the first one made where it is missing."""
    return next((result.corner for result in results if result.corner.name == "tt"), results[0].corner)


def harmonics(transistor):
    return [f"{transistor[name]:.1f}" for name in GM_FIGURES]


def readable(reason):
    """A failure's text with the project's own paths made relative."""
    return str(reason).replace(f"{ROOT}/", "")


# Command

def git(*arguments):
    run = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return run.stdout.strip() if run.returncode == 0 else ""


def commit_name():
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"
    return commit


def run_signoff(corners, jobs):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(corners), "-j", str(jobs)]
    note("running " + " ".join(command))
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        note(f"signoff sim exited with {status}; its run folders are checked next")
    return " ".join(command)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write_atomic(path, data):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    if isinstance(data, str):
        partial.write_text(data)
    else:
        partial.write_bytes(data)
    partial.replace(path)


def chosen_corners(text, supplies):
    """Corner names of a comma-separated argument, each one of the locked corners in supplies."""
    corners = [name for name in text.split(",") if name]
    unknown = [name for name in corners if name not in supplies]
    if not corners or unknown:
        raise MeasureError(f"unknown corner {', '.join(unknown) or '(none)'}; the locked corners are "
                           f"{', '.join(supplies)}")
    return corners


def compiled_model(path):
    """The compiled model's path, which must hold a file."""
    osdi = Path(path).resolve()
    if not osdi.is_file() or osdi.stat().st_size == 0:
        raise MeasureError(f"{osdi} is missing; run make model")
    return osdi


def main(argv=None):
    parser = Parser(prog="python3 -m fennel.records", description="Run the model's long records at each corner.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners (default all five)")
    parser.add_argument("--jobs", type=int, default=1, help="workers for signoff sim (default 1)")
    parser.add_argument("--skip-sim", action="store_true", help="read the sign-off runs already in --runs")
    parser.add_argument("--runs", default=str(RUNS), help="sign-off run folder (default %(default)s)")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for the records' decks (default %(default)s)")
    parser.add_argument("--doc", default=str(DOC), help="folder for records.rst and its pictures (default doc)")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model (default build/model/fennel_drive.osdi)")
    args = parser.parse_args(argv)
    started = time.time()

    try:
        # check the arguments before anything runs
        supplies = corner_supplies()
        corners = chosen_corners(args.corners, supplies)
        if args.jobs < 1:
            raise MeasureError(f"--jobs must be at least 1, got {args.jobs}")
        osdi = compiled_model(args.osdi)
        doc = Path(args.doc)
        if not doc.is_dir():
            raise MeasureError(f"{doc} is not a folder")

        # sign-off runs, then every corner's inputs before any record
        if args.skip_sim:
            runs = f"The sign-off runs in {relative(args.runs)} were read as they stood, without running signoff sim."
            since = None
        else:
            since = time.time()
            runs = f"It ran ``{run_signoff(corners, args.jobs)}`` first and read its run folders."
        inputs, missing = [], {}
        for name in corners:
            try:
                inputs.append(read_corner(args.runs, name, supplies[name], since))
            except BenchFailed as failure:
                missing[name] = failure
                note(f"{name}: no records, {failure}")
        if not inputs:
            raise MeasureError("no corner has a calibrated model, so there is nothing to record")
    except MeasureError as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1

    # records, corner by corner
    output = Path(args.output)
    results = [simulate(corner, output, osdi) for corner in inputs]
    margins = {}
    for corner in inputs:
        try:
            margins[corner.name] = loop_margins(corner)
        except MeasureError as error:
            margins[corner.name] = str(error)

    # document and pictures, written only once all are made
    commit = commit_name()
    stamp = f"make records at {commit.split()[0]}"
    provenance = {"command": " ".join(["python3 -m fennel.records", *(argv if argv is not None else sys.argv[1:])]),
                  "commit": commit, "runs": runs, "minutes": (time.time() - started) / 60}
    pictures = {
        "zout.png": plot_zout(results, stamp),
        "zout_load.png": plot_loads(results, stamp),
        "gm_flatness.png": plot_flatness(results, stamp),
        "thd.png": plot_thd(results, stamp),
        "loop_gain.png": plot_loop(typical(results), stamp),
    }
    text = document(corners, results, missing, provenance, margins)
    for name, data in pictures.items():
        write_atomic(doc / name, data)
        note(f"wrote {doc / name}, {len(data) // 1024} kB")
    write_atomic(doc / "records.rst", text)
    note(f"wrote {doc / 'records.rst'}")

    # report what failed
    failed = [f"{name} model" for name in missing]
    failed += [f"{result.corner.name} {name}" for result in results for name in result.failures]
    failed += [f"{result.corner.name} THD check" for result in results if result.check is None or not result.check[1]]
    failed += [f"{name} loop" for name, reason in margins.items() if isinstance(reason, str)]
    if failed:
        print(f"error: records: failed or unmet: {', '.join(failed)}", file=sys.stderr)
        return 1
    note(f"every record made in {(time.time() - started) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
