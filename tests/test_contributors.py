"""Noise contributor ranking of the noise bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import contributors  # noqa: E402


def test_known_ranking_and_scale():
    totals, height = contributors.read_totals(CASES / "contributors_known.txt")
    ranked = contributors.largest(totals, height)
    names = [name for name, _ in ranked]

    # generators under a device are folded into it
    assert names == [
        "n.xchannel.xcsa.xm1.nsg13_lv_pmos",
        "r.xdet.rstrip",
        "r.xchannel.rf1",
    ]

    # 0.4 mV over 6.4 mV per fC is 1/16 fC, 390.1 e-
    assert ranked[0][1] == pytest.approx(390.1, rel=1e-3)


def test_order_does_not_matter():
    forward = {"a": 1.0, "b": 2.0}
    backward = {"b": 2.0, "a": 1.0}
    assert contributors.largest(forward, 1.0)[0][0] == "b"
    assert contributors.largest(backward, 1.0)[0][0] == "b"


@pytest.mark.parametrize(
    "case", ["contributors_garbled.txt", "contributors_no_height.txt", "absent.txt"]
)
def test_bad_input_fails(case, tmp_path):
    target = tmp_path / "contributors.txt"
    source = CASES / case
    if source.exists():
        target.write_text(source.read_text())
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "contributors.py")],
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "contributors:" in result.stderr
