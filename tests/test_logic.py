"""Sequencer testbench under Icarus."""

import shutil
import subprocess

from whalock import cosim

TESTBENCH = cosim.ROOT / "rtl" / "whalock_logic_tb.sv"


def require(tool):
    assert shutil.which(tool), f"{tool} is not installed"


def test_rtl_compiles_without_warnings(tmp_path):
    require("iverilog")
    sources = sorted(path for path in (cosim.ROOT / "rtl").glob("*.sv")
                     if not path.name.endswith("_tb.sv"))
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp")] + [str(path) for path in sources],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == "", result.stderr


def test_sequencer(tmp_path):
    require("iverilog")
    require("vvp")
    sources = sorted((cosim.ROOT / "rtl").glob("*.sv"))
    assert TESTBENCH in sources
    program = tmp_path / "testbench.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "whalock_logic_tb", "-o", str(program)]
        + [str(path) for path in sources],
        check=True,
    )
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            timeout=600)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert "PASS" in result.stdout.splitlines()
