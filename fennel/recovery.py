"""Recovery from a charged blocking capacitor, on the calibrated model"""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fennel import measure, records
from fennel.measure import MeasureError
from fennel.model_bench import run_ngspice
from fennel.post import SIGNAL_FREQUENCY, Parser, load, note, printed_figures, read_lines

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/fennel_drive.toml"
TRANSISTOR_CONFIG = "design/recovery.toml"
CORNERS = records.CORNERS
COMPARED = ("tt", "ss_cold")
STARTS = (0.3, 2.0, 2.2, 2.5)
STOP = 30e-3
CALIBRATION = ROOT / "build" / "recovery" / "calibration"
TRANSISTORS = ROOT / "build" / "recovery" / "transistors"
OUTPUT = ROOT / "build" / "recovery" / "model"
DOC = ROOT / "doc" / "recovery.rst"
OSDI = ROOT / "build" / "model" / "fennel_drive.osdi"

# conditions of the recovery testbench
VRET = 1.0
VCM = 1.0
FULL_DRIVE = 1e-3
WAKE = 2e-6
STEP = 20e-9

FIGURES = ("record_ms", "end_error_pct", "end_shift_mv", "recovered")
TIMES = ("current_ms", "shift_ms")
TABLE_HEADER = ("Corner", "V(iout) at start", "Current within 2%", "V(iout) within 50 mV", "Error at the end",
                "V(iout) - vret at the end", "View")
MARK = ".. transistor figures:"


# Model runs

def deck(corner, vdd, card, start, stop, osdi):
    """Recovery testbench of benches/recovery.sp with the model in place of the transistors."""
    side = FULL_DRIVE / 4 * card_rf(card)
    return "\n".join([
        f"fennel-drive recovery, Verilog-A model at {corner}: wake at 1 mA p-p behind 1 uF at {start:g} V",
        f".param vdd={vdd:g} vret={VRET:g} vcm={VCM:g}",
        ".options method=gear reltol=1e-4",
        card,
        "",
        "* supply, electrode return and input common mode",
        "Vsup vdd 0 {vdd}",
        "Vret ret 0 {vret}",
        "Vcm cm 0 {vcm}",
        "",
        "* input for 1 mA p-p through the Rf of this corner, 1 kohm on each side",
        f"Vsp sp cm dc 0 sin(0 {side:.9g} {SIGNAL_FREQUENCY:g})",
        f"Vsn cm sn dc 0 sin(0 {side:.9g} {SIGNAL_FREQUENCY:g})",
        "Rsp sp inp 1k",
        "Rsn sn inn 1k",
        "Iref vdd iref 10u",
        "Ndut vdd 0 inp inn iout ret iref pd fennel_drive_model",
        "",
        "* power-down released at 2 us, 10 ns edge through 1 kohm",
        f"Vpd pds 0 pwl(0 {{vdd}} {WAKE:g} {{vdd}} {WAKE + 10e-9:g} 0)",
        "Rpd pds pd 1k",
        "",
        "* electrode behind its blocking capacitor, bleed to vret",
        "Vm iout load 0",
        "Cb load elec 1u",
        "Rb load ret 100k",
        "Rl elec ret 500",
        "Cl elec ret 10p",
        f".ic v(iout)={start:g} v(elec)={VRET:g}",
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "save v(inp) v(inn) i(vm) v(pd) v(iout) v(ret)",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "linearize",
        "let viout = v(iout)",
        "let vin = v(inp) - v(inn)",
        "let iout = i(vm)",
        "let pd = v(pd)",
        "let vret = v(ret)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata recovery.dat vin iout pd viout vret",
        ".endc",
        ".end",
    ]) + "\n"


def card_rf(card):
    match = re.search(r"\brf=(\S+)", card)
    if not match:
        raise MeasureError("recovery: the model card has no rf")
    return float(match.group(1))


def volts(start):
    """A start voltage as the make targets write it, 2.0 rather than 2."""
    return np.format_float_positional(start, trim="0")


def case_name(corner, start):
    return f"{corner}_vstart_{volts(start)}"


def run_case(corner, vdd, card, start, stop, osdi, output):
    """Figures of one start at one corner, from the model; the waveform is deleted once read."""
    folder = output / case_name(corner, start)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "recovery.sp"
    path.write_text(deck(corner, vdd, card, start, stop, osdi))
    run_ngspice(path, folder)
    time_axis, vin, iout, pd, viout, vret = load(folder, "recovery.dat", "time", ("vin", "iout", "pd", "viout", "vret"))
    rf = np.full_like(time_axis, card_rf(card))
    figures, wake, recovered = measure.recovery_figures(time_axis, vin, iout, rf, pd, viout, vret,
                                                        frequency=SIGNAL_FREQUENCY)
    (folder / "recovery.dat").unlink()
    note(f"{corner} from {volts(start)} V: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return figures


def read_cards(runs, corners, since=None):
    """The model bench's card at each corner, or the bench's own error where it failed."""
    cards, missing = {}, {}
    for corner in corners:
        folder = Path(runs) / "spec" / "model" / corner
        if not folder.is_dir():
            raise MeasureError(f"no run folder {folder}; run signoff sim {CONFIG} model first")
        path = folder / "model_card.spice"
        failure = records.bench_error(folder / "command.log")
        if failure and not path.exists():
            missing[corner] = f"{folder / 'command.log'}: {failure}"
            continue
        if since is not None and path.stat().st_mtime < since:
            raise MeasureError(f"{path} is older than this run of signoff sim")
        records.read_card(path)
        cards[corner] = read_lines(path)[0].strip()
    return cards, missing


def netlist_view(folder):
    """View of a sign-off run, from the netlists that signoff wrote for it."""
    netlists = sorted(path.name for path in (Path(folder) / "netlists").glob("fennel_dda.*"))
    if not netlists:
        raise MeasureError(f"{folder}/netlists holds no netlist of fennel_dda")
    return "schematic" if netlists == ["fennel_dda.schematic.spice"] else "extracted core"


# Transistor figures

def transistors_from_run(folder, corners=COMPARED, starts=STARTS):
    """Figures of the transistor run of make recovery-transistors, by corner and start."""
    folder = Path(folder)
    figures = {}
    for corner in corners:
        for start in starts:
            log = folder / "spec" / "recovery" / case_name(corner, start) / "post.log"
            lines = read_lines(log)
            values = printed_figures(lines, FIGURES, str(log))

            # a case that did not recover prints no time for its band
            for name in TIMES:
                found = [line for line in lines if line.strip().startswith(f"{name} = ")]
                if found:
                    values[name] = printed_figures(found, (name,), str(log))[name]
            figures[(corner, start)] = values
    return figures, netlist_view(folder)


def transistors_from_doc(path, corners=COMPARED, starts=STARTS):
    """Transistor figures recorded in doc/recovery.rst, with the run that the document names for them.

    Every row of the corners is kept, and every start asked for must be there.
    """
    path = Path(path)
    lines = read_lines(path)
    marks = [line[len(MARK):].strip() for line in lines if line.startswith(MARK)]
    if len(marks) != 1:
        raise MeasureError(f"{path}: expected one '{MARK}' line naming the transistors' run, found {len(marks)}")
    run = marks[0]

    # find the table of transistor rows
    figures = {}
    for line in lines:
        cells = re.split(r"\s{2,}", line.strip())
        if len(cells) != len(TABLE_HEADER) or cells[-1] == "View" or cells[-1] == "model":
            continue
        corner, start_text, current, shift, error, end_shift, view = cells
        if corner not in corners:
            continue
        try:
            start = float(start_text.removesuffix(" V"))
            values = {
                "end_error_pct": float(error.removesuffix("%")),
                "end_shift_mv": float(end_shift.removesuffix(" mV")),
            }
            for name, text in (("current_ms", current), ("shift_ms", shift)):
                if text != "not recovered":
                    values[name] = float(text.removesuffix(" ms"))
        except ValueError:
            raise MeasureError(f"{path}: garbled transistor row {line.strip()!r}") from None
        values["recovered"] = float(all(name in values for name in TIMES))
        if (corner, start) in figures:
            raise MeasureError(f"{path}: {corner} from {volts(start)} V appears twice")
        figures[(corner, start)] = dict(values, view=view)
    absent = [f"{corner} from {volts(start)} V" for corner in corners for start in starts if (corner, start) not in figures]
    if absent:
        raise MeasureError(f"{path}: no transistor figures for {', '.join(absent)}")
    views = {values.pop("view") for values in figures.values()}
    if len(views) != 1:
        raise MeasureError(f"{path}: the transistor rows name more than one view")
    return figures, views.pop(), run


# Document

def time_cell(values, name):
    return f"{values[name]:.1f} ms" if name in values else "not recovered"


def row(corner, start, values, view):
    return [corner, f"{volts(start)} V", time_cell(values, "current_ms"), time_cell(values, "shift_ms"),
            f"{values['end_error_pct']:.3f}%", f"{values['end_shift_mv']:.2f} mV", view]


def difference(model_values, transistor_values, name):
    if name not in model_values or name not in transistor_values:
        return "not recovered"
    return f"{records.signed(model_values[name] - transistor_values[name], 1)} ms"


def document(model_figures, missing, transistor, provenance):
    cards_view = provenance["calibration_view"]
    model_view = "model"
    transistor_figures, transistor_view, transistor_run = transistor
    out, say = records.document_lines()

    say("Recovery from a charged blocking capacitor\n==========================================",
        ".. This file is generated by python3 -m fennel.recovery (make recovery). Do not edit it by hand.",
        "An electrode behind a series blocking capacitor keeps whatever charge the capacitor holds when the "
        "driver wakes. The driver must then bring V(iout) back to vret while it drives, and it can only do so "
        "if its rectified error points toward vret. These runs check that at full drive. They take "
        "milliseconds of simulated time, so they are made outside CI, on the Verilog-A model at every corner "
        "and on the transistors at tt and ss_cold.",
        "The testbench (benches/recovery.sp) wakes the driver at 1 mA p-p and 500 kHz, with the input "
        "amplitude set from the Rf of the corner. iout drives 1 uF in series with 500 ohm and 10 pF to vret, "
        "with a 100 kohm bleed from iout to vret. The capacitor starts charged so that iout sits at "
        "0.3, 2.0, 2.2 or 2.5 V, and pd falls at 2 us. The model runs use the same circuit with the model in "
        "place of the transistors. The model carries the servo, which power-down holds at its null as in the "
        "transistors, and the output range of out, both fitted at each corner by the model bench.",
        "Every whole period after pd falls is judged by two bands:",
        "* the fundamental of the output current within 2% of Vin/Rf,\n"
        "* the mean of V(iout) - vret within 50 mV.",
        f"The recovery time runs from pd falling to the end of the last period outside either band. Each "
        f"case is bounded at {provenance['stop'] * 1e3:g} ms of simulated time. A case that is still outside a "
        "band at the end of the record is recorded as not recovered, together with its state in the last "
        "period.")

    say("Running the cases\n-----------------",
        "To run the model at every corner and compare it with the recorded transistor figures, use::\n\n"
        "    make recovery",
        "This calibrates the model with ``signoff sim signoff/fennel_drive.toml model`` at the five corners, "
        "runs the model's cases as plain ngspice decks in build/recovery/model/, and writes this file. Add "
        "``RECOVERY_FLAGS=--schematic`` to calibrate on the schematic of every block. A transistor case takes "
        "over 40 minutes of CPU time, so the transistor run is its own target::\n\n"
        "    make recovery-transistors",
        "It calls ``signoff sim design/recovery.toml recovery --corner tt,ss_cold --at "
        "vstart=0.3,2.0,2.2,2.5``, with ``-j`` from JOBS, into build/recovery/transistors/. When that folder "
        "holds a run, ``make recovery`` takes the transistor figures from it. Otherwise it takes them from the "
        "table of transistor figures in this file. design/recovery.toml includes the sign-off configuration "
        "and adds the recovery testbench, and it is kept outside signoff/ because CI runs every configuration "
        "there.")

    # model at every corner
    calibrated = "the schematic of every block" if cards_view == "schematic" else "the extracted core"
    say("Model at every corner\n---------------------",
        f"The model's cards were calibrated by the model bench from block runs on {calibrated}. "
        f"{provenance['calibration']} This file was written by ``{provenance['command']}`` at commit "
        f"{provenance['commit']}, and the model's cases took {provenance['minutes']:.1f} minutes. Times are "
        "counted from pd falling, and the error and V(iout) - vret are taken over the last period of the "
        "record. The View column says what was simulated: the model, or the transistors on the schematic or "
        "on the extracted core.")
    rows = []
    for corner in provenance["corners"]:
        if corner in missing:
            rows.append([corner, "", "no model", "", "", "", model_view])
            continue
        for start in provenance["starts"]:
            values = model_figures.get((corner, start))
            if values is None or isinstance(values, str):
                rows.append([corner, f"{volts(start)} V", "not run" if values is None else "failed", "", "", "",
                             model_view])
            else:
                rows.append(row(corner, start, values, model_view))
    say(records.table(TABLE_HEADER, rows))

    # transistors
    say("Transistors at tt and ss_cold\n-----------------------------",
        f"{MARK} {transistor_run}",
        f"The transistor figures below come from {transistor_run}, on the {transistor_view} view. "
        f"{provenance['transistor_source']}")
    rows = [row(corner, start, values, transistor_view)
            for (corner, start), values in sorted(transistor_figures.items(),
                                                  key=lambda item: (COMPARED.index(item[0][0]), item[0][1]))]
    say(records.table(TABLE_HEADER, rows))

    # comparison
    say("Model against transistors\n-------------------------",
        "The difference is the model's time less the transistors' for the same corner and start. Note that "
        "the transistor figures can come from an earlier version of the circuit than the model's cards, so "
        "compare the runs that the two sections above name.")
    rows = []
    for corner in COMPARED:
        for start in provenance["starts"]:
            values = model_figures.get((corner, start))
            reference = transistor_figures.get((corner, start))
            if reference is None:
                continue
            if values is None or isinstance(values, str):
                rows.append([corner, f"{volts(start)} V", "no model", ""])
                continue
            rows.append([corner, f"{volts(start)} V", difference(values, reference, "current_ms"),
                         difference(values, reference, "shift_ms")])
    say(records.table(("Corner", "V(iout) at start", "Current within 2%", "V(iout) within 50 mV"), rows))
    spread = [(abs(values[name] - transistor_figures[case][name]), name, case)
              for case, values in model_figures.items() if case in transistor_figures and not isinstance(values, str)
              for name in TIMES if name in values and name in transistor_figures[case]]
    if spread:
        largest, name, (corner, start) = max(spread)
        band = "current" if name == "current_ms" else "V(iout)"
        say(f"The largest difference is {largest:.1f} ms, in the time for the {band} band at {corner} from "
            f"{volts(start)} V.")

    # failures
    lines = [f"* {corner}, no model: {records.readable(reason)}" for corner, reason in missing.items()]
    lines += [f"* {corner} from {volts(start)} V: {records.readable(reason)}"
              for (corner, start), reason in model_figures.items() if isinstance(reason, str)]
    lines += [f"* {corner} from {volts(start)} V: not recovered within the record on the model"
              for (corner, start), values in model_figures.items()
              if not isinstance(values, str) and not values["recovered"]]
    if lines:
        say("Failures\n--------", "These cases failed or did not recover in this run:", "\n".join(lines))
    else:
        say("Failures\n--------", "Every model case ran and recovered within the record.")
    return "\n".join(out).rstrip() + "\n"


# Command

def floats(text, what):
    try:
        values = [float(item) for item in text.split(",") if item]
    except ValueError:
        raise MeasureError(f"{what} must be numbers separated by commas, got {text!r}") from None
    if not values:
        raise MeasureError(f"{what} is empty")
    return values


def main(argv=None):
    parser = Parser(prog="python3 -m fennel.recovery", description="Recovery from a charged blocking capacitor on "
                    "the calibrated model, compared with the transistors.")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners (default all five)")
    parser.add_argument("--starts", default=",".join(f"{start:g}" for start in STARTS),
                        help="V(iout) at the start, comma-separated (default %(default)s)")
    parser.add_argument("--stop", type=float, default=STOP, help="simulated time in s (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    parser.add_argument("--schematic", action="store_true", help="calibrate the model on the schematic of every block")
    parser.add_argument("--skip-sim", action="store_true", help="read the calibration already in --runs")
    parser.add_argument("--runs", default=str(CALIBRATION), help="model bench run folder (default %(default)s)")
    parser.add_argument("--transistors", default=str(TRANSISTORS),
                        help="run folder of make recovery-transistors (default %(default)s)")
    parser.add_argument("--output", default=str(OUTPUT), help="folder for the model's decks (default %(default)s)")
    parser.add_argument("--doc", default=str(DOC), help="document to write (default doc/recovery.rst)")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model (default build/model/fennel_drive.osdi)")
    args = parser.parse_args(argv)
    started = time.time()

    try:
        # check the arguments and the transistor figures before anything runs
        supplies = records.corner_supplies()
        corners = records.chosen_corners(args.corners, supplies)
        starts = floats(args.starts, "--starts")
        if args.jobs < 1:
            raise MeasureError(f"--jobs must be at least 1, got {args.jobs}")
        if not args.stop > 10 / SIGNAL_FREQUENCY + WAKE:
            raise MeasureError(f"--stop must leave at least 10 periods after pd falls, got {args.stop:g} s")
        osdi = records.compiled_model(args.osdi)
        doc = Path(args.doc)
        transistor_folder = Path(args.transistors)
        if (transistor_folder / "spec" / "recovery").is_dir():
            figures, view = transistors_from_run(transistor_folder, starts=starts)
            run = f"``make recovery-transistors`` ({records.relative(transistor_folder)})"
            source = "They were read from that run's folder."
        else:
            figures, view, run = transistors_from_doc(doc, starts=starts)
            source = (f"They were read from this file's own table, as the previous version of it recorded them, "
                      f"because {records.relative(transistor_folder)} held no transistor run.")
        transistor = (figures, view, run)
        note(f"transistor figures from {run}, {view}")

        # calibrate the model at every corner
        if args.skip_sim:
            since = None
            calibration = f"The calibration in {records.relative(args.runs)} was read as it stood."
        else:
            command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "-j", str(args.jobs),
                       "--out", str(args.runs)] + (["--schematic"] if args.schematic else [])
            note("running " + " ".join(command))
            since = time.time()
            status = subprocess.run(command, cwd=ROOT).returncode
            if status != 0:
                note(f"signoff sim exited with {status}; its run folders are checked next")
            shown = " ".join(command).replace(str(args.runs), records.relative(args.runs))
            calibration = f"It ran ``{shown}`` first."
        cards, missing = read_cards(args.runs, corners, since)
        if not cards:
            raise MeasureError("no corner has a calibrated model, so there is nothing to run")
        calibration_view = netlist_view(args.runs)
    except MeasureError as error:
        print(f"error: recovery: {error}", file=sys.stderr)
        return 1

    # model cases, as many at once as --jobs allows
    output = Path(args.output)
    cases = [(corner, start) for corner in corners if corner in cards for start in starts]
    model_started = time.time()

    def attempt(case):
        corner, start = case
        try:
            return run_case(corner, supplies[corner], cards[corner], start, args.stop, osdi, output)
        except (MeasureError, OSError) as error:
            note(f"{corner} from {volts(start)} V failed: {error}")
            return str(error)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        model_figures = dict(zip(cases, pool.map(attempt, cases)))

    # write the document once every case is decided
    provenance = {
        "command": " ".join(["python3 -m fennel.recovery", *(argv if argv is not None else sys.argv[1:])]),
        "commit": records.commit_name(), "calibration": calibration, "calibration_view": calibration_view,
        "minutes": (time.time() - model_started) / 60, "corners": corners, "starts": starts, "stop": args.stop,
        "transistor_source": source,
    }
    text = document(model_figures, missing, transistor, provenance)
    records.write_atomic(doc, text)
    note(f"wrote {doc} in {(time.time() - started) / 60:.1f} minutes")

    failed = [f"{name} model" for name in missing]
    failed += [f"{corner} from {volts(start)} V" for (corner, start), values in model_figures.items()
               if isinstance(values, str) or not values["recovered"]]
    if failed:
        print(f"error: recovery: failed or not recovered: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
