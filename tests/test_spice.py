# Simulator output parsing

from pathlib import Path

import numpy as np
import pytest

from bodrin import spice

CASES = Path(__file__).parent / "cases"
VSG = [0.3, 0.4]


def read(name):
    return spice.read_sweep(CASES / name, L=0.13e-6, W=20e-6, ng=2, VSD=0.4, VSG_values=VSG)


# Read a complete run
def test_good_sweep():
    sweep = read("sweep_good")
    assert sweep.ID == pytest.approx([9.17895e-7, 1.21064e-5])
    assert sweep.gm == pytest.approx([2.45217e-5, 2.87431e-4])
    assert sweep.Cgs[0] == pytest.approx(1.14122e-15 + 2.33218e-15 + 9.01566e-15)
    assert sweep.Cgd[0] == pytest.approx(-9.73224e-17 + 8.46123e-15)
    assert sweep.frequency == pytest.approx([1.0, 1e4, 1e8])
    assert sweep.S_id[1, 2] == pytest.approx(7.08307524e-13 ** 2)
    assert sweep.S_vg[0, 0] == pytest.approx(1.26605201e-6 ** 2)


# Refuse every broken run with a clear message
@pytest.mark.parametrize("name, message", [
    ("sweep_empty_log", "log is empty"),
    ("sweep_missing_spectrum", "noise spectrum missing"),
    ("sweep_garbled_bias", "cannot parse '2.87431E-0A'"),
    ("sweep_short_bias", "garbled bias line"),
    ("sweep_nan", "simulator returned 'nan'"),
    ("sweep_garbled_spectrum", "garbled line"),
    ("sweep_empty_spectrum", "noise spectrum is empty"),
    ("sweep_unfinished", "ended before its last analysis"),
    ("sweep_error", "Error: no such vector"),
])
def test_broken_sweep(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        read(name)


# Refuse a folder without a log
def test_missing_log(tmp_path):
    with pytest.raises(spice.SimulationError, match="log missing"):
        spice.read_sweep(tmp_path, L=0.13e-6, W=20e-6, ng=2, VSD=0.4, VSG_values=VSG)


# Refuse a bias point count that does not match the deck
def test_missing_bias_point():
    with pytest.raises(spice.SimulationError, match="expected 3 bias points"):
        spice.read_sweep(CASES / "sweep_good", L=0.13e-6, W=20e-6, ng=2, VSD=0.4, VSG_values=[0.3, 0.4, 0.5])


# Fail when ngspice is not installed
def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice not found"):
        spice.run_ngspice(tmp_path)


# Fail when a run stops on an error
def test_failed_run(tmp_path):
    (tmp_path / "deck.sp").write_text("* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="exited with code .*unknown subckt"):
        spice.run_ngspice(tmp_path)


# Fail when the kit is not found
def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError, match="kit file missing"):
        spice.kit_models()


# Read SPICE suffixes
@pytest.mark.parametrize("text, value", [
    ("20p", 20e-12), ("90n", 90e-9), ("1.5meg", 1.5e6), ("1.5MEG", 1.5e6), ("2m", 2e-3),
    ("3k", 3e3), ("1e-12", 1e-12), ("-5n", -5e-9), (".5u", 0.5e-6),
])
def test_parse_value(text, value):
    assert spice.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "", "20pp", "1.2.3", "nan", "inf", "20 p", "p20"])
def test_parse_value_refuses(text):
    with pytest.raises(ValueError):
        spice.parse_value(text)


# Run one short sweep in ngspice
def test_ngspice_sweep(tmp_path):
    sweep = spice.characterize(tmp_path / "run", 0.3e-6, VSG_values=[0.35, 0.45])
    assert np.all(np.diff(sweep.ID) > 0)
    assert np.all((sweep.gm / sweep.ID > 5) & (sweep.gm / sweep.ID < 40))
    assert np.all(sweep.S_id > 0)
