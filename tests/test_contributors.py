"""Noise contributor ranking of the noise bench."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import contributors  # noqa: E402


def test_known_ranking_and_scale():
    frequency, spectra = contributors.read_spectra(CASES / "noise_known" / "spectra.raw")
    ranked = contributors.largest(frequency, spectra, 6.4e-3)

    # generators under a device are folded into it, largest first
    assert [name for name, _ in ranked] == ["r.xdet.rstrip", "n.xm1.nsg13_lv_pmos"]

    # 4 nV/sqrt(Hz) over 1 MHz is 4 uV rms, 6.4 mV per fC: 3.9 e-
    assert ranked[0][1] == pytest.approx(4e-6 / 6.4e-3 * 6241.509, rel=1e-6)
    assert ranked[1][1] == pytest.approx(3e-6 / 6.4e-3 * 6241.509, rel=1e-6)


def test_order_does_not_matter():
    frequency = [0.0, 1.0]
    forward = {"onoise_spectrum": [5.0, 5.0], "onoise_a": [3.0, 3.0], "onoise_b": [4.0, 4.0]}
    backward = {"onoise_spectrum": [5.0, 5.0], "onoise_b": [4.0, 4.0], "onoise_a": [3.0, 3.0]}
    assert contributors.largest(frequency, forward, 1.0)[0][0] == "b"
    assert contributors.largest(frequency, backward, 1.0)[0][0] == "b"


# Sum the instances of one array before ranking, in either order
def test_repeated_instances_are_summed():
    frequency = [0.0, 1.0]
    spectra = {"onoise_spectrum": [6.0, 6.0], "onoise_n.xm1_1.nsg13_lv_pmos": [3.0, 3.0],
               "onoise_n.xm1_2.nsg13_lv_pmos": [4.0, 4.0], "onoise_n.xm3.nsg13_lv_nmos": [11 ** 0.5, 11 ** 0.5]}
    ranked = contributors.largest(frequency, spectra, 1.0)
    assert ranked[0] == ("n.xm1_*.nsg13_lv_pmos", pytest.approx(5.0 * contributors.ELECTRONS_PER_FC))
    assert ranked[1][0] == "n.xm3.nsg13_lv_nmos"
    reordered = dict(reversed(list(spectra.items())))
    assert contributors.largest(frequency, reordered, 1.0)[0][0] == "n.xm1_*.nsg13_lv_pmos"


@pytest.mark.parametrize("case", ["noise_garbled", "noise_unbalanced", "noise_no_height", "absent"])
def test_bad_input_fails(case, tmp_path):
    source = CASES / case
    if source.exists():
        shutil.copytree(source, tmp_path, dirs_exist_ok=True)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "contributors.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "contributors:" in result.stderr
    assert "noise contributor" not in result.stdout
