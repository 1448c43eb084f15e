"""Model equations, calibration and model bench tests"""

from dataclasses import replace

import numpy as np
import pytest

from fennel import measure, model, model_bench
from fennel.measure import MeasureError

DESIGN = model.Parameters(rf=1000.0, gm1=0.24e-3, fz=80e6, r1=2e6, cm=0.6e-12, cg=0.85e-12, fp2=170e6, gm2=7e-3,
                          zo=11e3, c2=0.8e-12, rzobel=0.65e3, czobel=10e-12, ciout=50e-15, g0=0.85e-3, fps=400.0, isrv=50e-6, vlow=3e-3, vdrop=1.1, ios=0.9e-6,
                          iq=1.3e-3)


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


def test_output_impedance_at_500k_takes_ciout_beside_the_loop():
    f = 500e3
    without = model.output_impedance(replace(DESIGN, ciout=0.0), f)[0]
    with_ciout = model.output_impedance(DESIGN, f)[0]
    assert 1 / with_ciout - 1 / without == pytest.approx(2j * np.pi * f * DESIGN.ciout, rel=1e-9)
    assert abs(with_ciout) < abs(without)


def test_ciout_takes_its_share_of_the_current_from_the_load():
    p = quiet_servo(DESIGN)
    f = 50e6
    load = model.load_impedance(f, 500)
    ratio = model.transconductance(p, f, 500)[0] / model.transconductance(replace(p, ciout=0.0), f, 500)[0]
    share = 1 / (1 + 2j * np.pi * f * p.ciout * load)
    assert abs(ratio) == pytest.approx(abs(share), rel=0.02)


def test_transconductance_is_one_over_rf_and_the_servo_lowers_it_at_dc():
    p = DESIGN
    gm = model.transconductance(quiet_servo(p), 1e3, 500)[0]
    assert abs(gm) * p.rf == pytest.approx(1, abs=1e-3)

    # the servo sinks g0 V(iout), so Gm = 1/(Rf (1 + g0 RL)) at DC
    gm = model.transconductance(p, 1e-4, 500)[0]
    assert abs(gm) == pytest.approx(1 / (p.rf * (1 + p.g0 * 500)), rel=1e-3)


def test_return_ratio_at_midband_is_gm1_over_the_miller_and_gate_capacitance():
    p = replace(quiet_servo(DESIGN), czobel=0.0)
    f = 1e6

    # x sees cm (1 + A2) + cg, where A2 = gm2 (zo || Rf + RL) is the stage's gain
    stage = p.gm2 / (1 / p.zo + 1 / (p.rf + 500))
    expected = p.gm1 * stage / (2 * np.pi * f * (p.cm * (1 + stage) + p.cg)) * p.rf / (p.rf + 500)
    ratio = model.return_ratio(p, f, 500, capacitance=0)[0]
    assert abs(ratio) == pytest.approx(expected, rel=0.02)
    assert -100 < np.degrees(np.angle(ratio)) < -80

    # the gates' capacitance alone lowers it by the share it takes
    without = model.return_ratio(replace(p, cg=0.0), f, 500, capacitance=0)[0]
    assert abs(without / ratio) == pytest.approx(1 + p.cg / (p.cm * (1 + stage)), rel=0.02)


def test_zobel_admittance_known_answer():
    p = replace(DESIGN, rzobel=600.0, czobel=10e-12)
    corner = 1 / (2 * np.pi * 600.0 * 10e-12)
    assert model.zobel_admittance(p, corner) == pytest.approx((1 + 1j) / 2 / 600.0, rel=1e-12)
    low = model.zobel_admittance(p, 1e3)
    assert low.imag == pytest.approx(2 * np.pi * 1e3 * 10e-12, rel=1e-6, abs=0)
    assert abs(low.real) < 1e-3 * low.imag
    assert model.zobel_admittance(p, 1e12) == pytest.approx(1 / 600.0, rel=1e-3)


def test_zobel_takes_the_stage_gain_near_the_crossover():
    p = quiet_servo(DESIGN)
    bare = replace(p, czobel=0.0)
    for f, low, high in ((500e3, 0.97, 1.0), (60e6, 0.5, 0.85)):
        ratio = abs(model.return_ratio(p, f, 100)[0] / model.return_ratio(bare, f, 100)[0])
        assert low < ratio < high, f


def test_first_stage_has_its_zero_and_double_pole():
    p = replace(DESIGN, fz=50e6, fp2=200e6)
    assert model.first_stage(p, 1.0) == pytest.approx(p.gm1, rel=1e-6)
    at_zero = model.first_stage(p, 50e6) / p.gm1
    assert at_zero == pytest.approx((1 + 1j) / (1 + 0.25j) ** 2, rel=1e-12)
    at_pole = model.first_stage(p, 200e6) / p.gm1
    assert np.degrees(np.angle(at_pole)) == pytest.approx(np.degrees(np.arctan(4)) - 90, abs=1e-9)


def test_equations_refuse_bad_frequencies():
    for bad in ([0.0], [-1.0], [np.nan], []):
        with pytest.raises(MeasureError):
            model.output_impedance(DESIGN, bad)


def test_card_names_every_parameter():
    card = DESIGN.card()
    assert card.startswith(".model fennel_drive_model fennel_drive ")
    for name in ("rf=1000 ", "gm1=0.00024 ", "fz=80000000 ", "cm=6e-13 ", "cg=8.5e-13 ", "fp2=170000000 ",
                 "c2=8e-13 ", "vdrop=1.1 ", "iq=0.0013 "):
        assert name in card + " "
    assert f"i1max={0.24e-3 * model.PAIR_LINEAR_RANGE:.9g}" in card


# DDA transconductance

def held_gates_current(frequency, gm1=0.24e-3, fz=70e6, fp2=150e6):
    return gm1 * (1 + 1j * frequency / fz) / (1 + 1j * frequency / fp2) ** 2


def test_dda_transconductance_known_answer():
    frequency = np.logspace(3, 9, 121)
    expected = abs(held_gates_current(model.DDA_FREQUENCY))
    assert model.dda_transconductance(frequency, held_gates_current(frequency)) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.24e-3, rel=1e-3)


def test_dda_transconductance_refuses_a_current_read_into_free_gates():
    frequency = np.logspace(3, 9, 121)

    # the gates' input beside the DDA's own 1 uS and 0.19 pF, as fennel_out's gates took it at tt
    gates = node_admittance(0.0, 1.68e-12, frequency)
    own = node_admittance(1.0e-6, 0.19e-12, frequency)
    read = held_gates_current(frequency) * gates / (gates + own)
    with pytest.raises(MeasureError, match="not held still"):
        model.dda_transconductance(frequency, read)


def test_dda_transconductance_refuses_a_swapped_sign_or_garbled_sweep():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(MeasureError, match="not held still"):
        model.dda_transconductance(frequency, -held_gates_current(frequency))
    garbled = held_gates_current(frequency)
    garbled[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        model.dda_transconductance(frequency, garbled)
    with pytest.raises(MeasureError, match="outside the sweep"):
        model.dda_transconductance(frequency[:40], held_gates_current(frequency[:40]))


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


# Node capacitance

def node_admittance(conductance, capacitance, frequency):
    return conductance + 2j * np.pi * frequency * capacitance


def test_node_capacitance_known_answer():
    frequency = np.logspace(3, 8, 101)
    admittance = node_admittance(0.5e-6, 1.4e-12, frequency)
    assert model.node_capacitance(frequency, admittance, "gates") == pytest.approx(1.4e-12, rel=1e-5, abs=0)

    # what lies outside the node is taken off first
    outside = 1 / (1000 + model.load_impedance(500e3, 500))
    admittance = node_admittance(0.1e-3, 1.4e-12, frequency) + 1 / (1000 + model.load_impedance(frequency, 500))
    assert model.node_capacitance(frequency, admittance, "out", outside) == pytest.approx(1.4e-12, rel=1e-3, abs=0)
    assert model.node_capacitance(frequency, admittance, "out") > 1.4e-12


OUT_SWEEP = np.logspace(-1, 10, 221)


def out_admittance(capacitance=1.05e-12, rzobel=650.0, czobel=10e-12, frequency=OUT_SWEEP):
    s = 2j * np.pi * frequency
    outside = 1 / (1000 + model.load_impedance(frequency, 500))
    return 0.1e-3 + s * capacitance + s * czobel / (1 + s * rzobel * czobel) + outside, outside


def test_out_node_known_answer():
    admittance, outside = out_admittance()
    capacitance, rzobel, czobel, deviation = model.out_node(OUT_SWEEP, admittance, outside)
    assert capacitance * 1e12 == pytest.approx(1.05, rel=1e-3)
    assert rzobel == pytest.approx(650.0, rel=1e-3)
    assert czobel * 1e12 == pytest.approx(10.0, rel=1e-3)
    assert deviation < 1e-3

    # the outside path must come off first
    _, rzobel, czobel, _ = model.out_node(OUT_SWEEP, admittance, 0.0, tolerance=1.0)
    assert abs(czobel * 1e12 / 10.0 - 1) > 0.05


def test_out_node_tells_the_network_from_the_node_in_both_orders():
    for small, large in ((0.5e-12, 12e-12), (12e-12, 0.5e-12)):
        admittance, outside = out_admittance(capacitance=small, czobel=large, rzobel=400.0)
        capacitance, rzobel, czobel, _ = model.out_node(OUT_SWEEP, admittance, outside)
        assert capacitance * 1e12 == pytest.approx(small * 1e12, rel=1e-3)
        assert czobel * 1e12 == pytest.approx(large * 1e12, rel=1e-3)
        assert rzobel == pytest.approx(400.0, rel=1e-3)


def test_out_node_refuses_an_inductive_node_a_garbled_or_a_short_sweep():
    admittance, outside = out_admittance(capacitance=-1e-12)
    with pytest.raises(MeasureError, match="not two positive capacitances"):
        model.out_node(OUT_SWEEP, admittance, outside)
    admittance, outside = out_admittance()
    garbled = admittance.copy()
    garbled[150] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        model.out_node(OUT_SWEEP, garbled, outside)
    with pytest.raises(MeasureError, match="does not cover"):
        model.out_node(OUT_SWEEP[:150], admittance[:150], outside[:150])
    with pytest.raises(MeasureError, match="do not match"):
        model.out_node(OUT_SWEEP, admittance[:-1], outside)


def test_node_capacitance_reads_500k_not_another_point():
    frequency = np.logspace(3, 8, 101)
    capacitance = np.where(frequency < 1e6, 1.0e-12, 2.0e-12)
    assert model.node_capacitance(frequency, node_admittance(0.0, capacitance, frequency), "gates") == \
        pytest.approx(1.0e-12, rel=1e-9, abs=0)


def test_node_capacitance_refuses_an_inductive_or_garbled_admittance():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError, match="not a positive capacitance"):
        model.node_capacitance(frequency, node_admittance(1e-6, -1e-12, frequency), "gates")
    garbled = node_admittance(1e-6, 1e-12, frequency)
    garbled[40] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        model.node_capacitance(frequency, garbled, "gates")
    with pytest.raises(MeasureError, match="outside the sweep"):
        model.node_capacitance(frequency[60:], node_admittance(1e-6, 1e-12, frequency[60:]), "gates")


# Loop fit

SWEEP = np.logspace(-1, 10, 221)


def test_fit_lead_recovers_the_zero_and_the_pole_at_the_crossover():
    truth = quiet_servo(replace(DESIGN, fz=70e6, fp2=150e6))
    ratio = model.return_ratio(truth, SWEEP, 500)
    margin, crossover, *_ = measure.phase_margin(SWEEP, ratio)
    fitted = model.fit_lead(replace(truth, fz=model.ZERO_CEILING, fp2=1e9), SWEEP, ratio, margin, crossover)
    assert fitted.fz == pytest.approx(truth.fz, rel=0.01)
    assert fitted.fp2 == pytest.approx(truth.fp2, rel=0.01)


def test_fit_lead_without_a_lead_fits_the_pole_to_the_margin():
    truth = quiet_servo(replace(DESIGN, fz=model.ZERO_CEILING, fp2=150e6))
    ratio = model.return_ratio(truth, SWEEP, 500)
    margin, crossover, *_ = measure.phase_margin(SWEEP, ratio)
    fitted = model.fit_lead(replace(truth, fp2=1e9), SWEEP, ratio, margin, crossover)
    assert fitted.fz > 100 * crossover
    assert fitted.fp2 == pytest.approx(truth.fp2, rel=0.01)

    # a loop that loses gain faster than its phase allows takes the margin alone
    lossy = ratio * 0.9
    margin, crossover, *_ = measure.phase_margin(SWEEP, lossy)
    fitted = model.fit_lead(replace(truth, fp2=1e9), SWEEP, lossy, margin, crossover)
    assert fitted.fz == model.ZERO_CEILING
    model_margin = measure.phase_margin(SWEEP, model.return_ratio(fitted, SWEEP, 500))[0]
    assert model_margin == pytest.approx(margin, abs=0.01)


def fit_case(truth, gm1=None):
    ratio = model.return_ratio(truth, SWEEP, 500)
    start = replace(truth, gm1=gm1 or truth.gm1, cm=0.3e-12, cg=1.0e-12, c2=1.0e-12, fz=model.ZERO_CEILING, fp2=1e9,
                    r1=1e6)
    return model.fit_loop(SWEEP, ratio, truth.cg + truth.cm, truth.c2 + truth.cm, start)


def test_fit_loop_recovers_the_parameters_from_their_own_loop_gain():
    truth = replace(DESIGN, cm=0.55e-12, cg=0.9e-12, c2=0.7e-12, fz=75e6, fp2=160e6, r1=1.6e6)
    fitted, deviation = fit_case(truth)
    for name in ("cm", "cg", "c2", "fz", "fp2", "r1"):
        assert getattr(fitted, name) == pytest.approx(getattr(truth, name), rel=0.02, abs=0), name
    assert deviation < 0.01


def test_fit_loop_tells_the_gates_from_the_miller_capacitor():
    light, _ = fit_case(replace(DESIGN, cm=0.3e-12, cg=0.4e-12))
    heavy, _ = fit_case(replace(DESIGN, cm=0.3e-12, cg=1.2e-12))
    assert light.cm == pytest.approx(0.3e-12, rel=0.02, abs=0)
    assert heavy.cm == pytest.approx(0.3e-12, rel=0.02, abs=0)
    assert heavy.cg == pytest.approx(1.2e-12, rel=0.02, abs=0)


def test_fit_loop_with_gm1_read_low_puts_cm_low_and_zout_high():
    truth = replace(DESIGN, gm1=0.24e-3, cm=0.21e-12, cg=0.76e-12, c2=0.78e-12, gm2=3.1e-3, zo=27.7e3, r1=0.93e6,
                    fz=69e6, fp2=154e6)
    held, _ = fit_case(truth)
    low, _ = fit_case(truth, gm1=0.9 * truth.gm1)
    assert held.cm == pytest.approx(truth.cm, rel=0.02, abs=0)
    assert low.cm < 0.9 * truth.cm
    zout = abs(model.output_impedance(truth, 500e3)[0])
    assert abs(model.output_impedance(held, 500e3)[0]) == pytest.approx(zout, rel=0.01)
    assert abs(model.output_impedance(low, 500e3)[0]) > 1.05 * zout


def test_fit_loop_refuses_totals_below_the_miller_capacitance():
    truth = DESIGN
    ratio = model.return_ratio(truth, SWEEP, 500)
    for gates, out in ((0.2e-12, truth.c2 + truth.cm), (truth.cg + truth.cm, 0.2e-12)):
        with pytest.raises(MeasureError, match="Miller capacitance"):
            model.fit_loop(SWEEP, ratio, gates, out, truth)
    with pytest.raises(MeasureError, match="must be positive"):
        model.fit_loop(SWEEP, ratio, -1e-12, truth.c2 + truth.cm, truth)


def test_fit_loop_refuses_a_loop_that_never_crosses():
    ratio = 1e6 * np.ones_like(SWEEP, dtype=complex)
    with pytest.raises(MeasureError):
        model.fit_loop(SWEEP, ratio, 1.4e-12, 1.4e-12, DESIGN)


def test_fit_loop_refuses_a_short_sweep():
    frequency = np.logspace(3, 4, 5)
    with pytest.raises(MeasureError, match="fewer than 20"):
        model.fit_loop(frequency, model.return_ratio(DESIGN, frequency, 500), 1.4e-12, 1.4e-12, DESIGN)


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
