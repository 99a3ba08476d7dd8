import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SCRIPT = HERE.parent / "scripts" / "merge_fingers.py"
sys.path.insert(0, str(SCRIPT.parent))
import merge_fingers


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_in_parallel_become_one_device():
    out = merge_fingers.merge(open(HERE / "cases" / "fingers.spice").readlines())
    found = devices(out)
    assert sorted(found) == ["X0", "X3"]
    nets, params = found["X0"]
    assert nets == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(7e-6)
    assert params["ng"] == "3"
    # X1 is turned round, so its source area lands on the drain side
    assert float(params["ad"]) == pytest.approx(7e-12)
    assert float(params["as"]) == pytest.approx(7e-12)
    assert float(params["pd"]) == pytest.approx(20e-6)
    assert float(params["ps"]) == pytest.approx(20e-6)
    assert float(found["X3"][1]["w"]) == pytest.approx(1e-6)
    assert any(line.startswith("Cw0 A B") for line in out)


def test_different_lengths_stay_apart():
    lines = [".subckt c A G VSS\n",
             "X0 A G VSS VSS sg13_lv_nmos w=1u l=0.5u\n",
             "X1 A G VSS VSS sg13_lv_nmos w=1u l=0.3u\n",
             ".ends c\n"]
    assert len(devices(merge_fingers.merge(lines))) == 2


@pytest.mark.parametrize("text", [
    ".subckt c A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1u l=0.5u junk\n.ends c\n",
    ".subckt c A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1u\n.ends c\n",
    ".subckt c A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1x l=0.5u\n.ends c\n",
    ".subckt c A G VSS\nX0 A G VSS\n.ends c\n",
    ".subckt c A G VSS\nX0 A G VSS VSS sg13_lv_nmos w=1u l=0.5u\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        merge_fingers.merge(text.splitlines(keepends=True))


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0


def test_capacitors_pass_through():
    lines = [".subckt c A B VSS\n", "X0 A B cap_cmim l=5.77u w=5.77u\n",
             "X1 VSS VSS cap_cmim l=5.77u w=5.77u\n", ".ends c\n"]
    out = merge_fingers.merge(lines)
    assert "X0 A B cap_cmim l=5.77u w=5.77u" in out
    assert "X1 VSS VSS cap_cmim l=5.77u w=5.77u" in out


def test_resistors_pass_through():
    lines = [".subckt r A B VSS\n", "X0 B A VSS rppd l=9u w=0.5u b=0\n",
             "X1 A B VSS rsil l=1u w=2u\n", ".ends r\n"]
    out = merge_fingers.merge(lines)
    assert "X0 B A VSS rppd l=9u w=0.5u b=0" in out
    assert "X1 A B VSS rsil l=1u w=2u" in out


def test_resistor_without_bulk_fails():
    lines = [".subckt r A B VSS\n", "X0 B A rppd l=9u w=0.5u\n", ".ends r\n"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
