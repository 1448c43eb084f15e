"""Finger merge of the extracted DDA"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fingers"
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402


def instances(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], {key: fingers.number(value) for key, value in params.items()})
    return found


def run(tmp_path, extracted, schematic, cell="pair", name="merged.spice"):
    out = tmp_path / name
    argv = ["fingers.py", str(extracted), str(schematic), str(out), "--cell", cell]
    old = sys.argv
    sys.argv = argv
    try:
        status = fingers.main()
    finally:
        sys.argv = old
    return status, out


def test_merged_devices_carry_summed_widths_and_areas(tmp_path):
    status, out = run(tmp_path, CASES / "extracted.spice", CASES / "schematic.spice")
    assert status == 0
    merged = instances(out)

    # XA has one finger drawn the other way round, whose source area is XA's drain
    nodes, params = merged["XA"]
    assert nodes == ["a", "g", "vdd", "vdd"]
    assert params["w"] == pytest.approx(20e-6)
    assert params["ng"] == 2
    assert params["ad"] == pytest.approx(2.5e-12)
    assert params["pd"] == pytest.approx(27e-6)
    assert params["as"] == pytest.approx(2.5e-12)
    assert params["ps"] == pytest.approx(23e-6)

    # XB, three fingers, one of them turned
    nodes, params = merged["XB"]
    assert nodes == ["b", "g", "vss", "vss"]
    assert params["w"] == pytest.approx(9e-6)
    assert params["ng"] == 3
    assert params["ad"] == pytest.approx(10e-12)
    assert params["pd"] == pytest.approx(28e-6)
    assert params["as"] == pytest.approx(11e-12)
    assert params["ps"] == pytest.approx(29e-6)

    # every device keeps the kit's gate fringe, which Magic marks as dropped
    assert {params["pre_layout"] for _, params in merged.values()} == {1.0}

    # the dummy stays, capacitors and floating-node resistors are kept
    assert merged["XD0"][0] == ["vdd", "vdd", "vdd", "vdd"]
    text = out.read_text()
    assert "Cw0 a vss 1.5e-15" in text
    assert "Rfloat0 net_1 0 1e15" in text
    assert text.rstrip().endswith(".ends pair")


def test_fingers_that_miss_the_schematic_width_fail(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text((CASES / "schematic.spice").read_text().replace("w=9u l=1u ng=3", "w=12u l=1u ng=4"))
    status, out = run(tmp_path, CASES / "extracted.spice", schematic)
    assert status == 1
    assert not out.exists()


def test_finger_of_no_schematic_device_fails(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text((CASES / "extracted.spice").read_text().replace("X2 b g vss", "X2 b a vss"))
    status, _ = run(tmp_path, extracted, CASES / "schematic.spice")
    assert status == 1


def test_merged_output_is_refused_as_input(tmp_path):
    status, out = run(tmp_path, CASES / "extracted.spice", CASES / "schematic.spice")
    assert status == 0
    second = tmp_path / "second"
    second.mkdir()
    again, _ = run(second, out, CASES / "schematic.spice")
    assert again == 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    status, _ = run(tmp_path, tmp_path / "absent.spice", CASES / "schematic.spice")
    assert status == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* pair, extracted by Magic\n.subckt pair vdd vss a b g\n"
                       "X0 a g vdd vdd sg13_hv_pmos w=ten l=0.5u\n.ends pair\n")
    status, _ = run(tmp_path, garbled, CASES / "schematic.spice")
    assert status == 1


def test_assembly_is_merged_against_its_flattened_schematic(tmp_path):
    status, out = run(tmp_path, CASES / "assembly_extracted.spice", CASES / "assembly.spice", cell="wrap",
                      name="wrap.spice")
    assert status == 0
    merged = instances(out)

    # devices inside an instance carry Magic's prefix, and so do the nets of its own
    assert set(merged) == {"xp_XA", "xp_XB", "xs_XC"}
    assert merged["xp_XA"][0] == ["a", "g", "vdd", "vdd"]
    nodes, params = merged["xp_XB"]
    assert nodes == ["inner", "g", "vss", "vss"]
    assert params["w"] == pytest.approx(9e-6)
    assert params["ad"] == pytest.approx(10e-12)
    assert merged["xs_XC"][0] == ["xs_mid", "a", "vss", "vss"]
    assert {params["pre_layout"] for _, params in merged.values()} == {1.0}
    assert "Cw0 xs_mid vss 2e-15" in out.read_text()


def test_instance_with_wrong_node_count_fails(tmp_path):
    schematic = tmp_path / "assembly.spice"
    schematic.write_text((CASES / "assembly.spice").read_text().replace(
        ".include schematic.spice", f".include {CASES / 'schematic.spice'}").replace("Xs vss a stage", "Xs vss stage"))
    with pytest.raises(fingers.NetlistError, match="joins 1 nets"):
        fingers.merge(CASES / "assembly_extracted.spice", schematic, "wrap")
