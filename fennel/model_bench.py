"""Model bench: calibrate the Verilog-A model from block runs and compare it with the transistors"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from fennel import measure, model
from fennel.measure import MeasureError
from fennel.post import load, printed_figures, read_lines, report

ROOT = Path(__file__).resolve().parents[1]
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
MODEL_DECK = ROOT / "benches" / "model_drive.sp"
SOURCE = ROOT / "model" / "fennel_drive.va"
FAILURES = ("error", "transient op", "timestep too small", "singular matrix")
COMPARED = ("gm_1k_ms", "gm_500k_ms", "zout_1k_kohm", "zout_500k_kohm")


def note(text):
    print(f"note: {text}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set; run the bench through signoff")
    return value


def render(template, replacements, target):
    text = template.read_text()
    for key, value in replacements.items():
        token = f"@{key}@"
        if token not in text:
            raise MeasureError(f"{template.name}: no {token} to replace")
        text = text.replace(token, value)
    target.write_text(text)
    return target


def run_ngspice(deck, folder):
    """Run one deck in batch mode; any error, fallback or missing echo voids the run."""
    log = folder / (deck.stem + ".log")
    note(f"running ngspice on {deck.name}")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    lines = read_lines(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("osdi(debug)"):
            continue
        for failure in FAILURES:
            if failure in lowered:
                raise MeasureError(f"{deck.name}: ngspice printed {line.strip()!r}, see {log}")
    return lines


def echoed(lines, kind, names, what):
    """Values that a deck echoed as 'kind name = value', every name present once and finite."""
    return printed_figures(lines, names, what, prefix=f"{kind} ", missing=f"{kind} line for")


def calibrate(folder, operating, vdd):
    """Model parameters from the block runs' files in folder."""

    # read the small-signal sweeps
    frequency, vx = load(folder, "model_loop_v.dat", "frequency", complex_names=("vx",))
    frequency_i, ix = load(folder, "model_loop_i.dat", "frequency", complex_names=("ix",))
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-7, atol=0):
        raise MeasureError("model_loop_v.dat and model_loop_i.dat do not share one sweep")
    _, stage_x_high, stage_out_high = load(folder, "model_load500.dat", "frequency",
                                           complex_names=("stage_x", "stage_out"))
    _, stage_x_low, stage_out_low = load(folder, "model_load100.dat", "frequency",
                                         complex_names=("stage_x", "stage_out"))
    _, ys = load(folder, "model_servo.dat", "frequency", complex_names=("ys",))
    _, gm1 = load(folder, "model_dda.dat", "frequency", complex_names=("gm1",))
    _, gate_y = load(folder, "model_gates.dat", "frequency", complex_names=("gate_y",))
    _, out_y = load(folder, "model_out.dat", "frequency", complex_names=("out_y",))
    _, iout_y = load(folder, "model_iout.dat", "frequency", complex_names=("iout_y",))
    _, range_high, servo_high = load(folder, "model_range_high.dat", "v-sweep", real_names=("range_out", "servo_out"))
    _, range_low, servo_low = load(folder, "model_range_low.dat", "v-sweep", real_names=("range_out", "servo_out"))

    # Rf, DDA and servo
    rf = operating["rf_ohm"]
    gm1_value = model.dda_transconductance(frequency, gm1)
    g0, fps, _ = measure.first_order_fit(frequency, ys, band=model.SERVO_BAND)

    # output stage from its gain at two loads
    def stage_gain(x, out, at):
        return model.value_at(frequency, out / x, at, "stage")
    gain_high = -stage_gain(stage_x_high, stage_out_high, model.STAGE_FREQUENCY).real
    gain_low = -stage_gain(stage_x_low, stage_out_low, model.STAGE_FREQUENCY).real
    gm2, zo = model.stage_from_loads(gain_high, gain_low, rf)

    # ranges
    vlow, vdrop = model.output_range(range_high, range_low, vdd)
    isrv = model.servo_range(servo_high, servo_low)

    # capacitance of the gates and of out with its Zobel network, each with the other node held still, and of iout
    gate_total = model.node_capacitance(frequency, gate_y, "gates")
    outside = 1 / (rf + model.load_impedance(frequency, model.LOAD_HIGH))
    out_total, rzobel, czobel, _ = model.out_node(frequency, out_y, outside)
    ciout = model.node_capacitance(frequency, iout_y, "iout")

    # loop fit, from no lead, a high second pole and cm at half the smaller total
    cm = min(gate_total, out_total) / 2
    start = model.Parameters(rf=rf, gm1=gm1_value, fz=model.ZERO_CEILING, r1=1e6, cm=cm, cg=gate_total - cm,
                             fp2=1e9, gm2=gm2, zo=zo, c2=out_total - cm, rzobel=rzobel,
                             czobel=czobel, ciout=ciout, g0=g0, fps=fps, isrv=isrv,
                             vlow=vlow, vdrop=vdrop, ios=operating["ios_a"], iq=operating["iq_a"])
    ratio = measure.tian_return_ratio(vx, ix)
    parameters, deviation = model.fit_loop(frequency, ratio, gate_total, out_total, start)
    return parameters, deviation


def figures(parameters, deviation, transistor, behaviour):
    """Printed figures: agreement, both views' Gm and Zout, and the fitted parameters."""
    p = parameters
    result = {
        "gm_model_error_pct": 100 * (behaviour["gm_500k_ms"] / transistor["gm_500k_ms"] - 1),
        "gm_500k_model_ms": behaviour["gm_500k_ms"],
        "gm_500k_transistor_ms": transistor["gm_500k_ms"],
        "zout_1k_model_kohm": behaviour["zout_1k_kohm"],
        "zout_1k_transistor_kohm": transistor["zout_1k_kohm"],
        "zout_500k_model_kohm": behaviour["zout_500k_kohm"],
        "zout_500k_transistor_kohm": transistor["zout_500k_kohm"],
        "zout_1k_model_error_pct": 100 * (behaviour["zout_1k_kohm"] / transistor["zout_1k_kohm"] - 1),
        "zout_500k_model_error_pct": 100 * (behaviour["zout_500k_kohm"] / transistor["zout_500k_kohm"] - 1),
        "loop_fit_error_pct": 100 * deviation,
        "rf_kohm": p.rf / 1e3,
        "gm1_ms": p.gm1 * 1e3,
        "fz_mhz": p.fz / 1e6,
        "r1_mohm": p.r1 / 1e6,
        "cm_pf": p.cm * 1e12,
        "cg_pf": p.cg * 1e12,
        "fp2_mhz": p.fp2 / 1e6,
        "gm2_ms": p.gm2 * 1e3,
        "zo_kohm": p.zo / 1e3,
        "c2_pf": p.c2 * 1e12,
        "rzobel_kohm": p.rzobel / 1e3,
        "czobel_pf": p.czobel * 1e12,
        "ciout_ff": p.ciout * 1e15,
        "g0_ms": p.g0 * 1e3,
        "fps_hz": p.fps,
        "isrv_ua": p.isrv * 1e6,
        "vlow_mv": p.vlow * 1e3,
        "vdrop_v": p.vdrop,
        "ios_ua": p.ios * 1e6,
        "iq_ma": p.iq * 1e3,
    }
    return measure.require_finite(result, "model")


def bench(osdi):
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    if not folder.is_dir():
        raise MeasureError(f"{folder} is not a folder")

    # the compiled model must be there and built from the current source
    osdi = Path(osdi).resolve()
    if not osdi.is_file() or osdi.stat().st_size == 0:
        raise MeasureError(f"{osdi} is missing; run make model")
    if osdi.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasureError(f"{osdi} is older than {SOURCE.name}; run make model")

    # transistors: block runs and the comparison
    deck = render(BLOCKS_DECK, {"HEADER": header, "NETLIST": netlist}, folder / "model_blocks.sp")
    lines = run_ngspice(deck, folder)
    operating = echoed(lines, "op", ("rf_ohm", "ios_a", "iq_a"), deck.name)
    transistor = echoed(lines, "compare", COMPARED, deck.name)

    # calibration
    parameters, deviation = calibrate(folder, operating, vdd)
    card = parameters.card()
    (folder / "model_card.spice").write_text(card + "\n")
    note(card)

    # the compiled model on the same loads
    deck = render(MODEL_DECK, {"HEADER": header, "MODEL": card, "OSDI": str(osdi)}, folder / "model_drive.sp")
    behaviour = echoed(run_ngspice(deck, folder), "compare", COMPARED, deck.name)
    return figures(parameters, deviation, transistor, behaviour)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fennel.model_bench", description=__doc__)
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "fennel_drive.osdi"),
                        help="compiled model (default build/model/fennel_drive.osdi)")
    args = parser.parse_args(argv)
    return report("model", lambda: bench(args.osdi), (MeasureError, OSError))


if __name__ == "__main__":
    sys.exit(main())
