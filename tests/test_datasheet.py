# Datasheet readers

from pathlib import Path

import pytest

from bodrin import datasheet

CASES = Path(__file__).parent / "cases"


# Check that a missing run writes no datasheet
def test_missing_run_fails(tmp_path, capsys):
    status = datasheet.main(["--run", str(tmp_path / "none"), "--doc", str(tmp_path / "doc")])
    assert status == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


# Check that a garbled waveform stops the plots
def test_garbled_waveform_fails():
    with pytest.raises(datasheet.DatasheetError, match="not a waveform|garbled"):
        datasheet.columns(CASES / "datasheet_garbled" / "pulse.txt", 2)


# Check that a short linearity log is refused
def test_too_few_charge_lines_fail():
    with pytest.raises(datasheet.DatasheetError, match="2 charge lines"):
        datasheet.charge_heights(CASES / "datasheet_garbled" / "run.log")


# Check the order of the charge lines
def test_charge_lines_are_read_in_order(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("charge 15 fC: height 480 mV\nnoise\ncharge 0.5 fC: height 16.4 mV\ncharge 4 fC: height 130 mV\n")
    charges, heights = datasheet.charge_heights(log)
    assert list(charges) == [15.0, 0.5, 4.0]
    assert list(heights) == [480.0, 16.4, 130.0]


# Check that a model table without its CDET sweep is refused
def test_model_table_without_sweep_fails(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("enc_error_pct = 0.5\n")
        (folder / "model.json").write_text('{"enc_model_e": 700, "enc_noise_e": 702}\n')
    with pytest.raises(datasheet.DatasheetError, match="has no cdet_pf"):
        datasheet.model_results(tmp_path)


def timing_run(tmp_path, text):
    folder = tmp_path / "spec" / "timing" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return tmp_path


# Check that the hit times are read against their charges in charge order
def test_hit_delays_are_sorted_by_charge(tmp_path):
    run = timing_run(tmp_path, "hit_15fc_ns = 9.5\nhit_2fc_ns = 21.0\nwalk_ns = 11.5\nhit_4fc_ns = 14.25\n")
    charges, delays = datasheet.hit_delays(run, "tt")
    assert list(charges) == [2.0, 4.0, 15.0]
    assert list(delays) == [21.0, 14.25, 9.5]


# Check that a timing log with too few hit times is refused
def test_too_few_hit_times_fail(tmp_path):
    run = timing_run(tmp_path, "hit_2fc_ns = 21.0\nno hit edge for 3 fC\n")
    with pytest.raises(datasheet.DatasheetError, match="1 hit times"):
        datasheet.hit_delays(run, "tt")


# Check that ngspice's transient fallbacks are counted, and that a missing log fails
def test_fallbacks_are_counted(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Transient op started\nok\nNote: Transient op started\nNote: Transient op finished\n")
    assert datasheet.fallbacks(log) == 2
    with pytest.raises(datasheet.DatasheetError, match="is missing"):
        datasheet.fallbacks(tmp_path / "none.log")


# Check that a crossing run that reached its operating point through the fallback shows no figure
def test_crossing_without_operating_point(tmp_path):
    for bench, name, _, _ in datasheet.CROSSING_FIGURES:
        for crossing in datasheet.CROSSINGS:
            folder = tmp_path / f"{bench}-{crossing}" / "spec" / bench / crossing
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / "run.log", "a") as log:
                log.write(f"{name} = 12.5\n")
    lost = tmp_path / "pulse-ff_hot_wcs" / "spec" / "pulse" / "ff_hot_wcs" / "run.log"
    lost.write_text("Note: Transient op started\n" + lost.read_text())
    table, _ = datasheet.crossing_table(tmp_path, [])
    rows = {line.split(" | ")[0]: line.split(" | ")[1:] for line in table.splitlines()}
    peaking = rows["| Peaking (ns)"]
    assert peaking[datasheet.CROSSINGS.index("ff_hot_wcs")].rstrip(" |") == "no operating point"
    assert peaking[datasheet.CROSSINGS.index("ff_cold_low")] == "12.5"
    assert "no operating point" not in " ".join(rows["| ENC (e-)"])


# Check that the leakage point without an operating point shows words, and the others their figures
def test_leakage_without_operating_point(tmp_path):
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / f"leakage-{corner}" / "spec" / "leakage" / corner
        folder.mkdir(parents=True)
        lines = [f"{name}_{label}na_{unit} = 1.5" for label in ("0", "5", "50")
                 for name, unit in (("baseline", "mv"), ("gain", "mv_fc"), ("inl", "pct"))]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    table = datasheet.leakage_table(tmp_path)
    assert "| ff_hot | 50 | not measured, no operating point | | |" in table
    assert "| tt | 50 | 1.5 | 1.50 | 1.50 |" in table
    assert "| ff_hot | 5 | 1.5 | 1.50 | 1.50 |" in table
