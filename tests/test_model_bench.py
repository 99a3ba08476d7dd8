import os
import subprocess
import sys

import pytest
from conftest import CASES, ROOT


def run_bench(**environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "bench.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def signoff_environment(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": netlist,
            "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}


def test_bench_outside_signoff_fails(tmp_path):
    result = run_bench()
    assert result.returncode != 0
    assert "environment is incomplete" in result.stderr


@pytest.mark.parametrize("netlist, message", [("garbled_pins.txt", "no complete subcircuit mdac_ug"),
                                               ("model_stages.spice", "no capacitor on bzn")])
def test_netlist_without_the_stages_fails_before_any_run(tmp_path, netlist, message):
    result = run_bench(**signoff_environment(tmp_path, os.path.join(CASES, netlist)))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "core.sp").exists()
    assert " = " not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = run_bench(**signoff_environment(tmp_path, str(tmp_path / "cells.spice")))
    assert result.returncode != 0
    assert "cells.spice" in result.stderr
