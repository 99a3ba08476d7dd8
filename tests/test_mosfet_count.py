import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mosfet_count  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mosfet_hierarchy.spice"


def test_counts_through_hierarchy_and_multiplier():
    subcircuits = mosfet_count.read_subcircuits([CASE])
    assert mosfet_count.count(subcircuits, "inverter") == 2
    assert mosfet_count.count(subcircuits, "chain") == 8


def test_missing_subcircuit_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "mosfet_count.py"), "nothing", str(CASE)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not defined" in result.stderr


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        mosfet_count.read_subcircuits([ROOT / "tests" / "cases" / "absent.spice"])
