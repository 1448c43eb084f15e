"""Model equations, calibration and model bench tests"""

from dataclasses import replace

import numpy as np
import pytest

from fennel import model, model_bench
from fennel.measure import MeasureError

DESIGN = model.Parameters(rf=1000.0, gm1=0.24e-3, r1=2e6, cm=0.7e-12, fp2=100e6, gm2=7e-3, zo=11e3, c2=0.25e-12,
                          g0=0.85e-3, fps=400.0, isrv=50e-6, vlow=3e-3, vdrop=1.1, ios=0.9e-6, iq=1.3e-3)


def quiet_servo(parameters):
    return replace(parameters, g0=1e-15)


# Equations

def test_output_impedance_at_dc_is_zo_plus_rf_times_one_plus_a():
    p = quiet_servo(DESIGN)
    gain = p.gm1 * p.r1 * p.gm2 * p.zo
    zout = model.output_impedance(p, 1e-6)[0]
    assert zout.real == pytest.approx(p.zo + p.rf * (1 + gain), rel=1e-6)


def test_output_impedance_at_1k_is_set_by_the_servo():
    f = 1e3
    zout = model.output_impedance(DESIGN, f)[0]
    servo = model.servo_admittance(DESIGN, f)
    assert abs(zout) == pytest.approx(1 / abs(servo), rel=0.02)


def test_transconductance_is_one_over_rf_and_the_servo_lowers_it_at_dc():
    p = DESIGN
    gm = model.transconductance(quiet_servo(p), 1e3, 500)[0]
    assert abs(gm) * p.rf == pytest.approx(1, abs=1e-3)

    # the servo sinks g0 V(iout), so Gm = 1/(Rf (1 + g0 RL)) at DC
    gm = model.transconductance(p, 1e-4, 500)[0]
    assert abs(gm) == pytest.approx(1 / (p.rf * (1 + p.g0 * 500)), rel=1e-3)


def test_return_ratio_at_midband_is_gm1_over_cm():
    p = quiet_servo(DESIGN)
    f = 1e6
    expected = p.gm1 / (2 * np.pi * f * p.cm) * p.rf / (p.rf + 500)
    ratio = model.return_ratio(p, f, 500, capacitance=0)[0]
    assert abs(ratio) == pytest.approx(expected, rel=0.1)
    assert -100 < np.degrees(np.angle(ratio)) < -80


def test_equations_refuse_bad_frequencies():
    for bad in ([0.0], [-1.0], [np.nan], []):
        with pytest.raises(MeasureError):
            model.output_impedance(DESIGN, bad)


def test_card_names_every_parameter():
    card = DESIGN.card()
    assert card.startswith(".model fennel_drive_model fennel_drive ")
    for name in ("rf=1000 ", "gm1=0.00024 ", "cm=7e-13 ", "fp2=100000000 ", "vdrop=1.1 ", "iq=0.0013 "):
        assert name in card + " "
    assert f"i1max={0.24e-3 * model.PAIR_LINEAR_RANGE:.9g}" in card


# Output stage

def stage_gain(parameters, load):
    return parameters.gm2 / (1 / parameters.zo + 1 / (parameters.rf + load))


def test_stage_from_loads_known_answer():
    gm2, zo = model.stage_from_loads(stage_gain(DESIGN, 500), stage_gain(DESIGN, 100), DESIGN.rf)
    assert gm2 == pytest.approx(DESIGN.gm2, rel=1e-9)
    assert zo == pytest.approx(DESIGN.zo, rel=1e-9)


def test_stage_from_loads_refuses_swapped_or_bad_gains():
    high, low = stage_gain(DESIGN, 500), stage_gain(DESIGN, 100)
    with pytest.raises(MeasureError, match="not above"):
        model.stage_from_loads(low, high, DESIGN.rf)
    with pytest.raises(MeasureError):
        model.stage_from_loads(-high, low, DESIGN.rf)
    with pytest.raises(MeasureError):
        model.stage_from_loads(np.nan, low, DESIGN.rf)


def complex_stage_gain(parameters, frequency, load=500):
    s = 2j * np.pi * frequency
    outside = 1 / (parameters.rf + model.load_impedance(frequency, load))
    return -(parameters.gm2 - s * parameters.cm) / (1 / parameters.zo + outside + s * (parameters.c2 + parameters.cm))


def test_stage_capacitance_known_answer():
    gain = complex_stage_gain(DESIGN, 500e3)
    assert model.stage_capacitance(gain, 500e3, DESIGN) == pytest.approx(DESIGN.c2, rel=1e-6)


def test_stage_capacitance_refuses_a_gain_that_leaves_none():
    gain = complex_stage_gain(replace(DESIGN, c2=0.0, cm=0.2e-12), 500e3)
    with pytest.raises(MeasureError, match="not positive"):
        model.stage_capacitance(gain, 500e3, DESIGN)


# Loop fit

def test_fit_loop_recovers_the_parameters_from_their_own_loop_gain():
    frequency = np.logspace(-1, 10, 221)
    truth = replace(DESIGN, cm=0.8e-12, fp2=80e6, r1=1.6e6, c2=0.3e-12)
    ratio = model.return_ratio(truth, frequency, 500)
    start = replace(truth, cm=0.5e-12, fp2=1e9, r1=1e6, c2=1e-12)
    fitted, deviation = model.fit_loop(frequency, ratio, complex_stage_gain(truth, 500e3), start)
    assert fitted.cm == pytest.approx(truth.cm, rel=0.01)
    assert fitted.fp2 == pytest.approx(truth.fp2, rel=0.03)
    assert fitted.c2 == pytest.approx(truth.c2, rel=0.03)
    assert fitted.r1 == pytest.approx(truth.r1, rel=0.05)
    assert deviation < 0.02


def test_fit_loop_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(-1, 10, 221)
    ratio = 1e6 * np.ones_like(frequency, dtype=complex)
    with pytest.raises(MeasureError):
        model.fit_loop(frequency, ratio, complex_stage_gain(DESIGN, 500e3), DESIGN)


def test_fit_loop_refuses_a_short_sweep():
    frequency = np.logspace(3, 4, 5)
    with pytest.raises(MeasureError, match="fewer than 20"):
        model.fit_loop(frequency, model.return_ratio(DESIGN, frequency, 500), complex_stage_gain(DESIGN, 500e3),
                       DESIGN)


# Ranges

def plateau(start, stop, count=20, flat=5):
    return np.concatenate((np.linspace(start, stop, count), np.full(flat, stop)))


def test_output_range_known_answer():
    vlow, vdrop = model.output_range(plateau(1.0, 2.2), plateau(1.0, 0.004), 3.3)
    assert vlow == pytest.approx(0.004)
    assert vdrop == pytest.approx(1.1)


def test_output_range_picks_the_extreme_wherever_it_lies():
    high = np.concatenate((plateau(1.0, 2.2), [2.195, 2.195, 2.195]))
    low = np.concatenate((plateau(1.0, 0.004), [0.006, 0.006, 0.006]))
    vlow, vdrop = model.output_range(high, low, 3.3)
    assert vlow == pytest.approx(0.004)
    assert vdrop == pytest.approx(1.1)


def test_output_range_refuses_an_end_that_still_moves():
    with pytest.raises(MeasureError, match="still moves"):
        model.output_range(np.linspace(1.0, 2.2, 20), plateau(1.0, 0.004), 3.3)
    with pytest.raises(MeasureError, match="still moves"):
        model.output_range(plateau(1.0, 2.2), plateau(1.0, 0.004)[::-1], 3.3)


def test_output_range_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        model.output_range(plateau(1.0, 2.2)[:3], plateau(1.0, 0.004), 3.3)
    bad = plateau(1.0, 2.2)
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        model.output_range(bad, plateau(1.0, 0.004), 3.3)
    with pytest.raises(MeasureError, match="in order"):
        model.output_range(plateau(1.0, 3.5), plateau(1.0, 0.004), 3.3)


def test_servo_range_takes_the_smaller_end_in_both_orders():
    assert model.servo_range(plateau(0, 50e-6), plateau(0, -40e-6)) == pytest.approx(40e-6)
    assert model.servo_range(plateau(0, 40e-6), plateau(0, -50e-6)) == pytest.approx(40e-6)


def test_servo_range_refuses_a_wrong_sign_or_a_moving_end():
    with pytest.raises(MeasureError, match="wrong sign"):
        model.servo_range(plateau(0, -50e-6), plateau(0, 40e-6))
    with pytest.raises(MeasureError, match="still moves"):
        model.servo_range(np.linspace(0, 50e-6, 20), plateau(0, -40e-6))


# Model bench

def test_echoed_reads_each_name_once():
    lines = ["Circuit: x", "op rf_ohm = 998.66", "compare gm_1k_ms = 0.862", "op iq_a = 1.28e-3"]
    assert model_bench.echoed(lines, "op", ("rf_ohm", "iq_a"), "deck") == {"rf_ohm": 998.66, "iq_a": 1.28e-3}


def test_echoed_refuses_missing_repeated_or_garbled_values():
    with pytest.raises(MeasureError, match="no op line for iq_a"):
        model_bench.echoed(["op rf_ohm = 1"], "op", ("rf_ohm", "iq_a"), "deck")
    with pytest.raises(MeasureError, match="twice"):
        model_bench.echoed(["op rf_ohm = 1", "op rf_ohm = 2"], "op", ("rf_ohm",), "deck")
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.echoed(["op rf_ohm = 1.0.0"], "op", ("rf_ohm",), "deck")
    with pytest.raises(MeasureError, match="not finite"):
        model_bench.echoed(["op rf_ohm = nan"], "op", ("rf_ohm",), "deck")


def test_render_refuses_a_template_without_its_token(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.end\n")
    target = model_bench.render(template, {"HEADER": "/x/header.spice"}, tmp_path / "out.sp")
    assert ".include /x/header.spice" in target.read_text()
    with pytest.raises(MeasureError, match="@NETLIST@"):
        model_bench.render(template, {"NETLIST": "cells.spice"}, tmp_path / "other.sp")
    assert not (tmp_path / "other.sp").exists()


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_bench_fails_without_the_compiled_model(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert model_bench.main(["--osdi", str(tmp_path / "none.osdi")]) == 1
    assert "run make model" in capsys.readouterr().err


def test_calibrate_fails_on_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="missing file"):
        model_bench.calibrate(tmp_path, {"rf_ohm": 1000.0, "ios_a": 0.0, "iq_a": 1e-3}, 3.3)
