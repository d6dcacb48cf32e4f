"""Finger merging of an extracted netlist."""

from pathlib import Path

import pytest

from bodrin import merge

CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "merge_known"


def run_known(tmp_path, capsys):
    out = tmp_path / "pair.spice"
    status = merge.main([str(KNOWN / "pair.spice"), "--schematic", str(KNOWN / "schematic.spice"), "--out", str(out)])
    assert status == 0
    subcircuit = merge.read_subcircuit(out.read_text(), "pair")
    devices = {item.name: item for item in subcircuit.body if isinstance(item, merge.Device)}
    return devices, subcircuit, capsys.readouterr().out


def value(device, key):
    return merge.parse_value(device.values[key])


# Sum the areas on each finger's own drain and source nets, whichever way round it was drawn
def test_fingers_merged(tmp_path, capsys):
    devices, _, _ = run_known(tmp_path, capsys)
    one = devices["XM1"]
    assert one.nodes == ["d", "g", "s", "b"]
    assert value(one, "m") == 3
    assert value(one, "ad") == pytest.approx((2 + 4 + 2) * 1e-12 / 3, rel=1e-5)
    assert value(one, "as") == pytest.approx((1 + 3 + 100) * 1e-12 / 3, rel=1e-5)
    assert value(one, "pd") == pytest.approx((10 + 14 + 10) * 1e-6 / 3, rel=1e-5)
    assert value(one, "ps") == pytest.approx((5 + 12 + 900) * 1e-6 / 3, rel=1e-5)
    assert one.values["w"] == "10u" and one.values["l"] == "0.13u"


# Keep other sizes apart, and leave the kit's own areas to fingers drawn with none
def test_sizes_kept_apart(tmp_path, capsys):
    devices, _, _ = run_known(tmp_path, capsys)
    assert "m" not in devices["XM2"].values and devices["XM2"].values["w"] == "5u"
    dummies = devices["X3"]
    assert value(dummies, "m") == 2
    assert all(value(dummies, key) == 0 for key in merge.AREAS)


# Name a device after its schematic partner, and split an array back into its instances
def test_names(tmp_path, capsys):
    devices, _, summary = run_known(tmp_path, capsys)
    assert set(devices) == {"XM1", "XM2", "X3", "XM3a", "XM3b", "XR1"}
    assert "m" not in devices["XM3a"].values and "m" not in devices["XM3b"].values
    assert devices["XM3a"].values["as"] == devices["XM3b"].values["as"]
    assert "8 transistors in 4 devices" in summary
    assert "5 of 6 devices named" in summary


# Leave an array unnamed where its fingers do not divide evenly among the instances
def test_uneven_array(tmp_path, capsys):
    schematic = (KNOWN / "schematic.spice").read_text().replace(
        "XM3b n2 g n1 b sg13_lv_pmos w=1u l=1u", "XM3b n2 g n1 b sg13_lv_pmos w=2u l=1u ng=2")
    (tmp_path / "schematic.spice").write_text(schematic)
    out = tmp_path / "pair.spice"
    assert merge.main([str(KNOWN / "pair.spice"), "--schematic", str(tmp_path / "schematic.spice"), "--out", str(out)]) == 0
    subcircuit = merge.read_subcircuit(out.read_text(), "pair")
    devices = {item.name: item for item in subcircuit.body if isinstance(item, merge.Device)}
    assert value(devices["X6"], "m") == 2
    assert "3 of 5 devices named" in capsys.readouterr().out


# Copy the wiring capacitors as they are
def test_wiring_kept(tmp_path, capsys):
    _, subcircuit, summary = run_known(tmp_path, capsys)
    assert [line for line in subcircuit.body if isinstance(line, str) and line.startswith("Cw")] == [
        "Cw0 d g 1f", "Cw1 d s 2.5f"]
    assert "3.5 fF of wiring" in summary


@pytest.mark.parametrize("name, message", [
    ("no_ends", ".subckt pair has no .ends"),
    ("no_subckt", "no .subckt pair"),
    ("bad_number", "as=100q is not a number"),
    ("three_nodes", "has 3 nodes, not 4"),
])
def test_garbled(tmp_path, capsys, name, message):
    out = tmp_path / "pair.spice"
    status = merge.main([str(CASES / "merge_garbled" / f"{name}.spice"), "--cell", "pair",
                         "--schematic", str(KNOWN / "schematic.spice"), "--out", str(out)])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_file(tmp_path, capsys):
    status = merge.main([str(tmp_path / "pair.spice"), "--schematic", str(KNOWN / "schematic.spice"),
                         "--out", str(tmp_path / "out.spice")])
    assert status == 1
    assert "No such file" in capsys.readouterr().err
