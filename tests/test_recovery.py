"""Recovery on the model: decks, transistor figures and the document"""

import pytest

from fennel import recovery
from fennel.measure import MeasureError

CARD = ".model fennel_drive_model fennel_drive rf=1100 gm1=0.00024 cm=5e-13"
RECOVERED = {"record_ms": 30.0, "end_error_pct": -0.012, "end_shift_mv": -0.53, "current_ms": 3.4,
             "shift_ms": 10.1, "recovered": 1.0}
STUCK = {"record_ms": 30.0, "end_error_pct": -12.5, "end_shift_mv": 820.0, "recovered": 0.0}


def transistor_set(figures=None):
    figures = figures or {}
    return {(corner, start): figures.get((corner, start), RECOVERED)
            for corner in recovery.COMPARED for start in recovery.STARTS}


def provenance(**changes):
    values = {"command": "python3 -m fennel.recovery", "commit": "abc", "calibration": "It ran signoff first.",
              "calibration_view": "schematic", "minutes": 1.0, "corners": ["tt", "ss_cold"],
              "starts": list(recovery.STARTS), "stop": 30e-3, "transistor_source": "They were read from a run."}
    values.update(changes)
    return values


# Decks

def test_deck_drives_1ma_pp_through_the_cards_rf_and_starts_charged():
    text = recovery.deck("tt", 3.3, CARD, 2.2, 30e-3, "/x/model.osdi")
    assert text.splitlines()[0].startswith("fennel-drive recovery, Verilog-A model at tt")
    assert "Vsp sp cm dc 0 sin(0 0.275 500000)" in text
    assert "Vsn cm sn dc 0 sin(0 0.275 500000)" in text
    assert ".ic v(iout)=2.2 v(elec)=1" in text
    assert "Ndut vdd 0 inp inn iout ret iref pd fennel_drive_model" in text
    assert "tran 2e-08 0.03 0 2e-08" in text
    assert CARD in text


def test_card_without_rf_fails():
    with pytest.raises(MeasureError, match="no rf"):
        recovery.card_rf(".model fennel_drive_model fennel_drive gm1=1e-4")


# Transistor figures from the document

def write_doc(tmp_path, figures, mark="a run on the version before", view="extracted core"):
    provenance_values = provenance()
    text = recovery.document({}, {}, (figures, view, mark), provenance_values)
    path = tmp_path / "recovery.rst"
    path.write_text(text)
    return path


def test_transistor_figures_round_trip_through_the_document(tmp_path):
    figures = transistor_set({("ss_cold", 2.5): STUCK, ("tt", 0.3): dict(RECOVERED, current_ms=4.4)})
    path = write_doc(tmp_path, figures)
    read, view, run = recovery.transistors_from_doc(path)
    assert view == "extracted core"
    assert run == "a run on the version before"
    assert read[("tt", 0.3)]["current_ms"] == 4.4
    assert read[("tt", 2.0)]["current_ms"] == 3.4
    assert "current_ms" not in read[("ss_cold", 2.5)]
    assert read[("ss_cold", 2.5)]["recovered"] == 0.0
    assert read[("ss_cold", 2.5)]["end_shift_mv"] == 820.0


def test_document_without_its_mark_or_a_start_fails(tmp_path):
    path = write_doc(tmp_path, transistor_set())
    text = path.read_text()
    path.write_text(text.replace(recovery.MARK, ".. figures:"))
    with pytest.raises(MeasureError, match="naming the transistors' run"):
        recovery.transistors_from_doc(path)
    path.write_text(text)
    with pytest.raises(MeasureError, match="no transistor figures for tt from 1.5 V"):
        recovery.transistors_from_doc(path, starts=(0.3, 1.5))


def test_garbled_transistor_row_fails_naming_the_file(tmp_path):
    path = write_doc(tmp_path, transistor_set())
    path.write_text(path.read_text().replace("3.4 ms", "3.4ms x", 1))
    with pytest.raises(MeasureError, match="garbled transistor row") as error:
        recovery.transistors_from_doc(path)
    assert "recovery.rst" in str(error.value)


# Transistor figures from a run

def write_run(folder, stuck=(), dda="fennel_dda.schematic.spice"):
    (folder / "netlists").mkdir(parents=True)
    (folder / "netlists" / dda).write_text("* netlist\n")
    for corner in recovery.COMPARED:
        for start in recovery.STARTS:
            case = folder / "spec" / "recovery" / f"{corner}_vstart_{start:.1f}"
            case.mkdir(parents=True)
            values = STUCK if (corner, start) in stuck else dict(RECOVERED, current_ms=start)
            lines = ["note: pd falls at 2.0100 us"] + [f"{name} = {value:.9g}" for name, value in values.items()]
            (case / "post.log").write_text("\n".join(lines) + "\n")


def test_transistor_run_is_read_case_by_case(tmp_path):
    write_run(tmp_path, stuck={("tt", 2.5)})
    figures, view = recovery.transistors_from_run(tmp_path)
    assert view == "schematic"
    assert figures[("ss_cold", 2.2)]["current_ms"] == 2.2
    assert figures[("tt", 2.0)]["current_ms"] == 2.0
    assert "current_ms" not in figures[("tt", 2.5)]
    assert figures[("tt", 2.5)]["recovered"] == 0.0


def test_transistor_run_names_its_view_and_fails_on_a_missing_case(tmp_path):
    write_run(tmp_path, dda="fennel_dda.extracted.spice")
    assert recovery.transistors_from_run(tmp_path)[1] == "extracted core"
    (tmp_path / "spec" / "recovery" / "ss_cold_vstart_0.3" / "post.log").unlink()
    with pytest.raises(MeasureError, match="missing file"):
        recovery.transistors_from_run(tmp_path)


def test_run_without_a_dda_netlist_has_no_view(tmp_path):
    (tmp_path / "netlists").mkdir()
    with pytest.raises(MeasureError, match="no netlist of fennel_dda"):
        recovery.netlist_view(tmp_path)


# Comparison

def test_comparison_is_model_less_transistors_and_names_the_largest_either_way():
    transistors = transistor_set()
    model = {case: dict(RECOVERED) for case in transistors}
    model[("tt", 0.3)] = dict(RECOVERED, current_ms=5.4)
    model[("ss_cold", 2.0)] = dict(RECOVERED, shift_ms=7.1)
    text = recovery.document(model, {}, (transistors, "schematic", "a run"), provenance())
    assert "+2.0 ms" in text
    assert "-3.0 ms" in text
    assert "+0.0 ms" in text and "-0.0 ms" not in text
    assert "The largest difference is 3.0 ms, in the time for the V(iout) band at ss_cold from 2.0 V." in text

    model[("tt", 0.3)] = dict(RECOVERED, current_ms=7.4)
    text = recovery.document(model, {}, (transistors, "schematic", "a run"), provenance())
    assert "The largest difference is 4.0 ms, in the time for the current band at tt from 0.3 V." in text


def test_failed_and_unrecovered_model_cases_are_listed():
    transistors = transistor_set()
    model = {("tt", 0.3): "ngspice exited with 1", ("tt", 2.0): dict(STUCK)}
    text = recovery.document(model, {"ss_hot": "model bench failed"}, (transistors, "schematic", "a run"),
                             provenance(corners=["tt", "ss_hot"], starts=[0.3, 2.0]))
    assert "* ss_hot, no model: model bench failed" in text
    assert "* tt from 0.3 V: ngspice exited with 1" in text
    assert "* tt from 2.0 V: not recovered within the record on the model" in text


# Command

def test_bad_arguments_fail_before_anything_runs(tmp_path, capsys):
    doc = tmp_path / "recovery.rst"
    for arguments, message in (
        (["--corners", "nokit"], "unknown corner nokit"),
        (["--starts", "0.3,x"], "--starts must be numbers"),
        (["--jobs", "0"], "--jobs must be at least 1"),
        (["--stop", "1e-6"], "--stop must leave"),
        (["--osdi", str(tmp_path / "none.osdi")], "run make model"),
    ):
        assert recovery.main([*arguments, "--doc", str(doc)]) == 1
        assert message in capsys.readouterr().err
    assert not doc.exists()
