"""Model record measurement tests"""

import os

import numpy as np
import pytest
from test_post import write_wrdata

from fennel import measure, model, records
from fennel.measure import MeasureError

FREQUENCY = 500e3
PERIOD = 1 / FREQUENCY
OMEGA = 2 * np.pi * FREQUENCY
CARD = (".model fennel_drive_model fennel_drive rf=998.662 gm1=0.000240618661 fz=79581330.2 r1=2127297.16 "
        "cm=6.68008624e-13 cg=8.36242884e-13 fp2=99378660.6 gm2=0.00727890812 zo=10821.5876 c2=2.20652276e-13 "
        "rzobel=690.13 czobel=1.0047e-11 ciout=5.3e-14 g0=0.000858742324 fps=423.354659 "
        "isrv=5.03746672e-05 vlow=0.00322972846 vdrop=1.11560235 ios=8.8482e-07 iq=0.00128178 "
        "i1max=0.000132340263")
GM_LOG = """note: read gm.dat, 8016 rows, columns time vin iout rf
gm_error_pct = -0.0118154244
thd_dbc = -63.5848038
hd2_dbc = -63.7861435
hd3_dbc = -80.2038769
"""
MODEL_LOG = """note: running ngspice on model_blocks.sp
zout_1k_model_kohm = 2.98791
zout_1k_transistor_kohm = 2.98663
zout_500k_model_kohm = 123.218
zout_500k_transistor_kohm = 137.039
gm_model_error_pct = -0.00998951101
"""


# Calibration

def test_terms_from_known_harmonics():
    k2, k3 = records.distortion_terms(-60.0, -80.0, 0.5)
    assert k2 == pytest.approx(2 * 1e-3 / 0.5, rel=1e-9)
    assert k3 == pytest.approx(4 * 1e-4 / 0.25, rel=1e-9)


def test_terms_give_back_the_harmonics_through_the_gm_measurement():
    amplitude, rf = 0.4993, 998.662
    k2, k3 = records.distortion_terms(-63.8, -80.2, amplitude)
    time = np.linspace(0, 20 * PERIOD, 20 * 400 + 1)
    vin = amplitude * np.cos(OMEGA * time + 0.3)
    iout = vin * (1 + k2 * vin + k3 * vin ** 2) / rf
    figures = measure.gm_figures(time, vin, iout, np.full_like(time, rf))
    assert figures["hd2_dbc"] == pytest.approx(-63.8, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-80.2, abs=0.05)


@pytest.mark.parametrize("hd2, hd3, amplitude", [
    (3.0, -80.0, 0.5), (-60.0, float("nan"), 0.5), (-60.0, -80.0, 0.0), (-60.0, -80.0, -0.5)])
def test_terms_refuse_impossible_inputs(hd2, hd3, amplitude):
    with pytest.raises(MeasureError):
        records.distortion_terms(hd2, hd3, amplitude)


def test_card_gains_the_terms_and_keeps_the_parameters(tmp_path):
    (tmp_path / "model_card.spice").write_text(CARD + "\n")
    parameters = records.read_card(tmp_path / "model_card.spice")
    card = records.with_terms(parameters, 2.5e-3, -1.5e-3)
    assert card.startswith(".model fennel_drive_model fennel_drive rf=998.662 ")
    assert card.endswith(" k2=0.0025 k3=-0.0015")


@pytest.mark.parametrize("model_thd, met", [(-63.0, True), (-64.5, True), (-62.4, False), (-64.8, False)])
def test_thd_check_holds_one_db_on_both_sides(model_thd, met):
    difference, within = records.thd_check(model_thd, -63.6)
    assert difference == pytest.approx(model_thd + 63.6)
    assert within is met


def test_thd_check_refuses_a_missing_figure():
    with pytest.raises(MeasureError):
        records.thd_check(float("nan"), -63.6)


# Inputs

def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(GM_LOG)
    figures = records.read_figures(path, records.GM_FIGURES)
    assert figures == {"hd2_dbc": -63.7861435, "hd3_dbc": -80.2038769, "thd_dbc": -63.5848038}


@pytest.mark.parametrize("text, message", [
    (GM_LOG.replace("hd3_dbc", "hd4_dbc"), "no figure hd3_dbc"),
    (GM_LOG.replace("-80.2038769", "-80.2x"), "hd3_dbc is not a number"),
    (GM_LOG.replace("-80.2038769", "nan"), "hd3_dbc is not finite"),
    (GM_LOG + "thd_dbc = -60\n", "thd_dbc printed twice"),
])
def test_garbled_figures_fail_naming_the_file(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as error:
        records.read_figures(path, records.GM_FIGURES)
    assert str(path) in str(error.value)


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="post.log"):
        records.read_figures(tmp_path / "post.log", records.GM_FIGURES)


def test_card_is_read_into_the_model_parameters(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text(CARD + "\n")
    parameters = records.read_card(path)
    assert parameters.rf == 998.662
    assert parameters.cm == pytest.approx(0.668008624e-12)
    assert parameters.vdrop == pytest.approx(1.11560235)


@pytest.mark.parametrize("text, message", [
    (CARD.replace(" fp2=99378660.6", ""), "no value for fp2"),
    (CARD.replace(" cg=8.36242884e-13", ""), "no value for cg"),
    (CARD.replace("gm2=0.00727890812", "gm2=0.0072x"), "gm2 is not a number"),
    (CARD.replace("zo=10821.5876", "zo=inf"), "zo is not finite"),
    (CARD.replace("fennel_drive rf", "fennel_other rf"), "not a .model line"),
    (CARD + " k9=1", "unexpected parameter k9"),
    (CARD.replace("fps=", "fps "), "'fps' is not name=value"),
    (CARD + "\n" + CARD, "expected one .model line"),
    ("", "expected one .model line"),
])
def test_garbled_card_fails_naming_the_file(tmp_path, text, message):
    path = tmp_path / "model_card.spice"
    path.write_text(text + "\n")
    with pytest.raises(MeasureError, match=message) as error:
        records.read_card(path)
    assert "model_card.spice" in str(error.value)


def write_runs(folder, corner="tt"):
    """A model and a gm run folder as signoff sim leaves them."""
    model_folder = folder / "model" / corner
    gm_folder = folder / "gm" / corner
    model_folder.mkdir(parents=True)
    gm_folder.mkdir(parents=True)
    (model_folder / "model_card.spice").write_text(CARD + "\n")
    (model_folder / "command.log").write_text(MODEL_LOG)
    (gm_folder / "post.log").write_text(GM_LOG)
    frequency = np.logspace(3, 9, 61)
    write_wrdata(model_folder / "model_loop_v.dat", ("frequency", frequency), {"vx": 0.1 + 0.2j * frequency / 1e9})
    write_wrdata(model_folder / "model_loop_i.dat", ("frequency", frequency), {"ix": 0.9 + 0.0j * frequency})
    return model_folder, gm_folder


def test_a_corner_is_read_from_its_two_run_folders(tmp_path):
    write_runs(tmp_path)
    corner = records.read_corner(tmp_path, "tt", 3.3)
    assert corner.transistor["thd_dbc"] == -63.5848038
    assert corner.bench["zout_500k_transistor_kohm"] == 137.039
    assert corner.parameters.gm2 == pytest.approx(7.27890812e-3)
    assert corner.loop_ratio[0] == pytest.approx(measure.tian_return_ratio(0.1 + 0.2e-6j, 0.9))


def test_a_missing_run_folder_fails_naming_it(tmp_path):
    model_folder, gm_folder = write_runs(tmp_path)
    for path in gm_folder.iterdir():
        path.unlink()
    gm_folder.rmdir()
    with pytest.raises(MeasureError, match="gm/tt"):
        records.read_corner(tmp_path, "tt", 3.3)


def test_a_run_older_than_the_simulation_fails(tmp_path):
    model_folder, _ = write_runs(tmp_path)
    card = model_folder / "model_card.spice"
    os.utime(card, (1e9, 1e9))
    with pytest.raises(MeasureError, match="model_card.spice is older"):
        records.read_corner(tmp_path, "tt", 3.3, since=2e9)


def test_a_corner_is_calibrated_from_its_own_rf(tmp_path):
    write_runs(tmp_path)
    corner = records.read_corner(tmp_path, "tt", 3.3)
    assert corner.amplitude == pytest.approx(0.5e-3 * 998.662)
    assert (corner.k2, corner.k3) == records.distortion_terms(-63.7861435, -80.2038769, corner.amplitude)


def test_a_harmonic_above_the_fundamental_fails_naming_the_file(tmp_path):
    _, gm_folder = write_runs(tmp_path)
    (gm_folder / "post.log").write_text(GM_LOG.replace("hd2_dbc = -63.7861435", "hd2_dbc = 6.2"))
    with pytest.raises(MeasureError, match="post.log.*hd2"):
        records.read_corner(tmp_path, "tt", 3.3)


def test_a_failed_model_bench_is_kept_with_the_transistor_figures(tmp_path):
    model_folder, _ = write_runs(tmp_path)
    (model_folder / "model_card.spice").unlink()
    (model_folder / "command.log").write_text("note: running ngspice on model_blocks.sp\n"
                                              "error: model: model_blocks.sp: ngspice printed 'singular matrix'\n")
    with pytest.raises(records.BenchFailed, match="command.log: error: model: model_blocks.sp") as failure:
        records.read_corner(tmp_path, "tt", 3.3)
    assert failure.value.transistor["thd_dbc"] == -63.5848038


def test_a_failed_gm_bench_is_kept(tmp_path):
    _, gm_folder = write_runs(tmp_path)
    (gm_folder / "post.log").write_text("error: gm: gm.dat: empty file\n")
    with pytest.raises(records.BenchFailed, match="post.log: error: gm") as failure:
        records.read_corner(tmp_path, "tt", 3.3)
    assert failure.value.transistor is None


def test_a_missing_card_without_a_bench_error_is_bad_input(tmp_path):
    model_folder, _ = write_runs(tmp_path)
    (model_folder / "model_card.spice").unlink()
    with pytest.raises(MeasureError, match="missing file .*model_card.spice") as error:
        records.read_corner(tmp_path, "tt", 3.3)
    assert not isinstance(error.value, records.BenchFailed)


def test_a_missing_loop_file_fails(tmp_path):
    model_folder, _ = write_runs(tmp_path)
    (model_folder / "model_loop_i.dat").unlink()
    with pytest.raises(MeasureError, match="model_loop_i.dat"):
        records.read_corner(tmp_path, "tt", 3.3)


# Measurements

def norton_currents(zout, loads, frequency=FREQUENCY):
    impedances = model.load_impedance(frequency, np.asarray(loads, dtype=float))
    return impedances, 1e-3 * zout / (zout + impedances)


@pytest.mark.parametrize("order", [1, -1])
def test_effective_impedance_of_a_norton_source(order):
    zout = 1.2e5 * np.exp(-0.4j)
    impedances, currents = norton_currents(zout, records.LOADS[::order])
    result = records.effective_impedance(impedances, currents)
    assert result.size == len(records.LOADS) - 1
    assert np.allclose(result, zout, rtol=1e-9)


def test_effective_impedance_refuses_a_load_that_changes_nothing():
    impedances, currents = norton_currents(1e5, [100, 200, 300])
    currents[2] = currents[0]
    with pytest.raises(MeasureError, match="unbounded"):
        records.effective_impedance(impedances, currents)


@pytest.mark.parametrize("impedances, currents", [
    ([100, 200], [1e-3]), ([100], [1e-3]), ([100, np.nan], [1e-3, 0.9e-3])])
def test_effective_impedance_refuses_garbled_sweeps(impedances, currents):
    with pytest.raises(MeasureError):
        records.effective_impedance(impedances, currents)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5, 0.1], (-0.5, 20.0)),
    ([0.1, -0.5, 0.3], (-0.5, 20.0)),
    ([0.5, -0.3, 0.1], (0.5, 10.0)),
    ([0.1, -0.3, 0.5], (0.5, 30.0)),
])
def test_largest_deviation_keeps_its_sign_in_either_order(values, expected):
    assert records.largest_deviation([10.0, 20.0, 30.0], values) == expected


def test_largest_deviation_refuses_garbled_values():
    with pytest.raises(MeasureError):
        records.largest_deviation([1.0, 2.0], [0.1, np.nan])
    with pytest.raises(MeasureError):
        records.largest_deviation([1.0, 2.0], [0.1])


def test_flatness_reads_error_and_phase():
    rf = 1000.0
    frequency = np.logspace(3, 7, 81)
    gm = (1 + 0.002 * (frequency / 1e6) ** 2) * np.exp(-0.03j * frequency / 1e6) / rf
    figures = records.flatness(frequency, gm, rf)
    assert figures["frequency"][0] == pytest.approx(10e3)
    assert figures["frequency"][-1] == pytest.approx(1e6)
    assert figures["worst_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["worst_hz"] == pytest.approx(1e6)
    assert figures["worst_phase_deg"] == pytest.approx(-np.degrees(0.03), rel=1e-6)
    assert figures["worst_phase_hz"] == pytest.approx(1e6)


def test_flatness_needs_the_whole_band():
    frequency = np.logspace(4, 5.5, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        records.flatness(frequency, np.full(frequency.shape, 1e-3 + 0j), 1000.0)


def test_flatness_refuses_a_zero_gm():
    frequency = np.logspace(4, 6, 41)
    gm = np.full(frequency.shape, 1e-3 + 0j)
    gm[5] = 0
    with pytest.raises(MeasureError, match="zero"):
        records.flatness(frequency, gm, 1000.0)


def test_clipping_load_is_interpolated_where_the_error_leaves_one_percent():
    loads = [500, 1000, 1500, 2000]
    assert records.clipping_load(loads, [-0.01, -0.5, -2.5, -10]) == pytest.approx(1125.0)
    assert records.clipping_load(loads, [0.01, 0.5, 2.5, 10]) == pytest.approx(1125.0)


def test_clipping_load_takes_the_first_exit_in_either_order_of_errors():
    loads = [500, 1000, 1500, 2000]
    assert records.clipping_load(loads, [0.0, -3.0, 0.0, 5.0]) == pytest.approx(500 + 500 / 3)
    assert records.clipping_load(loads, [0.0, 0.0, 5.0, -3.0]) == pytest.approx(1100.0)


def test_clipping_load_is_none_inside_the_limit_and_the_first_load_when_outside():
    loads = [500, 1000, 2000]
    assert records.clipping_load(loads, [0.1, -0.9, 0.99]) is None
    assert records.clipping_load(loads, [-1.5, -2.0, -9.0]) == 500.0


@pytest.mark.parametrize("loads, errors", [([1000, 500, 2000], [0, 0, -5]), ([500, 1000], [0, np.nan]),
                                           ([500, 1000], [0])])
def test_clipping_load_refuses_garbled_sweeps(loads, errors):
    with pytest.raises(MeasureError):
        records.clipping_load(loads, errors)


def test_signed_figures_never_read_minus_zero():
    assert records.signed(-0.004) == "+0.00"
    assert records.signed(-0.006) == "-0.01"
    assert records.signed(1.25, 1) == "+1.2"


# Command

def run_main(capsys, arguments):
    code = records.main(arguments)
    return code, capsys.readouterr().err


def test_unknown_corner_fails_and_writes_nothing(tmp_path, capsys):
    code, error = run_main(capsys, ["--skip-sim", "--corners", "tt,ss_warm", "--runs", str(tmp_path),
                                    "--doc", str(tmp_path)])
    assert code == 1
    assert "unknown corner ss_warm" in error
    assert list(tmp_path.iterdir()) == []


def test_missing_runs_fail_naming_the_folder_and_keep_the_document(tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "records.rst").write_text("kept\n")
    osdi = tmp_path / "fennel_drive.osdi"
    osdi.write_bytes(b"compiled")
    code, error = run_main(capsys, ["--skip-sim", "--corners", "tt", "--runs", str(tmp_path / "runs"),
                                    "--doc", str(doc), "--output", str(tmp_path / "out"), "--osdi", str(osdi)])
    assert code == 1
    assert "no run folder" in error and str(tmp_path / "runs") in error
    assert (doc / "records.rst").read_text() == "kept\n"
    assert sorted(path.name for path in doc.iterdir()) == ["records.rst"]
    assert not (tmp_path / "out").exists()


def test_missing_model_fails(tmp_path, capsys):
    code, error = run_main(capsys, ["--skip-sim", "--osdi", str(tmp_path / "none.osdi"), "--doc", str(tmp_path)])
    assert code == 1
    assert "none.osdi is missing" in error


def test_bad_jobs_fail(tmp_path, capsys):
    code, error = run_main(capsys, ["--skip-sim", "--jobs", "0", "--doc", str(tmp_path)])
    assert code == 1
    assert "--jobs" in error
